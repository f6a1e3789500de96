beryl_sw charge drawn from the observed node at a make and a break

xsw obs b on vdda 0 beryl_sw

* supply
vsup sup 0 {vdd}
rsup sup vdda 1

* control: make at 100 ns, break at 700 ns
von onsrc 0 pulse(0 {vdd} 100n 2n 2n 598n 2000n)
ron onsrc on 2k
con on 0 50f

* observed node: 5 pF behind 3 kohm from 1.6 V, ammeter in the feed
vobs osrc 0 1.6
rob osrc ofeed 3k
vmo ofeed obs 0
cobs obs 0 5p

* bus
cb b 0 1p

.ic v(b)=0

.control
set num_threads=1
save v(obs) v(b) i(vmo)
tran 0.1n 1300n
meas tran q_make integ i(vmo) from=90n to=690n
meas tran q_break integ i(vmo) from=690n to=1290n
meas tran v_pre find v(obs) at=690n
meas tran v_min min v(obs) from=690n to=1290n
meas tran v_b find v(b) at=690n
if (v_pre > 1.5) & (v_min > 0) & (v_b > 1.5)
  let qm = q_make * 1e12
  let qb = q_break * 1e12
  let dip = (v_pre - v_min) * 1000
  echo q_make_pc = $&qm
  echo q_break_pc = $&qb
  echo dip_mv = $&dip
else
  echo qinj: a measure failed
end
.endc
.end
