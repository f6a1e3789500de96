* drawn in layout/beryl_sw.py; its wiring capacitance comes from the extraction
.subckt beryl_sw a b on vdda vss

* outer tg, a to m; n carries the bottom of the range, p helps at the top
xno a gn m vss sg13_hv_nmos w=10u l=0.6u ng=2      $ twice the width one tg needs alone
xpo a gpo m nw sg13_hv_pmos w=10u l=0.5u ng=2      $ own well nw = max(vdda, a)

* shunt, closed while off
xns m gs vss vss sg13_hv_nmos w=2u l=0.6u          $ ~1 kohm holds m against outer leakage

* inner tg, m to b
xni m gn b vss sg13_hv_nmos w=10u l=0.6u ng=2      $ matches the outer tg
xpi m enb b vdda sg13_hv_pmos w=10u l=0.5u ng=2

* well of the outer pmos follows max(vdda, a)
xpw1 nw a vdda nw sg13_hv_pmos w=1u l=1u           $ long l, low leakage into vdda unpowered
xpw2 nw vdda a nw sg13_hv_pmos w=1u l=1u

* input buffer
xi1n onb on vss vss sg13_hv_nmos w=1u l=0.6u
xi1p onb on vdda vdda sg13_hv_pmos w=2u l=0.5u
xi2n onq onb vss vss sg13_hv_nmos w=1u l=0.6u
xi2p onq onb vdda vdda sg13_hv_pmos w=2u l=0.5u

* make delay: rises through 100 kohm into 0.7 pF, resets fast through the nmos
xdp dr onb vdda vdda sg13_hv_pmos w=2u l=0.5u      $ a few kohm, the rppd sets the delay
xdr dr dly vss rppd w=0.5u l=48u b=3               $ ~100 kohm, rc ~70 ns
xdc dly vss cap_cmim w=22u l=22u                   $ ~0.7 pF
xdn dly onb vss vss sg13_hv_nmos w=2u l=0.6u       $ fast reset at a break
xi3n dlyb dly vss vss sg13_hv_nmos w=1u l=0.6u
xi3p dlyb dly vdda vdda sg13_hv_pmos w=2u l=0.5u

* en = on and delayed on: falls as soon as on falls
xe1n en onb vss vss sg13_hv_nmos w=1u l=0.6u
xe2n en dlyb vss vss sg13_hv_nmos w=1u l=0.6u
xe1p e1 onb vdda vdda sg13_hv_pmos w=4u l=0.5u     $ series pair, twice the width
xe2p en dlyb e1 vdda sg13_hv_pmos w=4u l=0.5u

* tg gate drivers
xi4n enb en vss vss sg13_hv_nmos w=2u l=0.6u
xi4p enb en vdda vdda sg13_hv_pmos w=6u l=0.5u     $ drives the inner pmos gate up at a break
xi5n gn enb vss vss sg13_hv_nmos w=4u l=0.6u       $ pulls both nmos gates down at a break
xi5p gn enb vdda vdda sg13_hv_pmos w=4u l=0.5u

* last stage on nw: with vdda off, gpo follows a and the outer pmos stays off
xi6n gpo en vss vss sg13_hv_nmos w=1u l=0.6u       $ make is slow anyway
xi6p gpo en nw nw sg13_hv_pmos w=4u l=0.5u         $ fast rise at a break

* shunt gate = not (on or gn): opens at once on a make, closes after gn is low at a break
xs1n gs onq vss vss sg13_hv_nmos w=1u l=0.6u
xs2n gs gn vss vss sg13_hv_nmos w=1u l=0.6u
xs1p s1 onq vdda vdda sg13_hv_pmos w=0.5u l=10u     $ weak pull-up, closes 15-17 ns late
xs2p gs gn s1 vdda sg13_hv_pmos w=0.5u l=10u

.ends beryl_sw
