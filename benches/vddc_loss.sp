BerylTap loss of the core supply with the macro enabled, and vdda rising without it

* case 1 (lost = 1): both supplies come up, then vddc falls to 0 in 1 us from 15 us while ch3 is on
* case 2 (lost = 0): vddc held at 0, vdda ramps up in 10 us
* the 5 ns step limit carries the run through vddc's fall, where longer steps collapse
.param lost=1
vvdda vdda_s 0 pwl(0 0 1u {vdd*lost} 11u {vdd})
rvdda vdda_s vdda 0.5
vvddc vddc_s 0 pwl(0 0 1u {vddc*lost} 15u {vddc*lost} 16u 0)
rvddc vddc_s vddc 1

.include macro_rig.inc
.param cpad=10p

vain0 ain0_s 0 dc 0.20
vain1 ain1_s 0 dc 0.35
vain2 ain2_s 0 dc 0.50
vain3 ain3_s 0 dc 0.90
vain4 ain4_s 0 dc 0.80
vain5 ain5_s 0 dc 0.95
vain6 ain6_s 0 dc 1.10
vain7 ain7_s 0 dc 1.25
vtphi tp_hi_s 0 dc 2.0
vtplo tp_lo_s 0 dc 0

* the core's outputs fall with its supply
vsel0 sel0_s 0 pwl(0 0 1u {vddc*lost} 15u {vddc*lost} 16u 0)
vsel1 sel1_s 0 pwl(0 0 1u {vddc*lost} 15u {vddc*lost} 16u 0)
vsel2 sel2_s 0 dc 0
ven en_s 0 pwl(0 0 1u {vddc*lost} 15u {vddc*lost} 16u 0)
vtm tm_s 0 dc 0
vpd pd_s 0 dc 0

.save i(vvdda) v(vdda) v(xdut.pda) v(xdut.on3) v(xdut.park)
.control
set num_threads=1
tran 2n 40u 0 5n uic
meas tran ilost avg i(vvdda) from=35u to=40u
meas tran vsup find v(vdda) at=14u
let thr = 0.9 * vsup
meas tran tpd when v(xdut.pda)=$&thr rise=1 from=15u
meas tran ton3 when v(xdut.on3)=0.1 fall=1 from=15u
meas tran on3_end find v(xdut.on3) at=40u
let idd_lost = -ilost * 1e6
let t_pd = (tpd - 15u) * 1e6
let t_on3 = (ton3 - 15u) * 1e6
let t_off = t_pd
if t_on3 > t_off
  let t_off = t_on3
end
echo idd_lost_ua = $&idd_lost
echo t_off_us = $&t_off
echo on3_end_v = $&on3_end

alterparam lost = 0
reset
tran 2n 40u 0 5n uic
meas tran iramp avg i(vvdda) from=35u to=40u
meas tran pd_end find v(xdut.pda) at=40u
meas tran on3_ramp find v(xdut.on3) at=40u
let idd_ramp = -iramp * 1e6
echo idd_ramp_ua = $&idd_ramp
echo pd_ramp_v = $&pd_end
echo on3_ramp_v = $&on3_ramp
.endc
.end
