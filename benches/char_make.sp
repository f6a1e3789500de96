beryl_sw make into an empty bus: dip of a 5 pF observed node behind 3 kohm, and its recovery

xsw obs b on vdda 0 beryl_sw

vsup sup 0 {vdd}
rsup sup vdda 1

* make at 100 ns
von onsrc 0 pwl(0 0 100n 0 102n {vdd})
ron onsrc on 2k
con on 0 50f

* observed node at 1.6 V, the bus parked at 0 V
vobs osrc 0 1.6
rob osrc obs 3k
cobs obs 0 5p
cb b 0 1p
.ic v(b)=0

.control
set num_threads=1
save v(obs) v(b)
tran 0.1n 2u
meas tran vmin min v(obs) from=100n to=2u
let lim1 = 1.6 - 1m
let lim01 = 1.6 - 0.1m
meas tran t1 when v(obs)=$&lim1 rise=last
meas tran t01 when v(obs)=$&lim01 rise=last
meas tran vfin find v(obs) at=2u
if (vfin > lim01) & (t01 > t1) & (t1 > 100n)
  let dip = (1.6 - vmin) * 1000
  let w1 = (t1 - 100n) * 1e9
  let w01 = (t01 - 100n) * 1e9
  echo make_dip_mv = $&dip
  echo make_recover_1mv_ns = $&w1
  echo make_recover_0mv1_ns = $&w01
else
  echo char_make: the observed node did not recover
  quit 1
end
.endc
.end
