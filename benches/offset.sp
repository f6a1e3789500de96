OTA follower at 0.9 V: input offset

.include ota_rig.inc

xota inp out out vbp sense pd pdb vdda 0 beryl_ota

vin ins 0 dc 0.9
rin ins inp 1k
cload out 0 10p

.control
set num_threads=1
save v(out) v(ins)
op
let vos_mv = (v(out) - v(ins)) * 1000
echo vos_mv = $&vos_mv
.endc
.end
