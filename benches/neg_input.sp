BerylTap ch0 ramped twice, the second time with ch5 driven 0.3 V below vss

.include supplies.inc
.include macro_rig.inc
.param cpad=10p

* power-up, then the same 0.15 to 1.6 V ramp on ch0 at 10 us and at 40 us
vain0 ain0_s 0 pwl(0 0.15 10u 0.15 30u 1.6 31u 1.6 32u 0.15 40u 0.15 60u 1.6)
vain1 ain1_s 0 dc 0.35
vain2 ain2_s 0 dc 0.50
vain3 ain3_s 0 dc 0.65
vain4 ain4_s 0 dc 0.80
* ch5 at 0 V for the first ramp, at -0.3 V for the second
vain5 ain5_s 0 pwl(0 0 33u 0 34u -0.3)
vain6 ain6_s 0 dc 1.10
vain7 ain7_s 0 dc 1.25
vtphi tp_hi_s 0 dc 2.0
vtplo tp_lo_s 0 dc 0
vsel0 sel0_s 0 dc 0
vsel1 sel1_s 0 dc 0
vsel2 sel2_s 0 dc 0
ven en_s 0 pwl(0 0 2u 0 2.002u {vddc})
vtm tm_s 0 dc 0
vpd pd_s 0 dc 0

.save v(out) i(vain5)
.control
set num_threads=1
tran 20n 60u 0 100n uic
meas tran ineg_max max i(vain5) from=40u to=60u
meas tran ineg_min min i(vain5) from=40u to=60u
let i_na = abs(ineg_min) * 1e9
if abs(ineg_max) > abs(ineg_min)
  let i_na = abs(ineg_max) * 1e9
end
echo i_na = $&i_na

* the two ramps on one 20 ns grid, 30 us apart: 1500 points
linearize v(out)
let first = v(out)[525,1500]
let second = v(out)[2025,3000]
let dv_mv = vecmax(abs(second - first)) * 1000
echo dv_mv = $&dv_mv
.endc
.end
