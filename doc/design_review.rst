Design review
=============

The plan was reviewed before any circuit was designed, by reading it against the
specification and working concrete cases by hand; a second reading of the plan added two more
cases (R1, R2). The table keeps each case that held, the fix taken, and the bench or run that
covers it now. Figures are from the schematic at tt (``signoff sim``) unless a run says
otherwise.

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
     - Row div_match (30 mismatch samples): worst 0.30 mV. The tester procedure's test with a
       channel that bends below 0.4 V is not written yet (pending).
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
     - Rows ok_before_vdda, ok_without_bias and late_vdda_function (bench powerseq). The
       controller's part is not built yet (pending).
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
     - Bench wakeup prints the one-cycle case: ok falls to 0 and out moves by 95 mV. The
       controller and its bench are not built yet (pending).
