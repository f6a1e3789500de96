BerylTap model: ch0 through the mux into the OTA follower, a ramp at the inl bench's rate

.include ../cells/beryl_mux.sp

vdda vdda 0 {vdd}
vddc vddc 0 {vddc}

ibench 0 ibias dc 10u
rbench ibias 0 10meg
cbench ibias 0 5p

vpd pds 0 0
rpd pds pd 2k
cpd pd 0 50f
vpdb pdbs 0 {vdd}
rpdb pdbs pdb 2k
cpdb pdb 0 50f

xbias ibias vbp sense ok pd pdb vdda vddc 0 beryl_bias
xota vin out out vbp sense pd pdb vdda 0 beryl_ota

* ch0 selected and enabled at vdda levels
vs0 s0 0 0
vs0b s0b 0 {vdd}
vs1 s1 0 0
vs1b s1b 0 {vdd}
vs2 s2 0 0
vs2b s2b 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vtm tm 0 0
vtmb tmb 0 {vdd}
xmux ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 t1 t2 t3 t4 vin
+ s0 s0b s1 s1b s2 s2b en enb tm tmb pd pdb vdda 0 beryl_mux
xdiv tp_hi tp_lo t1 t2 t3 t4 0 beryl_div
vtphi tp_hi 0 dc 2.0
vtplo tp_lo 0 dc 0
cw_out out 0 60f

* 0.4 to 1.4 V at 76.5 mV/us, the rate of the inl triangle; the other inputs idle
vin ins 0 pwl(0 0.4 2u 0.4 15.07u 1.4 20u 1.4)
rin ins ain0 1k
rain1 ain1 0 1meg
rain2 ain2 0 1meg
rain3 ain3 0 1meg
rain4 ain4 0 1meg
rain5 ain5 0 1meg
rain6 ain6 0 1meg
rain7 ain7 0 1meg
cload out 0 10p

.control
set num_threads=1
set wr_singlescale
save v(ins) v(out)
tran 10n 20u 0 20n
wrdata follower_ramp v(ins) v(out)
.endc
.end
