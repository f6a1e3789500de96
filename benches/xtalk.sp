BerylTap off-channel crosstalk at 1 MHz, ch0 on, its neighbour ch1 driven

.include supplies.inc
.include macro_rig.inc
.param cpad=10p

vain0 ain0_s 0 dc 0.9
vain1 ain1_s 0 dc 0.35 ac 1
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

.control
set num_threads=1
ac dec 10 100k 10meg
meas ac xt find vdb(out) at=1meg
echo xtalk_db = $&xt
.endc
.end
