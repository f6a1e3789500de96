OTA follower at 0.9 V: input offset

vdda vdda 0 {vdd}
vddc vddc 0 {vddc}

* bench current with its source impedance
ibench 0 ibias dc 10u
rbench ibias 0 10meg
cbench ibias 0 5p

* power-down held low through the driver impedance
vpd pds 0 0
rpd pds pd 2k
cpd pd 0 50f
vpdb pdbs 0 {vdd}
rpdb pdbs pdb 2k
cpdb pdb 0 50f

xbias ibias vbp sense ok pd pdb vdda vddc 0 beryl_bias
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
