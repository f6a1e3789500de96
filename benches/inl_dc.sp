OTA follower: INL from a dc sweep, 0.15 to 1.6 V in 10 mV steps

.include ota_rig.inc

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
