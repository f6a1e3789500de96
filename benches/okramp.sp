BerylTap slow vdda ramp: out against ain0 while ok is high, and ok's rises

* vddc up first, the core enables ch0 at 2 us, vdda ramps from 0 to its corner value in
* 100 us from 50 us; ain0 is one of the three levels of the rows (.param ain)
* okramp.py reads the record: rises of ok after pd falls, the worst |out - ain0| while ok is
* high from the controller's settle time (1.92 us) after each rise, and the supplies at which
* out holds ain0 to 0.5 mV and 1 mV whatever ok says
.param ain=1.6
vvdda vdda_s 0 pwl(0 0 50u 0 150u {vdd})
rvdda vdda_s vdda 0.5
vvddc vddc_s 0 pwl(0 0 1u {vddc})
rvddc vddc_s vddc 1

.include macro_rig.inc
.param cpad=10p

vain0 ain0_s 0 dc {ain}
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
ven en_s 0 pwl(0 0 2u 0 2.002u {vddc})
vtm tm_s 0 dc 0
vpd pd_s 0 pwl(0 0 1u {vddc} 2u {vddc} 2.002u 0)

.save v(vddc) v(pd) v(ok) v(out) v(ain0) v(vdda)
.control
set num_threads=1
* steps held to 20 ns: with 100 ns the run stopped at slow_cold with 'timestep too small'
* at vdda near 0.68 V
tran 20n 170u 0 20n uic
set wr_singlescale
wrdata okramp_record v(vddc) v(pd) v(ok) v(out) v(ain0) v(vdda)
.endc
.end
