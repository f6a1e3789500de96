BerylTap with vdda off and the core up: observed nodes must not be loaded or tied

* case 1 (open = 0): vdda held at 0 V through 10 ohm
* case 2 (open = 1): vdda left open behind 1 nF, taken at its steady state
.param open=0
vvdda vdda_s 0 dc 0
rvdda vdda_s vdda {10 + open*1e12}
cvdda vdda 0 1n
vvddc vddc_s 0 dc {vddc}
rvddc vddc_s vddc 1

.include macro_rig.inc
.param cpad=10p

* a rail sense at 1.2 V behind 50 ohm and a bias point at 0.9 V behind 100 kohm
vain0 ain0_s 0 dc 1.2
.param rs0=50
vain3 ain3_src 0 dc 0.9
rbias3 ain3_src ain3_s 99k
cbias3 ain3_s 0 1p
vain1 ain1_s 0 dc 0
vain2 ain2_s 0 dc 0
vain4 ain4_s 0 dc 0
vain5 ain5_s 0 dc 0
vain6 ain6_s 0 dc 0
vain7 ain7_s 0 dc 0
vtphi tp_hi_s 0 dc 2.0
vtplo tp_lo_s 0 dc 0

* the core asks for ch3
vsel0 sel0_s 0 dc {vddc}
vsel1 sel1_s 0 dc {vddc}
vsel2 sel2_s 0 dc 0
ven en_s 0 dc {vddc}
vtm tm_s 0 dc 0
vpd pd_s 0 dc 0

.control
set num_threads=1
op
let dv_held = abs(v(ain3) - 0.9) * 1000
let i_held = abs(i(vvdda)) * 1e9
echo dv_held_mv = $&dv_held
echo i_vdda_na = $&i_held
alterparam open = 1
reset
op
let dv_open = abs(v(ain3) - 0.9) * 1000
let vdda_open = v(vdda)
echo dv_open_mv = $&dv_open
echo vdda_open_v = $&vdda_open
.endc
.end
