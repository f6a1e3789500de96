BerylTap beryl_mux crosstalk at 1 MHz, the mux alone: channel mode and test mode

* Channel mode: ch0 on behind 1 kohm; each other input in turn carries 1 V ac behind 1 kohm,
* then each tap line behind its source resistance.
* Test mode: tap 3 and ch8 on, t3 behind 18 kohm (the divider's source at tap 3); each input
* ain0..ain7 in turn carries 1 V ac behind 1 kohm. The figure is the largest |v(vin)| at
* 1 MHz over the aggressors, in dB; the OTA's input is a capacitor on vin.

xmux ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 t1 t2 t3 t4 vin
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 tap1 tap2 tap3 tap4 park tmb vdda 0 beryl_mux

vdda vdda 0 {vdd}
* the ota's input pair on vin
cvin vin 0 0.3p

* switch commands: channel mode (ch0 on, the tap bus parked) at first, test mode set by the
* control block
.include mux_ch0.inc

* inputs at distinct levels behind 1 kohm; the taps behind the divider's source resistance
* (40 units of ~1.8 kohm, taps after 3, 13, 22 and 32 units: 5.0, 16.0, 18.0 and 11.8 kohm)
vain0 ain0_s 0 dc 0.90 ac 0
vain1 ain1_s 0 dc 0.35 ac 0
vain2 ain2_s 0 dc 0.50 ac 0
vain3 ain3_s 0 dc 0.65 ac 0
vain4 ain4_s 0 dc 0.80 ac 0
vain5 ain5_s 0 dc 0.95 ac 0
vain6 ain6_s 0 dc 1.10 ac 0
vain7 ain7_s 0 dc 1.25 ac 0
rain0 ain0_s ain0 1k
rain1 ain1_s ain1 1k
rain2 ain2_s ain2 1k
rain3 ain3_s ain3 1k
rain4 ain4_s ain4 1k
rain5 ain5_s ain5 1k
rain6 ain6_s ain6 1k
rain7 ain7_s ain7 1k
vt1 t1_s 0 dc 0.15 ac 0
vt2 t2_s 0 dc 0.65 ac 0
vt3 t3_s 0 dc 1.10 ac 0
vt4 t4_s 0 dc 1.60 ac 0
rt1 t1_s t1 5.0k
rt2 t2_s t2 16.0k
rt3 t3_s t3 18.0k
rt4 t4_s t4 11.8k

.csparam vsup = {vdd}

.control
set num_threads=1
let worst_ch = -400
let worst_tm = -400
* channel mode: ch0 selected, each other input and each tap line the aggressor
foreach src vain1 vain2 vain3 vain4 vain5 vain6 vain7 vt1 vt2 vt3 vt4
  alter $src acmag = 1
  ac lin 1 1meg 1meg
  let dbv = db(mag(v(vin)))
  echo channel mode, $src driven: $&dbv dB
  if dbv > worst_ch
    let worst_ch = dbv
  end
  alter $src acmag = 0
  destroy all
end
* test mode: tap 3 through ch8, every input the aggressor in turn
alter von0 dc = 0
alter von8 dc = $&vsup
alter vtap3 dc = $&vsup
alter vtmb dc = 0
op
let vt3 = v(vin)
echo test mode, vin at dc: $&vt3 V
if abs(vt3 - 1.10) > 0.01
  echo mux_xtalk: tap 3 did not reach vin in test mode
  quit 1
end
destroy all
foreach k 0 1 2 3 4 5 6 7
  alter vain$k acmag = 1
  ac lin 1 1meg 1meg
  let dbv = db(mag(v(vin)))
  echo test mode, ain$k driven: $&dbv dB
  if dbv > worst_tm
    let worst_tm = dbv
  end
  alter vain$k acmag = 0
  destroy all
end
echo xtalk_ch_db = $&worst_ch
echo xtalk_tm_db = $&worst_tm
let worst = worst_ch
if worst_tm > worst
  let worst = worst_tm
end
echo xtalk_db = $&worst
.endc
.end
