.subckt beryl_pdls in out outb vdda vddc vss

* input inverter on vddc
* ena follows vddc down when the core rail is lost, so xnd turns off
xpi ena in vddc vddc sg13_hv_pmos w=1u l=0.5u
xni ena in vss vss sg13_hv_nmos w=0.5u l=0.6u
* wire estimate
cena ena vss 3f

* ratioed node: high means power down
* 2u pull-down sinks ~20x the load at vddc 1.08 V, ss, 0 C
xnd hold ena vss vss sg13_hv_nmos w=2u l=0.6u
* always-on load, ~2 uA at 3.3 V; two 7.5u in series for l = 15u
xpl1 hold vss mid vdda sg13_hv_pmos w=0.3u l=7.5u
xpl2 mid vss vdda vdda sg13_hv_pmos w=0.3u l=7.5u
* wire estimate
chold hold vss 3f

* buffer chain
* small first stage keeps the weak node light
xp1 holdb hold vdda vdda sg13_hv_pmos w=0.6u l=0.5u
xn1 holdb hold vss vss sg13_hv_nmos w=0.3u l=0.6u
xp2 hold2 holdb vdda vdda sg13_hv_pmos w=2u l=0.5u
xn2 hold2 holdb vss vss sg13_hv_nmos w=1u l=0.6u
* wire estimate
choldb holdb vss 3f
chold2 hold2 vss 3f

* output drivers, ~200 fF of pd/pdb gates each
xpo out holdb vdda vdda sg13_hv_pmos w=8u l=0.5u ng=2
xno out holdb vss vss sg13_hv_nmos w=4u l=0.6u
xpob outb hold2 vdda vdda sg13_hv_pmos w=8u l=0.5u ng=2
xnob outb hold2 vss vss sg13_hv_nmos w=4u l=0.6u

.ends beryl_pdls
