# neg_input_current, attempt 3: the gate at the input's level

Row: neg_input_current (at most 10 nA).

Change tried: the same off outer NMOS (10/0.6 um) with its gate taken to -0.3 V, the level of
the negative input, in place of vss.

Run: hand-run ngspice operating point, ff, 105 C, as in attempt 2 (schematic).

Figure: 1.8 nA. The current is channel current at Vgs = +0.3 V, so only a gate pulled to
min(vss, a) removes it. This needs a gate driver whose pull-down follows a negative input
without slowing the break; on its own this attempt is a measurement, not a circuit, and
attempt 4 builds that driver.
