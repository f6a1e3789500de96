BerylTap power sequence: vdda 50 us after vddc, no bench current

* case 1 (ibench = 10 uA): ok must stay low while vddc comes up and until vdda is up, then
* the path works
* case 2 (ibench = 0): ok must stay low with both supplies up
* the slow vdda ramp is okramp's
.param tramp=1u
vvdda vdda_s 0 pwl(0 0 50u 0 {50u + tramp} {vdd})
rvdda vdda_s vdda 0.5
vvddc vddc_s 0 pwl(0 0 1u {vddc})
rvddc vddc_s vddc 1

.include macro_rig.inc
.param cpad=10p

vain0 ain0_s 0 dc 1.6
vain1 ain1_s 0 dc 0.35
vain2 ain2_s 0 dc 0.50
vain3 ain3_s 0 dc 0.65
vain4 ain4_s 0 dc 0.80
vain5 ain5_s 0 dc 0.95
vain6 ain6_s 0 dc 1.10
vain7 ain7_s 0 dc 1.25
vtphi tp_hi_s 0 dc 2.0
vtplo tp_lo_s 0 dc 0

* the core enables ch0 as soon as it is up
vsel0 sel0_s 0 dc 0
vsel1 sel1_s 0 dc 0
vsel2 sel2_s 0 dc 0
ven en_s 0 pwl(0 0 2u 0 2.002u {vddc})
vtm tm_s 0 dc 0
vpd pd_s 0 pwl(0 0 1u {vddc} 2u {vddc} 2.002u 0)

.save v(out) v(ok) v(ain0) v(vddc) v(pd)
.control
set num_threads=1
tran 20n 80u 0 100n uic
* vddc ramps in the first 1 us with vdda off and pd high: nothing of vdda can hold ok low,
* so only nokb's capacitance to vddc keeps it from a pulse
meas tran ok_ramp max v(ok) from=0 to=2u
meas tran ok_pre max v(ok) from=2u to=50u
meas tran vc find v(vddc) at=40u
let thr = 0.5 * vc
meas tran tok when v(ok)=$&thr rise=1 from=50u
meas tran vfin find v(out) at=80u
meas tran vin_fin find v(ain0) at=80u
let t_ok = (tok - 50u) * 1e6
let err = abs(vfin - vin_fin) * 1000
echo ok_ramp_v = $&ok_ramp
echo ok_pre_v = $&ok_pre
echo t_ok_us = $&t_ok
echo late_err_mv = $&err

alterparam ibench = 0
reset
tran 20n 80u 0 100n uic
meas tran ok_nobias max v(ok) from=55u to=80u
echo ok_nobias_v = $&ok_nobias
.endc
.end
