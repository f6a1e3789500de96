.subckt beryl_ls in out outb vdda vddc vss

* input inverter on vddc, pmos wide for vddc 1.08 V
xpi inb in vddc vddc sg13_hv_pmos w=2u l=0.5u
xni inb in vss vss sg13_hv_nmos w=1u l=0.6u
* wire estimate
cinb inb vss 3f

* pull-downs, gates at core level
* 2u: 2.3x the latch pmos at vddc 1.08 V, sf, 0 C, 3.6 V
xn1 x in vss vss sg13_hv_nmos w=2u l=0.6u
xn2 y inb vss vss sg13_hv_nmos w=2u l=0.6u

* cross-coupled pull-ups, weak so the pull-downs win
xp1 x y vdda vdda sg13_hv_pmos w=0.3u l=2u
xp2 y x vdda vdda sg13_hv_pmos w=0.3u l=2u
* weak cross-coupled keepers: without vddc the latch still resolves to the rails as vdda
* rises, so no output inverter or decoder gate is left at mid-supply drawing current
xk1 x y vss vss sg13_hv_nmos w=0.3u l=2u
xk2 y x vss vss sg13_hv_nmos w=0.3u l=2u
* wire estimate
cx x vss 3f
cy y vss 3f

* output inverters, a few decoder gates each
xpo out x vdda vdda sg13_hv_pmos w=1u l=0.5u
xno out x vss vss sg13_hv_nmos w=0.5u l=0.6u
xpob outb y vdda vdda sg13_hv_pmos w=1u l=0.5u
xnob outb y vss vss sg13_hv_nmos w=0.5u l=0.6u

.ends beryl_ls
