BerylTap input-referred noise, ch0 at 0.9 V, 10 Hz to 1 MHz

.include supplies.inc
.include macro_rig.inc
.param cpad=10p

vain0 ain0_s 0 dc 0.9 ac 1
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

.control
set num_threads=1
noise v(out) vain0 dec 20 10 1meg
let vn = inoise_total * 1e6
echo vn_uvrms = $&vn
.endc
.end
