# neg_input_current, attempt 1: a longer outer NMOS

Row: neg_input_current (at most 10 nA): the current into a -0.3 V source, through 1 kohm, on an
off channel.

Cause found: with its terminal at -0.3 V the off outer NMOS of beryl_sw (gate at vss) has
Vgs = +0.3 V and conducts in weak inversion, from vss through the shunt into the input.

Change tried: the outer NMOS's length from 0.6 um to 2 um, its width kept.

Run: the switch's block bench for a negative input (a at -0.3 V through 1 kohm, switch off),
schematic, fast_hot (ff, 3.6 V, 105 C).

Figure: 349 nA with 0.6 um, 338 nA with 2 um. The subthreshold current hardly depends on
length at this Vgs, so the change was not kept.
