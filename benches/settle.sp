BerylTap settling, 1 V step from a 1 kohm source into 10 pF

.include supplies.inc
.include macro_rig.inc
.param cpad=10p

* power-up to 10 us; ch0 steps 0.5 -> 1.5 V at 10 us and back at 16 us, 1 ns edges
vain0 ain0_s 0 pwl(0 0.5 10u 0.5 10.001u 1.5 16u 1.5 16.001u 0.5)
vain1 ain1_s 0 dc 0.35
vain2 ain2_s 0 dc 0.50
vain3 ain3_s 0 dc 0.65
vain4 ain4_s 0 dc 0.80
vain5 ain5_s 0 dc 0.95
vain6 ain6_s 0 dc 1.10
vain7 ain7_s 0 dc 1.25
vtphi tp_hi_s 0 dc 2.0
vtplo tp_lo_s 0 dc 0
vsel0 sel0_s 0 dc 0
vsel1 sel1_s 0 dc 0
vsel2 sel2_s 0 dc 0
ven en_s 0 dc {vddc}
vtm tm_s 0 dc 0
vpd pd_s 0 dc 0

.save v(out) v(ain0)
.control
set num_threads=1
tran 2n 22u 0 5n uic
meas tran vhi find v(out) at=15.9u
meas tran vlo find v(out) at=21.9u
let eup = abs(v(out) - vhi)
let edn = abs(v(out) - vlo)
meas tran tup when eup=1m fall=LAST from=10u to=15.9u
meas tran tdn when edn=1m fall=LAST from=16u to=21.9u
if (tup > 10u) & (tdn > 16u)
  let t_up = (tup - 10.0005u) * 1e6
  let t_dn = (tdn - 16.0005u) * 1e6
  let worst = t_up
  if t_dn > worst
    let worst = t_dn
  end
  echo t_up_us = $&t_up
  echo t_dn_us = $&t_dn
  echo t_settle_us = $&worst
else
  echo settle measurement failed
  quit 1
end
.endc
.end
