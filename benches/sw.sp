beryl_sw on-resistance, make and break timing, off leakage

xsw a b on vdda 0 beryl_sw

* supply
vsup sup 0 {vdd}
rsup sup supm 1
vmd supm vdda 0

* control: off, make at 100 ns, break at 600 ns
von onsrc 0 pulse(0 {vdd} 100n 2n 2n 498n 2000n)
ron onsrc on 2k
con on 0 50f

* a through 1 kohm, ammeter on the pin
va asrc 0 1.6
rra asrc ain 1k
vma ain a 0

* b: 1 pF, held at 0.15 V through 1 kohm
cb b 0 1p
vmb bnet b 0
rrb bsrc bnet 1k
vb bsrc 0 0.15

.csparam vsupply = {vdd}

.control
set num_threads=1
save v(on) v(a) v(b) i(vma) i(vmb) i(vmd) v(xsw.gs) v(xsw.gn) v(xsw.enb) v(xsw.gpo) v(xsw.m)

* dc on-resistance, switch on, 50 mV across
alter @von[pulse] = [ $&vsupply $&vsupply 0 1n 1n 1 2 ]
let rmax = 0
foreach v 0.15 0.9 1.6
  alter va dc = $v
  let vbv = $v - 0.05
  alter vb dc = $&vbv
  op
  let r = (v(a) - v(b)) / i(vma) / 1000
  if $v = 0.15
    echo ron_lo_kohm = $&r
  end
  if $v = 0.9
    echo ron_mid_kohm = $&r
  end
  if $v = 1.6
    echo ron_hi_kohm = $&r
  end
  if r > rmax
    let rmax = r
  end
end
echo ron_max_kohm = $&rmax

* make and break, a = 1.6 V, b held at 0.15 V
alter va dc = 1.6
alter vb dc = 0.15
alter @von[pulse] = [ 0 $&vsupply 100n 2n 2n 498n 2000n ]
tran 0.1n 1000n
let vhalf = vsupply / 2
meas tran t_rise when v(on) = vhalf rise=1
meas tran t_fall when v(on) = vhalf fall=1
meas tran i_on find i(vma) at=550n
let i_1pct = 0.01 * i_on
meas tran t_conduct when i(vma) = i_1pct rise=1 from=100n
meas tran t_open when i(vma) = i_1pct fall=1 from=600n
meas tran t_shunt_open when v(xsw.gs) = 0.5 fall=1 from=90n
meas tran t_shunt_close when v(xsw.gs) = 0.5 rise=1 from=590n
meas tran i_end find i(vmb) at=999n
meas tran i_supply find i(vmd) at=999n
if (t_rise > 0) & (t_fall > 0) & (t_conduct > t_rise) & (t_open > t_fall) & (t_shunt_open > 0) & (t_shunt_close > 0)
  let ton = (t_conduct - t_rise) * 1e9
  let toff = (t_open - t_fall) * 1e9
  let gap = ton - toff
  let lead = (t_conduct - t_shunt_open) * 1e9
  let lag = (t_shunt_close - t_open) * 1e9
  let leak = abs(i_end) * 1e9
  let idd = abs(i_supply) * 1e9
  echo t_on_ns = $&ton
  echo t_off_ns = $&toff
  echo bbm_gap_ns = $&gap
  echo shunt_lead_ns = $&lead
  echo shunt_lag_ns = $&lag
  echo leak_na = $&leak
  echo idd_off_na = $&idd
else
  echo sw: a timing measure failed
end
.endc
.end
