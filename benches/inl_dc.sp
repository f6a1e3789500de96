OTA follower: INL from a dc sweep, 0.15 to 1.6 V in 10 mV steps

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
set wr_singlescale
save v(out)
dc vin 0.15 1.6 0.01
wrdata inl_dc v(out)
.endc
.end
