.subckt beryl_ota inp inn out vbp pd pdb vdda vss
* sizes marked "run" come from the sizing run in doc/sizing.md (seed 1, 480 evaluations,
* best at eval 468) and were rounded to 1 um widths and 0.05 um lengths after the search

* input pair, n-well on vdda, run: 167.3/1.225
xm1 nm inn tail vdda sg13_hv_pmos w=167u l=1.2u ng=17
xm2 n1 inp tail vdda sg13_hv_pmos w=167u l=1.2u ng=17

* mirror load, run: 37.9/5.28
xm3 nm nm vss vss sg13_hv_nmos w=38u l=5.3u ng=4
xm4 n1 nm vss vss sg13_hv_nmos w=38u l=5.3u ng=4

* tail, one unit of the vbp diode
xm5 tail vbp vdda vdda sg13_hv_pmos w=50u l=1u ng=5

* output stage, run: 398.8/0.526, l raised to the rated 0.6 um; five load units (100 uA)
xm6 out n1 vss vss sg13_hv_nmos w=400u l=0.6u ng=40
xm7 out vbp vdda vdda sg13_hv_pmos w=250u l=1u ng=25

* compensation, run: 5.80 pF and 1.95 kohm
xrz n1 nz vss rppd w=2u l=14.8u
xcc nz out cap_cmim w=62u l=62u

* power-down
xmpd1 n1 pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xmpd2 nm pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xmpu vbp pdb vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1

* estimated wire loads
cw1 n1 vss 20f
cw2 nm vss 10f
cw3 tail vss 20f
cw4 out vss 50f
.ends beryl_ota
