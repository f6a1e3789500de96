# BerylTap

BerylTap is the analog test-access port of a processor die on IHP SG13G2. A 9:1 multiplexer
of sg13_hv T-switches and a unity-gain two-stage Miller buffer carry one internal node (rail
droop, the thermal diode, a bias point, or a tap of the macro's own test divider) to one pad,
where a production tester digitises it. Its main figure is 2 mV of integral nonlinearity from
0.15 V to 1.6 V into the 10 pF pad. Only sg13_hv devices, rppd resistors and cap_cmim
capacitors are used; vdda is 3.0 to 3.6 V and the junction 0 to 105 C.

```
 ain0..ain7 ─[sw]×8 ──────────────────────────────┐
 tp_hi ─ 8u ─ t4 ─ 10u ─ t3 ─ 9u ─ t2 ─ 10u ─ t1 ─ 3u ─ tp_lo   (beryl_div: 40 equal rppd units)
        t1..t4 ─[sw]×4 ─ tap bus ─[sw] ch8 ──────┤
                              vss ─[sw] park ────┤ vin ──(+)
                                                 │        beryl_ota ──┬── out ── pad
                                                 └──(−)───────────────┘
 sel0..2 en tm ─[beryl_ls]×5 ─┐
 pd ─[beryl_pdls, fail-safe] ─┴─[beryl_dec]─ on0..on8, tap1..4, park
 ibias (10 uA from the bench) ─[beryl_bias: NMOS cascode mirror]─ vbp ─ OTA;  ok ─ core
```

The input pair of the OTA has its n-well on vdda rather than on its common source. The body
effect raises the pair's threshold by about 0.5 V at the bottom of the range, which keeps the
pair saturated with vin at 0.15 V.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| ain0..ain7 | in | 0.15-1.6 V | observed nodes |
| tp_hi, tp_lo | in | tester | test divider ends (2.0 V and 0 V in test) |
| out | out | 0.15-1.6 V | to the pad, 10 pF (30 pF allowed) |
| ibias | in | 10 uA | bench current, sunk into the macro |
| ok | out | vddc | vdda and bench current present, pd = 0; 0 in power-down |
| sel0..sel2, en, tm | in | vddc | channel select, enable, test mode (ch8 with tap = sel1..sel0) |
| pd | in | vddc | power-down; the macro is also off whenever vddc is absent |
| vdda, vddc, vss | supply | 3.0-3.6 V, 1.08-1.32 V, 0 V | |

## Results

Schematic simulation with estimated wire loads; no layout exists yet, so no figure here is
extracted or from the model. The limits are the
specification's (signoff/beryl_tap.limits.toml).

All figures below come from one run, `make check` through `.ci/run` on a clean clone
(`signoff run signoff/beryl_tap.toml`, 2026-12-25, verdict SIGNOFF OPEN), and are schematic
figures: each corner is its worst case over the bench's channels or cases. The rows from
div_match on are the project's own, for the review's cases (doc/design_review.rst).

| row | limit | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|---|
| inl | at most 2.0 | 2.9e-03 | 3.4e-03 | 5.0e-03 | mV |
| offset | at most 2.5 | 0.563 (sigma, 30 samples) |  |  | mV |
| settle | at most 1.5 | 0.413 | 0.466 | 0.378 | us |
| pm (10 pF / 30 pF) | at least 55 | 82.4 / 67.9 | 86.9 / 73.1 | 76.5 / 61.1 | deg |
| noise | at most 100 | 16.4 |  |  | uVrms |
| idd_on | at most 260 | 142 |  |  | uA |
| idd_pd | at most 1.0 |  |  | 0.027 | uA |
| function_tt | at most 5.0 | 1.71 |  |  | mV |
| function | at most 5.0 | 1.71 | 1.78 | 1.87 | mV |
| wakeup | at most 10 | 1.29 | 1.39 | 1.14 | us |
| inl_slow_stretch | at most 0.5 |  | 3.4e-03 |  | mV |
| xtalk_stretch | at most -80 | -189 | -189 | -188 | dB |
| div_match | at most 0.5 | worst 0.3 of 30 samples |  |  | mV |
| vddc_loss_idd | at most 1.0 | 5.6e-03 | 5.0e-03 | 0.0271 | uA |
| vdda_first_idd | at most 1.0 | 5.6e-03 | 4.9e-03 | 0.028 | uA |
| vddc_loss_off | at most 10 | 0.464 | 0.351 | 0.593 | us |
| unpowered_move | at most 1.0 | 2.0e-03 | 2.0e-03 | 0.0275 | mV |
| unpowered_move_open | at most 1.0 | 2.0e-03 | 2.0e-03 | 0.0275 | mV |
| unpowered_current | at most 10 | 1.0e-04 | 8.0e-06 | 0.184 | nA |
| neg_input_error | at most 0.1 | 9.2e-05 | 2.8e-04 | 1.4e-05 | mV |
| neg_input_current | at most 10 | 4.48 | 0.227 | 349 | nA |
| ok_before_vdda | at most 0.2 | 7.2e-08 | 3.5e-08 | 3.3e-07 | V |
| ok_without_bias | at most 0.2 | 3.8e-10 | 1.6e-11 | 2.1e-07 | V |
| late_vdda_function | at most 5.0 | 0.25 | 0.21 | 0.337 | mV |
| sw_ron | at most 3.0 | 0.891 | 1.53 | 0.8 | kohm |
| sw_off | at most 20 | 1.17 | 1.29 | 1.17 | ns |
| sw_bbm | at least 10 | 49.3 | 58.9 | 42.3 | ns |
| shunt_before_make | at least 5 | 49.7 | 59.4 | 42.7 | ns |
| shunt_after_break | at least 3 | 13.0 | 14.6 | 13.4 | ns |
| charge_break | at most 0.1 | 0.0102 | 3.5e-03 | 0.0181 | pC |
| charge_make | at most 2.0 | 1.62 | 1.64 | 1.6 | pC |
| break_dip | at most 10 | 3.25 | 1.87 | 4.77 | mV |
| ls_rise | at most 50 | 1.07 | 1.57 | 0.898 | ns |
| ls_fall | at most 50 | 3.66 | 4.89 | 3.58 | ns |
| dec_truth | at most 0 | 0 | 0 | 0 |  |
| pdls_failsafe | at most 10 | 0.463 | 0.351 | 0.592 | us |

- Not met: neg_input_current at fast_hot (349 nA against 10 nA): an off outer NMOS with its
  gate at vss conducts once its terminal is 0.3 V below vss; doc/failures.md has three
  attempts. It is on signoff/pending.
- Not measured yet, on signoff/pending: model_agree (no behavioural model), ctrl_bench,
  ctrl_reset, ctrl_route, ctrl_setup, ctrl_hold (no controller).
- inl, settle, pm and noise are to be judged on the extracted netlist; no layout exists, so
  these figures are the schematic's.
- xtalk: the schematic has no coupling capacitance between channels, so -189 dB is the
  devices' isolation alone; the drawn layout will set the real figure.
- Printed by benches that no row judges: slew rate 3.24 V/us rising and 3.30 V/us falling
  (`signoff sim signoff/beryl_tap.toml slew --corner tt`); top prints each channel's lag term
  (1.68 mV at tt) and the smallest break-before-make gap.
- One top run takes 3 min 52 s of CPU at tt (`signoff sim ... top --corner tt`). The whole of
  CI took 488 s on this project's machine (`ci time` printed by .ci/run).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written subcircuit a block; beryl_div.sp is typed out by gen_div.py |
| benches/ | ngspice decks, one a figure group; top.sp and inl.sp are typed out by gen_ramps.py |
| sizing/ | the OTA's cost-function search and the offset split runs |
| signoff/ | the configuration, the locked limits (a copy) and the pending list |
| tests/ | short tests of the project's own measurement and generator code |
| doc/ | design review, sizing record, design failures |

## Running

`signoff` is a tool this project needs; it is installed on the project's machines and is not
part of the repository. Its last line is the verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means every failure is on signoff/pending.

| command | what it does |
|---|---|
| `make check` | the test command: the project's tests, then `signoff run` on signoff/beryl_tap.toml |
| `make top` | the whole path at tt, printing each channel's error |
| `make sizing` | the OTA sizing search (480 evaluations, seed 1) |
| `make review` | runs kept outside CI: 200 offset samples and the offset split |

.ci/run installs what it uses and calls `make check`.

## Simulation notes

The whole macro's operating point does not converge from scratch in ngspice 45 with the kit's
OSDI devices. Transient benches therefore start from 0 V with the supplies ramped in 1 us
(`uic`) and measure after power-up; inl averages a rising and a falling ramp on each channel
(benches/inl_fit.py); noise and xtalk take their operating point from a power-up transient
through .nodeset lines (benches/guided_op.py). doc/failures.md has the history.
