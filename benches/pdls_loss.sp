beryl_pdls without the core supply

* case a: vdda held, pd = 0, vddc ramped to 0 in 1 us from 1 us
vsa vdda_s 0 {vdd}
rsa vdda_s vdda 1
vsc vddc_s 0 pwl(0 {vddc} 1u {vddc} 2u 0)
rsc vddc_s vddc 1
vin in_s 0 0
rin in_s in 2k
cin in 0 50f
xa in out outb vdda vddc 0 beryl_pdls
cao out 0 200f
caob outb 0 200f

* case b: vddc held at 0, vdda ramped 0 -> vdd in 10 us
vsab vddab_s 0 pwl(0 0 10u {vdd})
rsab vddab_s vddab 1
vscb vddcb_s 0 0
rscb vddcb_s vddcb 1
vinb inb_s 0 0
rinb inb_s inb 2k
cinb inb 0 50f
xb inb outr outrb vddab vddcb 0 beryl_pdls
cbo outr 0 200f
cbob outrb 0 200f

.control
set num_threads=1
save v(vdda) v(vddc) v(out) v(vddab) v(outr) i(vsa)
tran 10n 12u 0 20n

let va = -1
meas tran va find v(vdda) at=0.5u
let trip = 0.9 * va
let tfs = -1
let ven = -1
meas tran ven find v(out) at=0.9u
meas tran tfs when v(out)=$&trip rise=1
let vend = -1
let vramp = -1
let ilast = 1
meas tran vend find v(out) at=12u
meas tran vramp find v(outr) at=12u
meas tran ilast avg i(vsa) from=11u to=12u

if ven < 0.1 * va
  if tfs > 1u
    let x = (tfs - 1u) * 1e6
    echo t_failsafe_us = $&x
  else
    echo error: out never reached 0.9 vdda
  end
else
  echo error: out not low while vddc was present
end
if vend > 0
  echo out_v = $&vend
end
if vramp > 0
  echo out_ramp_v = $&vramp
end
if ilast < 0.5
  let x = -ilast * 1e6
  echo idd_loss_ua = $&x
end
.endc
.end
