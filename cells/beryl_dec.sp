.subckt beryl_dec s0 s0b s1 s1b s2 s2b en enb tm tmb pd pdb
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 tap1 tap2 tap3 tap4 park vdda vss

* sizes: every gate swings 0 to vdda, so NMOS l = 0.6 um and PMOS l = 0.5 um (DR8); widths
* stay near the minimum, as each node drives a few gates and one switch driver, and edges of
* a few ns leave most of the 20 ns sw_off budget to the switch's own driver

* park = not (pdb and en), also the switch-off term of every output
xpk1 park pdb vdda vdda sg13_hv_pmos w=0.6u l=0.5u
xpk2 park en vdda vdda sg13_hv_pmos w=0.6u l=0.5u
xnk1 park pdb nk vss sg13_hv_nmos w=1u l=0.6u
xnk2 nk en vss vss sg13_hv_nmos w=1u l=0.6u

* act = pdb and en
xpa1 na pd vdda vdda sg13_hv_pmos w=1u l=0.5u
xpa2 act enb na vdda sg13_hv_pmos w=1u l=0.5u
xna1 act pd vss vss sg13_hv_nmos w=0.4u l=0.6u
xna2 act enb vss vss sg13_hv_nmos w=0.4u l=0.6u
* wire estimate
cact act vss 3f

* gn low: channel mode, gt low: test mode
xpg1 gn act vdda vdda sg13_hv_pmos w=1u l=0.5u
xpg2 gn tmb vdda vdda sg13_hv_pmos w=1u l=0.5u
xng1 gn act ngm vss sg13_hv_nmos w=1u l=0.6u
xng2 ngm tmb vss vss sg13_hv_nmos w=1u l=0.6u
xpt1 gt act vdda vdda sg13_hv_pmos w=1u l=0.5u
xpt2 gt tm vdda vdda sg13_hv_pmos w=1u l=0.5u
xnt1 gt act nt vss sg13_hv_nmos w=1u l=0.6u
xnt2 nt tm vss vss sg13_hv_nmos w=1u l=0.6u
* wire estimate, gn spans eight gates
cgn gn vss 10f
cgt gt vss 6f

* channel outputs: nor4 of gn and the three select terms
* four series pmos at 1u drive 30 fF in ~1 ns
xp0a n0a gn vdda vdda sg13_hv_pmos w=1u l=0.5u
xp0b n0b s2 n0a vdda sg13_hv_pmos w=1u l=0.5u
xp0c n0c s1 n0b vdda sg13_hv_pmos w=1u l=0.5u
xp0d on0 s0 n0c vdda sg13_hv_pmos w=1u l=0.5u
xn0a on0 gn vss vss sg13_hv_nmos w=0.4u l=0.6u
xn0b on0 s2 vss vss sg13_hv_nmos w=0.4u l=0.6u
xn0c on0 s1 vss vss sg13_hv_nmos w=0.4u l=0.6u
xn0d on0 s0 vss vss sg13_hv_nmos w=0.4u l=0.6u

xp1a n1a gn vdda vdda sg13_hv_pmos w=1u l=0.5u
xp1b n1b s2 n1a vdda sg13_hv_pmos w=1u l=0.5u
xp1c n1c s1 n1b vdda sg13_hv_pmos w=1u l=0.5u
xp1d on1 s0b n1c vdda sg13_hv_pmos w=1u l=0.5u
xn1a on1 gn vss vss sg13_hv_nmos w=0.4u l=0.6u
xn1b on1 s2 vss vss sg13_hv_nmos w=0.4u l=0.6u
xn1c on1 s1 vss vss sg13_hv_nmos w=0.4u l=0.6u
xn1d on1 s0b vss vss sg13_hv_nmos w=0.4u l=0.6u

xp2a n2a gn vdda vdda sg13_hv_pmos w=1u l=0.5u
xp2b n2b s2 n2a vdda sg13_hv_pmos w=1u l=0.5u
xp2c n2c s1b n2b vdda sg13_hv_pmos w=1u l=0.5u
xp2d on2 s0 n2c vdda sg13_hv_pmos w=1u l=0.5u
xn2a on2 gn vss vss sg13_hv_nmos w=0.4u l=0.6u
xn2b on2 s2 vss vss sg13_hv_nmos w=0.4u l=0.6u
xn2c on2 s1b vss vss sg13_hv_nmos w=0.4u l=0.6u
xn2d on2 s0 vss vss sg13_hv_nmos w=0.4u l=0.6u

xp3a n3a gn vdda vdda sg13_hv_pmos w=1u l=0.5u
xp3b n3b s2 n3a vdda sg13_hv_pmos w=1u l=0.5u
xp3c n3c s1b n3b vdda sg13_hv_pmos w=1u l=0.5u
xp3d on3 s0b n3c vdda sg13_hv_pmos w=1u l=0.5u
xn3a on3 gn vss vss sg13_hv_nmos w=0.4u l=0.6u
xn3b on3 s2 vss vss sg13_hv_nmos w=0.4u l=0.6u
xn3c on3 s1b vss vss sg13_hv_nmos w=0.4u l=0.6u
xn3d on3 s0b vss vss sg13_hv_nmos w=0.4u l=0.6u

xp4a n4a gn vdda vdda sg13_hv_pmos w=1u l=0.5u
xp4b n4b s2b n4a vdda sg13_hv_pmos w=1u l=0.5u
xp4c n4c s1 n4b vdda sg13_hv_pmos w=1u l=0.5u
xp4d on4 s0 n4c vdda sg13_hv_pmos w=1u l=0.5u
xn4a on4 gn vss vss sg13_hv_nmos w=0.4u l=0.6u
xn4b on4 s2b vss vss sg13_hv_nmos w=0.4u l=0.6u
xn4c on4 s1 vss vss sg13_hv_nmos w=0.4u l=0.6u
xn4d on4 s0 vss vss sg13_hv_nmos w=0.4u l=0.6u

xp5a n5a gn vdda vdda sg13_hv_pmos w=1u l=0.5u
xp5b n5b s2b n5a vdda sg13_hv_pmos w=1u l=0.5u
xp5c n5c s1 n5b vdda sg13_hv_pmos w=1u l=0.5u
xp5d on5 s0b n5c vdda sg13_hv_pmos w=1u l=0.5u
xn5a on5 gn vss vss sg13_hv_nmos w=0.4u l=0.6u
xn5b on5 s2b vss vss sg13_hv_nmos w=0.4u l=0.6u
xn5c on5 s1 vss vss sg13_hv_nmos w=0.4u l=0.6u
xn5d on5 s0b vss vss sg13_hv_nmos w=0.4u l=0.6u

xp6a n6a gn vdda vdda sg13_hv_pmos w=1u l=0.5u
xp6b n6b s2b n6a vdda sg13_hv_pmos w=1u l=0.5u
xp6c n6c s1b n6b vdda sg13_hv_pmos w=1u l=0.5u
xp6d on6 s0 n6c vdda sg13_hv_pmos w=1u l=0.5u
xn6a on6 gn vss vss sg13_hv_nmos w=0.4u l=0.6u
xn6b on6 s2b vss vss sg13_hv_nmos w=0.4u l=0.6u
xn6c on6 s1b vss vss sg13_hv_nmos w=0.4u l=0.6u
xn6d on6 s0 vss vss sg13_hv_nmos w=0.4u l=0.6u

xp7a n7a gn vdda vdda sg13_hv_pmos w=1u l=0.5u
xp7b n7b s2b n7a vdda sg13_hv_pmos w=1u l=0.5u
xp7c n7c s1b n7b vdda sg13_hv_pmos w=1u l=0.5u
xp7d on7 s0b n7c vdda sg13_hv_pmos w=1u l=0.5u
xn7a on7 gn vss vss sg13_hv_nmos w=0.4u l=0.6u
xn7b on7 s2b vss vss sg13_hv_nmos w=0.4u l=0.6u
xn7c on7 s1b vss vss sg13_hv_nmos w=0.4u l=0.6u
xn7d on7 s0b vss vss sg13_hv_nmos w=0.4u l=0.6u

* tap bus channel
xp8 on8 gt vdda vdda sg13_hv_pmos w=1u l=0.5u
xn8 on8 gt vss vss sg13_hv_nmos w=0.4u l=0.6u

* tap outputs: nor3 of gt and sel1..0, s2 ignored
xpt1a nt1a gt vdda vdda sg13_hv_pmos w=1u l=0.5u
xpt1b nt1b s1 nt1a vdda sg13_hv_pmos w=1u l=0.5u
xpt1c tap1 s0 nt1b vdda sg13_hv_pmos w=1u l=0.5u
xnt1a tap1 gt vss vss sg13_hv_nmos w=0.4u l=0.6u
xnt1b tap1 s1 vss vss sg13_hv_nmos w=0.4u l=0.6u
xnt1c tap1 s0 vss vss sg13_hv_nmos w=0.4u l=0.6u

xpt2a nt2a gt vdda vdda sg13_hv_pmos w=1u l=0.5u
xpt2b nt2b s1 nt2a vdda sg13_hv_pmos w=1u l=0.5u
xpt2c tap2 s0b nt2b vdda sg13_hv_pmos w=1u l=0.5u
xnt2a tap2 gt vss vss sg13_hv_nmos w=0.4u l=0.6u
xnt2b tap2 s1 vss vss sg13_hv_nmos w=0.4u l=0.6u
xnt2c tap2 s0b vss vss sg13_hv_nmos w=0.4u l=0.6u

xpt3a nt3a gt vdda vdda sg13_hv_pmos w=1u l=0.5u
xpt3b nt3b s1b nt3a vdda sg13_hv_pmos w=1u l=0.5u
xpt3c tap3 s0 nt3b vdda sg13_hv_pmos w=1u l=0.5u
xnt3a tap3 gt vss vss sg13_hv_nmos w=0.4u l=0.6u
xnt3b tap3 s1b vss vss sg13_hv_nmos w=0.4u l=0.6u
xnt3c tap3 s0 vss vss sg13_hv_nmos w=0.4u l=0.6u

xpt4a nt4a gt vdda vdda sg13_hv_pmos w=1u l=0.5u
xpt4b nt4b s1b nt4a vdda sg13_hv_pmos w=1u l=0.5u
xpt4c tap4 s0b nt4b vdda sg13_hv_pmos w=1u l=0.5u
xnt4a tap4 gt vss vss sg13_hv_nmos w=0.4u l=0.6u
xnt4b tap4 s1b vss vss sg13_hv_nmos w=0.4u l=0.6u
xnt4c tap4 s0b vss vss sg13_hv_nmos w=0.4u l=0.6u

.ends beryl_dec
