# neg_input_current, attempt 2: outer NMOS width and length

Row: neg_input_current (at most 10 nA).

Change tried: a survey of the outer NMOS alone, sized apart from the switch.

Run: hand-run ngspice operating points of one sg13_hv_nmos at ff and 105 C, source/drain
terminal at -0.3 V, gate and body at 0 V, other terminal at 0 V (schematic).

| W / L (um) | current |
|---|---|
| 10 / 0.6 (as built) | 352 nA |
| 10 / 3 | 291 nA |
| 2 / 0.6 | 94 nA |
| 1 / 2 | 34 nA |

Figure: the smallest, 1/2 um, still draws 34 nA, and its on-resistance is far above the
switch's 3 kohm budget (row sw_ron). No size meets both rows, so none was kept.
