OTA follower: rising and falling slew rate into 10 pF

.include ota_rig.inc

xota inp out out vbp sense pd pdb vdda 0 beryl_ota

* 0.15 to 1.6 V and back, 10 ns edges, 1 kohm source
vin ins 0 pulse(0.15 1.6 1u 10n 10n 4u 20u)
rin ins inp 1k
cload out 0 10p

.control
set num_threads=1
save v(out)
tran 2n 9u 0 5n

* 10 and 90 % of the 1.45 V step; a failed meas leaves its vector as it was
let t10r = 0
let t90r = 0
let t90f = 0
let t10f = 0
meas tran t10r when v(out)=0.295 rise=1
meas tran t90r when v(out)=1.455 rise=1
meas tran t90f when v(out)=1.455 fall=1
meas tran t10f when v(out)=0.295 fall=1
if (t90r > t10r) & (t10r > 1u) & (t10f > t90f) & (t90f > t90r)
  let sr_up_vus = 1.16 / (t90r - t10r) / 1e6
  let sr_dn_vus = 1.16 / (t10f - t90f) / 1e6
  echo sr_up_vus = $&sr_up_vus
  echo sr_dn_vus = $&sr_dn_vus
else
  echo slew: out did not cross 10 and 90 % in order
  quit 1
end
.endc
.end
