* drawn in layout/beryl_mux.py; its wiring and coupling capacitance come from the extraction
* the switch array with its lines: each switch takes its command from beryl_dec, one level up
* in beryl_tap. tpark is the only test-mode switch here and is commanded by tmb, so tm itself
* has no device in this cell and is no port of it.
.subckt beryl_mux ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 t1 t2 t3 t4 vin
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 tap1 tap2 tap3 tap4 park tmb vdda vss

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
.ends beryl_mux
