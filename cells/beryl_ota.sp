.subckt beryl_ota inp inn out vbp sense pd pdb vdda vss
* sizes marked "run" come from the sizing run in doc/sizing.md (seed 1, 480 evaluations,
* best at eval 468), rounded to 1 um widths and 0.05 um lengths, then cut into the units that
* the layout draws: equal units are what a common centroid needs, and LVS merges them back

* input pair, n-well on vdda, run: 167.3/1.225, four units a side of 42/1.2 (7 um fingers)
xm1a nm inn tail vdda sg13_hv_pmos w=42u l=1.2u ng=6
xm1b nm inn tail vdda sg13_hv_pmos w=42u l=1.2u ng=6
xm1c nm inn tail vdda sg13_hv_pmos w=42u l=1.2u ng=6
xm1d nm inn tail vdda sg13_hv_pmos w=42u l=1.2u ng=6
xm2a n1 inp tail vdda sg13_hv_pmos w=42u l=1.2u ng=6
xm2b n1 inp tail vdda sg13_hv_pmos w=42u l=1.2u ng=6
xm2c n1 inp tail vdda sg13_hv_pmos w=42u l=1.2u ng=6
xm2d n1 inp tail vdda sg13_hv_pmos w=42u l=1.2u ng=6

* mirror load, run: 37.9/5.28, two units a side, interdigitated
xm3a nm nm vss vss sg13_hv_nmos w=19u l=5.3u ng=2
xm3b nm nm vss vss sg13_hv_nmos w=19u l=5.3u ng=2
xm4a n1 nm vss vss sg13_hv_nmos w=19u l=5.3u ng=2
xm4b n1 nm vss vss sg13_hv_nmos w=19u l=5.3u ng=2

* tail, one unit of the vbp diode
xm5 tail vbp vdda vdda sg13_hv_pmos w=50u l=1u ng=5

* output stage, run: 398.8/0.526, l raised to the rated 0.6 um; five load units (100 uA)
* wider does not buy saturation margin at 0.15 V: the kit's Vdsat floors near 0.13 V at 105 C
xm6 out n1 vss vss sg13_hv_nmos w=400u l=0.6u ng=40
xm7 out vbp vdda vdda sg13_hv_pmos w=250u l=1u ng=25

* compensation, run: 5.80 pF and 1.95 kohm
xrz n1 nz vss rppd w=2u l=14.8u
xcc nz out cap_cmim w=62u l=62u

* replica of the input side for ok, gate on the selected input: it must starve before the
* real input side does
* 1/10 of a tail unit (2 uA): five times the current of a 1/50 copy, so that the sense's
* nodes move five times faster on a vdda edge
xmrt rtail vbp vdda vdda sg13_hv_pmos w=5u l=1u ng=1
* 16x the pair's current per square: it needs ~0.25 V more than the pair's vsg, so with a
* 1.6 V input ok rises at vdda 2.58 V at tt on a slow ramp (2.65 slow_cold, 2.47 fast_hot),
* 0.35 V below 3.0 V at slow_cold, and falls at 2.41 V on a 1 V/us dip (2.50, 2.28)
xmri sense inp rtail vdda sg13_hv_pmos w=3.5u l=2u ng=1

* power-down
xmpd1 n1 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xmpd2 nm pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xmpu vbp pdb vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
.ends beryl_ota
