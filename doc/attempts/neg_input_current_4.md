# neg_input_current, attempt 4: a driver to min(vss, a) on isolated NMOS

Row: neg_input_current (at most 10 nA). Costs that must not rise: sw_ron, the break time
(sw_off), charge_make, and the switch's LVS.

Change tried: the outer NMOS's gate became a node of its own (gno). A PMOS from gn passes the
make; a PMOS to vss pulls gno to |Vtp| at a break; an isolated NMOS (body in a p-well over the
n-buried layer) pulls it on to lo = min(vss, a). Two isolated NMOS select lo: one from vss with
its gate at a, one from a with its gate at vss. Each isolated NMOS is an sg13_hv_nmos with its
body at the p-well, beside the kit's isolbox junction model (l = 9 um, w = 7 um) with its ring
and buried layer on vdda.

Runs: the switch's block bench for a negative input at fast_hot (a at -0.3 V through 1 kohm,
off), then the switch's timing and charge benches; schematic. The built switch reads 349 nA,
t_off 1.17 ns, q_break 0.018 pC.

| variant | current | t_off | q_break |
|---|---|---|---|
| 1: break PMOS 8/0.5 gated by en, isolated pull-down 0.3/4 | 2.04 nA | 1.36 ns | 0.022 pC |
| 2: as 1, pull-down 2/0.6 | 2.04 nA | 1.47 ns | 0.019 pC |
| 3: no break PMOS, pull-down 4/0.6 | 2.03 nA | 1.47 ns | 0.020 pC |
| 4: as 1, break PMOS 4/0.5 | 2.04 nA | 1.37 ns | 0.025 pC |
| 5: as 1, break PMOS gated by onq | 2.04 nA | 1.28 ns | 0.021 pC |
| 6, 7: as 5, pull-down 1/0.6 and 2/0.6 | 2.04 nA | 1.37 ns | 0.021 pC |
| 8: as 5, PMOS from gn 8/0.5 | 2.06 nA | 1.28 ns | 0.023 pC |
| 9: as 8 without the break PMOS | 2.04 nA | 1.38 ns | 0.027 pC |

sw_ron (0.80 kohm) and charge_make (1.60 pC) are unchanged in every variant. The break is
slower in every variant: the PMOS pull-downs weaken near 1.4 V, where gno still holds the outer
NMOS on into the middle node. With variant 5 the whole macro's neg_input reads 2.12 nA at
fast_hot and 1.75 nA at tt (built: 349 and 4.55 nA); the block reads 2.56 nA at slow_cold
(built 0.23 nA), t_off 1.27 and 1.39 ns at tt and slow_cold (built 1.17 and 1.29 ns).

LVS: a test cell of one isolated NMOS in the kit's isolbox PCell, drawn with KLayout and run
through signoff's LVS, is refused: Magic cannot extract the isolbox, and signoff's LVS through
the kit's KLayout deck rejects the schematic ("xib uses isolbox, which is neither a defined
subcircuit nor a device of the kit").

Figure: 2.12 nA at fast_hot with variant 5, which meets the row. The driver is not kept
because the isolated NMOS it needs can be neither verified nor extracted here: Magic does not
extract the kit's isolbox, signoff's LVS refuses a schematic that uses it, and the kit's own
KLayout LVS deck leaves its isolbox extractor disabled. A switch built on it could never be
drawn, checked by LVS and simulated from its extraction, as every drawn cell of this macro
is. The break 0.1 ns slower (1.28 against 1.17 ns at fast_hot) is no cost, since the limit
of sw_off is 20 ns. beryl_sw keeps its built circuit, and the row stays out of reach with its
best figure, 2.12 nA with the isolated driver against 349 nA as built.
