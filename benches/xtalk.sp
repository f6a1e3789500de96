BerylTap off-channel crosstalk at 1 MHz, ch0 on, each other input driven in turn

* ch0 at 0.9 V behind 1 kohm. Each other input in turn carries 1 V ac behind 1 kohm, then
* each tester pin behind 50 ohm (the divider's taps sit on the off tap switches); the figure is
* the largest |v(out)| at 1 MHz over the aggressors, in dB.

.include supplies.inc
.include macro_rig.inc
.param cpad=10p

vain0 ain0_s 0 dc 0.9 ac 0
vain1 ain1_s 0 dc 0.35 ac 0
vain2 ain2_s 0 dc 0.50 ac 0
vain3 ain3_s 0 dc 0.65 ac 0
vain4 ain4_s 0 dc 0.80 ac 0
vain5 ain5_s 0 dc 0.95 ac 0
vain6 ain6_s 0 dc 1.10 ac 0
vain7 ain7_s 0 dc 1.25 ac 0
vtphi tp_hi_s 0 dc 2.0 ac 0
vtplo tp_lo_s 0 dc 0 ac 0
vsel0 sel0_s 0 dc 0
vsel1 sel1_s 0 dc 0
vsel2 sel2_s 0 dc 0
ven en_s 0 dc {vddc}
vtm tm_s 0 dc 0
vpd pd_s 0 dc 0

.control
set num_threads=1
let worst = -400
let from = -1
let k = 0
foreach src vain1 vain2 vain3 vain4 vain5 vain6 vain7 vtphi vtplo
  let k = k + 1
  alter $src acmag = 1
  ac lin 1 1meg 1meg
  let dbv = db(mag(v(out)))
  echo ch0 on, $src driven: $&dbv dB
  if dbv > worst
    let worst = dbv
    let from = k
  end
  alter $src acmag = 0
  destroy all
end
echo xtalk_db = $&worst
echo xtalk_aggressor = $&from
.endc
.end
