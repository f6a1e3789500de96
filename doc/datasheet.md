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
| ok | out | vddc | vdda is above the supply detector's trip and the buffer is biased at the selected input; 0 in power-down |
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
| req_sel[2:0], req_tm, req_en, req_pd | in | the requested setting; not synchronised, so each must come from a register on clk |
| sel[2:0], en, tm, pd | out | to the macro's level shifters |
| ready | out | the output is valid for the requested setting |

Only ok passes through synchronisers. The controller compares req_* with its registered
setting on every clk edge, so a request that changes between edges, or comes from another
clock domain, can be taken in part (a channel that nobody asked for); drive req_* from
flip-flops on clk, or synchronise them first.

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

## Absolute maximum ratings

Every device of the macro is an sg13_hv MOS, an rppd resistor or a cap_cmim capacitor. The
device limits below are the kit's, from "SG13G2 Process Specification", Rev. 1.2, IHP (in
$PDK_ROOT/ihp-sg13g2/libs.doc): section 2.4 (HV-NMOS), 2.5 (HV-PMOS) and 2.12 (MIM
capacitor). The macro itself was not stressed beyond its operating conditions.

| device limit | value | source |
|---|---|---|
| gate-source voltage, HV-NMOS and HV-PMOS | 3.3 V (maximum, at 27 C) | §2.4, §2.5 |
| drain-source breakdown, HV-NMOS / HV-PMOS | 5.3 V (minimum) | §2.4, §2.5 |
| junction breakdown, n-well and p-well | 12 V | §2.4, §2.5 |
| MIM capacitor breakdown | 15 V (minimum) | §2.12 |

What this means at the pins:

| pin | limit | reason |
|---|---|---|
| vdda | 3.6 V | the specification's highest supply; gates of the buffer and switch drivers see up to vdda, above the kit's 3.3 V figure, which the kit's models and the sign-off corners cover to 3.6 V and no further |
| vddc | 3.6 V | the shifters' and the fail-safe shifter's inputs are sg13_hv gates between vddc and vss |
| ain0..ain7, tp_hi, tp_lo | vss - 0.3 V to vdda | below vss an off channel's outer NMOS conducts (349 nA at -0.3 V, fast_hot, row neg_input_current, not met); an input at 0.9 V with vdda at 0 V or open is covered by the unpowered rows; an input above vdda was not simulated |
| out | vss to vdda | the output stage's drains; out is driven by the buffer; the macro itself takes out below vss for a while on entering power-down |
| ibias | sink 10 uA, at most vdda | the bias's mirror input |

## Operation

A request is a new value of req_sel, req_tm, req_en or req_pd. On the first clk edge that sees
a new request the controller clears ready and takes en low. ready still reads 1 at that edge,
so a core ignores ready on the first edge after it changes req_*. The controller holds en low
for 4 tck (80 ns), then moves sel, tm and pd, raises en again one tck later and starts its
settle timer of 96 tck (1.92 us). ready rises when the settle timer has run out and the wake
timer has too. Each switch also turns off faster than it turns on (sw_bbm), so no two inputs
are ever connected.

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
every gate is pulled to the rail that turns its device off, and out is high impedance. On
entering power-down the Miller capacitor steps out down, so a floating pad can rest below vss
until leakage or the tester restores it. With vdda off, no observed node is loaded, clamped or
tied to another, because the outer switch devices' well and gate follow the higher of vdda and
their input. vdda and vddc may come up in either order; ok rises only once vdda is above a
supply detector's trip and high enough for the selected input, and stays below 0.21 V with
20 fF on ok while vddc comes up with vdda off; a lighter load leaves a higher peak. In a vdda dip
out starts to leave its input while vdda is still falling, before ok falls; ok falls at 2.27 to
2.49 V of vdda with a 1.6 V input, and ready falls within 3 tck of it; ready rises again once
vdda is back and the wake timer has run out.

## Electrical characteristics

All figures come from the CI run of commit deff646 (`make check` on a clean clone,
2026-12-26, `signoff run signoff/beryl_tap.toml`). Typical is tt (3.3 V, 27 C); min and max
are over tt, slow_cold (ss, 3.0 V, 0 C) and fast_hot (ff, 3.6 V, 105 C). The source says what
was simulated: extracted (a drawn cell alone, the OTA and bias or the switch, from its
extracted netlist), core (the whole macro with the extracted OTA, bias, mux and divider, the
shifters and decoder as schematics), schematic (no drawn cell), or model.

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| INL | 0.15-1.6 V, 10 pF, worst of 9 channels | 0.0028 | 0.0028 | 0.0050 | mV | core |
| INL under mismatch | OTA follower, dc sweep, worst of 30 samples | | 0.0037 | | mV | extracted |
| input offset | sigma of 30 mismatch samples, 0.9 V | | 0.59 | | mV | extracted |
| gain error | ch0 | 0.0005 | 0.0006 | 0.0007 | % | model |
| systematic offset | ch0 | -0.346 | -0.261 | -0.221 | mV | model |
| whole-path error | 0.15-1.6 V ramp in 34 us, every channel, controller in the loop | 1.72 | 1.72 | 1.88 | mV | core |
| error while ready is high | every channel and tap reading | 1.77 | 1.77 | 1.98 | mV | core |
| tap reading error | four taps against their ratios | 0.22 | 0.26 | 0.35 | mV | core |
| settling, 1 V step to 1 mV | 1 kohm source, 10 pF, worst of six steps | 0.387 | 0.412 | 0.465 | us | core |
| slew rate, rising / falling | follower, 10 pF | 2.93 / 2.98 | 3.23 / 3.28 | 3.59 / 3.64 | V/us | extracted |
| phase margin | 10 pF | 76.0 | 81.9 | 86.3 | deg | extracted |
| phase margin | 30 pF | 60.6 | 67.4 | 72.5 | deg | extracted |
| loop gain at 0.15 V | 10 Hz, 30 pF | 74.8 | 79.2 | 80.7 | dB | extracted |
| input-referred noise | 10 Hz-1 MHz, ch0 at 0.9 V | | 16.3 | | uVrms | core |
| supply current, enabled | 3.3 V, 27 C | | 146.7 | | uA | core |
| supply current, power-down | 3.6 V, 105 C | | | 0.024 | uA | core |
| wake-up | pd released to out within 1 mV | 1.15 | 1.30 | 1.41 | us | core |
| crosstalk from an off channel | 1 MHz, ch0 on behind 1 kohm, worst other input or tester pin | -183.9 | -183.9 | -182.6 | dB | core |
| crosstalk in test mode | 1 MHz, tap 3 on (divider source, about 18 kohm), worst input | -161.5 | -161.5 | -160.5 | dB | core |
| switch on-resistance | worst of 0.15, 0.9, 1.6 V | 0.80 | 0.89 | 1.53 | kohm | extracted |
| switch break-before-make gap | turn-on less turn-off delay | 43.3 | 50.4 | 60.2 | ns | extracted |
| charge drawn at a break | 5 pF node behind 3 kohm | -0.0010 | 0.0049 | 0.0123 | pC | extracted |
| level shifter delay, rising / falling | vddc to vdda | 0.90 / 3.58 | 1.07 / 3.66 | 1.57 / 4.89 | ns | schematic |
| shift of an unpowered observed node | vdda at 0 V, 0.9 V behind 100 kohm | 0.0024 | 0.0025 | 0.028 | mV | core |
| current into a -0.3 V input on an off channel | | 0.23 | 4.47 | 349 | nA | core |
| output error while ok is high | vdda ramped from 0 V in 100 us, 0.15, 0.8 and 1.6 V in, from 1.92 us after ok rises | 0.22 | 0.26 | 0.34 | mV | core |
| ok while vddc comes up | vdda off, pd high, vddc ramped in 1 us, 20 fF on ok | 0.13 | 0.18 | 0.20 | V | core |
| ready falling after ok falls | vdda dips to 2.0 V in a reading, 1 us edges | 2.80 | 2.80 | 2.96 | tck | core |
| error while ready is high in that dip | ain0 at 1.6 V, against the ain0 pin; the supply edge also moves the pin through the source resistance, so the error against the observed node is larger | 1.71 | 1.88 | 2.20 | mV | core |
| pd after vddc is lost | fail-safe shifter, to 90 % of vdda | 0.35 | 0.46 | 0.59 | us | schematic |
| controller setup / hold slack | stock OpenROAD flow, slow and fast corners, 5 % derate, 20 ns | | 14.17 / 0.114 | | ns | flow |

Not met: the current into an input driven to -0.3 V on an off channel reaches 349 nA at
fast_hot against the specification's 10 nA; the selected channel moves by less than 0.15 uV
meanwhile. An off outer NMOS with its gate at vss conducts once its terminal is 0.3 V below
vss, and only a gate driver that follows min(vss, a) would remove it. The one such driver
tried met the row (2.12 nA at fast_hot, schematic) but needs the kit's isolated p-well
(isolbox), which can be neither checked by LVS nor extracted here, so a switch built on it
could not be drawn and signed off. After four attempts (doc/attempts/) the row stands as out
of reach. An integrator who drives an input below vss must allow for this current (349 nA at
-0.3 V and fast_hot, 4.47 nA at tt).

## Characterisation

These figures hold no sign-off row; they come from `make characterise` (review/characterise.py,
the benches of review/characterise.toml through `signoff sim` at the three corners), which
writes doc/characterisation.md with every figure and the commit it ran on (827a992,
2026-12-26, before the mux and the divider were drawn; not run again since).
Source as above: core is the whole macro with the extracted OTA, bias and switches, extracted
a drawn cell alone (the OTA and bias, or the switch), schematic no drawn cell.

| parameter | condition | tt | slow_cold | fast_hot | unit | source |
|---|---|---|---|---|---|---|
| vdda current, enabled | ch0 at 0.9 V | 147 | 146 | 148 | uA | core |
| vdda current, power-down |  | 0.00759 | 0.00686 | 0.0239 | uA | core |
| vddc current, enabled |  | 77.1 | 34.8 | 127 | nA | core |
| vddc current, power-down |  | 0.0693 | 0.0623 | 0.225 | nA | core |
| ibias pin voltage | 10 uA sunk, enabled | 1.64 | 1.78 | 1.41 | V | core |
| ibias pin voltage | 10 uA sunk, power-down | 0.00474 | 0.0048 | 0.00548 | V | core |
| output impedance | 10 Hz, worst of out at 0.15, 0.9, 1.6 V | 1.4 | 1.22 | 1.96 | ohm | extracted |
| output impedance | 1 MHz, same | 106 | 104 | 135 | ohm | extracted |
| off-channel input current, each of ch0..ch7 | another channel on, input at 0.15 or 1.6 V, worst channel | 0.00487 | 0.00481 | 0.0405 | nA | core |
| input current in power-down | 0.15 or 1.6 V, worst input | 0.00487 | 0.00481 | 0.0405 | nA | core |
| out current in power-down | out held at 0.15 or 1.6 V | 0.0614 | 0.0594 | 1.57 | nA | core |
| pd falling to ok rising |  | 1.19 | 1.27 | 1.12 | us | core |
| pd rising to ok falling |  | 12.3 | 14.6 | 12.7 | ns | core |
| vdda at which ok rises / falls | ain0 at 1.6 V, vdda ramped over 100 us | 2.58 / 2.55 | 2.65 / 2.62 | 2.47 / 2.44 | V | core |
| vdda at which ok rises / falls | ain0 at 0.15 V, same | 2.24 / 1.97 | 2.36 / 2.06 | 2.09 / 1.82 | V | core |
| lowest input that out follows within 5 mV | ch0 ramped from 0 V to vdda in 200 us | 0.0312 | 0.0293 | 0.0359 | V | core |
| highest input that out follows within 5 mV | same | 2.77 | 2.38 | 3.24 | V | core |
| out with the input below / above that range | same | 0.00168 / 2.94 | 0.00167 / 2.54 | 0.00207 / 3.44 | V | core |
| input at which ok falls | same | 2.34 | 1.97 | 2.75 | V | core |
| dip of a 5 pF node behind 3 kohm at a make | 1 pF bus from park at 0 V to 1.6 V | 237 | 233 | 233 | mV | extracted |
| make command to that node back within 1 mV / 0.1 mV | same | 158 / 200 | 169 / 211 | 151 / 193 | ns | extracted |

Each channel's off current at 105 C (fast_hot) is the same to three digits: the eight switches
are equal. The input currents below 10 pA at tt and slow_cold sit at the floor of the
simulation, which puts 1 Tohm from every node to ground (1.6 pA at 1.6 V); they say only that
the leakage is of that order or less.

Out of range: below the lowest tracked input out flattens near 2 mV, since the output NMOS
cannot pull further; above the highest, out stops at the ceiling given, set by the output
PMOS and the input pair's headroom at that corner's vdda. ok falls as the input rises past the
input given, before out stops following it at every corner, so a reading taken with ok high
is within 5 mV on that ramp; with the input between the top of the INL range (1.6 V) and that point, the
output follows but the 2 mV INL is not claimed.

ok's vdda threshold has two parts. A supply detector keeps ok low until vdda passes 2.24 V
(2.09 to 2.36 V over the three corners) whatever the input, and lets it fall again at 1.97 V
(1.82 to 2.06 V), about 0.25 V of hysteresis; the replica of the input side, which carries the
input pair's headroom with a margin, sets a higher threshold for a high input: with the input
at 1.6 V ok falls at 2.44 to 2.62 V of vdda and rises about 30 mV higher. On a 100 us vdda ramp
from 0 V, from the controller's settle time after ok rises, out is within 0.35 mV of a 0.15,
0.8 or 1.6 V input at every corner (row ok_means_path). The detector trips above the supply at
which the buffer holds a 0.8 V input to 1 mV (1.21 to 1.65 V in okramp) and at least 0.6 V
below 3.0 V. The electrical rows hold from 3.0 V.

### Make charge

A make charges the vin bus (about 1 pF with the buffer's input) from park at 0 V to the
channel's level, and the observed node delivers that charge: 1.64 pC at tt, at most 1.66 pC at
slow_cold (row charge_make, extracted switch, CI run of 827a992). A 5 pF node behind 3 kohm dips by the figure above
and is back within 1 mV about 170 ns after the make command and within 0.1 mV about 210 ns
after it (worst corner). The controller's settle timer (96 tck, 1.92 us from en rising)
covers this wait for such a node. A node with a larger time constant needs a wait of about
R C ln(dip / error) after the make before a reading, added by the integrator (hold the
request longer before reading). A node that must not be disturbed by 1.6 pC should be
buffered before the macro.

## Curves

The curves come from `make plots` (doc/plots.py) on commit d336160, which runs the model,
settle and loop benches with `signoff sim` on the extracted OTA and bias, the rest of the macro
as schematics; they were not run again with the drawn switch and the supply detector.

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

Rs is the observed node's source resistance, 1 kohm in every model bench, the largest that the
operating conditions allow; a node of lower resistance leaves less of the leakage term. The
model covers the inputs between its lowest and highest operating point of the follower, 0.11
to 1.64 V: a request outside that range stops with an error naming the range and the corner,
since e(v) is not known there.

The model's parameters come from block benches that the model's command bench (signoff bench
model) runs at each corner on the same netlists as the sign-off. The same bench runs one
transistor ramp through the whole macro (ch0, the inl bench's triangle) and compares the
model with it; no parameter is fitted to that ramp.

| model figure | slow_cold | tt | fast_hot | unit |
|---|---|---|---|---|
| model's INL, ch0 triangle (model.inl_mv) | 0.0010 | 0.0019 | 0.0046 | mV |
| transistors' INL, same ramp | 0.0032 | 0.0029 | 0.0049 | mV |
| abs(INL_model - INL_transistor) (model.inl_agree_mv) | 0.0022 | 0.0010 | 0.0003 | mV |
| largest abs(out_model - out_transistor), rising half (model.agree_rise_mv) | 0.069 | 0.047 | 0.100 | mV |
| largest abs(out_model - out_transistor), falling half (model.agree_fall_mv) | 0.068 | 0.036 | 0.080 | mV |
| largest abs(e_model - e_transistor) (model.err_agree_mv) | 0.0059 | 0.0064 | 0.0119 | mV |
| gain error | 0.0007 | 0.0006 | 0.0005 | % |
| offset | -0.221 | -0.261 | -0.346 | mV |
| lag time constant | 35.5 | 33.8 | 35.5 | ns |
| ramp lag at 76.5 mV/us, model / transistors | 2.717 / 2.722 | 2.584 / 2.589 | 2.713 / 2.718 | mV |
| path resistance less the source, worst of the range | 1.56 | 0.90 | 0.80 | kohm |
| leakage through the path, worst of the range | 0.004 | 0.005 | 0.39 | nA |
| flicker corner | 20.4 | 18.7 | 15.6 | kHz |
| noise 10 Hz to 1 MHz, model estimate | 15.0 | 15.8 | 19.0 | uVrms |

These are the model bench's figures in the CI run of commit deff646 (`signoff run
signoff/beryl_tap.toml`, the OTA, bias and mux extracted). The rising and
falling halves of the ramp are compared point by point each on its own (rows
model_rise_agree and model_fall_agree, at most 0.3 mV), so a lag of the wrong size cannot
cancel between them. The model's 23 levels follow the transistors' static error within 12 uV
at every corner, against a systematic offset of 0.22 to 0.35 mV that a model without e(v)
would miss. The model's noise lies below the whole-macro .noise figure (16.3 uVrms at tt)
because it holds the OTA and one switch only.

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
value, or a tap reading outside 0 to 2.1 V, is an input error, not a failing part.

Before any part is graded, the sensed tp_hi and tp_lo are checked against the levels the
tester should force, 2.0 V and 0 V, each within 20 mV. A force line settles within a few mV of
its level on either side: tp_lo sensed a few tens of uV below 0 V is a valid reading. A sensed
level outside that window (tp_hi at 1.5 V, say) is a tester fault, reported as such with its
own exit code and never as a failing part, because the taps follow the forced levels and the
fit would judge the part on the tester's error.

`python3 tester/procedure.py FILE` reads `name = value` lines (tap1 to tap4, tp_hi, tp_lo, in
volts) and prints gain, offset_mv, inl_mv, each failed rule and `part: PASS` or `part: FAIL`.
It exits 0 for a passing part, 1 for a failing part, 2 for bad input and 3 for a tester fault
(a forced level wrong).

### What the taps screen

The taps reach the buffer through the tap switches, the tap bus and ch8 only. The procedure
therefore screens the divider, the tap switches, ch8's switch, the buffer and the output: a
fault there moves the gain, offset, INL or order of the tap readings. It does not screen
ch0..ch7: a stuck-open switch of an observed channel, a leaking channel, a decoder output
on0..on7 stuck low, or sel2 stuck (the taps use sel1..sel0 only) passes the procedure. A
stuck-closed switch, or an on0..on7 stuck high, joins its observed node to the reading and
shows as a tap error only in so far as that node's voltage differs from the tap's. A channel
of ch0..ch7 is tested only by reading a known voltage on its observed node; a force-sense
mode that drives each channel from the tester is later work.

Fed with the four tap readings of the whole-macro bench at tt in the CI run of commit 621620f
(core, controller in the loop; tests/cases/ci_621620f_top_tt_taps.txt: 0.150901, 0.650218,
1.09961 and 1.59893 V with tp_hi 1.99863 V and tp_lo 1.36 mV as sensed), the procedure gives
gain 1.000006, offset -0.2565 mV and a four-tap INL of 0.0024 mV, and passes the part
(tests/test_procedure.py). The bench prints six significant digits, so the INL here is at the
readings' resolution.
