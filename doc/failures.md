# Design failures

## beryl_sw: shunt closed together with the gates at a break
The first shunt-gate NOR had a pull-up as strong as the gate drivers, so the shunt gate rose
within 0.02 ns of the tg current ending (sw, tt), with the outer tg barely open. The NOR's
series PMOS pair was made weak (0.5/10 um), and the shunt now closes 10 to 19 ns after the
tgs open at every corner and crossing run (doc/crossings.md).

## beryl_sw: make delay short of its target
With 0.5 pF on the 100 kohm rppd the tgs conducted 35 ns after a make at tt, below the
40-60 ns aimed for. The cap_cmim was raised to 22 x 22 um (0.73 pF): 50 ns at tt, 43 ns at
fast_hot, 60 ns at slow_cold.

## beryl_sw: current drawn from an input below vss
With a at -0.3 V through 1 kohm the outer NMOS (gate at vss) conducts in weak inversion and
draws 350 nA from vss through the shunt into the input at fast_hot (4.5 nA at tt). The bus
sees 0.09 nA, so the selected channel is undisturbed. Four attempts are recorded, one file
each, in doc/attempts/neg_input_current_1.md to _4.md:
1. A longer outer NMOS (0.6 to 2 um): 349 to 338 nA.
2. Width and length survey: 1/2 um still draws 34 nA and misses the on-resistance budget.
3. The gate at -0.3 V: 1.8 nA, so only a gate pulled to min(vss, a) removes the current.
4. That driver on isolated NMOS in the kit's isolbox: 2.12 nA at fast_hot, which meets the
   row. It is not kept because the isolbox can be neither checked by LVS nor extracted here:
   Magic does not extract it, signoff's LVS refuses it ("neither a defined subcircuit nor a
   device of the kit"), and the kit's own KLayout LVS deck leaves its isolbox extractor
   disabled. The break 0.1 ns slower (1.28 against 1.17 ns) is a figure inside sw_off's
   20 ns limit, not a cost.
Open: the row neg_input_current stays pending at fast_hot with its figure as built, 349 nA,
marked out_of_reach with those four records.

## brownout: ready stays high while out leaves ain0 in a vdda dip
The brownout bench reads ch0 at 1.6 V while vdda falls from its corner value to 2.0 V in
1 us, stays there 20 us and comes back in 1 us, with the controller in the loop. ok fell
only once vdda was at 2.0 V, 1.23, 1.48 and 1.26 us after the dip started at tt, slow_cold
and fast_hot, while out was more than 5 mV from ain0 from vdda 2.24, 2.32 and 2.11 V on, so
ready saw 29.4, 27.0 and 17.9 mV of error (row brownout_ready_err, limit 5 mV). Cause: the
replica (a 1/50 tail, 0.4 uA, through a device at the pair's current density) starved only
together with the pair, and its current, compared on a high-impedance node against 0.28 uA,
let nokb rise only through the 80 nA pull-ups, in about 200 ns. Fix: the replica carries
2 uA (tail 5/1 um) through a 3.5/2 um device at 16 times the pair's current per square, which
starves about 0.25 V of vdda before the pair; in beryl_bias a diode and a 1:1 copy put that
current onto a small node, nfail, against 1.4 uA from vbp, and an NMOS follower from vddc
lifts nokb within nanoseconds once nfail rises; a PMOS holds nfail at vdda in power-down.
ok now falls at vdda 2.41, 2.50 and 2.28 V, 0.68, 0.50 and 0.82 us into the dip, and
brownout_ready_err reads 1.90, 1.74 and 2.23 mV; ready falls 2.29, 2.55 and 2.37 tck after
the controller sees ok fall and rises again 4.85, 5.07 and 4.71 us after vdda is back
(`signoff sim signoff/beryl_tap.toml brownout`, extracted OTA and bias, other blocks as
schematics, 2026-12-26).

## brownout bench: the macro stayed in power-down, and ok read late
- The first run never left power-down: pd falls and en rises one clock apart at the reset
  release, and with no time point between them d_cosim passed only en's change (as in top).
  The deck now places time points between those edges and before each reaches its bridge.
- The adc_bridge passes ok to the controller at the first time point past its crossing,
  8 to 20 ns late in these runs, which read 3.25 tck at tt when counted from the crossing.
  ready_fall_tck counts from the time point at which the controller sees ok, and ok_seen_ns
  prints the lag.

## sw bench: supply parameter not seen in .control
`{vdd}` inside .control and in `alter` lists is not substituted and the first run's measures
failed. The bench exports it with `.csparam vsupply = {vdd}` and uses `$&vsupply`.

## dec bench: vector slices of a named output
The first dec bench wrote `b_$nm[i0,i1]` to slice the sampled output. ngspice reads `$nm[...]`
as an index into the variable, so every slice failed and t_dec_ns printed 0 with no error.
Fixed by copying each output into a plain vector (`let bb = v($nm) gt ha`) before slicing.

## dec bench: 45 s transient
With `tran 0.2n 6.4u` the time step was capped at 0.2 ns over the whole 64-step run, which took
45 s at tt. A 5 ns maximum step (`tran 0.2n 6.4u 0 5n`) keeps the 0.2 ns grid for `linearize`
and the same results (dec_errors 0, t_dec_ns 2.6) in 14 s.

## macro: operating point of the whole macro does not converge
The first macro benches (inl as DC sweeps, settle, supply, noise) stopped in the operating
point: gmin and source stepping failed with NaN on every node, and the transient operating
point then failed with 'timestep too small'. Each block alone converged, and which whole-macro
case failed changed with unrelated details (an input at 0.2 V instead of 0.5 V, two switches
instead of nine), so no one device is at fault; the kit's OSDI devices have no voltage limiting.
Fix: transient benches start from 0 V with the supplies ramped in 1 us (uic) and measure after
the macro has powered up; inl became a slow triangle on each channel whose rising and falling
halves are averaged (benches/inl_fit.py); .noise and .ac run through benches/guided_op.py,
which powers the circuit up in a transient and gives its node voltages to the operating point
as .nodeset lines. rshunt = 1e12 (1 Tohm from each node) stays in the options.

## macro: time step collapse at a switch edge
top and inl stopped with 'timestep too small' at the park switch's shunt-gate node 2.5 ns after
en rose, in the second or third channel. The series node of the shunt gate's weak pull-up and
two other inner nodes of beryl_sw had no capacitance. Each now carries a 2 fF wire estimate,
and both runs complete.

## vddc_loss: time step collapse as vddc falls
With vddc falling to 0 V in 1 us the run stopped at 15.404 us, vddc near 0.71 V, at every
solver setting tried (reltol, KLU, trap); a 1.1 us fall passed. The bench keeps the 1 us fall
and limits the step to 5 ns, which passes.

## beryl_ota: output NMOS below the rated length
The sizing run gave the output NMOS 0.526 um, rounded to 0.55 um. Its drain swings with out and
its gate is pulled to vss in power-down, so it takes the 0.6 um rating length; with 0.6 um the
loop bench at tt gives 82.4 and 67.9 degrees at 10 and 30 pF (was 82.8 and 68.7).

## sizing: phase margin short at fast_hot, offset from a short pair
Two sizing runs before the recorded one were not used: one with a 62 degree floor gave 58.0
degrees at fast_hot with 30 pF; one with the pair's length free down to 0.5 um put it at 0.6 um,
where the kit's length mismatch gave 1.30 mV of pair-only offset sigma. The floor was raised
to 66 degrees and the pair's length bound to 1 um (doc/sizing.md).

## beryl_ls: latches at mid-supply when vdda rises without vddc
vddc_loss's second case (vdda ramped up with vddc held at 0 V) drew 210 uA from vdda at tt,
with pd correctly at vdda. With no input pull-down on, each level shifter's cross-coupled PMOS
left both latch nodes part-way up, and the output inverters and decoder gates conducted. Weak
cross-coupled NMOS keepers (0.3/2 um) make each latch regenerate to the rails as vdda rises:
5.6 nA at tt, and the shifter's delays stay at 1.1 and 3.6 ns.

## beryl_ota: saturation margin of the output NMOS at 0.15 V
At out = 0.15 V the output NMOS sits 8 mV from the kit's saturation voltage at fast_hot
(Vds 0.150 V, Vdsat 0.142 V; 0.116 V at tt, 0.108 V at slow_cold), against the 30 mV margin
aimed for. Three attempts, each a hand run of the loop bench's operating point at 0.15 V, ff,
3.6 V, 105 C:
1. Width 400 to 2000 um at 0.6 um: Vdsat 0.142, 0.138, 0.136, 0.134 and 0.132 V.
2. Length 1 and 2 um at the same W/L: 0.141 and 0.142 V.
3. Half the stage current (5 uA of bench current): 0.136 V.
The device already runs at gm/Id 17 in weak inversion, where the kit's Vdsat floors near four
thermal voltages (0.13 V at 105 C), so no size reaches 0.12 V. The loop gain at 0.15 V is what
the margin protects, and it stays at 74.8 dB at fast_hot; it is now the row gain_low (at least
60 dB at every corner), and the output stage keeps its sizes.

## beryl_mux: tap bus charged to 1.9 V while tm = 0
The first top run with the tap readings printed the tap bus at up to 1.91 V during the
channel ramps (tt), set at power-up and held only by the off switches around it. A tap park
switch (a beryl_sw from vss, on while tm = 0) now holds it at vss; it breaks at once when tm
rises and makes 50 ns after the taps have opened when tm falls.

## layout: first drawings of the core
The first builds of layout/beryl_core.py failed the kit's DRC and signoff's LVS in these
ways, each mended in the script:
- Coordinates computed from device sizes fell off the 5 nm grid; every shape is snapped.
- The dummies' gate Metal1 did not reach their source and drain strips (M1.d, floating
  dummy gates); a Metal1 bar now joins them.
- Well ties sat 0.5 um inside the n-well edge (NW.e1 asks 0.62 um); moved to 0.8 um.
- Each PCell's own ThickGateOx left gaps between devices (TGO.e); one box covers each group.
- Vias at Rz's end ran past the Metal1 (V1.c1); they stay inside the overlap.
- LVS split n1 at a gap between xm6's gate and the n1 line; it is one line from xm6 to Rz.
- LVS shorted pd to nb and ibias in beryl_bias, whose gate lines shared one height on the way
  to the routing channel; pd has a line of its own.
- LVS shorted the pull-up chain xmpu1..3, stacked so that nokb ran past the other drains; the
  chain now runs from vddc at the bottom to nokb at the top.
- The first extraction gave 140 and 143 fF at n1 and nm and 60.3 degrees at fast_hot with
  30 pF; narrower n1 and nm tracks with wider spaces give 118 and 115 fF and 60.6 degrees.

## layout: output stage in the pair's well, ok beside sense
- The output PMOS shared the input pair's n-well, and the output NMOS had substrate-tie rows
  above and below only, so the output stage's junction and substrate currents during an edge
  into the pad returned through the pair's well and substrate. The output PMOS now sits
  above the Miller capacitor in an n-well of its own inside its own n-tap ring, and the output
  NMOS inside a closed substrate-tie ring. The capacitance-only extraction cannot show this
  coupling, so no bench figure moved; pm at tt reads 81.9 and 67.4 degrees as before.
- A tie column abutting a tie row brought the two PCells' contacts too close (84 Cnt.b
  errors). Each column now stops 0.3 um short of the rows and bare Activ joins them.
- In beryl_bias, ok and the replica's sense node were neighbouring Metal3 verticals of the
  routing channel, 0.4 um apart, and nokb's Metal2 line ran beside sense's above the ok-sense
  row: 3.75 fF from ok and 1.64 fF from nokb onto sense, whose wiring is about 16 fF. In
  powerseq at tt (slow vdda ramp) sense jumped by about 0.21 V during ok's rising edge, in the
  direction of the edge. A vss line now runs between them in the channel and above the row,
  and sense's vertical stops at its own two lines: 0.0056 fF from ok and 0.071 fF from nokb,
  and sense moves about 25 mV during ok's edge, most of it the trip itself. Row ok_rises_once
  counts ok's rises in that ramp.

## layout: nokb beside sense in the fast sense's row
The first drawing of the new sense row ran nokb's gate line 2 um below sense's on Metal2,
with pd's line between them over only part of their length: 0.30 fF from nokb onto sense.
A vss line now runs between sense's line and the others below the row as well as above it,
the six gate lines on a 0.9 um pitch so that the lowest clears the tie row's Metal1 (a
1.0 um pitch brought it to M1.b), and the channel's verticals start lower to reach it:
0.0089 fF from nokb, 0.0054 fF from ok and 0.093 fF from nfail onto sense (`signoff run
signoff/beryl_core.toml`, 2026-12-26). Moving the row up by 1 um instead had put nfail's
line across pd's in the channel (LVS).

## layout: first drawing of the switch
The first build of layout/beryl_sw.py ran every gate, source and drain of both rows to the
channel's Metal2 tracks on Metal1. Where a column of the NMOS row lay under one of the PMOS
row on another net, the two strips met unless the lower one's track lay below the other's;
these constraints formed cycles (b, gpo, en, m), so no order of the tracks met them (the
script's own check reported 13 meetings before any DRC). The PMOS row now reaches its
tracks on a short Metal1 strip to a Metal2 landing under the row and a Metal3 line down, so
the rows' strips never meet, and nets whose spans lie apart share a track (ten tracks for
sixteen nets). Copies stacked at the cell's full height, ring against ring, failed the kit's
Cnt.b1 at the corners (the two rows' contacts form one array with 0.16 um between them);
copies now overlap by one ring row, which passes with four mirrored copies.

## beryl_sw: make read at once on the extracted switch
The first drawing ran b from the inner TG at the left across the driver to its edge (18 fF
of wiring, which every switch on the bus adds). With the inner TG moved to the right end,
so that m takes the long run instead (b 7.9 fF), the sw bench read t_on 0.8 ns and
bbm_gap -0.52 ns at fast_hot (sw_bbm and shunt_before_make missed); with a's track beside
the shunt gate's it read so at every corner. No TG conducted: at a make the shunt gate falls at
about 18 V/ns and pulls m 0.15 V below vss, and the current that a's coupling to gs (0.24 to
0.70 fF) and to m (2 to 3 fF) draws from the source crossed the bench's 1 % of the on
current (5.7 uA at fast_hot), reaching 6.0 to 7.8 uA; the first drawing had 4.95 uA, the
schematic 1.85 uA. Fix: a's track lies two tracks from m's and three from gs's, with gn, m
and enb between (a to gs below 0.1 fF): 3.8 uA, and every sw and qinj row is met at the
three corners on the extraction (sw_bbm 43.3 ns at fast_hot, break_dip 3.8 mV against
4.8 mV on the schematic).

## powerseq: time step collapse on the slow vdda ramp
With the redrawn core extracted, the slow vdda ramp stopped at slow_cold with 'timestep too
small' at 72.8 us, vdda near 0.68 V; the same deck on the earlier extraction passed. The ramp
now runs with steps of at most 20 ns instead of 100 ns, and completes at every corner. The
cause in the simulator is not known.

## powerseq: ok pulses while vddc comes up
With vdda off and vddc ramped up in 1 us, ok followed vddc to 1.08 V and stayed above half of
vddc from 0.69 to 1.06 us (tt), while pd was high; slow_cold and fast_hot showed the same pulse
(0.94 and 1.00 V, 0.44 and 0.46 us). Cause: the three 0.5/10 um pull-ups charge nokb at about
80 nA, slower than vddc rises, so the vddc inverter sees a low input; with vdda off nothing
else acts, so neither the fast sense's follower nor the PMOS that holds nfail at vdda in
power-down removed it (1.14 V at tt, above half of vddc from 0.74 to 1.10 us). Fix: a
capacitor from nokb to vddc, so that nokb rides up with vddc. Tried with ideal capacitors at
tt: 10 fF left a 0.67 V pulse (0.09 us above half of vddc), 20 fF 0.26 V, 40 fF 0.17 V, 55 fF
0.168 V; 38 fF gave 0.20 V at slow_cold and 0.12 V at fast_hot, and 55 fF still 0.197 V at
slow_cold: what is left is ok's own coupling to vddc while vddc is below the inverter NMOS's
threshold, which more capacitance on nokb does not remove. The cell has a 5 x 5 um MIM (38
fF); with it drawn and extracted ok peaks at 0.174, 0.202 and 0.125 V at tt, slow_cold and
fast_hot and never reaches half of vddc. It delays ok's rise after the vdda step by about
80 ns (powerseq t_ok_us 1.00 against 0.92 us at tt). These figures come from a copy of
powerseq's first case run to 3 us in ngspice on the cells that `signoff sim` extracted, not
from a row: ok_before_vdda starts at 2 us and ok_rises counts only after pd's first fall.
powerseq now measures ok's peak over the first 2 us, where vddc comes up, and row
ok_vddc_ramp holds it below 0.36 V (0.3 vddc): 0.173, 0.202 and 0.125 V in the CI run of
d336160.

## beryl_bias: ok high while the buffer cannot hold a low input
On a slow vdda ramp (0 to 3.0 V in 100 us) with ain0 at 0.15 V, sf at 3.0 V and 105 C, ok
rose at vdda 0.75 V, and out was 20.6 mV below its input at 0.8 V, 6.3 mV at 1.0 V and
1.2 mV at 1.2 V. The replica that makes ok copies the input side, whose headroom a low input
leaves wide open; the vbp diode with its cascode mirror, the tail and the output stage starve
first, and out holds a 0.15 V input to 1 mV there only from vdda 1.23 V up (okramp). Row ok_means_path drove only 1.6 V and looked only at the
instant ok rose, so it passed. Fix: a vdda detector in beryl_bias, a 1/8 um PMOS diode against
a 1 uA copy of the bench current (0.5 uA more while ok is low, for hysteresis), whose output
gates a third NMOS in ok's pull-down stack. Its trip barely moves with corner because the long
diode runs near its zero-tc current: 2.08 to 2.35 V rising and 1.82 to 2.08 V falling over
tt, ss, sf, fs and ff at 0 and 105 C (hand runs of the bias and OTA). A first detector of two
stacked 1/4 um diodes against 1 uA plus 2 uA never tripped, even at 3.3 V: at 3 uA the
diodes needed 1.3 V and, with the body effect on the lower one, 1.9 V. Row ok_means_path is
now the worst |out - ain0| while ok is high over the whole ramp, from the controller's settle
time after each rise of ok, at 0.15, 0.8 and 1.6 V (bench okramp).

## model: bench decks and fits
- model_follower.sp: after the operating points ran, `setplot noise1` found no plot, since the
  plot names had moved on; the noise analysis now runs first. A `save` line had also left
  .noise with no data, and was removed.
- model_path.sp: a vector made after one `op` is not seen after the next, which makes a new
  plot; each drop is now printed after its own `op` and the resistance is formed in Python.
- The path's probe first read (Rs + Ron) as the probed resistance less Rs, which fails when
  a fault shunts the path below Rs; the model now holds the resistance seen from the OTA's
  input, whatever it is made of.
- The noise integral by numerical quadrature came out 3 % low over five decades of 1/f; the
  model integrates its density in closed form.
- The first long records started the lag from rest, so the first point stepped by the lag
  (26 uV of false INL at tt); 40 samples of pre-roll settle it before the record.

## shunt fault: a patch of the schematic alone on a drawn switch
With the switch drawn and listed with its layout, the benches simulate its extraction, so the
planted fault shunt_pullup_strong, which changed cells/beryl_sw.sp only, no longer reached the
simulated circuit. It now changes the drawing too (layout/beryl_sw.py) and is rebuilt with
`make layout`; on the extracted switch sw reads shunt_lag_ns 0.001 ns at tt (at least 3 ns).
The faults' patches were also refreshed to apply without fuzz.

## output NMOS fault: a tenth of the width does not bend the output
The planned circuit fault, the output NMOS at a tenth of its width, left the follower linear:
model.inl_mv 0.031 mV at tt and 0.048 mV at fast_hot (transistors 0.008 and 0.015 mV), far
inside the 2 mV row. A fortieth (10 um in one finger) gave 0.154 mV at tt. The first stage's
gain holds the loop even with the output NMOS in triode at 0.15 V. Only at a hundredth
(4 um) does the output stage fail to sink the load current with the gate drive it has at the
bottom: 17.7 mV (model) and 18.1 mV (transistors) at fast_hot, 1.85 mV at slow_cold. The
planted fault is that one (tests/faults/output_nmos_hundredth.patch). A park gate with en and
enb swapped (park on while ch0 is on) was tried as well: it divides the input to a gain of
0.22 but leaves only 0.64 mV of INL at tt, so it does not fail model_inl either. A first layout of the
tenth with 40 fingers of 1 um left most fingers unstrapped in the extraction; the strap
code needs 10 um fingers or a different finger count.

## controller: bench and co-simulation
The co-simulation was part of the bench ctrl_sim until DR34; it is ctrl_cosim now, and the
entries below that name ctrl_sim for it keep the name it had then.

- ctrl_sim: with d_cosim's default output delay and a 5 ns largest step, ngspice logged
  'time reversal in Icarus Shim VPI' and 'XSPICE time is behind vtime' at controller output
  changes. A step longer than the output delay makes d_cosim cut the step back behind a time
  Icarus has already reached. The bench now uses a 5 ns output delay with a 4 ns largest step
  and fails on either message.
- Icarus 13 returned 1 from `$isunknown` on a concatenation whose bits were all known, so the
  clean RTL showed 3018 unknowns; the reset test now tests the xor reduction `=== 1'bx`.
- The first reset test ran 5 cycles before reset, and the flops had resolved by then, so an
  RTL with ready left out of reset passed. Reset is now asserted before the first clock edge.
- ctrl_sim, every code and every gate (DR16): the first run of the code sweep stepped the
  requests every 16 cycles from 10 cycles after ok, and power-down came 30 cycles after the
  sweep, so the 96-cycle settle never ran out once the 256-cycle wake count had: ready never
  rose and the bench stopped on its own check after 21 min of CPU. The sweep now runs inside
  the wake count and code 3 is held from cycle 380 to 500: ready rises at cycle 482.
- ctrl_sim was too slow for CI: at the macro's reltol = 1e-4 the first 300 cycles (7
  requests) took 174 s of CPU at tt, and the 2000-cycle timeline went on with 150 seeded
  random requests after the directed ones. A request that moves a gate costs about 500 time
  points (the en and sel edges, the makes), an idle cycle 5. The random requests are gone (the
  directed ones hold every code, test mode at every code, en, pd, ok, reset, and requests
  inside the break and the settle), and the deck sets reltol = 1e-3 (the same 300 cycles:
  92 s, makes and breaks within 0.03 ns of reltol = 1e-4) and KLU (67 s). A whole run takes
  277 to 294 s of CPU a corner.
- ctrl_sim with a largest step of 8 ns (output delay 9 ns, KLU) stopped with 'timestep too
  small' at node vdda near cycle 1018 at tt; with 10 ns (output delay 12 ns) it stopped at
  0.6 us in the supply ramp with KLU and at 5 us with the default solver; chgtol = 1e-13
  (step 4 ns, KLU) stopped it too. The largest step stays at 4 ns.
- ctrl_cosim on the extracted switch: at tt the run stopped with 'timestep too small' at node
  vdda 0.41 us into the 1 us supply ramp (largest step 4 ns, reltol 1e-3, KLU); slow_cold and
  fast_hot ran through. A largest step of 2 ns, reltol 1e-4, or a 2 us supply ramp each ran
  through; 2 ns costs 387 s of CPU at tt where reltol 1e-4 took over 490 s, and the 2 us ramp
  would move the start of the comparison. The largest step is 2 ns.
- ctrl_sim as an Icarus-only bench (DR34): signoff refused its figures, 'the command of
  bench ctrl_sim never read $SIGNOFF_NETLIST, so its figures are not this circuit's'. A
  command bench's figures count only if it reads the netlist. The bench now reads it for the
  cells that the controller's pins drive (beryl_ls, beryl_pdls), checks that they are there
  with the ports beryl_tap wires, and prints driven_cells; it simulates no transistor.
- dec_on3_ignores_s2 was aimed at ctrl_gate, so each fault run reran the co-simulation at
  every corner (about 5 min of CPU each). The decoder's own row dec_truth sees it (code 7
  turns on3 on: 1 output bit wrong) in a run of about 14 s, and the fault is aimed there.
- ctrl_flow: check_antennas leaves its report empty when no net fails, so the first reader
  took a clean run for a missing report. The count now comes from the route log, and the
  report must be empty exactly when that count is 0.

## top: the controller in the loop
- With d_cosim's 1 ns output delay and steps up to 100 ns, each output edge cut the step back,
  the redone step often ended before the edge, and ngspice logged 'behind vtime' and 'time
  reversal' at the pd, sel, en and ready edges. The controller's clock-to-output delay is
  113 ns, longer than the largest step, so an output never cuts a step.
- With that delay, pd falling and en rising at power-up landed in one 36 ns step; d_cosim
  passes one change a port a step, so en's change cancelled pd's, the macro stayed in
  power-down and the run stopped in the en level shifter. A time point now sits a quarter
  cycle after each output edge that another one follows within a step.
- With a 110 ns delay the bridge edges fell exactly on clock edges, and three of five runs
  stopped with 'timestep too small' at a bridge edge; the same edge 3 ns later passed. The
  delay is off the clock's 10 ns grid, each planned output gets a time point 1 ns before it
  reaches its bridge, and bridge edges are 5 ns. This cure was found by trial; the cause in
  the simulator is not known.
- A run cut short printed zeros: meas over a window past the end of the data returns 0 without
  failing. A run that ends before its stop time now counts as a failed measure.

## sizing: the search's decks lost their includes
- The first run of the search on scipy stopped at its first evaluation: every design point's
  loop, slew and offset decks failed in ngspice. The search copies each project bench into the
  point's own run folder, and since the benches took their rig from shared include files
  (ota_rig.inc), the copies' relative `.include` lines found nothing. The
  search now inlines each bench's includes (guided_op's expand) before it writes the copy, and
  tests/test_size_ota.py checks that the written decks include only the point's own ota.sp and
  bias.sp.

## neg_input_current: the attempts' records written inline
The first out_of_reach on the row listed the four attempts as sentences in
signoff/beryl_tap.toml. signoff reads each entry as the path of a record and failed the row
("there is no file 1: outer NMOS length ..."), so the first CI run with it was not clean. Each
attempt now has a record file of its own, doc/attempts/neg_input_current_1.md to _4.md, which
the row names; doc/failures.md keeps the short account.

## Two layout rebuilds at once: the kit's PCell library raced on its temp file
CI failed on the fault shunt_pullup_strong: its build (`make layout`) stopped in the kit's
PCell library with "No such file or directory: /tmp/via_stack_code_pre.py". As KLayout starts,
the library writes each PCell module, preprocessed, to `<temp folder>/<module>_pre.py`, loads
it and deletes it. signoff builds the faults side by side, and two of beryl_tap's faults
(shunt_pullup_strong and output_nmos_hundredth) rebuild the layout, so one KLayout deleted
the file the other was loading. The Makefile now runs each layout script with a temp folder of
its own (KLAYOUT_RUN), and beryl_core's fault builds with `make layout` too; four `make layout`
started together all finished.

## beryl_mux: mirrored switches sharing the vss ring row
Stacked at the switch's height less 1 um, every neighbour sharing its ring row, the mux failed
the kit's V3.a and V4.a 288 times each. The switch's Via3/Via4 row on the cmim's vss tab lies
at y = 0.48 to 0.67 um, off the middle of its 1 um ring row, so a copy flipped about the x
axis puts its row 0.15 um from the other copy's and the merged vias are no 0.19 um squares.
The copies now share only the vdda ring row (no via in it); at a vss boundary the two ring
rows stand 0.4 um apart (Activ 0.21 um, pSD 0.31 um plus its 0.03 um overhang each side) and
the mux fills the gap with Metal2 and Metal3 joining the two straps.

## div_tap_slip: LVS refuses a divider tap moved by one unit
The fault div_tap_slip (tap t2 after unit 12 instead of 13) was meant as a slip that only the
simulation of the extracted divider sees, on the view that LVS does not compare resistor
bodies. On the drawn divider signoff's LVS refuses it: netgen merges the units in series
between two taps and compares the merged lengths (315 against 350 um for t1 to t2). div_match
on the extracted divider still fails it (35.1 to 35.5 mV over its 30 samples, limit 0.5 mV),
and the patch's comment names both.

## xtalk: the test-mode case solved from the channel mode's operating point
To spare a second power-up, the test-mode case of xtalk was first tried inside the channel
mode's deck: tm and sel1 altered, then an op from the channel mode's nodesets. At fast_hot
gmin and source stepping failed, ngspice fell back to a transient op, and out sat at 0.019 V
instead of tap 3's 1.10 V; the deck's own check of out refused it (exit 1). The test-mode
case is a bench of its own, xtalk_tm, whose power-up transient starts in test mode.

## xtalk_tm: the test-mode operating point at fast_hot
xtalk_tm first stopped at fast_hot, on the drawn mux and on the schematic one alike: from the
power-up's node voltages (out at 1.0995 V, tap 3) Newton gave up after its default 100
iterations, gmin and source stepping failed, and ngspice's transient-op fallback put out at
0.019 V, which the deck's check of out at tap 3 refused. 1000 iterations (.options itl1)
converged from one power-up but not from another that differed by 2 mV on a few
high-impedance nodes (the switches' e1 between two off PMOS, the decoder's stack nodes), nor
did 5000; an optran from the nodesets landed at 0.12 V. With 10 Gohm from every node to ground
(.options rshunt=1e10 in the deck, against the macro's 1 Tohm) Newton converges at once, to out
= 1.0994 V. The figure is the same within 0.001 dB: -161.485 against -161.484 dB at tt and
-160.493 against -160.492 dB at slow_cold, where 1 Tohm converges, and -161.248 dB at fast_hot
both ways (1 Tohm from the power-up that converged). The deck keeps its check of out.

## CI at 1974 s: benches started in the order of their rows, and a 1 ns power-up
The first CI run with the drawn mux took 1974 s, past the 30-minute aim. signoff starts the
benches eight at a time in the order of the first row that names each, and ctrl_cosim (440 s
a corner), whose rows came last, started at 1148 s into the 1598 s of rows; beryl_tap.toml
now lists the rows of ctrl_cosim, okramp and vddc_loss first (a list schedule of the run's own
times gives 1340 s). guided_op's power-up transient, 8 us with only the last 50 ns kept, gave
no largest step, so ngspice took (tstop - tstart) / 50 = 1 ns over the whole run: each
power-up of noise, xtalk and xtalk_tm took about 150 s. With a 10 ns largest step it takes
about 75 s, and noise and xtalk print the same figures (16.287 uVrms, -183.896 dB at tt).
