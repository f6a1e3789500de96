# OTA sizing

The two-stage Miller OTA (cells/beryl_ota.sp) is sized by sizing/size_ota.py, a cost-function
search in Python around ngspice. Its benches and measurements follow "A new strategy for
teaching the optimisation of analog integrated circuits based on Spice simulations" (section 2
for the near-open-loop and follower benches, section 3 for the automatic measurements, section 4
for bounded design variables, implicit constraints and the cost function). Each design point is
scored with equation 1 of "UCAF - a framework for analog integrated circuit analysis and design":
weighted objectives plus weighted, normalised constraint violations.

## Method

Every evaluation writes a sized copy of the OTA cell and runs the project's own benches at tt
(3.3 V, 27 C, vddc 1.2 V), with beryl_bias supplying vbp from the 10 uA bench current:

| run | deck | figures taken |
|---|---|---|
| loop10 | benches/loop.sp, cload = 10 pF | supply current, DC gain, GBW, phase margin, gain at 0.15 V and 1.6 V, mirror pole |
| loop30 | benches/loop.sp, cload = 30 pF | phase margin |
| slew | benches/slew.sp | rising and falling slew rate |
| offset | benches/offset.sp, no mismatch | systematic offset, gm/Id of the output NMOS and of the pair |

The search adds its own probes to its copies of the loop deck (the mirror pole, from the mirror
node) and the offset deck (gm/Id from the operating point). The committed decks do not carry
them, because inner nets and device names need not survive extraction.

Design variables and bounds:

| variable | bounds | devices |
|---|---|---|
| pair W.L, L | 80 to 240 um2, 1.0 to 2.0 um | xm1, xm2 |
| mirror W.L, L | 200 to 600 um2, 4 to 10 um | xm3, xm4 |
| output NMOS W, L | 80 to 400 um, 0.5 to 2.0 um | xm6 |
| output load | 5 to 10 units of 50/1 um (100 to 200 uA) | xm7 |
| Cc | 4 to 10 pF, square cap_cmim | xcc |
| Rz | 0.1 to 2.0 kohm, rppd 2 um wide | xrz |

The tail (xm5) is one 50/1 um unit of the bias diode and is not varied. Widths are split into
fingers of at most 10 um.

Constraints, each entering the cost as 10 times its shortfall divided by its bound:

| figure | bound |
|---|---|
| DC gain at 0.9 V | >= 70 dB |
| gain at 0.15 V and at 1.6 V, worse of the two (headroom) | >= 60 dB |
| GBW at 10 pF | >= 4.5 MHz |
| phase margin, worse of 10 pF and 30 pF | >= 66 deg |
| slew rate, worse of rising and falling | >= 2.5 V/us |
| systematic offset, magnitude | <= 0.5 mV |
| output NMOS gm/Id | >= 15 |
| pair gm/Id | >= 18 |

The objectives are supply current (OTA and bias, from vdda) divided by 200 uA, with weight 1, and
gate plus capacitor area divided by 10000 um2, with weight 0.1. A met design therefore costs
about its current in units of 200 uA.

The heuristic is differential evolution (rand/1/bin, population 16, F = 0.6, CR = 0.9), a
population method of the same family as UCAF's genetic algorithm. The search now calls
scipy.optimize.differential_evolution with those settings, deferred updating, the load units
as an integer variable, no polishing and a tolerance of 0, so that it always runs its whole
count of generations; the recorded run below was made with the hand-written loop it replaced. The first member is a hand
sizing from the budgets (120/1 um pair, 50/4 um mirror, 260/1 um output NMOS, 160 uA, 6.9 pF,
420 ohm); the others are drawn from the bounds with a fixed seed. Each generation's 16 points run
in parallel, one ngspice thread each, and the outcome does not depend on the number of workers.
The count of evaluations is fixed. A failed or unreadable simulation stops the run with an error
and never scores.

## Recorded run

    python3 sizing/size_ota.py build/sizing --evaluations 480 --seed 1 --workers 2

480 evaluations (30 generations of 16), seed 1, 2 workers, 7 min 51 s of wall time. The best
point was evaluation 468, with cost 0.7492 and every constraint met. After the search the sizes
were rounded to 1 um widths and 0.05 um lengths by hand, and the cell was written with them.

| device | search | netlist |
|---|---|---|
| pair xm1, xm2 | 167.3 / 1.225 um | 167 / 1.2 um, 17 fingers |
| mirror xm3, xm4 | 37.9 / 5.28 um | 38 / 5.3 um, 4 fingers |
| output NMOS xm6 | 398.8 / 0.526 um | 400 / 0.6 um, 40 fingers (see below) |
| output load xm7 | 5 units | 250 / 1 um, 25 fingers |
| Cc | 5.80 pF (62.2 um square) | 62 x 62 um, 5.77 pF |
| Rz | 1.95 kohm (14.79 um) | 2 x 14.8 um |

Figures at tt, from the search (evaluation 468) and from `signoff sim` on the rounded netlist
(gm/Id of the rounded netlist from the search's own offset deck):

| figure | search | rounded |
|---|---|---|
| supply current, OTA and bias | 140.1 uA | 140.1 uA |
| DC gain | 86.9 dB | 87.4 dB |
| gain at 0.15 V / 1.6 V | 79.2 / 88.4 dB | 79.2 / 88.4 dB |
| GBW at 10 pF | 4.69 MHz | 4.74 MHz |
| phase margin at 10 / 30 pF | 83.2 / 69.3 deg | 82.8 / 68.7 deg |
| slew rate, rising / falling | 3.21 / 3.27 V/us | 3.24 / 3.29 V/us |
| systematic offset | -0.27 mV | -0.27 mV |
| gm/Id, output NMOS / pair | 22.3 / 18.3 | 22.1 / 18.4 |
| mirror pole | 14.8 MHz | 14.7 MHz |

The output NMOS was first rounded to 0.55 um and then raised to 0.6 um, the length at which the
kit rates the HV NMOS at 3.3 V; its drain follows out. The search's bound on its length stays at
0.5 um so that the recorded run repeats. With 0.6 um the loop bench at tt gives 82.4 and 67.9
degrees of phase margin at 10 and 30 pF and 4.75 MHz of GBW (`signoff sim ... loop --corner tt
--at cload=10p,30p`); the other tables below are from the 0.55 um netlist.

## Checks of the rounded netlist

Offset over fixed-seed mismatch at tt, with the kit's typical mismatch models. The full runs are
`signoff sim signoff/beryl_tap.toml offset --corner tt --samples N`; the split runs are
`python3 sizing/offset_split.py build/offset_split --group G --samples 200 --workers 2`, which
turns mismatch off (mm_ok=0) on every MOS outside the group, bias cell included.

| run | samples | sigma |
|---|---|---|
| all devices | 30 | 0.56 mV |
| all devices | 200 | 0.62 mV |
| pair only | 200 | 0.56 mV |
| mirror only | 200 | 0.35 mV |

Loop bench at the corners (`signoff sim ... loop --corner C --at cload=10p,30p`):

| corner | DC gain | gain at 0.15 V | GBW, 10 pF | PM 10 pF | PM 30 pF | slew up / down |
|---|---|---|---|---|---|---|
| tt | 87.4 dB | 79.2 dB | 4.74 MHz | 82.8 deg | 68.7 deg | 3.24 / 3.29 V/us |
| slow_cold | 88.2 dB | 80.7 dB | 4.61 MHz | 87.3 deg | 73.9 deg | 2.94 / 2.99 V/us |
| fast_hot | 85.7 dB | 74.8 dB | 4.41 MHz | 76.9 deg | 61.8 deg | 3.60 / 3.65 V/us |

Hand-run decks outside the project gave, on the same netlist: settling of a 1 V step from a
1 kohm source to 1 mV into 10 pF within 0.48 us at tt, slow_cold and fast_hot; power-down current
from vdda of 5 nA at fast_hot; input-referred noise of 16 uVrms from 10 Hz to 1 MHz at tt (no
source resistor); phase margin at 30 pF with 4 kohm in series with inp (source plus a T-switch)
of 66.8 deg at tt and 60.1 deg at fast_hot; gain at 0.15 V of at least 75 dB at slow and fast
crossings (sf at 0 C and fs at 105 C, both at 3.0 V).

## Cut into drawn units

The layout draws the pair as a common centroid of eight equal units and the mirror
interdigitated, so the netlist was cut into those units before the layout: each pair device is
four units of 42 / 1.2 um in 6 fingers (168 um a side, 167 um before), and each mirror device
two units of 19 / 5.3 um in 2 fingers. sizing/size_ota.py shares a sized width equally among a
device's units. On the cut netlist (schematic, tt) the offset over 30 samples is 0.69 mV sigma
(`signoff sim signoff/beryl_tap.toml offset --corner tt --samples 30`; every unit now draws its
own mismatch) and the loop bench gives 82.3 and 67.8 degrees at 10 and 30 pF, and 61.0 degrees
at fast_hot with 30 pF. On the extracted core the last is 60.6 degrees.

## Departures from the budgets

- The output stage runs at 100 uA, not 160 uA. The power objective drives the load to its
  lower bound, and at gm/Id 22 the output NMOS still gives about 2.2 mS. The macro draws 140 uA
  from vdda at tt against the 205 uA target.
- The mirror pole is 13 to 15 MHz, not 30 MHz. With the mirror at W.L >= 200 um2 and L >= 4 um
  carrying 10 uA, gm3 is about 120 uS against 0.5 pF of gate capacitance per device, so 30 MHz
  cannot be reached without more first-stage current. Its pole-zero doublet costs an estimated
  few degrees, and the phase margin is met with it.
- Rz is 1.95 kohm, about 4/gm6 rather than 1/gm6, which puts the compensation zero between the
  output poles at 10 pF and at 30 pF.

## Earlier runs

Two runs with the same command came before the recorded one and were not used:

| change | best | reason it was not used |
|---|---|---|
| phase margin floor 62 deg, pair L from 0.5 um | cost 0.7455, eval 453 | 58.0 deg at fast_hot with 30 pF, 56.8 deg with 4 kohm at inp |
| phase margin floor 66 deg, pair L from 0.5 um | cost 0.7533, eval 464 | pair settled at 0.6 um; its mismatch alone gave 1.30 mV sigma over 200 samples |

The second run showed that the kit draws a 3 nm length mismatch that is not scaled by gate area,
so a short pair mismatches well above the area estimate. The pair's length floor was raised to
1 um for the recorded run.

## Run on scipy

The same search on scipy.optimize.differential_evolution, with the same benches, bounds, cost
and first member:

    make sizing    (python3 sizing/size_ota.py build/sizing --evaluations 480 --seed 1 --workers 2)

480 evaluations (the first population and 29 generations of 16), seed 1, 2 workers, 7 min 38 s
of wall time on 2026-12-25. The best point was evaluation 478, with cost 0.9497 and every
constraint met:

| figure | scipy run, eval 478 | recorded run, eval 468 |
|---|---|---|
| cost | 0.9497 | 0.7492 |
| supply current, OTA and bias | 180.5 uA | 140.1 uA |
| pair | 177.1 / 1.118 um | 167.3 / 1.225 um |
| mirror | 63.9 / 4.805 um | 37.9 / 5.28 um |
| output NMOS | 271.0 / 0.608 um | 398.8 / 0.526 um |
| output load | 7 units | 5 units |
| Cc, Rz | 5.30 pF, 1.96 kohm | 5.80 pF, 1.95 kohm |
| DC gain, gain at the range ends | 87.0 dB, 75.2 dB | 86.9 dB, 79.2 dB |
| GBW at 10 pF | 5.29 MHz | 4.69 MHz |
| phase margin at 10 / 30 pF | 81.5 / 67.6 deg | 83.2 / 69.3 deg |
| slew rate, worse of the two | 3.54 V/us | 3.21 V/us |

Its random draws differ from the hand-written loop's, and within 480 evaluations it stopped at
seven load units, 40 uA more than the recorded point. It is not better on the same cost, so the
cells keep the recorded run's sizes.
