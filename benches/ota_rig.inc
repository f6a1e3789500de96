* the OTA's own rig: supplies, bench current, power-down drivers and the bias; the deck
* places xota and its input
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
