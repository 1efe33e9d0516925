Design review
=============

The plan of the channel was reviewed before any circuit was drawn, by reviewers who worked
concrete cases through it. The table keeps each finding, its fix in this design and the
test or run that covers it. Serious findings (F) each have a test or a recorded run. Minor
findings (M) are settled in the design. The figures in the failing cases come from the reviewers' hand
calculations on the plan, not from a simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A small-signal gain boost with the loop closed rings near every crossing: with the
       100 nA wire a follower carries 1 to 10 nA for about 0.5 ms on each side of the
       crossing, where the phase margin falls to 1 to 7 degrees.
     - serious
     - No small-signal boost. The crossing kick is a bounded one-way current into VG,
       enabled while XFLAG differs from CH and only while the OTA's own output current
       exceeds a threshold in the crossing direction (``circuits/crossing_kick.spice``).
     - Rows flag_100n and fault_* at every corner; ``make f1`` records the loop at 3, 10
       and 30 nA of follower current and VG settling with the 2 nA wire
       (``doc/f1_runs.txt``, with 30 fF stand-ins for the fault comparators' inputs).
   * - F2
     - The test-mode budget did not close: quantisation of a 5 ms half (+/-7 mV) plus two
       crossing delays at 360 V/s reached 17 to 19 mV against the 15 mV row.
     - serious
     - Test halves of at least 4.5 ms, the kick four times larger in test mode, each
       crossing shift at 360 V/s held within 3.5 mV.
     - Row test_mode_gap at every corner; bench ``test_mode`` prints both half lengths
       and each crossing shift with its parts.
   * - F3
     - Ramp halves of 10 to 38 ms over corners, plus mirror mismatch, overflow the 12-bit
       counter at the slow corner.
     - serious
     - The ramp current is a fixed ratio of IBIAS, divided from matched unit devices in one
       operating region (``circuits/ramp_source.spice``), for halves of 16 to 24 ms.
     - Half lengths printed by every gap bench at every corner. The run of 30 mismatch
       samples of the halves at the slow corner is not made yet and stands in
       ``signoff/pending``.
   * - F4
     - The fault threshold had no defined sampling side and ignored the wire's
       displacement current, so the margins to the 2 nA and 20 nA wires fell to 1 to 13 %.
     - serious
     - Each fault comparator is latched as its half ends, by the CH edge that the window
       comparator causes; replicas copy the followers' wells and bodies; Ith is 7 nA
       (``circuits/fault_comp.spice``).
     - Rows fault_2n_flagged, fault_20n_passes and their mismatch rows; bench ``fault``
       prints each comparator's margin in mV.
   * - F5
     - A ramp source of 100 GOhm bows the slowest ramp by 0.095 % of span and reads the gap
       about 3 mV low.
     - serious
     - Cascoded source and sink of at least 400 GOhm.
     - Rows ramp_up_linearity and ramp_down_linearity at every corner.
   * - M1
     - XFLAG polarity was not stated.
     - minor
     - XFLAG = (VG < VREF), VG on the comparator's inverting input.
     - The gap benches print no gap when an XFLAG edge lies outside its half.
   * - M2
     - Starting a bench by an initial condition on a rising half makes the first CH edge
       artificial.
     - minor
     - Channel benches start 20 mV above VLO on a falling half and measure from the first
       real CH rise to the next.
     - ``benches/gap_run.spice``
   * - M3
     - The loop gain was given for one current direction only.
     - minor
     - loop_ac prints the worse of sourcing and sinking at each sensor current.
     - Row loop_phase_margin.
   * - M4
     - The delay budget left out the lag C_p / g of the SENS_P node.
     - minor
     - The shift per crossing is (C_p - C_w) r / g plus the kick threshold, travel and
       comparator delay.
     - Each gap bench prints the shift of each crossing with its parts.
   * - M5
     - A separate comparator on SENS_P would let the OTA's offset hold the kick on.
     - minor
     - The kick senses the OTA's own output current, with one threshold whose sign follows
       CH.
     - ``circuits/crossing_kick.spice``, rows flag_100n and flag_10u.
   * - M6
     - A window comparator offset of 3 mV was loose against the span budget.
     - minor
     - Offset within 2 mV.
     - Span printed by every gap bench (span_mv).
   * - M7
     - The logic could read a stale or partial half.
     - minor
     - TEST through a fifth level shifter; the logic reports nothing until two CH edges
       after reset or a TEST change.
     - The logic is not built yet (``signoff/pending``).
   * - M8
     - The CI estimate was low.
     - minor
     - CI runs the short benches at every corner and keeps long sweeps as make targets.
     - ``.ci/run`` run time.
