BerylTap wake-up from power-down, ch0 at 1.6 V

.include supplies.inc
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
vsel0 sel0_s 0 dc 0
vsel1 sel1_s 0 dc 0
vsel2 sel2_s 0 dc 0
ven en_s 0 dc {vddc}
vtm tm_s 0 dc 0
* powered up in pd, released at 10 us; a single 20 ns request at 40 us, one controller cycle
vpd pd_s 0 pwl(0 {vddc} 10u {vddc} 10.002u 0 40u 0 40.002u {vddc} 40.02u {vddc} 40.022u 0)

.save v(out) v(ok) v(pd)
.control
set num_threads=1
tran 5n 60u 0 20n uic
meas tran vfin find v(out) at=39.5u
* a failed meas leaves its vector as it was
let tset = 0
let tok = 0
let err = abs(v(out) - vfin)
meas tran tset when err=1m fall=LAST from=10u to=39.5u
meas tran tok when v(ok)=0.5 rise=1 from=10u
let bad = 0
if tset > 10u
  let t_wake = (tset - 10.001u) * 1e6
  echo t_wake_us = $&t_wake
else
  echo wakeup: out never within 1 mV of its final value
  let bad = 1
end
if tok > 10u
  let t_ok = (tok - 10.001u) * 1e6
  echo t_ok_us = $&t_ok
else
  echo wakeup: ok never rose after pd fell
  let bad = 1
end

* one-cycle power-down request with the real bias
meas tran okmin min v(ok) from=40u to=41u
meas tran dev max err from=40u to=60u
let pulse_ok_min = okmin
let pulse_dev = dev * 1000
echo pulse_ok_min_v = $&pulse_ok_min
echo pulse_dev_mv = $&pulse_dev
if bad > 0
  quit 1
end
.endc
.end
