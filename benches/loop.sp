OTA near open loop: gain, GBW and phase margin into {cload}

.include ota_rig.inc

xota inp inn out vbp sense pd pdb vdda 0 beryl_ota

vin ins 0 dc 0.9 ac 1
rin ins inp 1k
rfb out inn 1meg
cfb inn 0 1
cload out 0 {cload}

.control
set num_threads=1
save v(out) i(vdda)

op
let idd_ua = -i(vdda) * 1e6
let vout_v = v(out)
echo idd_ua = $&idd_ua
echo vout_v = $&vout_v

ac dec 40 1 1g
let mag = db(v(out))
let phase = 180 / pi * cph(v(out))
set wr_singlescale
wrdata loop_ac mag phase
meas ac gain_db find mag at=10
meas ac fu when mag=0 fall=1
meas ac phase_u find phase when mag=0 fall=1
let gbw_mhz = fu / 1e6
let pm_deg = 180 + phase_u
echo gain_db = $&gain_db
echo gbw_mhz = $&gbw_mhz
echo pm_deg = $&pm_deg

* ends of the range
alter vin dc=0.15
ac dec 10 1 100
let mag = db(v(out))
meas ac gain_lo_db find mag at=10
echo gain_lo_db = $&gain_lo_db
alter vin dc=1.6
ac dec 10 1 100
let mag = db(v(out))
meas ac gain_hi_db find mag at=10
echo gain_hi_db = $&gain_hi_db
.endc
.end
