BerylTap each channel's off leakage: ch0 selected for ch1..ch7, ch1 selected for ch0; off inputs at 0.15 and at 1.6 V

.include supplies.inc
.include macro_rig.inc
.param cpad=10p
.param von=0.9 voff=1.6 s0=0
* s0 = 0: ch0 selected; s0 = 1: ch1 selected (sel0 high)

* the selected channel sits at von, every other input at voff
vain0 ain0_s 0 dc {(1 - s0) * von + s0 * voff}
vain1 ain1_s 0 dc {s0 * von + (1 - s0) * voff}
vain2 ain2_s 0 dc {voff}
vain3 ain3_s 0 dc {voff}
vain4 ain4_s 0 dc {voff}
vain5 ain5_s 0 dc {voff}
vain6 ain6_s 0 dc {voff}
vain7 ain7_s 0 dc {voff}
vtphi tp_hi_s 0 dc 2.0
vtplo tp_lo_s 0 dc 0
vsel0 sel0_s 0 dc {s0 * vddc}
vsel1 sel1_s 0 dc 0
vsel2 sel2_s 0 dc 0
vtm tm_s 0 dc 0
ven en_s 0 dc {vddc}
vpd pd_s 0 pwl(0 0 1u {vddc} 2u {vddc} 2.002u 0)

.save i(vain0) i(vain1) i(vain2) i(vain3) i(vain4) i(vain5) i(vain6) i(vain7) v(out)
.control
set num_threads=1
* leak_k: the larger magnitude of channel k's current over the two off levels, in nA
let leak = vector(8) * 0
foreach level 0.15 1.6
  alterparam voff = $level
  alterparam s0 = 0
  reset
  tran 20n 30u 0 100n uic
  meas tran i1 avg i(vain1) from=20u to=30u
  if abs(i1) * 1e9 > leak[1]
    let leak[1] = abs(i1) * 1e9
  end
  meas tran i2 avg i(vain2) from=20u to=30u
  if abs(i2) * 1e9 > leak[2]
    let leak[2] = abs(i2) * 1e9
  end
  meas tran i3 avg i(vain3) from=20u to=30u
  if abs(i3) * 1e9 > leak[3]
    let leak[3] = abs(i3) * 1e9
  end
  meas tran i4 avg i(vain4) from=20u to=30u
  if abs(i4) * 1e9 > leak[4]
    let leak[4] = abs(i4) * 1e9
  end
  meas tran i5 avg i(vain5) from=20u to=30u
  if abs(i5) * 1e9 > leak[5]
    let leak[5] = abs(i5) * 1e9
  end
  meas tran i6 avg i(vain6) from=20u to=30u
  if abs(i6) * 1e9 > leak[6]
    let leak[6] = abs(i6) * 1e9
  end
  meas tran i7 avg i(vain7) from=20u to=30u
  if abs(i7) * 1e9 > leak[7]
    let leak[7] = abs(i7) * 1e9
  end
  alterparam s0 = 1
  reset
  tran 20n 30u 0 100n uic
  meas tran i0 avg i(vain0) from=20u to=30u
  if abs(i0) * 1e9 > leak[0]
    let leak[0] = abs(i0) * 1e9
  end
end
* leakage at the pA level sits under the 1 Tohm rshunt that every node carries (1.6 pA at 1.6 V)
let l0 = leak[0]
echo off_leak_ch0_na = $&l0
let l1 = leak[1]
echo off_leak_ch1_na = $&l1
let l2 = leak[2]
echo off_leak_ch2_na = $&l2
let l3 = leak[3]
echo off_leak_ch3_na = $&l3
let l4 = leak[4]
echo off_leak_ch4_na = $&l4
let l5 = leak[5]
echo off_leak_ch5_na = $&l5
let l6 = leak[6]
echo off_leak_ch6_na = $&l6
let l7 = leak[7]
echo off_leak_ch7_na = $&l7
.endc
.end
