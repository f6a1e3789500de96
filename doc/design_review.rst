Design review
======
The plan was reviewed before any circuit was designed, by reading it against the
specification and working concrete cases by hand; a second reading of the plan added two more
cases (R1, R2). The table keeps each case that held, the fix taken, and the bench or run that
covers it now. Figures are from the schematic at tt (``signoff sim``) unless a run says
otherwise.

A second round read the first circuit (every cell and bench, with runs at corners the project
had not used) and the plan's later sections. Its cases follow the first table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Five equal divider segments put the taps at 0.4 to 1.6 V, so the bottom of the range is
       never read, and 20 um segments make the divider's own apparent INL as large as the limit.
     - serious
     - 40 equal rppd units of 5 x 35 um grouped 3:10:9:10:8; taps at 0.15, 0.65, 1.10, 1.60 V.
     - Row div_match (30 mismatch samples): worst 0.30 mV. tests/test_procedure.py: a channel
       with a continuous 2.0 mV bend below 0.4 V reads 0.98 mV at the four taps and fails.
   * - DR2
     - The offset budget took the mirror's gm at half its value; a 50 um2 mirror gives 1.7 to
       2.3 mV of sigma.
     - serious
     - Pair 167/1.2 um (200 um2), mirror 38/5.3 um (201 um2), Cc 5.8 pF (doc/sizing.md).
     - Row offset, 30 samples; 200 samples 0.62 mV, pair only 0.56 mV, mirror only 0.35 mV
       (sizing/offset_split.py, recorded in doc/sizing.md). The mirror pole is 14.7 MHz, not
       the 30 MHz planned; the phase margin rows hold with it.
   * - DR3
     - Losing vddc leaves the latches enabled: ~200 uA drawn and a channel held onto an
       unpowered node.
     - serious
     - beryl_pdls, a ratioed shifter that gives pd = 1 without vddc; pd overrides the decoder.
       The first run of vdda rising without vddc drew 210 uA, because the level shifters'
       latches settled at mid-supply; weak cross-coupled NMOS keepers were added.
     - Rows vddc_loss_idd, vdda_first_idd, vddc_loss_off and pdls_failsafe.
   * - DR4
     - With vdda off, the switch PMOS wells on vdda clamp the observed nodes and tie channels
       together.
     - serious
     - The outer PMOS of each switch sits in a well held at max(vdda, a), and its gate driver's
       last stage runs from that well.
     - Rows unpowered_move, unpowered_move_open and unpowered_current, at every corner.
   * - DR5
     - An input below vss opens its own off switch and pulls current from the selected channel.
     - serious
     - T-switch: outer gate, shunt to vss, inner gate. The selected channel is undisturbed; the
       current into the negative input itself (350 nA at fast_hot) is out of reach with this
       driver (doc/failures.md).
     - Rows neg_input_error and neg_input_current; the latter is pending at fast_hot.
   * - DR6
     - ready was a blind timer that could rise with vdda or the bench current absent.
     - serious
     - beryl_bias gives ok (vdda and bench current present, pd = 0), shifted to vddc. ok is 0 in
       power-down.
     - Rows ok_before_vdda, ok_without_bias and late_vdda_function (bench powerseq); the
       controller waits for the synchronised ok before ready (rows ctrl_bench, ctrl_gate).
   * - DR7
     - The whole-circuit run could not fit in CI at the planned ramp rate.
     - serious
     - 34 us ramps with 1.5 mV allotted to lag; long records go to the model.
     - Bench top prints its lag term: 1.68 mV at tt, inside the 5 mV row with the rest. One
       top run takes 3 min 52 s of CPU at tt and at slow_cold (``signoff sim ... top``).
   * - DR8
     - Devices with the full supply across their gates exceed the kit's 3.3 V rating at
       3.6 V unless they are long enough.
     - margin
     - Every HV NMOS has L >= 0.6 um and every HV PMOS L >= 0.5 um.
     - tests/test_lengths.py on every netlist.
   * - R1
     - The switch's shunt closing before the outer gate opens ties the observed node to vss at
       every make and break.
     - serious
     - The shunt opens before either gate conducts and closes only after both have opened.
     - Rows shunt_before_make (49.7 ns), shunt_after_break (13.0 ns), charge_break (0.010 pC
       from a 5 pF node), charge_make (1.62 pC, the bus's charge) and break_dip (3.3 mV).
   * - R2
     - Waking from power-down need not restart the wake timer, so ready can rise on an unsettled
       output; a one-cycle request can disturb the bias unseen.
     - serious
     - ok is 0 in power-down, so it rises again on every wake. The controller must clear ready
       and hold its wake timer in reset whenever pd = 1, and count only while pd = 0 and the
       synchronised ok = 1.
     - Bench wakeup prints the one-cycle case: ok falls to 0 and out moves by 95 mV.
       rtl/beryl_ctrl.sv clears the wake timer and ready while pd = 1 or ok_sync = 0; row
       ctrl_bench (tb/beryl_ctrl_tb.sv, one-cycle pd, ok drops, 20000 random cycles) and fault
       ctrl_wake_not_cleared (the timer cleared by ok alone), caught by ctrl_bench.

Second round
------------

Figures in this table are the worst corner of a CI run (``make check`` on a clean clone,
2026-12-25), with the extracted OTA and bias and the other blocks as schematics, unless the
entry says otherwise. Entries R3 to R10 and DR12 were recorded from the run before the model
and the controller were added; the CI run of a7c0041, recorded in the README, gives the same
figures for them; taps is now read with the controller in the loop.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3
     - The settle bench stepped only 0.5 to 1.5 V, so the ends of the range, where the pair
       and the output stage have least margin, were never stepped.
     - gap
     - The bench also steps 0.15 to 1.15 V and 0.6 to 1.6 V, up and down, and prints the worst
       of the six as t_settle_us; a step it cannot measure fails the run.
     - Row settle: 0.465 us at slow_cold.
   * - R4
     - The wakeup bench printed nothing and exited 0 when its measurement failed, and printed
       t_ok unchecked.
     - gap
     - Both measurements are checked, and a failed one exits non-zero.
     - Row wakeup: 1.40 us at slow_cold.
   * - R5
     - The slew bench, the specification's follower bench, was run by no row.
     - gap
     - Rows slew_up and slew_down, each at least 2 V/us (the settle budget's slew).
     - Rows slew_up and slew_down: 2.93 and 2.98 V/us at slow_cold.
   * - R6
     - At out = 0.15 V the output NMOS sits 8 mV from the kit's saturation voltage at
       fast_hot (Vdsat 0.142 V against the 0.12 V planned).
     - margin
     - Row gain_low holds the loop gain at 0.15 V at 60 dB or more at every corner. The 30 mV
       of margin was not restored: the kit's Vdsat floors near 0.13 V at 105 C for any width,
       length or current tried (doc/failures.md).
     - Row gain_low: 74.8 dB at fast_hot.
   * - R7
     - Offset that moves with common mode was allotted 0.8 mV of the INL budget, and nothing
       measured it under mismatch.
     - gap
     - bench inl_dc: the OTA follower alone swept 0.15 to 1.6 V in 10 mV steps, INL from the
       best-fit line, 30 fixed-seed samples.
     - Row inl_mismatch: worst sample 0.003 mV at tt; the kit models no mismatch that moves
       with common mode beyond that.
   * - R8
     - Only tap 4 carried a signal in the whole-macro run, so three tap switches and the tap
       decode were never exercised end to end.
     - gap
     - top reads each tap in test mode (tp_hi = 2.0 V, tp_lo = 0 V) and prints each reading's
       error from its ratio, 3, 13, 22 and 32 of 40, using tp_hi and tp_lo at the pins.
     - Row taps: 0.34 mV at fast_hot, with the controller in the loop.
   * - DR12
     - ok sensed only the bench current, so it rose at vdda ~1.2 V on a slow supply ramp,
       long before the OTA could follow a 1.6 V input.
     - serious
     - A replica of the OTA's input side (a tenth of a tail unit through one device at 16
       times the pair's current per square, gate on the selected input, so that it starves
       before the pair) feeds beryl_bias, where a diode and a 1:1 copy set its current against
       70 % of its nominal value from the bench current's copy, and a follower from vddc pulls
       ok low once it falls short; ok needs both the bench current and the replica. A copy
       of the NMOS mirror was not used: while the output slews down, the whole tail current
       leaves the mirror's side, so ok would drop at every falling step.
     - Row ok_means_path (bench okramp): the worst ``|out - ain0|`` while ok is high over a
       100 us vdda ramp, at 0.15, 0.8 and 1.6 V (DR38); with a 1.6 V input ok rises at vdda
       2.58 V at tt.
   * - R9
     - The crosstalk row ran with no coupling between wires, and the tap bus floated while
       tm = 0.
     - gap
     - beryl_mux carries estimated coupling (1 fF from each input line to vin, 3 fF between
       neighbouring lines), and the bench drives the selected channel's neighbour. The first
       run showed the tap bus at up to 1.9 V; a tap park switch now holds it at vss while
       tm = 0.
     - Stretch row xtalk_stretch: -90.9 dB at fast_hot; top prints tapbus_max_mv, 0.30 mV at
       tt. Since the mux is drawn both run on its extraction, with no estimate (DR24, DR29).
   * - R10
     - The pair's 167 um in 17 fingers cannot be cut into equal common-centroid units.
     - gap
     - The schematic was re-cut to the drawn units (four 42/1.2 um units a side, mirror two
       19/5.3 um units a side) before the layout, and the loop and offset benches were rerun.
     - Row offset: 0.57 mV sigma over 30 samples on the extracted core (0.69 mV on the cut
       schematic). Row pm at fast_hot, 30 pF: 60.6 deg on the extracted core.
   * - DR9
     - The model's error equation, vin/A(vin) + Vos, misreads a bend at the bottom, and an
       identity model meets the agreement row.
     - serious
     - model/beryl_model.py takes e(v) from the follower's operating points at 23 levels
       from 0.11 to 1.64 V, 10 of them below 0.4 V, and uses the follower's ramp only for the
       lag. Project row model_err_agree holds the largest abs(e_model - e_transistor) over the
       unfitted ch0 triangle to 0.03 mV, which the identity model misses by the 0.22 to
       0.34 mV systematic offset.
     - Rows model_agree, model_err_agree and model_inl (bench model). In the CI run of
       a7c0041, model_err_agree is 0.0058, 0.0063 and 0.0119 mV at slow_cold, tt and
       fast_hot. Fault output_nmos_hundredth bends the output below 0.2 V:
       model.inl_mv 17.7 mV against 18.1 mV from the transistors at fast_hot, so model_inl
       fails; model_err_agree rises to 0.76 mV there. The output NMOS at a tenth of its width,
       the plan's example, moves model.inl_mv only from 0.002 to 0.031 mV at tt (0.048 mV at
       fast_hot) and passes: the first stage's gain keeps the follower linear with the output
       NMOS in triode.
   * - DR10
     - The four-tap INL reads a bend at the bottom 2 to 2.3 times low.
     - serious
     - tester/procedure.py passes a part only with a four-tap INL of at most 0.56 mV.
     - tests/test_procedure.py: the 2.0 mV bend below 0.4 V reads 0.98 mV and fails; an error
       at one end tap alone reads 0.39 of itself.
   * - DR11
     - A reversed tap decode passes the four-tap fit with zero residual and gain -1.
     - serious
     - tester/procedure.py bounds gain to 1 +- 1 % and offset to +- 10 mV, requires rising
       readings, and fits against tp_hi and tp_lo as sensed at the pins.
     - tests/test_procedure.py: the reversed map fails on gain, offset and order; readings
       through 50 ohm force lines give back gain and offset within 10 uV.
   * - DR13
     - top with the controller in the loop may not fit its CPU budget.
     - waste
     - The controller runs in d_cosim (Icarus) with its clock and requests as digital sources
       straight into it, so they set no analog time points; the clock runs in 13 bursts, 395
       cycles from reset through the wake timer and 106 from each request. The timers stay at
       96 and 256 tck (1.92 and 5.12 us): the review put the 1.6 V park step at about 1.1 us,
       and wakeup takes 1.40 us at slow_cold, so both keep at least 1.7 times margin; at every
       corner the output is within 2 mV of its input whenever ready is high.
     - Rows ready_err, ready_count and ready_margin, and function and taps with the controller
       in the loop (benches/top_cosim.py). Measured at tt alone before the budget was fixed
       (``signoff sim ... top --corner tt``): 445 to 467 s of CPU and 21,922 time points,
       against 443 s and 22,663 points without the controller, so the 5 min aim is missed.
       73 % of the points fall in the 0.6 us after each of the 13 control changes, where the
       shifters, decoder and switch drivers switch; the ramps take 3,156. slow_cold and
       fast_hot took 397 and 367 s; inside the CI run of a7c0041, which shares the machine,
       505, 501 and 472 s at tt, slow_cold and fast_hot. The bench keeps its 20 min limit.

Third round
-----------

A third round read the built macro: its layout and extraction, the controller against an
independent checker with the co-simulation, and the datasheet, model and procedure as a new
user would; it also read the plan's drawing of the rest of the macro (DR24, DR25, DR29) and
its gain-of-two range (DR26). Figures are from the CI run of commit d336160 (README, 'Results') unless
the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR14
     - The output PMOS shared the input pair's n-well and the output NMOS had tie rows on two
       sides only, so the output stage's junction and substrate currents at an edge into the
       pad returned through the pair's well and substrate. The extraction holds no resistance,
       so no bench can show it.
     - serious
     - layout/beryl_core.py: the output PMOS in an n-well of its own with its own n-tap ring,
       the output NMOS inside a closed substrate-tie ring. The README says that the extraction
       is capacitance only and where the rppd body capacitance goes (the kit's model, at the
       resistor's ends).
     - signoff/beryl_core.toml: DRC, LVS, pex and pm on the redrawn core, SIGNOFF PASS;
       ``make rules`` (LU.b, wide-metal spacing): no violation. Rerun at tt on the new
       extraction: pm 81.9 / 67.4 deg (10 / 30 pF), settle 0.412 us, inl 0.0029 mV, as before.
   * - DR15
     - ok ran 0.4 um beside the bias's high-impedance sense node for 33 um: 3.75 fF of its
       ~20 fF, positive feedback on the comparator that makes ok.
     - serious
     - A vss line between sense and ok, nokb and nfail on Metal3 in the routing channel and on
       Metal2 above and below the sense devices' row; the sense line stops at its own lines, so
       none of them crosses it. With the fast path sense of DR17, nokb also has 38 fF of MIM to
       vddc, so ok stays low while vddc comes up before vdda.
     - Extraction of the redrawn bias (signoff/beryl_core.toml, SIGNOFF PASS): sense to ok
       0.0054 fF (was 3.75 fF), to nokb 0.0089 fF (was 1.64 fF), to nfail 0.093 fF. Row
       ok_rises_once (okramp, ok rises exactly once on a 100 us vdda ramp): 1 at every
       corner; row ok_vddc_ramp (ok's peak while vddc comes up with vdda off): 0.173, 0.202 and 0.125 V at tt, slow_cold
       and fast_hot (at most 0.36 V).
   * - DR16
     - ctrl_sim compared only channel 3's switch gate, with requests in {0, 2, 3, 4, 5}; a
       decoder whose on3 ignores s2 (code 7 turns channel 3 on too) passed with no mismatch.
     - serious
     - benches/ctrl_cosim.py (the co-simulation, part of ctrl_sim until DR34) compares all
       fifteen switch gates (on0..on8, tap1..tap4, park, the tap park) with the command of the
       controller's pins at every time point, over every sel code, tm with each tap, en and pd
       changes, a request inside a break and inside the settle, and a reset while on; it fails
       if any code is never held long enough for a make. Allowances: make 83 ns and break
       7.0 ns, the worst delays measured at the three corners (make 66.1 ns on ch3 at
       slow_cold, break 5.2 ns on the tap park) plus 25 %; since the switch is drawn, make
       85 ns and break 7.0 ns from the delays on its extraction (make 67.95 ns at slow_cold,
       break 5.47 ns). It runs at every corner.
     - Rows ctrl_gate (0 gate-cycles out of step), ctrl_touch (0 ns with two gates of one bus
       on) and ctrl_gate_cycles (at least 1900): 0, 0 ns and 1910 cycles at
       tt, slow_cold and fast_hot. Fault dec_on3_ignores_s2 (tests/faults/) failed ctrl_gate
       with 146 to 148 gate-cycles out of step; since DR34 it is aimed at the decoder's own
       row dec_truth, which sees it in a 14 s run (1 output bit wrong at tt).
   * - DR17
     - ready's fall on ok was checked in the RTL bench only, never against the OTA's real ok:
       top's clock runs in bursts and vdda never dips.
     - serious
     - benches/brownout.sp with benches/brownout.py, controller in d_cosim: vdda dips from its
       corner value to 2.0 V for 20 us (1 us edges) in the middle of a reading on ain0 at
       1.6 V. Its first run showed ok falling only at 2.0 V, after out had left ain0 (29.4 mV
       at tt). The fix: a 2 uA replica that starves before the pair (ok falls at vdda 2.41,
       2.50 and 2.28 V at tt, slow_cold and fast_hot with 1.6 V in), mirrored onto a small
       node against 70 % of its current, with a follower from vddc that lifts nokb in a few
       ns (doc/failures.md).
     - Rows brownout_ready_fall (at most 3 tck), brownout_ready_err (at most 5 mV),
       brownout_ready_count (= 2) and brownout_ready_back (ready rises again) at every corner:
       2.29, 2.55 and 2.37 tck; 1.90, 1.74 and 2.23 mV; 2; ready back 4.85,
       5.07 and 4.71 us after vdda (tt, slow_cold, fast_hot).
   * - DR18
     - The four taps pass through ch8 and the buffer only, so a ch0..ch7 switch stuck open or
       a decode line stuck is not seen, yet the datasheet called the taps a test of the path.
     - serious
     - The datasheet's 'What the taps screen' says what the procedure screens (divider, tap
       switches, ch8, buffer, output) and what it does not (ch0..ch7 switches and decode
       lines); a force-sense mode is later work.
     - doc/datasheet.md, 'Tester procedure'. No row: a statement of coverage.
   * - DR19
     - Make charge was missing from the datasheet; 1.62 pC dips a 5 pF node behind 3 kohm by
       234 mV for about 160 ns.
     - serious
     - The datasheet gives the make charge, the dip of that node and the wait before a
       reading, with the rule for another node.
     - Row charge_make (1.62, 1.64 and 1.60 pC at tt, slow_cold and fast_hot); char_make in ``make characterise``
       (doc/characterisation.md, commit 9ecb6d8): the node dips 234 mV at tt and is back within
       1 mV 167 ns and within 0.1 mV 210 ns after the make command at worst (slow_cold).
   * - DR20
     - Set-up depended on what happened to be installed: no pytest or scipy without a venv,
       klayout unchecked, pip versions floating.
     - serious
     - requirements.txt pins every package with ==; the Makefile builds build/venv from it and
       every target that runs python uses it; .ci/run checks every program it calls and
       installs what Debian packages; the README has a Set-up section.
     - The CI run of d336160 on a clean clone with an empty HOME: green, 1562 s; ``make top``
       timed the same way on 3ddd36c: 442 s (README, 'Set-up').
   * - DR21
     - Both agreement rows averaged the rising and falling halves, so a lag of the wrong size
       cancelled (0.099 mV point by point for ch5 at twice the rate).
     - moderate
     - A project row per half for the point-by-point agreement of the model with the
       transistor ramp, at most 0.3 mV; the model's range (0.11 to 1.64 V) and Rs (1 kohm)
       documented, and a request outside the range fails with an error naming it.
     - Rows model_rise_agree and model_fall_agree (rising 0.047, 0.071 and 0.099 mV, falling
       0.039, 0.069 and 0.077 mV at tt, slow_cold and fast_hot); tests/test_model.py for the
       range error.
   * - DR22
     - tp_lo sensed at -20 uV was rejected as bad input; tp_hi sensed at 1.5 V (a tester
       fault) was graded as a failing part.
     - serious
     - tester/procedure.py checks the sensed tp_hi and tp_lo against 2.0 V and 0 V within
       20 mV before grading; a wrong level is a tester fault with exit code 3.
     - tests/test_procedure.py with tests/cases/taps_tp_lo_below_0v.txt (passes) and
       taps_tp_hi_wrong.txt (exit 3, not graded).
   * - DR23
     - Output impedance, out's leakage in power-down, ibias compliance, vddc current, idd_on at
       every corner, per-channel leakage at 105 C, absolute maximum ratings, behaviour out of
       range, pd to ok timing and ok's vdda threshold were not given.
     - moderate
     - Each is measured once by a bench of review/characterise.toml, or cited from the kit's
       process specification, and given in the datasheet with its run.
     - ``make characterise`` (doc/characterisation.md, commit 9ecb6d8); doc/datasheet.md,
       'Absolute maximum ratings' and 'Characterisation'.
   * - DR24
     - Command benches would stay on the schematic once a cell is drawn, since ngspice keeps
       the first definition of a subcircuit.
     - serious
     - guided_op.inline refuses to inline a file that defines a drawn cell missing from
       $SIGNOFF_NETLIST; every command bench that simulates the macro (noise, xtalk, xtalk_tm,
       top, brownout, model, ctrl_cosim) lists every leaf and the drawn mux, and the
       co-simulation decks (top, brownout through dcosim.run_deck, ctrl_cosim for its supplies
       and beryl_mux) inline their includes with it instead of a bare .include after the
       netlist. beryl_mux and beryl_div are drawn and listed with their layouts in
       signoff/beryl_tap.toml, so guided_op's refusal covers them.
     - tests/test_guided_op.py, tests/test_dcosim.py and tests/test_ctrl_cosim.py: a netlist
       lacking a drawn cell (beryl_mux) is refused. Rows xtalk_stretch and xtalk_tm run on the
       extracted mux (CI run of deff646): -183.9, -183.3 and -182.6 dB, and -161.5, -160.5 and
       -161.2 dB at tt, slow_cold and fast_hot (with the former estimated coupling xtalk read
       -91.0 dB, 827a992).
   * - DR25
     - The mux's new ports and a flat extraction's names would break five benches.
     - serious
     - beryl_mux takes the fifteen switch commands from beryl_dec, now one level up in
       beryl_tap; tpark's command is tmb, and tm itself, which drives no device in the mux,
       is no port of it. benches/mux_ch0.inc drives on0 high and the other commands low, and
       model_path.sp and model_lag.sp wire the mux by its new ports; vddc_loss probes
       xdut.on3 and xdut.park, nets of beryl_tap; top (typed out by gen_ramps.py) and
       ctrl_cosim probe the switch gates by the extraction's flat names (xmux.xsw0_gn and so
       on, from signoff's match to the schematic) and the tap bus by the net labelled tapbus
       in the drawn mux.
     - The whole CI run on the drawn mux (deff646): function, taps, ready_*, vddc_loss_*,
       ctrl_gate and the model rows measured, every one met (function at most 1.88 mV,
       ctrl_gate 0 at every corner).
   * - DR26
     - The order of work could drop the gain-of-two range for the thermal diode.
     - serious
     - Later work: the gain-of-two range is the next range built.
     - Not covered yet.
   * - DR27
     - Nothing checks the Verilog model's behaviour.
     - serious
     - Later work, with the Verilog model.
     - Not covered yet.
   * - DR28
     - tp_hi and tp_lo through the pad cell's padres would fail every good part.
     - serious
     - Later work, with the pad ring: tp_hi and tp_lo go to the pad pin.
     - Not covered yet.
   * - DR29
     - Crosstalk in test mode, with a tap's 18 kohm source, is never tried.
     - minor
     - benches/xtalk_tm.sp: tm = 1 on tap 3, whose source is the extracted divider between
       the tester pins, each input ain0..ain7 driven in turn behind 1 kohm; the largest
       response at out at 1 MHz is the project row xtalk_tm (at most -80 dB, the plan's
       budget). xtalk now drives every other input and both tester pins in turn.
       benches/mux_xtalk.sp holds both cases on the extracted mux alone (row mux_xtalk of
       signoff/beryl_path.toml).
     - Row xtalk_tm (CI run of deff646): -161.5, -160.5 and -161.2 dB at tt, slow_cold and
       fast_hot, the worst aggressor ain1; row mux_xtalk: at most -162.6 dB. With the former
       estimated coupling (3ed54df, the test-mode deck run by hand) it read -75.6, -74.9 and
       -76.3 dB, the worst aggressor ain7, whose line the estimate put 3 fF beside t1.

Fourth round
------------

A fourth round read the repaired macro (after DR14 to DR23 landed): its netlists, benches,
records and README, a clean-clone run of .ci/run and held-out runs. Figures are from the CI
run of commit 827a992 (README, 'Results') unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR34
     - CI time grows past its budget as the macro is drawn: the RTL figures came from the
       co-simulation bench, which runs at every corner, and the faults aimed at it reran it.
     - serious
     - ctrl_sim is an Icarus-only command bench with no_corners (the self-checking bench and
       the reset test; it reads $SIGNOFF_NETLIST only to check the cells that the
       controller's pins drive); the co-simulation is ctrl_cosim, at every corner, with the
       rows ctrl_gate, ctrl_touch and ctrl_gate_cycles. ctrl_wake_not_cleared is aimed at
       ctrl_bench (ctrl_sim), dec_on3_ignores_s2 at dec_truth (the dec bench).
     - Rows ctrl_bench and ctrl_reset (ctrl_sim, once, under a second): 0 and 0; ctrl_gate,
       ctrl_touch and ctrl_gate_cycles (ctrl_cosim, the switches extracted): 0, 0 ns and 1910
       cycles at every corner, 389 to 408 s of CPU a corner. Faults: ctrl_wake_not_cleared
       caught by ctrl_bench (2060 failures), dec_on3_ignores_s2 by dec_truth (1 at each
       corner); the four faults of signoff/beryl_tap.toml took 288 s against 598 s before.
       CI on a clean clone: 1735 s with the OTA, bias and switch extracted (57ee5dd; README
       lists the five slowest benches). The whole macro is not drawn yet, so the 30-minute aim with
       everything extracted is still to be shown.
   * - DR35
     - The README met the reader with pins and the core layout before its results, which
       started at line 103.
     - minor
     - The README opens with what the IP is and its block diagram, then the table of results
       with the run that made it; design, pins and layout follow.
     - README.md, 'Results'.
   * - DR36
     - The fourth neg_input_current record rejected the met driver first for a break 0.1 ns
       slower (1.28 against 1.17 ns, limit 20 ns), a figure inside its limit and no cost.
     - minor
     - The record (doc/attempts/neg_input_current_4.md) and doc/failures.md give the reason:
       the kit's isolbox can be neither checked by LVS nor extracted here (Magic cannot,
       signoff's LVS refuses it, the kit's KLayout deck leaves its isolbox extractor
       disabled), so the drawn, checked switch is kept. The datasheet states the current drawn
       from an input 0.3 V below vss (349 nA at fast_hot).
     - Row neg_input_current stays out of reach on signoff/pending with its best figure
       (2.12 nA with the isolated driver; the built figure in README, 'Results').
   * - DR37
     - brownout.py and top_cosim.py opened with paragraphs of results, which go stale.
     - minor
     - Every bench module's docstring (``benches/*.py``) says what the bench drives and
       measures; figures are printed by the run and given in the datasheet with their run.
     - ``benches/*.py``.
   * - DR38
     - ok rose at vdda 0.75 V on a slow vdda ramp with ain0 at 0.15 V (sf, 3.0 V, 105 C)
       while out was 21 mV off its input: the replica copies the input side, which a low input
       leaves with headroom to spare, and not the bias chain, tail or output stage.
     - serious
     - A vdda detector in beryl_bias (a 1/8 um PMOS diode against a 1 uA copy of the bench
       current, 0.5 uA more while ok is low) gates a third NMOS in ok's pull-down stack, so ok
       needs vdda above about 2.1 to 2.4 V whatever the input; it draws nothing from vdda in
       power-down. The bias is redrawn (layout/beryl_core.py) and signed off with the OTA.
     - Rows ok_means_path and ok_rises_once (bench okramp) at 0.15, 0.8 and 1.6 V on the
       extracted core: at most 0.26, 0.22 and 0.34 mV at tt, slow_cold and fast_hot, one rise
       of ok each; with a low input ok rises at vdda 2.25, 2.36 and 2.09 V. At sf 3.0 V 105 C,
       the failing case, 0.29 mV with ok rising at 2.15 V (okramp at that crossing of
       review/crossings.toml, before the switch was drawn). brownout, ok_vddc_ramp,
       ok_before_vdda and wakeup stay met; ok's rise and fall with a low input at three corners
       are in doc/characterisation.md (char_ok).
   * - DR39
     - The datasheet claimed ok falls in a vdda dip before out leaves its input; omitted out's
       step below vss entering power-down, ok's 20 fF load, ready's one-edge lag after a request.
     - minor
     - Reworded in place.
     - Documents only; no row.
