Design review
=============

The plan of the channel was reviewed before any circuit was drawn, by reviewers who worked
concrete cases through it. The table keeps each finding, its fix in this design and the
test or run that covers it. Serious findings (F) each have a test or a recorded run. Minor
findings (M) are settled in the design. The figures in the failing cases of F and M come from the reviewers' hand
calculations on the plan, not from a simulation.

A second round read the first cut on transistors (R, figures from its own decks rerun at
tt unless a corner is named) and the plan changed after it (S, hand calculations and a
small model of the hold loop). A later reading of the plan gave five cases (C1 to C5). Where
a case is the same fault as an R or S finding, its row names that finding.

A third round read the drawn channel (T, figures from a clean-clone run of its landed commit
and from its waveforms) and the plan for the lean kick and the four-channel array (A, hand
calculations on the plan).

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
       operating region (``circuits/ramp_source.spice``), for halves of 18 to 28 ms.
     - Rows half_up and half_down at every corner and over 10 samples at tt;
       ``make ramp-mismatch`` records 30 samples at the slow corner
       (``doc/ramp_mismatch_runs.txt``).
   * - F4
     - The fault threshold had no defined sampling side and ignored the wire's
       displacement current, so the margins to the 2 nA and 20 nA wires fell to 1 to 13 %.
     - serious
     - Each fault comparator's verdict is taken as its half ends: the logic samples its level
       10 to 30 us after the CH edge that the window comparator causes; replicas copy the
       followers' wells and bodies; Ith is 7 nA (``circuits/fault_comp.spice``).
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
     - TEST through a fifth level shifter; the logic reports nothing until three CH edges
       after reset or a TEST change (S3).
     - Row logic_bench: cases ``logic_reset_at_power_up``, ``logic_test_toggled`` and
       ``logic_overranged_half`` in ``tests/cases/``, run by ``benches/logic_run.py``.
   * - M8
     - The CI estimate was low.
     - minor
     - CI runs the short benches at every corner and keeps long sweeps as make targets.
     - ``.ci/run`` run time.
   * - R1
     - The 10 uA run ended 13.4 ms in on a false CH edge: the trapezoidal rule flipped the
       ramp latch with both of its inputs idle during a kick.
     - serious
     - ``method=gear`` for every channel transient. The latch's 1 us delay stays, because
       without it a runt set or reset pulse made CH chatter at a turn in 5 of 30 mismatch
       samples.
     - Every channel bench; rows turn_edges_100n, turn_edges_10u and turn_edges_startup
       (one CH edge per turn); ``make ramp-mismatch``.
   * - R2, C1
     - The kick fired during tracking: four or five pulses 100 to 450 us before every
       crossing, each pulling SENS_P 12 to 20 mV off, and a relaxation through a whole half
       at ss_cold. Its trigger of about 1 mV lay inside the error that tracking itself needs.
     - serious
     - The kick samples the rest current of the OTA's sense node after each CH edge and
       fires on about 4.7 mV of error beyond it toward the incoming follower (9.4 mV in test
       mode), once per half, only while a replica shows the outgoing follower under 200 nA.
       It lands at the incoming follower's 0.2 nA point and is released by about 23 mV of
       error the other way (``circuits/crossing_kick.spice``).
     - Core bench (``benches/core_run.py``): rows core_kick_at_most_once,
       core_kick_at_least_once and core_flags_* at every corner, core_recovery for VG
       started on the wrong side; the gap rows at every corner.
   * - C2
     - A comparison offset larger than a 1 mV kick threshold turns the kick on for a whole
       half, and no bench ran with mismatch.
     - serious
     - The threshold sits near the loop's tracking limit (about 4 mV, 6 mV in test mode),
       well above the comparison's offset.
     - Rows core_kick_once_mismatch and core_kick_fires_mismatch over 10 fixed-seed samples
       of the core bench's 10 uA and test-resistor cases, both directions each (bench
       ``core_mc``), and gap_100n_mismatch over 10 samples of the whole channel.
   * - R3
     - Supply spikes of 0.4 to 1.6 mA at every kick pulse and CH edge, from static gates on
       slow nodes.
     - serious
     - The latch's delayed node drives an inverter held to a few uA by long devices. Every
       slow node in the new kick drives gates through two limiters of at most 400 nA, and
       the fault comparators' outputs pass Schmitt triggers before their output buffers.
     - Every gap run prints the peak supply current (idd_peak_ua) and the charge drawn
       within 30 us of each edge (idd_edge_charge_pc), with tests of that measure in
       ``tests/test_measure.py``.
   * - R4
     - Three CH edges within 70 us at one turn, and latched fault flags that changed within
       30 us of their edge.
     - serious
     - One CH edge per turn (R1). Each verdict goes to the logic as a level that it samples
       at its own CH edge, so no flop has to hold it through the next half, and the replicas
       are sourced on SENS_P so that the OTA's offset cancels.
     - Rows turn_edges_* and the fault rows with their 30 mismatch samples; the fault
       bench reads each level over the logic's window 10 to 30 us after its turn and counts
       a turn with more than one CH edge as a wrong verdict.
   * - R5, C3
     - ff_hot halves of 16.95 and 17.87 ms gave test halves of about 4.2 ms, and one clock
       phase let the test-mode row pass while the reading could miss 15 mV.
     - serious
     - Halves of 18 to 28 ms (bias mirrors of four large units, ramp reference of 26 units,
       a 14 to 15 p-side copy). Every gap bench judges the worst code over the 32 ways of
       rounding the five edges' counts (gap_err_mv) and prints the unquantised gap.
     - Rows half_up, half_down, test_half_up, test_half_down and their mismatch rows;
       ``make ramp-mismatch``; tests of ``rounded_codes`` in ``tests/test_measure.py``.
   * - S1
     - A trigger on a fixed small follower current reads strong wires late: the 10 uA wire
       by about 26 mV.
     - serious
     - The kick fires on the OTA's own error at V_th, gated by a 200 nA replica of the
       outgoing follower and held to the incoming replica at 0.2 nA.
     - Core bench shift parts at every corner; row gap_10u.
   * - S2
     - The worst of 64 clock phases understates quantisation: 1.75 mV against 7.0 mV in a
       test half.
     - serious
     - As R5: 32 roundings of the five counts.
     - ``tests/test_measure.py`` (a 512-count half reads -7 to +7 mV); every gap bench.
   * - S3, C4, C5
     - The logic could report the power-up half as valid (+882 mV for a 600 mV wire), assert
       gap_valid for an open wire or a half without its crossing, and take a reset released
       with CH high as an edge.
     - serious
     - Rules of the logic: three CH edges after reset or a TEST change, no valid period
       whose halves differ by more than 25 %, gap_valid only with exactly the expected
       crossings, clear fault flags and no overrange, edge registers loaded from the
       settled synchronisers at reset.
     - Row logic_bench: cases ``logic_reset_at_power_up`` (power-up half never reported),
       ``logic_unequal_halves`` (25 % rule), ``logic_open_wire``, ``logic_weak_2n``,
       ``logic_no_crossing_half``, ``logic_chattering_flag`` and ``logic_reset_ch_high``,
       each made by the channel model (``scripts/make_cases.py``); row logic_reset.
   * - D1
     - The kick's armed state, held as charge on 0.2 pF, leaked away before the crossing:
       220 pA of off-state drain leakage at ff_hot flipped it within 1 ms of each CH edge,
       and about 18 ms at tt. Every ff_hot gap run read 41 to 57 mV high, and the core bench
       missed it because it armed the kick only 0.7 ms before each crossing.
     - serious
     - Two weak keepers switched by ``done`` make the armed state a latch, started by
       ``.ic`` in every bench (``circuits/crossing_kick.spice``).
     - The core bench's 100 nA case arms the kick 13.3 ms before each crossing, as the
       channel does (rows core_kick_* and core_flags_100n at every corner); the gap rows at
       ff_hot.
   * - T1
     - CI took 36.0 minutes and 241 CPU-minutes on 8 cores, past CI's 120-minute limit on a
       2-core machine. The fault bench alone took 73 CPU-minutes and loop_ac 17.
     - serious
     - KLU in place of the sparse solver, the fault bench's 20 nA runs started from the 2 nA
       run's solution, the loop benches' operating points from shorter transients in 5 us
       steps with 20 AC points per decade, test_mode stopped at its closing turn and the
       lean kick, never fewer runs or samples (design notes, CI over its CPU budget).
     - The README's table of CPU-minutes per bench from the final clean-clone run; listed in
       ``signoff/pending`` while over 120 CPU-minutes.
   * - T2
     - The kick has 365 MOS and 10 MIM devices and is not drawn, so VG and isns carry
       wire-load estimates.
     - serious
     - The kick rebuilt with 172 MOS and 13 MIM devices and a clamped, steered current
       trigger (``circuits/crossing_kick.spice``), drawn by ``layout/crossing_kick.tcl``
       and simulated extracted in every channel bench. The count is over the plan's about
       150, which is listed in ``signoff/pending``.
     - Every channel bench, the core bench's rows, row kick_trigger_symmetry and the planted
       layout fault kick_replica_well_tie in ``signoff/core.toml``; design notes, Lean kick
       and Kick drawing.
   * - T3
     - The gap error is an asymmetry of the trigger and a rate law: SENS_P -1.1 mV off VREF at
       the forward crossing and +2.0 mV at the backward one at tt, up to +5 mV at ss_cold and
       10 uA, and the ff_hot 100 nA flag 14 mV early.
     - serious
     - The rebuilt kick's forward and backward triggers are within 8 % of each other at
       every corner and within 6 % over 10 mismatch samples.
     - Rows core_trigger_symmetry and core_trigger_symmetry_mismatch; stretch rows
       gap_100n_exact_stretch, gap_1u_exact_stretch and gap_10u_exact_stretch.
   * - T4
     - Test-mode landing short: with 8 uA through the 4 nA landing copy the up-kick stops
       near VREF at ff, 4.5 V, 70 C.
     - serious
     - The core bench measures where each kick ends against the crossing comparator's trip
       points, taken from the comparator alone at the same corner.
     - Rows core_landing_margin and core_landing_margin_mismatch.
   * - T5
     - loop_ac puts the wire's peak current in the follower, while near each crossing the
       follower carries 3 to 30 nA with the 100 nA wire's 0.2 uS slope.
     - serious
     - A loop bench beside loop_ac with the follower's current set apart from the wire's
       slope, replicas on SENS_P.
     - ``benches/loop_low.sp``; see ``signoff/pending`` and the README for its state.
   * - T6
     - The core bench switched CH 50 us after the turn and tied the replicas to VREF.
     - serious
     - CH now follows 1 us after each turn and the replicas sit on SENS_P, as in the channel.
       In one run with the extracted fault comparators, the landed kick at ss_cold fired
       9.7 mV of ramp early at the 100 nA wire's backward crossing and XFLAG made three edges
       there; with their schematic it gives two.
     - Rows core_flags_100n and core_trigger_symmetry. The bench now also sweeps at the
       case's rate for 0.6 ms past each crossing, so that the OTA's offset cannot push a
       crossing into its fast segment.
   * - T7
     - startup counts only the ramp's turns, and its settling figure stops at a 20 ms window.
     - serious
     - Settling over the whole 110 ms run with 1 ms about each crossing left out, failing
       when SENS_P is still out of the band in the run's last tenth.
     - Rows startup_hold_settle and startup_second_turn.
   * - T8
     - Ramp halves near their floor at ff_hot: 17.6 to 19.5 ms over 30 samples.
     - serious
     - The ramp capacitor is 4 % larger, which puts every sample at ss_cold and ff_hot
       within 18.24 to 27.82 ms and every test half at 4.54 ms or more.
     - ``make ramp-mismatch`` and ``make ramp-mismatch-fast`` (``doc/ramp_mismatch_runs.txt``,
       ``doc/ramp_mismatch_ff_hot_runs.txt``).
   * - T9
     - The model's falling-half coefficient has the wrong sign.
     - minor
     - Not built yet (model repairs come with the array).
     - Listed in ``signoff/pending``.
   * - T10
     - A TEST change leaves the other mode's result valid for up to 130 ms.
     - serious
     - Not built yet (logic repairs come with the array).
     - Listed in ``signoff/pending``.
   * - T11
     - The model's tests pass with the forward and backward crossings swapped.
     - minor
     - Not built yet (model repairs come with the array).
     - Listed in ``signoff/pending``.
   * - A1 to A5
     - The array's buffer, TEST rule and round, CI time, kick charge on SENS_N and supply
       budget.
     - serious
     - The array is not built yet.
     - Listed in ``signoff/pending`` with the array.
   * - D2
     - Without capacitance on SENS_P and SENS_N, the 10 uA wire's rising half misses 0.1 %
       of span.
     - minor
     - The datasheet names the 0.5 pF pads of every channel bench.
     - Rows ramp_up_linearity and ramp_down_linearity.
