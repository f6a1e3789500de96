BerylTap settling, 1 V step from a 1 kohm source into 10 pF

.include supplies.inc
.include macro_rig.inc
.param cpad=10p

* power-up to 10 us; ch0 steps 1 V up and down in the middle of the range and at both
* ends, 1 ns edges; the moves between the pairs (20 us, 34 us) are not measured
vain0 ain0_s 0 pwl(0 0.5 10u 0.5 10.001u 1.5 16u 1.5 16.001u 0.5
+ 20u 0.5 20.001u 0.15 24u 0.15 24.001u 1.15 30u 1.15 30.001u 0.15
+ 34u 0.15 34.001u 0.6 38u 0.6 38.001u 1.6 44u 1.6 44.001u 0.6 50u 0.6)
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
vpd pd_s 0 dc 0

.save v(out) v(ain0)
.control
set num_threads=1
tran 2n 50u 0 5n uic
set wr_singlescale
wrdata settle_step v(ain0) v(out)

* each step: final value 0.1 us before the next move, last 1 mV crossing after the edge
let worst = 0
let bad = 0
* a failed meas leaves its vector as it was
let x_mid_up = 0
let x_mid_dn = 0
let x_low_up = 0
let x_low_dn = 0
let x_high_up = 0
let x_high_dn = 0
* mid up
meas tran v_mid_up find v(out) at=15.9u
let e_mid_up = abs(v(out) - v_mid_up)
meas tran x_mid_up when e_mid_up=1m fall=LAST from=10u to=15.9u
if x_mid_up > 10u
  let t_mid_up = (x_mid_up - 10.0005u) * 1e6
  echo t_mid_up_us = $&t_mid_up
  if t_mid_up > worst
    let worst = t_mid_up
  end
else
  echo settle: step mid_up not measured
  let bad = 1
end
* mid dn
meas tran v_mid_dn find v(out) at=19.9u
let e_mid_dn = abs(v(out) - v_mid_dn)
meas tran x_mid_dn when e_mid_dn=1m fall=LAST from=16u to=19.9u
if x_mid_dn > 16u
  let t_mid_dn = (x_mid_dn - 16.0005u) * 1e6
  echo t_mid_dn_us = $&t_mid_dn
  if t_mid_dn > worst
    let worst = t_mid_dn
  end
else
  echo settle: step mid_dn not measured
  let bad = 1
end
* low up
meas tran v_low_up find v(out) at=29.9u
let e_low_up = abs(v(out) - v_low_up)
meas tran x_low_up when e_low_up=1m fall=LAST from=24u to=29.9u
if x_low_up > 24u
  let t_low_up = (x_low_up - 24.0005u) * 1e6
  echo t_low_up_us = $&t_low_up
  if t_low_up > worst
    let worst = t_low_up
  end
else
  echo settle: step low_up not measured
  let bad = 1
end
* low dn
meas tran v_low_dn find v(out) at=33.9u
let e_low_dn = abs(v(out) - v_low_dn)
meas tran x_low_dn when e_low_dn=1m fall=LAST from=30u to=33.9u
if x_low_dn > 30u
  let t_low_dn = (x_low_dn - 30.0005u) * 1e6
  echo t_low_dn_us = $&t_low_dn
  if t_low_dn > worst
    let worst = t_low_dn
  end
else
  echo settle: step low_dn not measured
  let bad = 1
end
* high up
meas tran v_high_up find v(out) at=43.9u
let e_high_up = abs(v(out) - v_high_up)
meas tran x_high_up when e_high_up=1m fall=LAST from=38u to=43.9u
if x_high_up > 38u
  let t_high_up = (x_high_up - 38.0005u) * 1e6
  echo t_high_up_us = $&t_high_up
  if t_high_up > worst
    let worst = t_high_up
  end
else
  echo settle: step high_up not measured
  let bad = 1
end
* high dn
meas tran v_high_dn find v(out) at=49.9u
let e_high_dn = abs(v(out) - v_high_dn)
meas tran x_high_dn when e_high_dn=1m fall=LAST from=44u to=49.9u
if x_high_dn > 44u
  let t_high_dn = (x_high_dn - 44.0005u) * 1e6
  echo t_high_dn_us = $&t_high_dn
  if t_high_dn > worst
    let worst = t_high_dn
  end
else
  echo settle: step high_dn not measured
  let bad = 1
end
if bad > 0
  quit 1
end
echo t_settle_us = $&worst
.endc
.end
