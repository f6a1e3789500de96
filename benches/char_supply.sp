BerylTap supply currents from vdda and vddc and the ibias pin, enabled then powered down

.include supplies.inc
.include macro_rig.inc
.param cpad=10p

vain0 ain0_s 0 dc 0.9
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
* enabled until 20 us, then powered down with en still high
vpd pd_s 0 pwl(0 0 20u 0 20.002u {vddc})

.save i(vvdda) i(vvddc) v(ibias) v(out)
.control
set num_threads=1
tran 10n 60u 0 50n uic
meas tran ion avg i(vvdda) from=15u to=20u
meas tran ipd avg i(vvdda) from=50u to=60u
meas tran icon avg i(vvddc) from=15u to=20u
meas tran icpd avg i(vvddc) from=50u to=60u
meas tran vbon avg v(ibias) from=15u to=20u
meas tran vbpd avg v(ibias) from=50u to=60u
let idd_on = -ion * 1e6
let idd_pd = -ipd * 1e6
let iddc_on = -icon * 1e9
let iddc_pd = -icpd * 1e9
echo idd_on_ua = $&idd_on
echo idd_pd_ua = $&idd_pd
echo iddc_on_na = $&iddc_on
echo iddc_pd_na = $&iddc_pd
echo v_ibias_on_v = $&vbon
echo v_ibias_pd_v = $&vbpd
.endc
.end
