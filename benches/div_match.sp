beryl_div tap residual under mismatch

* tester pins through 50 ohm; the taps carry no current
xdiv tp_hi tp_lo t1 t2 t3 t4 0 beryl_div
vhi tp_hi_s 0 dc 2.0
rhi tp_hi_s tp_hi 50
vlo tp_lo_s 0 dc 0
rlo tp_lo_s tp_lo 50

.control
set num_threads=1
op
let x = vector(4)
let y = vector(4)
let x[0] = 0.15
let x[1] = 0.65
let x[2] = 1.10
let x[3] = 1.60
let y[0] = v(t1)
let y[1] = v(t2)
let y[2] = v(t3)
let y[3] = v(t4)
let xm = mean(x)
let ym = mean(y)
let slope = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))
let resid = y - (ym + slope * (x - xm))
let worst = vecmax(abs(resid)) * 1000
let t1v = y[0]
echo t1_v = $&t1v
echo resid_mv = $&worst
.endc
.end
