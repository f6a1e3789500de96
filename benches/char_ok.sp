BerylTap ok: delay from pd, and the vdda at which ok rises and falls

* case 1: supplies up, pd released at 15 us and asserted again at 35 us
* case 2: vdda ramped up from 0 V in 100 us, held, then down to 0.5 V in 100 us, ain0 at {vlev}
.param vlev=1.6 slow=0
.param tup=5u tpdhi=35u
vvdda vdda_s 0 pwl(0 0 {tup} 0 {tup + 1u + slow * 99u} {vdd} {tup + 130u} {vdd}
+ {tup + 230u} 0.5)
rvdda vdda_s vdda 0.5
vvddc vddc_s 0 pwl(0 0 1u {vddc})
rvddc vddc_s vddc 1
cdda vdda 0 1n
cddc vddc 0 100p

.include macro_rig.inc
.param cpad=10p

vain0 ain0_s 0 dc {vlev}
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
vpd pd_s 0 pwl(0 {vddc} {tup + 10u} {vddc} {tup + 10.002u} 0 {tpdhi} 0
+ {tpdhi + 2n} {vddc})

.save v(ok) v(vdda) v(vddc) v(out)
.control
set num_threads=1
tran 20n 45u 0 100n uic
meas tran vc find v(vddc) at=14u
let thr = 0.5 * vc
meas tran tr when v(ok)=$&thr rise=1 from=15u
meas tran tf when v(ok)=$&thr fall=1 from=35u
let t_rise = (tr - 15.001u) * 1e6
let t_fall = (tf - 35.001u) * 1e9
if (t_rise > 0) & (t_fall > 0)
  echo ok_rise_from_pd_us = $&t_rise
  echo ok_fall_from_pd_ns = $&t_fall
else
  echo char_ok: ok did not follow pd
  quit 1
end

* vdda thresholds at the top and at the bottom of the range, pd low from 15 us
foreach level 1.6 0.15
  alterparam vlev = $level
  alterparam slow = 1
  alterparam tpdhi = 1
  reset
  tran 20n 240u 0 100n uic
  meas tran vc2 find v(vddc) at=14u
  let thr2 = 0.5 * vc2
  let tup2 = 0
  let tdn2 = 0
  meas tran tup2 when v(ok)=$&thr2 rise=1 from=15u
  meas tran tdn2 when v(ok)=$&thr2 fall=1 from=135u
  if (tup2 > 15u) & (tdn2 > 135u)
    meas tran vup find v(vdda) at=$&tup2
    meas tran vdn find v(vdda) at=$&tdn2
    meas tran vo find v(out) at=$&tup2
    let err = abs(vo - $level) * 1000
    if $level > 1
      echo ok_vdda_rise_1v6_v = $&vup
      echo ok_vdda_fall_1v6_v = $&vdn
      echo ok_rise_err_1v6_mv = $&err
    else
      echo ok_vdda_rise_0v15_v = $&vup
      echo ok_vdda_fall_0v15_v = $&vdn
      echo ok_rise_err_0v15_mv = $&err
    end
  else
    echo char_ok: ok did not rise and fall on the vdda ramp at $level V
    quit 1
  end
end
.endc
.end
