# BerylTap analog test-access port

BerylTap carries one internal node of a processor die on IHP SG13G2 to a single pad, where a
production tester digitises it. Eight observed inputs (rail droop, the thermal diode, bias
points) and a ninth input from the macro's own test divider reach a unity-gain two-stage Miller
buffer through sg13_hv T-switches with break-before-make drivers. The buffer drives the pad
(10 pF, 30 pF allowed) with at most 2 mV of integral nonlinearity from 0.15 V to 1.6 V. The
macro is controlled from the core domain by a small controller (beryl_ctrl) that sequences
every change of channel and reports when the output is valid.

The buffer's input pair sits in an n-well tied to vdda, not to its common source. The body
effect raises the pair's threshold by about 0.5 V at the bottom of the range, so the pair
stays saturated with the input at 0.15 V. The output NMOS runs at low current density, so it
stays near saturation at 0.15 V and 105 C.

![the drawn OTA (left) and bias (right)](beryl_core.png)

## Pins

| pin | direction | level | function |
|---|---|---|---|
| ain0..ain7 | in | 0.15-1.6 V | observed nodes, 1 kohm source or less |
| tp_hi, tp_lo | in | 0-2.1 V | test divider ends; the tester forces 2.0 V and 0 V and senses both |
| out | out | 0.15-1.6 V | to the pad, 10 pF (30 pF allowed); high impedance in power-down |
| ibias | in | 10 uA | bench current, sunk into the macro |
| ok | out | vddc | the buffer is biased at the selected input; 0 in power-down |
| sel0..sel2 | in | vddc | channel select; in test mode sel1..sel0 pick the tap |
| en | in | vddc | a channel is on; with en = 0 the buffer's input is parked at vss |
| tm | in | vddc | test mode: the tap bus (ch8) is selected |
| pd | in | vddc | power-down; the macro is also off whenever vddc is absent |
| vdda, vddc, vss | supply | 3.0-3.6 V, 1.08-1.32 V, 0 V | analog supply, core supply, ground |

The controller beryl_ctrl sits in the core domain and drives sel0..sel2, en, tm and pd.

| port | direction | function |
|---|---|---|
| clk | in | tck, 50 MHz |
| rst_n | in | reset, asserted asynchronously, released on a clock edge |
| ok | in | from the macro, through two synchroniser stages |
| req_sel[2:0], req_tm, req_en, req_pd | in | the requested setting, from core registers on clk |
| sel[2:0], en, tm, pd | out | to the macro's level shifters |
| ready | out | the output is valid for the requested setting |

## Operating conditions

| condition | min | max | unit |
|---|---|---|---|
| vdda | 3.0 | 3.6 | V |
| vddc | 1.08 | 1.32 | V |
| junction temperature | 0 | 105 | C |
| input range for the INL figure | 0.15 | 1.6 | V |
| input source resistance | | 1 | kohm |
| pad load | | 30 | pF |
| bench current (10 Mohm, 5 pF source) | | 10 | uA |
| tck | | 50 | MHz |

The electrical rows hold for vdda from 3.0 to 3.6 V. Below 3.0 V ok may stay high only while
the buffer is still biased at the selected input.

## Operation

A request is a new value of req_sel, req_tm, req_en or req_pd. The controller clears ready and
takes en low at once, holds en low for 4 tck (80 ns), then moves sel, tm and pd, raises en
again one tck later and starts its settle timer of 96 tck (1.92 us). ready rises when the
settle timer has run out and the wake timer has too. Each switch also turns off faster than
it turns on (sw_bbm), so no two inputs are ever connected.

The wake timer (256 tck, 5.12 us) counts only while pd = 0 and the synchronised ok = 1, and it
is cleared whenever pd = 1 or ok = 0. ok is 0 in power-down, so every wake restarts the count.
ready falls within 3 tck of ok falling (two synchroniser stages and one register). A request
for power-down takes effect on the next clock edge. Both timers are parameters of the RTL,
sized from the extracted settling and wake-up times with at least 1.7 times margin.

With en = 0 and pd = 0 the park switch holds the buffer's input at vss, so the buffer never
floats, and the largest channel change is a 1.6 V step from park. In test mode (tm = 1) the
tap bus is selected as ch8 and sel1..sel0 pick tap t1 to t4; while tm = 0 a second park switch
holds the tap bus at vss. The divider carries no vdda current.

## Power sequencing

The macro is off whenever the core cannot command it. Without vddc the fail-safe shifter gives
pd = 1 whatever it held before, and pd overrides en, sel and tm in the decoder; the controller
resets to pd = 1, en = 0. In power-down the bench current is shunted to vss inside the bias,
every gate is pulled to the rail that turns its device off, and out is high impedance. With
vdda off, no observed node is loaded, clamped or tied to another, because the outer switch
devices' well and gate follow the higher of vdda and their input. vdda and vddc may come up in
either order; ok rises only once vdda is high enough for the selected input.

## Electrical characteristics

All figures come from the CI run of commit a7c0041 (`make check` on a clean clone,
2026-12-25, `signoff run signoff/beryl_tap.toml`). Typical is tt (3.3 V, 27 C); min and max
are over tt, slow_cold (ss, 3.0 V, 0 C) and fast_hot (ff, 3.6 V, 105 C). The source says what
was simulated: extracted (the drawn OTA and bias alone, from their extracted netlists), core
(the whole macro with the extracted OTA and bias, the mux, shifters, decoder and divider as
schematics with estimated wire loads), schematic (no drawn cell), or model.

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| INL | 0.15-1.6 V, 10 pF, worst of 9 channels | 0.0028 | 0.0028 | 0.0050 | mV | core |
| INL under mismatch | OTA follower, dc sweep, worst of 30 samples | | 0.0030 | | mV | extracted |
| input offset | sigma of 30 mismatch samples, 0.9 V | | 0.57 | | mV | extracted |
| gain error | ch0 | 0.0004 | 0.0006 | 0.0007 | % | model |
| systematic offset | ch0 | -0.345 | -0.261 | -0.221 | mV | model |
| whole-path error | 0.15-1.6 V ramp in 34 us, every channel, controller in the loop | 1.71 | 1.71 | 1.88 | mV | core |
| error while ready is high | every channel and tap reading | 1.77 | 1.77 | 1.98 | mV | core |
| tap reading error | four taps against their ratios | 0.22 | 0.26 | 0.34 | mV | core |
| settling, 1 V step to 1 mV | 1 kohm source, 10 pF, worst of six steps | 0.386 | 0.412 | 0.465 | us | core |
| slew rate, rising / falling | follower, 10 pF | 2.93 / 2.98 | 3.23 / 3.28 | 3.59 / 3.64 | V/us | extracted |
| phase margin | 10 pF | 76.0 | 81.9 | 86.3 | deg | extracted |
| phase margin | 30 pF | 60.6 | 67.4 | 72.5 | deg | extracted |
| loop gain at 0.15 V | 10 Hz, 30 pF | 74.8 | 79.2 | 80.7 | dB | extracted |
| input-referred noise | 10 Hz-1 MHz, ch0 at 0.9 V | | 16.3 | | uVrms | core |
| supply current, enabled | 3.3 V, 27 C | | 142.5 | | uA | core |
| supply current, power-down | 3.6 V, 105 C | | | 0.029 | uA | core |
| wake-up | pd released to out within 1 mV | 1.14 | 1.29 | 1.40 | us | core |
| crosstalk from an off channel | 1 MHz, estimated wire coupling | -91.0 | -91.0 | -90.9 | dB | core |
| switch on-resistance | worst of 0.15, 0.9, 1.6 V | 0.80 | 0.89 | 1.53 | kohm | schematic |
| switch break-before-make gap | turn-on less turn-off delay | 42.3 | 49.3 | 58.9 | ns | schematic |
| charge drawn at a break | 5 pF node behind 3 kohm | 0.0035 | 0.0102 | 0.0181 | pC | schematic |
| level shifter delay, rising / falling | vddc to vdda | 0.90 / 3.58 | 1.07 / 3.66 | 1.57 / 4.89 | ns | schematic |
| shift of an unpowered observed node | vdda at 0 V, 0.9 V behind 100 kohm | 0.0020 | 0.0020 | 0.0275 | mV | core |
| current into a -0.3 V input on an off channel | | 0.30 | 4.55 | 349 | nA | core |
| output error at ok rising | vdda ramped in 100 us, 1.6 V input | 0.17 | 0.21 | 0.31 | mV | core |
| pd after vddc is lost | fail-safe shifter, to 90 % of vdda | 0.35 | 0.46 | 0.59 | us | schematic |
| controller setup / hold slack | stock OpenROAD flow, slow and fast corners, 5 % derate, 20 ns | | 14.17 / 0.114 | | ns | flow |

Not met: the current into an input driven to -0.3 V on an off channel reaches 349 nA at
fast_hot against the specification's 10 nA; the selected channel moves by less than 0.15 uV
meanwhile. An off outer NMOS with its gate at vss conducts once its terminal is 0.3 V below
vss, and only a gate driver that follows min(vss, a) would remove it (doc/failures.md).

## Curves

The curves come from `make plots` (doc/plots.py), which runs the model, settle and loop
benches with `signoff sim` on the extracted OTA and bias, the rest of the macro as schematics.

![INL of ch0 against input at three corners](plot_inl.png)

The INL curves are the inl bench's ch0 triangle through the whole macro, rising and falling
halves averaged, less their best-fit line; the dashed curves are the model on the same ramp.
Every curve stays within 5 uV of its line.

![1 V step up and down from a 1 kohm source into 10 pF](plot_step.png)

![loop gain and phase at 10 pF and 30 pF](plot_loop.png)

![input-referred noise density](plot_noise.png)

## Behavioural model

model/beryl_model.py describes the path from a selected input to the pad as

    out(t) = vin + e(vin) - (Rs + Ron(vin)) Ileak(vin) + lag + n(t)

with the follower's static error e(v) (gain error, offset and the offset that moves with
common mode) taken from the OTA follower's operating points at 23 levels from 0.11 to 1.64 V,
denser below 0.4 V. Rs + Ron and Ileak are the path's resistance seen from the buffer's input
and the leakage through it, from a DC run of the mux. The lag is first order with a time
constant fitted to a transistor ramp of the follower through the mux, and the noise density
S(f) = Sw (1 + fc/f) + 4kT Ron is fitted to .noise of the follower. The simulator's devices
are silent in transient, so the model's noise in a ramp is an estimate from .noise.

The model's parameters come from block benches that the model's command bench (signoff bench
model) runs at each corner on the same netlists as the sign-off. The same bench runs one
transistor ramp through the whole macro (ch0, the inl bench's triangle) and compares the
model with it; no parameter is fitted to that ramp.

| model figure | slow_cold | tt | fast_hot | unit |
|---|---|---|---|---|
| model's INL, ch0 triangle (model.inl_mv) | 0.0010 | 0.0019 | 0.0048 | mV |
| transistors' INL, same ramp | 0.0032 | 0.0028 | 0.0048 | mV |
| abs(INL_model - INL_transistor) (model.inl_agree_mv) | 0.0021 | 0.0009 | 0.00001 | mV |
| largest abs(e_model - e_transistor) (model.err_agree_mv) | 0.0058 | 0.0063 | 0.0119 | mV |
| gain error | 0.0007 | 0.0006 | 0.0004 | % |
| offset | -0.221 | -0.261 | -0.345 | mV |
| lag time constant | 35.5 | 33.8 | 35.5 | ns |
| ramp lag at 76.5 mV/us, model / transistors | 2.716 / 2.722 | 2.584 / 2.588 | 2.713 / 2.718 | mV |
| path resistance less the source, worst of the range | 1.56 | 0.90 | 0.80 | kohm |
| leakage through the path, worst of the range | 0.004 | 0.010 | 0.89 | nA |
| flicker corner | 20.4 | 18.7 | 15.6 | kHz |
| noise 10 Hz to 1 MHz, model estimate | 15.0 | 15.8 | 19.0 | uVrms |

These are the model bench's figures from `make plots` (`signoff sim signoff/beryl_tap.toml
model`, the OTA and bias extracted, the mux schematic). The model's 23 levels follow the
transistors' static error within 12 uV at every corner, against a systematic offset of
0.22 to 0.34 mV that a model without e(v) would miss. The model's noise lies below the
whole-macro .noise figure (16.3 uVrms at tt) because it holds the OTA and one switch only.

Long ramp records (4096 points a channel at 2 MS/s, seeded noise) are the model's:
`make records` writes doc/records.md.

## Tester procedure

Each channel's path is tested on the production tester through the internal test divider, a
string of 40 equal rppd units between tp_lo and tp_hi. The tester forces tp_lo to 0.0 V and
tp_hi to 2.0 V and senses both pins, because the string's 27.7 uA drops about 1.4 mV in each
50 ohm force line. In test mode taps t1 to t4 are routed in turn through the buffer to the pad
and read. They lie 3, 13, 22 and 32 units above tp_lo, nominally at 0.15, 0.65, 1.10 and
1.60 V, and their expected voltages are computed from the sensed pin voltages. A least-squares
line of the readings against them gives the gain and offset of the whole path, and the
four-tap INL is the largest deviation of a reading from that line.

| rule | limit |
|---|---|
| gain | 1 +- 1 % |
| offset | +- 10 mV |
| four-tap INL | at most 0.56 mV |
| readings | rise from t1 to t4 |

Four taps read a bend at the bottom of the range 2 to 2.3 times low: an error e at 0.15 V
alone leaves residuals of 0.29, -0.39, -0.11 and 0.21 e. The pass limit on the four-tap INL is
therefore 0.43 of the 2 mV row less the 0.3 mV that the divider's own mismatch can contribute.
The taps are symmetric about 0.875 V, so a reversed tap decode fits with no residual and a
gain of -1; the gain, offset and order rules reject it. A missing, repeated or unreadable
value, or one outside 0 to 2.1 V, is an input error, not a failing part.

`python3 tester/procedure.py FILE` reads `name = value` lines (tap1 to tap4, tp_hi, tp_lo, in
volts) and prints gain, offset_mv, inl_mv, each failed rule and `part: PASS` or `part: FAIL`.
It exits 0 for a passing part, 1 for a failing part and 2 for bad input.

Fed once with the four tap readings of the whole-macro bench at tt (the CI run above, core,
controller in the loop: 0.150907, 0.650218, 1.09961 and 1.59893 V with tp_hi 1.99863 V and
tp_lo 1.3645 mV as sensed), the procedure gives gain 1.000005, offset -0.256 mV and a
four-tap INL of 0.005 mV, and passes the part. The bench prints six significant digits, so
the INL here is at the readings' resolution.
