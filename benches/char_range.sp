BerylTap out of range: ch0 ramped from 0 V to vdda in 200 us

.include supplies.inc
.include macro_rig.inc
.param cpad=10p

vain0 ain0_s 0 pwl(0 0 20u 0 220u {vdd})
vain1 ain1_s 0 dc 0.35
vain2 ain2_s 0 dc 0.50
vain3 ain3_s 0 dc 0.65
vain4 ain4_s 0 dc 0.80
vain5 ain5_s 0 dc 0.95
vain6 ain6_s 0 dc 1.10
vain7 ain7_s 0 dc 1.25
vtphi tp_hi_s 0 dc 2.0
vtplo tp_lo_s 0 dc 0
vsel0 sel0_s 0 dc 0
vsel1 sel1_s 0 dc 0
vsel2 sel2_s 0 dc 0
ven en_s 0 dc {vddc}
vtm tm_s 0 dc 0
vpd pd_s 0 pwl(0 0 1u {vddc} 2u {vddc} 2.002u 0)

* tracking is judged on the function row's 5 mV; the ramp's lag is under 1 mV; near 0 V
* out falls below the input before it follows, so the low end is the last 5 mV crossing
.save v(out) v(ain0) v(ok) v(vddc)
.control
set num_threads=1
tran 20n 222u 0 100n uic
let abserr = abs(v(out) - v(ain0))
meas tran tmid when v(ain0)=0.9
meas tran tlo when abserr=5m fall=last from=20u to=$&tmid
meas tran thi when abserr=5m rise=1 from=$&tmid
meas tran vc find v(vddc) at=15u
let thr = 0.5 * vc
meas tran tok when v(ok)=$&thr fall=1 from=20u
if (tlo > 20u) & (thi > tmid) & (tok > 20u)
  meas tran vlo find v(ain0) at=$&tlo
  meas tran vhi find v(ain0) at=$&thi
  meas tran vok find v(ain0) at=$&tok
  meas tran out_min min v(out) from=15u to=$&tlo
  meas tran out_max max v(out) from=$&thi to=222u
  echo track_low_v = $&vlo
  echo track_high_v = $&vhi
  echo ok_falls_at_v = $&vok
  echo out_floor_v = $&out_min
  echo out_ceiling_v = $&out_max
else
  echo char_range: tracking or ok edge not found
  quit 1
end
.endc
.end
