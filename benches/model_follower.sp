BerylTap model: OTA follower static error at each level, noise density at 0.9 V

.include ota_rig.inc

xota vin out out vbp sense pd pdb vdda 0 beryl_ota

* source noiseless: the model adds the switch's own noise
vin ins 0 dc 0.9 ac 1
rin ins vin 1k noisy=0
cload out 0 10p

.control
set num_threads=1
* noise first, so its plot is noise1
noise v(out) vin dec 20 10 1meg
setplot noise1
set wr_singlescale
wrdata follower_noise inoise_spectrum

* levels denser at the bottom, where the output stage bends
foreach level 0.11 0.13 0.15 0.16 0.17 0.18 0.2 0.22 0.25 0.3 0.35 0.4 0.5 0.65 0.8 0.95 1.1 1.25 1.4 1.5 1.55 1.6 1.64
  alter vin dc = $level
  op
  let e = v(out) - v(ins)
  echo static $level $&e
end
.endc
.end
