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

Schematic simulation with estimated wire loads, from `signoff sim signoff/beryl_tap.toml BENCH
--corner C`; no layout exists yet, so no figure here is extracted. The limits are the
specification's (signoff/beryl_tap.limits.toml).

RESULTS_TABLE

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
