BerylTap model: ch0 through the mux into the OTA follower, a ramp at the inl bench's rate

.include ../cells/beryl_mux.sp
.include ota_rig.inc
.include mux_ch0.inc

xota vin out out vbp sense pd pdb vdda 0 beryl_ota
xmux ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 t1 t2 t3 t4 vin
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 tap1 tap2 tap3 tap4 park tmb vdda 0 beryl_mux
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
