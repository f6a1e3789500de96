OTA follower: output impedance at 0.15, 0.9 and 1.6 V, no load

.include ota_rig.inc
.param vlev=0.9

xota inp out out vbp sense pd pdb vdda 0 beryl_ota
vin ins 0 dc {vlev}
rin ins inp 1k

* 1 A ac into out, so v(out) reads ohms
iprobe 0 out dc 0 ac 1

.control
set num_threads=1
save v(out)
let zdc_max = 0
let z1m_max = 0
foreach level 0.15 0.9 1.6
  alterparam vlev = $level
  reset
  ac dec 20 10 10meg
  meas ac zdc find vm(out) at=10
  meas ac z1m find vm(out) at=1e6
  if zdc > zdc_max
    let zdc_max = zdc
  end
  if z1m > z1m_max
    let z1m_max = z1m
  end
end
if (zdc_max > 0) & (z1m_max > 0)
  echo zout_dc_ohm = $&zdc_max
  echo zout_1mhz_ohm = $&z1m_max
else
  echo char_zout: a measure failed
  quit 1
end
.endc
.end
