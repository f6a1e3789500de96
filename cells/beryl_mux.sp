.subckt beryl_mux ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 t1 t2 t3 t4 vin
+ s0 s0b s1 s1b s2 s2b en enb tm tmb pd pdb vdda vss

* decode
xdec s0 s0b s1 s1b s2 s2b en enb tm tmb pd pdb on0 on1 on2 on3 on4 on5 on6 on7 on8
+ tap1 tap2 tap3 tap4 park vdda vss beryl_dec

* input channels
xsw0 ain0 vin on0 vdda vss beryl_sw
xsw1 ain1 vin on1 vdda vss beryl_sw
xsw2 ain2 vin on2 vdda vss beryl_sw
xsw3 ain3 vin on3 vdda vss beryl_sw
xsw4 ain4 vin on4 vdda vss beryl_sw
xsw5 ain5 vin on5 vdda vss beryl_sw
xsw6 ain6 vin on6 vdda vss beryl_sw
xsw7 ain7 vin on7 vdda vss beryl_sw

* divider taps onto the tap bus, tap bus onto vin as ch8
xtap1 t1 tapbus tap1 vdda vss beryl_sw
xtap2 t2 tapbus tap2 vdda vss beryl_sw
xtap3 t3 tapbus tap3 vdda vss beryl_sw
xtap4 t4 tapbus tap4 vdda vss beryl_sw
xsw8 tapbus vin on8 vdda vss beryl_sw

* park holds vin at vss while no channel is on
xpark vss vin park vdda vss beryl_sw

* the tap bus is held at vss while tm = 0, else only leakage and coupling set it
xtpark vss tapbus tmb vdda vss beryl_sw

* wire estimate: vin runs past 10 switches, ~300 um of metal2
cw_vin vin vss 60f
* wire estimate: tap bus, ~120 um
cw_tapbus tapbus vss 25f
* wire estimate: coupling; metal2 lines at 1 um spacing, ~0.03 fF/um with fringe
* each input line runs ~100 um beside its neighbour and ~30 um beside the vin bus
cx_ain0_vin ain0 vin 1f
cx_ain1_vin ain1 vin 1f
cx_ain2_vin ain2 vin 1f
cx_ain3_vin ain3 vin 1f
cx_ain4_vin ain4 vin 1f
cx_ain5_vin ain5 vin 1f
cx_ain6_vin ain6 vin 1f
cx_ain7_vin ain7 vin 1f
cx_ain0_ain1 ain0 ain1 3f
cx_ain1_ain2 ain1 ain2 3f
cx_ain2_ain3 ain2 ain3 3f
cx_ain3_ain4 ain3 ain4 3f
cx_ain4_ain5 ain4 ain5 3f
cx_ain5_ain6 ain5 ain6 3f
cx_ain6_ain7 ain6 ain7 3f
* the tap lines run the same way beside each other and the tap bus
cx_t1_tapbus t1 tapbus 1f
cx_t2_tapbus t2 tapbus 1f
cx_t3_tapbus t3 tapbus 1f
cx_t4_tapbus t4 tapbus 1f
cx_t1_t2 t1 t2 3f
cx_t2_t3 t2 t3 3f
cx_t3_t4 t3 t4 3f
cx_ain7_t1 ain7 t1 3f
cx_tapbus_vin tapbus vin 1f
.ends beryl_mux
