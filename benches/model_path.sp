BerylTap model: ch0's path through the mux, on-resistance and leakage at each level

.include ../cells/beryl_mux.sp

vdda vdda 0 {vdd}

.include mux_ch0.inc

* ch0 through 1 kohm, the others at their idle levels
vain0 ain0_s 0 dc 0.9
rain0 ain0_s ain0 1k
vain1 ain1_s 0 dc 0.35
rain1 ain1_s ain1 1k
vain2 ain2_s 0 dc 0.5
rain2 ain2_s ain2 1k
vain3 ain3_s 0 dc 0.65
rain3 ain3_s ain3 1k
vain4 ain4_s 0 dc 0.8
rain4 ain4_s ain4 1k
vain5 ain5_s 0 dc 0.95
rain5 ain5_s ain5 1k
vain6 ain6_s 0 dc 1.1
rain6 ain6_s ain6 1k
vain7 ain7_s 0 dc 1.25
rain7 ain7_s ain7 1k

* test divider between the tester pins
vtphi tp_hi_s 0 dc 2.0
rtphi tp_hi_s tp_hi 50
vtplo tp_lo_s 0 dc 0
rtplo tp_lo_s tp_lo 50
xdiv tp_hi tp_lo t1 t2 t3 t4 0 beryl_div

xmux ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 t1 t2 t3 t4 vin
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 tap1 tap2 tap3 tap4 park tmb vdda 0 beryl_mux

* the ota's input draws no dc current; the probe current measures the path's resistance
iprobe vin 0 dc 0
cvin vin 0 1p

.control
set num_threads=1
save v(vin) v(ain0_s)
foreach level 0.11 0.13 0.15 0.16 0.17 0.18 0.2 0.22 0.25 0.3 0.35 0.4 0.5 0.65 0.8 0.95 1.1 1.25 1.4 1.5 1.55 1.6 1.64
  alter vain0 dc = $level
  alter iprobe dc = 0
  op
  let drop = v(ain0_s) - v(vin)
  echo open $level $&drop
  alter iprobe dc = 10u
  op
  let drop = v(ain0_s) - v(vin)
  echo probed $level $&drop
end
.endc
.end
