BerylTap brown-out: vdda dips to 2.0 V for 20 us while ch0 is read, controller in the loop

* timeline, also read by benches/brownout.py: vdda leaves its corner value at tdip, is at
* vlow from tdip + tedge for tlow, and is back at tdip + 2 tedge + tlow
.param treset=1.2u tdip=12u tedge=1u tlow=20u vlow=2.0 tstop=44u
.csparam tstop = {tstop}

* supplies: vdda with the dip, vddc steady
vvdda vdda_s 0 pwl(0 0 1u {vdd} {tdip} {vdd} {tdip + tedge} {vlow}
+ {tdip + tedge + tlow} {vlow} {tdip + 2 * tedge + tlow} {vdd})
rvdda vdda_s vdda 0.5
vvddc vddc_s 0 pwl(0 0 1u {vddc})
rvddc vddc_s vddc 1
cdda vdda 0 1n
cddc vddc 0 100p

.include macro_rig.inc
.param cpad=10p

* ch0 at the top of the range, where the path needs the most headroom
vain0 ain0_s 0 dc 1.6
vain1 ain1_s 0 dc 0.35
vain2 ain2_s 0 dc 0.50
vain3 ain3_s 0 dc 0.65
vain4 ain4_s 0 dc 0.80
vain5 ain5_s 0 dc 0.95
vain6 ain6_s 0 dc 1.10
vain7 ain7_s 0 dc 1.25
vtphi tp_hi_s 0 dc 2.0
vtplo tp_lo_s 0 dc 0

* controller: rtl/beryl_ctrl.sv in icarus, its clock running from the reset release to the end
aclk [clk] clk_src
.model clk_src d_source(input_file="brownout_clock.txt")
areq [rst_n rs2 rs1 rs0 rtm ren rpd] req_src
.model req_src d_source(input_file="brownout_requests.txt")
aok [ok] [dok] ok_in
.model ok_in adc_bridge(in_low={vddc/2} in_high={vddc/2})
actrl [clk rst_n dok rs2 rs1 rs0 rtm ren rpd] [ds2 ds1 ds0 den dtm dpd drdy] ctrl
* clock to output 113 ns, longer than the largest step and off the clock's 10 ns grid; the
* post script takes it off ready's edges
.model ctrl d_cosim simulation="ivlng" sim_args=["beryl_ctrl_cosim.vvp"] delay=113n
adrv [ds0 ds1 ds2 den dtm dpd drdy] [sel0_s sel1_s sel2_s en_s tm_s pd_s ready_s] drv
.model drv dac_bridge(out_low=0 out_high={vddc} out_undef={vddc/2}
+ t_rise=5n t_fall=5n input_load=1f)
rready ready_s 0 1meg
* d_cosim hands on one change of its outputs a step: pd falls at the 7th edge after the reset
* release and en rises at the 8th, so a time point sits between them, and one 1 ns before each
* reaches its bridge
vmark mark 0 pwl(0 0 0.112u 0 {treset + 0.135u} 0 {treset + 0.242u} 0 {treset + 0.262u} 0)

.save v(ready_s) v(ok) v(out) v(ain0) v(vdda)
.control
set num_threads=1
tran 20n $&tstop 0 100n uic
set wr_singlescale
set wr_vecnames
wrdata brownout_record.txt v(ready_s) v(ok) v(out) v(ain0) v(vdda)
.endc
.end
