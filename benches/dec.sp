beryl_dec truth table and delay over every input combination

* supply
vsa vdda_s 0 {vdd}
rsa vdda_s vdda 1

* vdda-level drivers, 2 kohm + 50 fF, 2 ns edges; step k of 100 ns holds
* pd = bit 0 of k, en = bit 1, tm = bit 2, sel = k / 8
vpd pd_s 0 pulse(0 {vdd} 100n 2n 2n 98n 200n)
rpd pd_s pd 2k
cpd pd 0 50f
vpdb pdb_s 0 pulse({vdd} 0 100n 2n 2n 98n 200n)
rpdb pdb_s pdb 2k
cpdb pdb 0 50f

ven en_s 0 pulse(0 {vdd} 200n 2n 2n 198n 400n)
ren en_s en 2k
cen en 0 50f
venb enb_s 0 pulse({vdd} 0 200n 2n 2n 198n 400n)
renb enb_s enb 2k
cenb enb 0 50f

vtm tm_s 0 pulse(0 {vdd} 400n 2n 2n 398n 800n)
rtm tm_s tm 2k
ctm tm 0 50f
vtmb tmb_s 0 pulse({vdd} 0 400n 2n 2n 398n 800n)
rtmb tmb_s tmb 2k
ctmb tmb 0 50f

vs0 s0_s 0 pulse(0 {vdd} 800n 2n 2n 798n 1600n)
rs0 s0_s s0 2k
cs0 s0 0 50f
vs0b s0b_s 0 pulse({vdd} 0 800n 2n 2n 798n 1600n)
rs0b s0b_s s0b 2k
cs0b s0b 0 50f

vs1 s1_s 0 pulse(0 {vdd} 1600n 2n 2n 1598n 3200n)
rs1 s1_s s1 2k
cs1 s1 0 50f
vs1b s1b_s 0 pulse({vdd} 0 1600n 2n 2n 1598n 3200n)
rs1b s1b_s s1b 2k
cs1b s1b 0 50f

vs2 s2_s 0 pulse(0 {vdd} 3200n 2n 2n 3198n 6400n)
rs2 s2_s s2 2k
cs2 s2 0 50f
vs2b s2b_s 0 pulse({vdd} 0 3200n 2n 2n 3198n 6400n)
rs2b s2b_s s2b 2k
cs2b s2b 0 50f

xdec s0 s0b s1 s1b s2 s2b en enb tm tmb pd pdb
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 tap1 tap2 tap3 tap4 park vdda 0 beryl_dec

* one switch's 'on' input each
con0 on0 0 30f
con1 on1 0 30f
con2 on2 0 30f
con3 on3 0 30f
con4 on4 0 30f
con5 on5 0 30f
con6 on6 0 30f
con7 on7 0 30f
con8 on8 0 30f
ctap1 tap1 0 30f
ctap2 tap2 0 30f
ctap3 tap3 0 30f
ctap4 tap4 0 30f
cpark park 0 30f

.control
set num_threads=1
save v(vdda) v(on0) v(on1) v(on2) v(on3) v(on4) v(on5) v(on6) v(on7) v(on8)
+ v(tap1) v(tap2) v(tap3) v(tap4) v(park)
tran 0.2n 6.4u 0 5n
linearize

* truth table over the 64 steps
let kv = vector(64)
let pdv = kv - 2 * floor(kv / 2)
let env = floor(kv / 2) - 2 * floor(kv / 4)
let tmv = floor(kv / 4) - 2 * floor(kv / 8)
let selv = floor(kv / 8)
let tapv = selv - 4 * floor(selv / 4)
let actv = (1 - pdv) * env
let x_on0 = actv * (1 - tmv) * (selv eq 0)
let x_on1 = actv * (1 - tmv) * (selv eq 1)
let x_on2 = actv * (1 - tmv) * (selv eq 2)
let x_on3 = actv * (1 - tmv) * (selv eq 3)
let x_on4 = actv * (1 - tmv) * (selv eq 4)
let x_on5 = actv * (1 - tmv) * (selv eq 5)
let x_on6 = actv * (1 - tmv) * (selv eq 6)
let x_on7 = actv * (1 - tmv) * (selv eq 7)
let x_on8 = actv * tmv
let x_tap1 = actv * tmv * (tapv eq 0)
let x_tap2 = actv * tmv * (tapv eq 1)
let x_tap3 = actv * tmv * (tapv eq 2)
let x_tap4 = actv * tmv * (tapv eq 3)
let x_park = 1 - actv

* samples 0.2 ns apart, 500 a step; settled sample 5 ns before the next edge
let va = v(vdda)[10]
let ha = va / 2
let ramp = vector(500)
let errors = 0
let worst = 0
let checked = 0
foreach nm on0 on1 on2 on3 on4 on5 on6 on7 on8 tap1 tap2 tap3 tap4 park
  let bb = v($nm) gt ha
  let ex = x_$nm
  let k = 0
  while k < 64
    let i0 = k * 500
    let i1 = i0 + 499
    let ie = i0 + 475
    let got = bb[ie]
    let errors = errors + (got ne ex[k])
    let checked = checked + 1
    if k > 0
      let seg = bb[i0,i1]
      let last = vecmax((seg ne got) * ramp)
      let d = (last + 1) * 0.2 - 1
      if d > worst
        let worst = d
      end
    end
    let k = k + 1
  end
end

if checked eq 896
  echo dec_errors = $&errors
  echo t_dec_ns = $&worst
else
  echo error: only $&checked of 896 output bits checked
end
.endc
.end
