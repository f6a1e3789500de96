BerylTap in power-down: leakage of out and of every input at 0.15 and at 1.6 V

.include supplies.inc
.include macro_rig.inc
.param cpad=10p
.param von=1.6 voff=1.6 vforce=1.6

vain0 ain0_s 0 dc {von}
vain1 ain1_s 0 dc {voff}
vain2 ain2_s 0 dc {voff}
vain3 ain3_s 0 dc {voff}
vain4 ain4_s 0 dc {voff}
vain5 ain5_s 0 dc {voff}
vain6 ain6_s 0 dc {voff}
vain7 ain7_s 0 dc {voff}
vtphi tp_hi_s 0 dc 2.0
vtplo tp_lo_s 0 dc 0
vsel0 sel0_s 0 dc 0
vsel1 sel1_s 0 dc 0
vsel2 sel2_s 0 dc 0
vtm tm_s 0 dc 0
ven en_s 0 dc {vddc}
vpd pd_s 0 dc {vddc}

* out held by the pad's other user
vforce outf 0 dc {vforce}
rforce outf out 10

.save i(vain0) i(vain1) i(vain2) i(vain3) i(vain4) i(vain5) i(vain6) i(vain7) i(vforce)
.control
set num_threads=1
let worst = 0
let out_worst = 0
foreach level 0.15 1.6
  alterparam von = $level
  alterparam voff = $level
  alterparam vforce = $level
  reset
  tran 20n 30u 0 100n uic
  meas tran i0 avg i(vain0) from=20u to=30u
  let a0 = abs(i0) * 1e9
  if a0 > worst
    let worst = a0
  end
  meas tran i1 avg i(vain1) from=20u to=30u
  let a1 = abs(i1) * 1e9
  if a1 > worst
    let worst = a1
  end
  meas tran i2 avg i(vain2) from=20u to=30u
  let a2 = abs(i2) * 1e9
  if a2 > worst
    let worst = a2
  end
  meas tran i3 avg i(vain3) from=20u to=30u
  let a3 = abs(i3) * 1e9
  if a3 > worst
    let worst = a3
  end
  meas tran i4 avg i(vain4) from=20u to=30u
  let a4 = abs(i4) * 1e9
  if a4 > worst
    let worst = a4
  end
  meas tran i5 avg i(vain5) from=20u to=30u
  let a5 = abs(i5) * 1e9
  if a5 > worst
    let worst = a5
  end
  meas tran i6 avg i(vain6) from=20u to=30u
  let a6 = abs(i6) * 1e9
  if a6 > worst
    let worst = a6
  end
  meas tran i7 avg i(vain7) from=20u to=30u
  let a7 = abs(i7) * 1e9
  if a7 > worst
    let worst = a7
  end
  meas tran iout avg i(vforce) from=20u to=30u
  let aout = abs(iout) * 1e9
  if aout > out_worst
    let out_worst = aout
  end
end
echo in_leak_pd_na = $&worst
echo out_leak_pd_na = $&out_worst
.endc
.end
