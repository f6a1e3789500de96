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
              vss ─[sw] tap park (tm = 0) ┘      │
                              vss ─[sw] park ────┤ vin ──(+)
                                                 │        beryl_ota ──┬── out ── pad
                                                 └──(−)───────────────┘
 sel0..2 en tm ─[beryl_ls]×5 ─┐
 pd ─[beryl_pdls, fail-safe] ─┴─[beryl_dec]─ on0..on8, tap1..4, park
 ibias (10 uA from the bench) ─[beryl_bias: NMOS cascode mirror]─ vbp ─ OTA
 OTA input replica ─ sense ─ beryl_bias ─ ok ─ core
```

## Results

The limits are the specification's (signoff/beryl_tap.limits.toml). All figures below come
from one run, `make check` through `.ci/run` on a clean clone of commit deff646
(2026-12-26, empty HOME): `signoff run signoff/beryl_core.toml` and `signoff run
signoff/beryl_path.toml`, both SIGNOFF PASS, and `signoff run signoff/beryl_tap.toml`, verdict
SIGNOFF OPEN (62 of 63 spec items met, the one miss neg_input_current, out of reach and on
signoff/pending). Each corner is the bench's worst over its channels or cases. The CI run of
commit 588505f, which starts the longest project benches first, gives guided_op's power-up a
10 ns largest step and xtalk_tm 10 Gohm shunts (doc/failures.md), and adds these documents,
printed the same figures (values.csv read row by row) in 1526 s.

The source column says what was simulated. "extracted" is the drawn OTA and bias alone from
their extracted netlists (loop, slew, offset and inl_dc benches); "extracted switch" is the
drawn switch alone from its extraction (sw and qinj benches); "extracted divider" is the drawn
divider alone. "core" is the whole macro with the extracted OTA, bias, mux (its fifteen
switches and their lines) and divider, and the shifters and decoder as their schematics;
signoff prints such rows as met on the schematic, because those blocks are not drawn yet.
"schematic" rows involve no drawn cell. "model" rows compare the behavioural model with a core
ramp; "RTL" and "flow" rows are the controller's.

| row | limit | tt | slow_cold | fast_hot | unit | source |
|---|---|---|---|---|---|---|
| inl | at most 2.0 | 2.8e-03 | 3.3e-03 | 5.0e-03 | mV | core |
| offset | at most 2.5 | 0.590 (sigma, 30 samples) |  |  | mV | extracted |
| settle | at most 1.5 | 0.412 | 0.465 | 0.387 | us | core |
| pm (10 pF / 30 pF) | at least 55 | 81.9 / 67.4 | 86.3 / 72.5 | 76.0 / 60.6 | deg | extracted |
| noise | at most 100 | 16.3 |  |  | uVrms | core |
| idd_on | at most 260 | 146.7 |  |  | uA | core |
| idd_pd | at most 1.0 |  |  | 0.0239 | uA | core |
| model_agree | at most 0.3 | 9.6e-04 | 2.2e-03 | 3.2e-04 | mV | model |
| function_tt | at most 5.0 | 1.72 |  |  | mV | core, controller in the loop |
| function | at most 5.0 | 1.72 | 1.79 | 1.88 | mV | core, controller in the loop |
| wakeup | at most 10 | 1.30 | 1.41 | 1.15 | us | core |
| ctrl_bench | at most 0 | 0 |  |  |  | RTL |
| ctrl_reset | at most 0 | 0 |  |  |  | RTL |
| ctrl_route | at most 0 | 0 |  |  |  | flow |
| ctrl_setup | at least 0 | 14.17 (slow and fast) |  |  | ns | flow |
| ctrl_hold | at least 0 | 0.114 (slow and fast) |  |  | ns | flow |
| inl_slow_stretch | at most 0.5 |  | 3.3e-03 |  | mV | core |
| xtalk_stretch | at most -80 | -183.9 | -183.3 | -182.6 | dB | core |
| xtalk_tm | at most -80 | -161.5 | -160.5 | -161.2 | dB | core |
| div_match | at most 0.5 | worst 0.20 of 30 samples |  |  | mV | extracted divider |
| vddc_loss_idd | at most 1.0 | 7.6e-03 | 6.9e-03 | 0.0240 | uA | core |
| vdda_first_idd | at most 1.0 | 7.6e-03 | 6.9e-03 | 0.0243 | uA | core |
| vddc_loss_off | at most 10 | 0.464 | 0.351 | 0.593 | us | core |
| unpowered_move | at most 1.0 | 2.5e-03 | 2.4e-03 | 0.028 | mV | core |
| unpowered_move_open | at most 1.0 | 2.5e-03 | 2.4e-03 | 0.028 | mV | core |
| unpowered_current | at most 10 | 9.7e-05 | 7.9e-06 | 0.0802 | nA | core |
| neg_input_error | at most 0.1 | 1.6e-04 | 1.1e-04 | 5.3e-05 | mV | core |
| neg_input_current | at most 10 | 4.47 | 0.227 | 348.8 | nA | core (out of reach) |
| ok_before_vdda | at most 0.2 | 6.7e-06 | 2.9e-05 | 4.3e-06 | V | core |
| ok_without_bias | at most 0.2 | 2.0e-08 | 2.6e-08 | 2.4e-07 | V | core |
| late_vdda_function | at most 5.0 | 0.251 | 0.210 | 0.338 | mV | core |
| ok_means_path (0.15 / 0.8 / 1.6 V in) | at most 5.0 | 0.259 / 0.256 / 0.251 | 0.219 / 0.216 / 0.211 | 0.341 / 0.342 / 0.338 | mV | core |
| sw_ron | at most 3.0 | 0.891 | 1.53 | 0.800 | kohm | extracted switch |
| sw_off | at most 20 | 1.32 | 1.47 | 1.31 | ns | extracted switch |
| sw_bbm | at least 10 | 50.4 | 60.2 | 43.3 | ns | extracted switch |
| shunt_before_make | at least 5 | 50.8 | 60.7 | 43.7 | ns | extracted switch |
| shunt_after_break | at least 3 | 15.0 | 17.1 | 15.1 | ns | extracted switch |
| charge_break | at most 0.1 | 4.9e-03 | -9.7e-04 | 0.0123 | pC | extracted switch |
| charge_make | at most 2.0 | 1.64 | 1.66 | 1.62 | pC | extracted switch |
| break_dip | at most 10 | 2.44 | 1.24 | 3.78 | mV | extracted switch |
| ls_rise | at most 50 | 1.07 | 1.57 | 0.898 | ns | schematic |
| ls_fall | at most 50 | 3.66 | 4.89 | 3.58 | ns | schematic |
| dec_truth | at most 0 | 0 | 0 | 0 |  | schematic |
| pdls_failsafe | at most 10 | 0.463 | 0.351 | 0.592 | us | schematic |
| inl_mismatch | at most 2.0 | worst 3.7e-03 of 30 samples |  |  | mV | extracted |
| slew_up | at least 2.0 | 3.23 | 2.93 | 3.59 | V/us | extracted |
| slew_down | at least 2.0 | 3.28 | 2.98 | 3.64 | V/us | extracted |
| gain_low | at least 60 | 79.2 | 80.7 | 74.8 | dB | extracted |
| taps | at most 5.0 | 0.259 | 0.220 | 0.349 | mV | core, controller in the loop |
| ready_err | at most 5.0 | 1.77 | 1.79 | 1.98 | mV | core, controller in the loop |
| ready_count | exactly 13 | 13 | 13 | 13 |  | core, controller in the loop |
| ready_margin | at least 0 | 0.154 | 0.154 | 0.154 | us | core, controller in the loop |
| ok_vddc_ramp | at most 0.36 | 0.175 | 0.204 | 0.131 | V | core |
| ok_rises_once (0.15 / 0.8 / 1.6 V in) | exactly 1 | 1 / 1 / 1 | 1 / 1 / 1 | 1 / 1 / 1 |  | core |
| brownout_ready_fall | at most 3 | 2.80 | 2.96 | 2.88 | tck | core, controller in the loop |
| brownout_ready_err | at most 5.0 | 1.88 | 1.71 | 2.20 | mV | core, controller in the loop |
| brownout_ready_count | exactly 2 | 2 | 2 | 2 |  | core, controller in the loop |
| brownout_ready_back | at least 0 | 4.87 | 5.09 | 4.73 | us | core, controller in the loop |
| model_err_agree | at most 0.03 | 6.4e-03 | 5.9e-03 | 0.0119 | mV | model |
| model_rise_agree | at most 0.3 | 0.0471 | 0.0691 | 0.0997 | mV | model |
| model_fall_agree | at most 0.3 | 0.0357 | 0.0682 | 0.0805 | mV | model |
| model_inl | at most 2.0 | 1.9e-03 | 1.0e-03 | 4.6e-03 | mV | model |
| ctrl_gate | at most 0 | 0 | 0 | 0 |  | RTL, control path schematic, mux extracted |
| ctrl_touch | at most 0 | 0 | 0 | 0 | ns | RTL, control path schematic, mux extracted |
| ctrl_gate_cycles | at least 1900 | 1910 | 1910 | 1910 |  | RTL, control path schematic, mux extracted |

The rows from ok_vddc_ramp on are the project's own: the supply sense's, the brown-out's,
the model's and the controller's cases (doc/design_review.rst); xtalk_tm, the test-mode
crosstalk, is one too.

- Not met: neg_input_current at fast_hot (349 nA against 10 nA): an off outer NMOS with its
  gate at vss conducts once its terminal is 0.3 V below vss. Its row carries out_of_reach
  with the four attempts' records (doc/attempts/), and it stays on signoff/pending.
- Planted faults, each caught in the same run: shunt_pullup_strong (netlist and drawing) by
  shunt_after_break (-0.017 ns at fast_hot), output_nmos_hundredth (the output NMOS at a
  hundredth of its width) by model_inl (17.7 mV at fast_hot), ctrl_wake_not_cleared (the wake
  timer not cleared by pd) by ctrl_bench (2060 failures), dec_on3_ignores_s2 (ch3 on at code 7
  too) by dec_truth (1 output wrong at each corner), in signoff/beryl_core.toml
  pair_well_on_tail by LVS, and in signoff/beryl_path.toml div_tap_slip (the divider's t2
  drawn one unit short) by div_match (35.1 to 35.5 mV over its 30 samples). The four faults of
  signoff/beryl_tap.toml took 257 s.
- ok_means_path is the largest |out - ain0| while ok is high, from the controller's settle
  time after ok's rise, over a 100 us ramp of vdda from 0 V, at ain0 = 0.15, 0.8 and 1.6 V. ok
  rises at vdda 2.25, 2.36 and 2.09 V (tt, slow_cold, fast_hot) with a low input, where the
  supply detector trips, and at 2.58, 2.65 and 2.47 V with 1.6 V in, where the replica does;
  out holds a 0.8 V input to 1 mV from vdda 1.57, 1.65 and 1.21 V.
- ctrl_cosim compares all fifteen switch gates with the command of the controller's pins. The
  allowances, 85 ns for a make and 7.0 ns for a break, are the worst delays from the pins to a
  gate in the run on the extracted switch that sized them (make 68.0 ns, break 5.47 ns) plus
  25 %. On the drawn mux the worst were make 57.9, 69.0 and 50.8 ns and break 4.80, 5.71 and
  4.88 ns at tt, slow_cold and fast_hot; the allowances lie 23 % above the worst of them,
  more than the 21 % by which the crossing corners exceed the three corners' delays.
- In the brown-out bench ok falls at vdda 2.40, 2.49 and 2.27 V on the way down to 2.0 V, and
  ready falls 2.8 to 3.0 tck later. The row's 3 tck is the controller's two synchroniser stages
  and its register: ready falls at the third clock edge after the edge that ok's fall misses,
  so the figure lies between 2 and 3 tck by construction, wherever ok's fall lands between two
  edges.
- The output NMOS keeps 8 mV of saturation margin at 0.15 V and fast_hot, short of the 30 mV
  aimed for; the kit's Vdsat floors near 0.13 V at 105 C (doc/failures.md). The loop gain there
  is held by the row gain_low.
- Crosstalk runs on the extracted mux and divider. xtalk holds ch0 at 0.9 V behind 1 kohm and
  drives each other input, then each tester pin, in turn; xtalk_tm holds tap 3 through ch8 in
  test mode, its source the divider (about 18 kohm), and drives each input in turn. The worst
  aggressor is ain1 in both. In the extraction no capacitor joins two inputs or an input and
  vin, the tap bus or a tap line (Layout, 'Mux and divider'), so what is left is the switches'
  own isolation: the T-switch's shunt holds the middle node of an off switch. With the former
  estimates (1 fF from each input line to vin, 3 fF between neighbours and from ain7 to t1)
  xtalk read -91.0, -91.0 and -90.9 dB (827a992) and the test-mode case -75.6, -74.9 and
  -76.3 dB (3ed54df, the same deck run by hand), the worst aggressor ain7. The extraction is
  capacitance only, with no substrate: coupling through the substrate and the package is not
  in these figures.
- Printed by benches that no row judges: top prints each channel's lag term (1.69 mV at tt,
  1.84 mV at fast_hot, over the 1.5 mV that the plan gave it), the smallest
  break-before-make gap (52.4 ns at tt, 45.6 ns at fast_hot) and the tap bus's largest level
  while tm = 0 (0.028 mV at tt, 0.27 mV with the former estimated coupling).
- The crossing corners (doc/crossings.md, `make crossings`, 74 runs) meet every row they run;
  they were run before the controller, the model, the drawn switch, mux and divider and the
  supply detector were added, which they do not cover.
- The five slowest benches, each at its slowest corner, in the CI run of 588505f: top 564 s of
  CPU (slow_cold; the controller in d_cosim with its clock in bursts, 21,102 time points),
  ctrl_cosim 481 s (slow_cold; the controller with all fifteen switches over 1910 cycles), inl
  408 s (tt), vddc_loss 287 s (tt) and settle 179 s (tt). top and ctrl_cosim print their CPU
  time (cpu_s); the other three do not, and their figure is the time from their run's command
  file to its last output in build/signoff/beryl_tap/spec, one ngspice thread each, which for
  top and ctrl_cosim lies within 0.5 % of the CPU time they print. In the run of deff646 the
  same benches took 630, 446, 532, 292 and 244 s: the machine's load moves them by up to a
  quarter. xtalk and xtalk_tm take 72 to 87 s a corner since the power-up's step (163 s
  before), noise 56 s. ctrl_sim, the controller's Icarus bench, runs once with no corner in
  under a second.
- The whole of CI took 1526 s on a clean clone of 588505f (`ci time` printed by .ci/run): the
  rows took 1180 s and the four faults of beryl_tap 240 s. On c3db7fd, whose mux_xtalk deck
  takes its switch commands from mux_ch0.inc, it took 1440 s with the same figures. The run of deff646, the same
  benches in the order of the locked and then the project rows and with a 1 ns power-up, took
  1974 s, past the 30-minute aim, because ctrl_cosim started 1148 s into its 1598 s of rows
  (doc/failures.md). Before the mux and divider were drawn CI took 1735 s (57ee5dd) and
  1661 s (3ed54df).
- Long ramp records (4096 points a channel at three corners, seeded noise) are the model's:
  doc/records.md, worst INL with noise 0.079 mV at fast_hot.

## Design

The input pair of the OTA has its n-well on vdda rather than on its common source. The body
effect raises the pair's threshold by about 0.5 V at the bottom of the range, which keeps the
pair saturated with vin at 0.15 V.

ok tells the core that the path works. A replica of the OTA's input side (a tenth of a tail
unit, 2 uA, through one device with its gate on the selected input, at 16 times the pair's
current per square so that it starves before the pair does) sends its current to beryl_bias.
There a diode and a 1:1 copy set it against 70 % of its nominal value taken from the bench
current, on a small node of its own; once the replica falls short, an NMOS follower from vddc
pulls ok low within nanoseconds.
ok rises only while the bench current is present and the replica is biased, so it stays low
while vdda is too low for the selected input, and it is 0 in power-down.

The replica sees the input side's headroom only, which a low input leaves wide open, so ok
also needs vdda above a detector's trip: a long PMOS diode (1/8 um, near its zero-tc current)
against a 1 uA copy of the bench current holds a third NMOS in ok's pull-down stack off until
vdda passes the diode's vsg and that NMOS's threshold. 0.5 uA more sink while ok is low gives
about 0.25 V of hysteresis, and in power-down the diode is shorted and its sinks are off. The
trip lies above the supply at which the whole buffer holds a low input and well below 3.0 V;
its figures are under Results.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| ain0..ain7 | in | 0.15-1.6 V | observed nodes |
| tp_hi, tp_lo | in | tester | test divider ends (2.0 V and 0 V in test) |
| out | out | 0.15-1.6 V | to the pad, 10 pF (30 pF allowed) |
| ibias | in | 10 uA | bench current, sunk into the macro |
| ok | out | vddc | vdda is above the supply detector's trip and the OTA is biased at the selected input, pd = 0; 0 in power-down |
| sel0..sel2, en, tm | in | vddc | channel select, enable, test mode (ch8 with tap = sel1..sel0) |
| pd | in | vddc | power-down; the macro is also off whenever vddc is absent |
| vdda, vddc, vss | supply | 3.0-3.6 V, 1.08-1.32 V, 0 V | |

## Layout

### Core

The OTA and its bias are drawn by layout/beryl_core.py from the kit's PCells: the input pair
as a common centroid of eight 42/1.2 um units (ABBA over BAAB) with end dummies, the NMOS
mirror interdigitated with end dummies, the pair, tail and replica in one n-well on vdda, and
the 62 x 62 um Miller capacitor beside the output stage. The output PMOS sits above the Miller
capacitor in an n-well of its own inside its own n-tap ring, and the output NMOS inside a
closed substrate-tie ring, so that the output stage's junction and substrate currents during
an edge into the pad return through ties of their own and not through the pair's well. The
bias has its vddc-body PMOS in an n-well of its own. The shifters and the decoder are not
drawn yet and stay schematics, with beryl_tap's own wire estimates (pd, vbp and out).

![the drawn OTA (left) and bias (right)](doc/beryl_core.png)

| cell | size | area | extracted wiring |
|---|---|---|---|
| beryl_ota | 140.7 x 81.9 um | 11,523 um2 | 544 fF |
| beryl_bias | 84.0 x 57.5 um | 4,832 um2 | 292 fF |

Areas are those signoff prints, and the extracted wiring is the sum of the capacitors in each
cell's extraction (the wiring only, not the 5 x 5 um capacitor on nokb), both from `signoff run
signoff/beryl_core.toml` in the CI run of commit 827a992 (SIGNOFF PASS; see Results). The
bias grew from 4,004 um2 (d336160) with the supply detector's six devices.

In the bias, the replica's current enters a diode (sense) beside the inverter that drives ok,
the follower's gate node nfail and its output nokb. A vss line runs between sense and the
others on Metal3 in the routing channel and on Metal2 above and below the sense devices' row,
and the sense line on Metal3 stops at its own two Metal2 lines, so that none of ok, nokb and
nfail crosses it; the detector's node det has a vertical channel of its own. In that run's
extraction (build/signoff/beryl_core/netlists/beryl_bias.spice) sense couples to ok by
0.0053 fF, to nokb by 0.0089 fF, to nfail by 0.093 fF and to det by 0.0027 fF, against
3.75 fF from ok in the extraction of the drawing before the vss shields (0653913, `signoff
extract`); sense carries 15 fF of wiring in the two cells. nokb has a 5 x 5 um MIM capacitor
(38 fF) to vddc beside the vddc well, with its Metal5 plate on vddc facing the circuit below,
so that ok stays low while vddc comes up before vdda. Row ok_rises_once (okramp) holds ok
to exactly one rise on a 100 us vdda ramp at each of three inputs, and row ok_vddc_ramp holds
ok's peak while vddc comes up with vdda off and 20 fF on ok to 0.3 vddc (0.204 V at worst,
slow_cold; about 1.1 V without the capacitor), both met at every corner in the CI run of
827a992.

The extraction is capacitance only (parasitics = "c"). No wire, well or substrate resistance
is extracted, so no bench can show coupling through the wells or the substrate. The separate
well and the tie rings of the output stage are judged by DRC, LVS and layout/rules.py only.
Magic extracts the body of the rppd nulling resistor (Rz) as a node of its own, with 3.9 fF to
the substrate, and the netlist leaves that node floating, tied to ground through 1e15 ohm.
Only 0.9 fF of coupling joins it to n1, nz and out. The capacitance of the resistor body is
simulated in the kit's rppd model instead, which puts 90 aF/um2 and 25 aF/um of the body at
its two ends against its third terminal (vss), 1.8 fF at each end of Rz (an ac run of the
model alone), because the extracted netlist leaves the model's postsim at 0.

signoff/beryl_core.toml checks both cells with the kit's DRC (zero errors) and LVS (match),
extracts their capacitance, and holds the phase margin on the extracted cells alone; its
fault (tests/faults/pair_well_on_tail.patch, the pair's well tied to the common source) is
caught by LVS. layout/rules.py measures the kit's LU.b and wide-metal spacing rules on the
same GDS: no violation in either cell.

### Switch

layout/beryl_sw.py draws the switch on the drawing steps that the drawn cells share
(layout/draw.py): the outer transmission gate's PMOS, the two PMOS that make its well
max(vdda, a) and the gate driver's last stage sit in an n-well of their own on nw; the inner
gate's PMOS and the driver's PMOS sit in the vdda well; the delay rppd and the MIM capacitor
sit beside the driver, and a substrate-tie ring closes the cell. a is on Metal2 at the left
edge and b at the right, vdda and vss run as Metal3 straps along the top and bottom edges, so
that the mux can stack mirror-image copies that share one ring row. Every switch and macro
bench simulates its extraction (its [[cell]] in signoff/beryl_tap.toml), and
signoff/beryl_path.toml checks it alone: DRC, LVS, capacitance extraction and its
break-before-make on the extraction.

![the drawn switch](doc/beryl_sw.png)

| cell | size | area | extracted wiring |
|---|---|---|---|
| beryl_sw | 87.9 x 34.0 um | 2,989 um2 | 154 fF |

The area is the one `signoff run signoff/beryl_path.toml` prints and the wiring the sum of the
capacitors in its extraction (build/signoff/beryl_path/netlists/beryl_sw.spice), in the CI run
of commit 827a992 (SIGNOFF PASS: DRC, LVS with 31 devices and 5 ports, extraction, and sw_bbm
at least 43.3 ns at fast_hot against 10 ns). b's wiring is held short (the inner gate at the
right end), since every switch on the vin bus adds it to the bus. Copies that only touch at
the tie ring break the kit's Cnt.b1 rule at the corners, so the mux stacks them sharing the
vdda ring row (a pitch of the cell's height less 1 um); the vss ring rows stay 0.4 um apart,
because the via row on the MIM capacitor's vss tab lies off that row's middle and two flipped
copies would put their vias 0.15 um apart (doc/failures.md). The switch rows on the extraction
against the schematic with its former wire estimates (d336160) at tt: sw_ron 0.891 / 0.891
kohm, sw_off 1.32 / 1.17 ns, sw_bbm 50.4 / 49.3 ns, shunt_after_break 15.0 / 13.0 ns,
charge_make 1.64 / 1.62 pC, break_dip 2.44 / 3.25 mV.

### Mux and divider

layout/beryl_mux.py places fifteen copies of the drawn switch (build/gds/beryl_sw.gds) in two
columns, every other copy flipped about the x axis, so that every channel has the same cell
and the same lines. The left column holds ch0 to ch7, with ain0..ain7 on Metal2 at the left
edge; the right column, mirrored so that b faces the left one, holds tap 1 to 4, the tap
park, ch8 and park, with t1..t4 at the right edge. Between the columns the vin bus and the
tap bus run on Metal3, each between vss shield lines (vss, vin, vss, tap bus, vss), and every
b track crosses under the shields to its bus; neighbouring input lines are apart by the vss
or vdda strap of two mirrored switches. The fifteen commands come down to the bottom edge on
Metal5 over the middle of the switches, clear of their a and b tracks and MIM plates, and ch8
takes the tap bus over its own vdda strap. The mux is the switch array with its lines only;
beryl_dec, one level up in beryl_tap, drives its commands.

layout/beryl_div.py draws the test divider as one row of 44 equal rppd units (5 x 35 um,
upright, 6 um pitch): the divider's 40 with two dummies at each end, their heads on vss so
that LVS drops them as shorted. Equal Metal1 links join the units alternately at top and
bottom, and t1..t4 leave the links after units 3, 13, 22 and 32 by the same stub and via
pair, on Metal2 to the top edge; tp_lo and tp_hi reach the left edge on Metal2 lines under the
bottom links, tp_hi on a line of its own back from the far end. A substrate-tie ring (vss, the
units' body) closes the cell.

![the drawn mux](doc/beryl_mux.png)

![the drawn divider](doc/beryl_div.png)

| cell | size | area | extracted wiring |
|---|---|---|---|
| beryl_mux | 182.9 x 268.7 um | 49,173 um2 | 2,526 fF (2,303 fF of it inside the fifteen switches) |
| beryl_div | 269.0 x 44.0 um | 11,855 um2 | 897 fF (809 fF of it the units' own body nodes, 88 fF of metal) |

Areas and wiring are those that `signoff run signoff/beryl_path.toml` prints (area_um2 and
wiring_fF) in the CI runs of deff646 and 588505f (SIGNOFF PASS; mux_xtalk at most -162.6 dB at fast_hot,
the worse case test mode, and div_match at most 0.20 mV). In the mux's extraction vin carries 131 fF, of which 79 fF are
the ten switches' b wiring, and the tap bus 97 fF, against the schematic's former estimates of
60 and 25 fF. No capacitor joins any input ain0..ain7 to vin, the tap bus, t1..t4 or another
input (Magic's smallest in the file is 1 aF); each input's nearest foreign net is a command
line that crosses above it, at about 0.003 fF. The estimate had put 1 fF from each input to
vin and 3 fF between neighbours. signoff/beryl_path.toml checks both cells alone with the
kit's DRC and LVS and holds a row on each: mux_xtalk (the mux alone, ch0 on behind 1 kohm and
tap 3 on behind 18 kohm, every other input driven in turn) and div_match (the extracted
divider's tap-ratio error, 30 mismatch samples). Its fault div_tap_slip takes t2 one unit
short in the drawing (tests/faults/div_tap_slip.patch); div_match reads about 35 mV with it,
and signoff's LVS refuses it too, since netgen merges the units between two taps and compares
the merged lengths. layout/rules.py finds no violation in either cell.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written subcircuit a block; beryl_div.sp is typed out by gen_div.py |
| layout/ | the core's, the switch's, the mux's and the divider's layout scripts on one module of shared drawing steps (draw.py), their PNG scripts, and the own LU.b and wide-metal rule script |
| benches/ | ngspice decks, one a figure group; top.sp, inl.sp and model_ramp.sp are typed out by gen_ramps.py |
| model/ | the behavioural model, its command bench and the long ramp records |
| rtl/, tb/ | the controller (SystemVerilog), its self-checking bench and its reset test |
| flow/ | the controller's run through the kit's stock OpenROAD flow |
| tester/ | the production tester's procedure for the four tap readings |
| sizing/ | the OTA's cost-function search and the offset split runs |
| signoff/ | the macro's, the drawn core's and the drawn path's configurations, the locked limits (a copy) and the pending list |
| review/ | the crossing corners' and the characterisation's configurations and runners, outside CI |
| tests/ | short tests of the project's own measurement, model, procedure and generator code; planted faults |
| doc/ | datasheet and its curves, design review, sizing record, crossing runs, model records, characterisation, design failures |

## Set-up

Two commands do the whole set-up on a fresh machine that has the programs below and the kit
in $PDK_ROOT/ihp-sg13g2:

| command | what it installs and runs | time in a clean clone, empty HOME |
|---|---|---|
| `make top` | build/venv from requirements.txt (every package pinned with ==: numpy, scipy, matplotlib, pytest, klayout and what they need), the divider and ramp netlists, the drawn core's GDS, then the whole path at tt with the controller in the loop | 442 s (the venv alone 19 s), on commit 3ddd36c |
| `make check` | the same venv, netlists and GDS, then the tests, the rule script and the three sign-offs | 1526 s through .ci/run, on commit 588505f |

Programs the project calls and does not install through pip: signoff, ngspice, iverilog and
vvp, yosys, openroad (the controller's flow, through signoff), klayout, make, patch, git and
python3 with venv. .ci/run checks for each of them, installs from Debian's packages those that
a package provides, and stops with the missing program's name otherwise. Both times were taken
with `env -i HOME=(an empty folder)`, the kit's and the flow's paths and PATH only.

## Running

`signoff` is a tool this project needs; it is installed on the project's machines and is not
part of the repository. Its last line is the verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means every failure is on signoff/pending.

| command | what it does |
|---|---|
| `make check` | the test command: the project's tests, the layout and its rule script, then `signoff run` on signoff/beryl_core.toml, signoff/beryl_path.toml and signoff/beryl_tap.toml |
| `make layout` | writes build/gds/beryl_ota.gds, beryl_bias.gds, beryl_sw.gds, beryl_mux.gds (which places the switch's GDS) and beryl_div.gds |
| `make rules` | layout/rules.py on the drawn core, switch, mux and divider |
| `make top` | the whole path at tt with the controller in the loop, then each channel's error as a table (`CORNER=slow_cold` for another corner) |
| `make ctrl` | the controller's self-checking bench and reset test in Icarus (the bench ctrl_sim through `signoff sim`) |
| `make ctrl_flow` | the controller through the stock OpenROAD flow, slow and fast corners |
| `make records` | the model's long ramp records at three corners; writes doc/records.md |
| `make plots` | the datasheet's curves (doc/plot_*.png) from model, settle and loop runs |
| `make crossings` | each block's shortest bench at the crossing corners; writes doc/crossings.md |
| `make sizing` | the OTA sizing search (480 evaluations, seed 1) |
| `make review` | runs kept outside CI: 200 offset samples and the offset split |
| `make characterise` | the datasheet's figures that no row holds, at three corners; writes doc/characterisation.md |
| `make venv` | build/venv from requirements.txt alone; every target that runs python depends on it |

.ci/run checks for every program it calls, installs the missing ones that Debian packages,
and calls `make check`, which builds the pinned venv first.

## Simulation notes

The whole macro's operating point does not converge from scratch in ngspice 45 with the kit's
OSDI devices. Transient benches therefore start from 0 V with the supplies ramped in 1 us
(`uic`) and measure after power-up; inl averages a rising and a falling ramp on each channel
(benches/inl_fit.py); noise and xtalk take their operating point from a power-up transient
through .nodeset lines (benches/guided_op.py). doc/failures.md has the history.

top runs the controller (rtl/beryl_ctrl.sv, compiled by Icarus into each run's folder) inside
ngspice through d_cosim, its clock and requests as digital sources. The controller's outputs
reach the macro 113 ns after their clock edge, longer than the largest analog step, because a
shorter delay made d_cosim and Icarus lose step (doc/failures.md).
