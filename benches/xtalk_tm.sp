BerylTap crosstalk at 1 MHz in test mode, tap 3 on, each input driven in turn

* tm = 1 and sel = 2: tap 3 and ch8 on, so vin is t3, whose source is the divider (about
* 18 kohm) between the tester pins at 2.0 and 0 V. Each input ain0..ain7 in turn carries 1 V ac
* behind 1 kohm; the figure is the largest |v(out)| at 1 MHz over the aggressors, in dB.

.include supplies.inc
.include macro_rig.inc
.param cpad=10p
* 10 Gohm from every node to ground (1 Tohm in the macro's options): from the power-up's node
* voltages, the test-mode operating point at fast_hot defeats Newton, gmin and source stepping
* with 1 Tohm, and ngspice's transient fallback lands out at 0.02 V; with 10 Gohm Newton
* converges at once. Beside the on path's 18 kohm and the off switches' 1 kohm shunts, 10 Gohm
* to ground moves no coupling path (doc/failures.md)
.options rshunt=1e10

vain0 ain0_s 0 dc 0.20 ac 0
vain1 ain1_s 0 dc 0.35 ac 0
vain2 ain2_s 0 dc 0.50 ac 0
vain3 ain3_s 0 dc 0.65 ac 0
vain4 ain4_s 0 dc 0.80 ac 0
vain5 ain5_s 0 dc 0.95 ac 0
vain6 ain6_s 0 dc 1.10 ac 0
vain7 ain7_s 0 dc 1.25 ac 0
vtphi tp_hi_s 0 dc 2.0
vtplo tp_lo_s 0 dc 0
vsel0 sel0_s 0 dc 0
vsel1 sel1_s 0 dc {vddc}
vsel2 sel2_s 0 dc 0
ven en_s 0 dc {vddc}
vtm tm_s 0 dc {vddc}
vpd pd_s 0 dc 0

.control
set num_threads=1
op
let vt3 = v(out)
echo test mode, out at dc: $&vt3 V
if abs(vt3 - 1.10) > 0.02
  echo xtalk_tm: out is not at tap 3
  quit 1
end
destroy all
let worst = -400
let from = -1
let k = -1
foreach src vain0 vain1 vain2 vain3 vain4 vain5 vain6 vain7
  let k = k + 1
  alter $src acmag = 1
  ac lin 1 1meg 1meg
  let dbv = db(mag(v(out)))
  echo tap 3 on, $src driven: $&dbv dB
  if dbv > worst
    let worst = dbv
    let from = k
  end
  alter $src acmag = 0
  destroy all
end
echo xtalk_tm_db = $&worst
echo xtalk_tm_aggressor = $&from
.endc
.end
