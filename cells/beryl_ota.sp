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

* replica of the input side for ok: a 1/50 tail and one pair device at the pair's current
* density, gate on the selected input, so it starves when vdda is short for that input
xmrt rtail vbp vdda vdda sg13_hv_pmos w=1u l=1u ng=1
xmri sense inp rtail vdda sg13_hv_pmos w=6.7u l=1.2u ng=1

* power-down
xmpd1 n1 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xmpd2 nm pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xmpu vbp pdb vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
.ends beryl_ota
