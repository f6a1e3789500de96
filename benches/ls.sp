beryl_ls and beryl_pdls: delays and static current

* supplies
vsa vdda_s 0 {vdd}
rsa vdda_s vdda 1
vsc vddc_s 0 {vddc}
rsc vddc_s vddc 1

* core-level drivers, 2 kohm + 50 fF, 1 ns edges
vls ls_s 0 pwl(0 0 200n 0 201n {vddc} 600n {vddc} 601n 0)
rls ls_s lsin 2k
cls lsin 0 50f
vpd pd_s 0 pwl(0 {vddc} 1u {vddc} 1.001u 0 2u 0 2.001u {vddc})
rpd pd_s pdin 2k
cpd pdin 0 50f

xls lsin lsout lsoutb vdda vddc 0 beryl_ls
xpd pdin pdout pdoutb vdda vddc 0 beryl_pdls

* next stages: a few decoder gates, every pd/pdb gate
clo lsout 0 20f
clob lsoutb 0 20f
cpo pdout 0 200f
cpob pdoutb 0 200f

.control
set num_threads=1
save v(lsin) v(lsout) v(pdin) v(pdout) i(vsa) v(vdda) v(vddc)
tran 0.1n 2.4u 0 2n

let va = -1
let vc = -1
meas tran va find v(vdda) at=100n
meas tran vc find v(vddc) at=100n
let ha = va / 2
let hc = vc / 2

let trise = -1
let tfall = -1
let ton = -1
let toff = -1
let ipd = 1
let ion = 1
meas tran trise trig v(lsin) val=$&hc rise=1 targ v(lsout) val=$&ha rise=1
meas tran tfall trig v(lsin) val=$&hc fall=1 targ v(lsout) val=$&ha fall=1
meas tran ton trig v(pdin) val=$&hc fall=1 targ v(pdout) val=$&ha fall=1
meas tran toff trig v(pdin) val=$&hc rise=1 targ v(pdout) val=$&ha rise=1
meas tran ipd avg i(vsa) from=800n to=1000n
meas tran ion avg i(vsa) from=1.6u to=1.8u

if trise > 0
  let x = trise * 1e9
  echo t_rise_ns = $&x
else
  echo error: ls rising edge not found
end
if tfall > 0
  let x = tfall * 1e9
  echo t_fall_ns = $&x
else
  echo error: ls falling edge not found
end
if ton > 0
  let x = ton * 1e9
  echo pdls_t_on_ns = $&x
else
  echo error: pdls release edge not found
end
if toff > 0
  let x = toff * 1e9
  echo pdls_t_off_ns = $&x
else
  echo error: pdls power-down edge not found
end
if ion < 0.5
  let x = -ion * 1e6
  echo idd_static_ua = $&x
end
if ipd < 0.5
  let x = -ipd * 1e6
  echo idd_pd_ua = $&x
end
.endc
.end
