Design notes
============

Each entry is a failure met while building the channel, with its cause and its fix. The
command that showed it is given where a run showed it.

Nanowire model: instance parameters refused
-------------------------------------------

ngspice refused ``ipk`` on an instance line of the nanowire model ("unknown parameter"),
because the compiled model declares its parameters as model parameters. Each bench
therefore gives the peak on a ``.model`` line (``.model wire nanowire ipk=1u``) and uses
one model per wire.

Fault margins: the wire is below its peak at the latching edge
--------------------------------------------------------------

These figures follow from the equations of ``models/nanowire.va``, not from a run. The bench model puts its peak 1.2 V from the crossing, which is the start of each half.
At the end of a half, where the fault flags are latched, the wire is 0.6 V from its
crossing and carries 0.84 of its peak. A 20 nA wire then gives 16.8 nA plus 0.45 nA of
displacement current (17.3 nA) in the follower, and a 2 nA wire 2.1 nA. With Ith at 7 nA
the margins are factors of 2.5 and 3.3, against the 2.9 on each side that the plan
assumed. The threshold was kept at 7 nA, and the fault bench prints each margin in mV.

Initial conditions with parameters are dropped
----------------------------------------------

A channel bench set the ramp latch with ``.ic v(xchan.ch5_b)={vdd}``. Run through
``signoff sim signoff/channel.toml gap_1u --corner tt``, ngspice ignored the whole
``.ic`` line and the ramp started from the wrong half. The benches now set only nodes whose
initial value is a plain number: the capacitor, one side of the latch and one side of the
crossing comparator.

The operating point has no solution while the kick is armed
-----------------------------------------------------------

With CH low and the flag left free, the operating point of the channel failed through
gmin and source stepping, and ngspice fell back to a transient start that ignored every
initial condition. Removing the kick from the netlist made it converge, so the kick's
enables (armed while XFLAG differs from CH) leave the solver a state with no DC solution.
The benches hold XFLAG at the value of the starting half during the operating point and
give VG a node set on the conducting follower. The kick itself is unchanged.

Four fault channels in one deck were too slow
---------------------------------------------

The first fault bench held the four cases (2 nA and 20 nA wires at the bottom and the top
turn) as four channels in one deck. Its operating point took about 3 minutes of gmin
stepping and the whole run 9.5 minutes at tt, against about 5 seconds for the operating
point of one channel, so the 30 mismatch samples would not fit in CI (``signoff sim
signoff/channel.toml fault --corner tt``, schematic). Each case now runs as
its own single-channel deck (``benches/fault_run.py``), 76 seconds for all four at tt in the
same command.

Fault flops start undefined
---------------------------

An operating point can leave the master-slave flops of the fault comparators at their
metastable point, and one of them resolved 20 us into a run without a clock edge (the
four-channel fault deck under ``signoff sim``, tt, schematic). The
fault bench then started each flop in the state opposite to the verdict expected, so the
window edge must write the verdict, and it reads the flag 20 us after that edge.

Well junction models break current conservation
-----------------------------------------------

The kit's well diode models (``diode_pw2dn``, ``diode_ps2dn``, ``pw2nd``) on SENS_P made
about 8 uA appear at a reverse-biased junction once a MOS shared the node, which moved the
follower pair's operating point (``benches/core_tb.sp`` at tt, schematic). The wells of the follower pair are modelled instead by
gate-shorted kit devices whose drain and source junctions carry the estimated well area.
Since the pair is drawn, every bench simulates its extracted wells, and the stand-ins were
removed from ``circuits/hold_pair.spice``.

False kick at each CH edge
--------------------------

The kick threshold changes sign at each CH edge, while the sense node ``isns`` needs up to
about 10 us to leave its old rest level. Every CH edge therefore read as an excess and
fired a kick that moved SENS_P by up to 150 mV (``benches/core_tb.sp`` at tt, schematic). The enables now use a copy of CH delayed by
about 20 us (a current-starved inverter into a MIM capacitor).

Ramp loop settled at a mid-level CH
-----------------------------------

With time steps of 1 to 20 us and the trapezoidal rule, ngspice settled the loop of window
comparator, latch and ramp at a mid-level CH drawing about 0.9 mA, or flipped the latch back
after a turn (``benches/ramp_tb.sp`` at tt, schematic). The latch delays CH by about 1 us
through a weak inverter into 1.8 pF, so the set or reset pulse saturates and the latch has
flipped before the ramp reverses. The delay adds about 0.1 mV of overshoot at each end.

False turn under the trapezoidal rule
-------------------------------------

The 10 uA run ended 13.4 ms in on a CH edge at 2.78 V, because the ramp latch flipped while
set and reset both sat within 1 mV of ground during a kick. The trapezoidal rule with 5 us
steps rang the latch's nodes. Every channel transient now runs with ``method=gear`` (the
``[spice]`` options of ``signoff/channel.toml``), and the same run reads one XFLAG edge per
crossing, a gap of +2 mV, linearity of 0.072 % and 0.049 % of span and 43.7 uA
(``signoff sim signoff/channel.toml gap_10u --corner tt``, schematic, before the ramp and
kick changes below).

Turn chatter without the latch delay
------------------------------------

With gear integration the latch's delay looked like a solver workaround, so it was removed
together with the 0.2 pF on each latch node. The ramp blocks alone then made CH chatter at a
turn in 5 of 30 mismatch samples at ss_cold (halves of 10 to 20 ns, and in one sample a
12 us oscillation at the bottom), with ``signoff sim signoff/channel.toml ramp --corner
ss_cold --samples 30`` (schematic). A set or reset pulse that the ramp's own reversal cuts
short leaves the pair part-way, which is a property of the loop and not of the solver. The
delay is back. Its slow node now drives an inverter whose current is held to a few uA by
always-on long devices, where the first cut's plain inverter drew a crowbar current. The
same 30 samples turn cleanly.

A Schmitt trigger was tried first in that place. At ff, 4.5 V, 70 C with the passives low
(``python3 scripts/run_bench.py benches/ramp_tb.sp --corner ff_hot_low_supply``), its output
flipped back at the first test-mode turn with 1 us solver steps, and CH chattered five times
in 40 us. The same deck with 20 ns steps turned once, so the bistable Schmitt was at the
mercy of the step size. The current-limited inverter has no second state and turns once
with 1 us steps.

Latch flipped with idle inputs under gear
-----------------------------------------

Without the 0.2 pF on each latch node, the power-up run at tt (``signoff sim
signoff/channel.toml startup --corner tt``, schematic, 10 us maximum step) lowered CH at
2.78 V in the first rising half. The saved nodes show the pair going from q = 5.0 V to
0.4 V in one 4 ns step after a 2.5 us step, with set and reset both at 0 V, while the kick
of the time fired elsewhere. That is the solver, with gear as with the trapezoidal rule, so
the 0.2 pF per side is kept. With it the same deck runs past that point with CH high.

Ramp halves spread over mismatch
--------------------------------

The first run of 30 mismatch samples of the ramp blocks at ss_cold (same command, with the
delay back) gave halves of 22.4 to 29.5 ms rising and 24.5 to 31.1 ms falling, a spread of
5.7 % (one sigma) that takes the falling half past 30 ms, and the nominal halves were 6 %
apart. Single 4 x 4 um and 6 x 6 um mirror devices in the bias block set most of the spread,
because up and down moved together (correlation 0.76). Every mirror device of the bias block
is now four units of four times that area, which brought the spread to 3.5 % rising and 2.1 % falling. The
ramp reference has 26 units instead of 25, and the p side copies 14 units into 15 reference
units, which evens the halves to within 1 % at tt. Nominal halves are 22.7 and 21.9 ms at
tt (``signoff sim signoff/channel.toml ramp --corner tt``) and 18.6 and 18.5 ms at ff_hot,
and the 30 samples at ss_cold lie within 23.6 to 26.7 ms (``make ramp-mismatch``, recorded
in ``doc/ramp_mismatch_runs.txt``).

Replica current off by DIBL
---------------------------

A diode-connected replica of a follower carried 12 to 21 % more or less than Ith, because
its drain sat far from the follower's (``benches/fault_tb.sp`` at tt, schematic). Each replica's drain is now moved by a small
follower, lifted on the NMOS side and lowered on the PMOS side, so its drain-source voltage
is close to the real follower's.

Wire state jumping at a kick
----------------------------

With the default relative tolerance, the wire model's direction state jumped to its other
branch in one time step at the onset of a kick (``benches/core_tb.sp`` at tt, schematic). The channel configuration sets
``reltol=1e-4`` for every simulation.

Window pulses too short to clock the fault flags
------------------------------------------------

In the first full run (``signoff run signoff/channel.toml``), the fault bench found no
window edge in 23 of the 30 mismatch samples at tt and at both extreme corners, although
CH turned. The latch flips on a partial window pulse and the ramp then reverses, so set and
reset can end as runt pulses that never reach half the supply, and a flop clocked by them
may not clock at all. The fault flags are now clocked by CH (its rise ends the falling half,
its fall ends the rising half), which the latch drives rail to rail within about 1 us of
the window edge and before the wire's current changes.

Kick relaxation at the slow corner
----------------------------------

In the first ``signoff run signoff/channel.toml`` (schematic), the ss_cold gap benches
took about 20 minutes instead of 2 and read no gap. After the
top turn, with CH low and XFLAG high, the pull-up kick fired every 0.1 to 0.3 ms for the
whole falling half: each pulse lifts VG by 0.2 to 0.4 V, SENS_P jumps by 50 to 65 mV, the
OTA pulls VG back and the kick fires again. With the kick removed from the netlist the same
run is quiet and takes 20 seconds, so the kick is the cause. These runs were the ss_cold
deck of gap_1u, stopped at 24.5 ms, in ngspice by hand. A threshold current two and
four times larger, and an enable delay four times longer, did not stop it. The sense path
(the OTA's output copies on ``isns`` and the kick's current comparator) reads an excess in
the pull-up direction at rest at this corner. The false CH edges that end the ss_cold and
ff_hot gap runs early appear in the same runs.

The root cause was the trigger itself. The sense copies' mismatch and their different
drain voltages put up to a few hundred nA on ``isns`` at rest, ten times a threshold of
about 1 mV of OTA error, and tracking alone needs an error of nVt / (w_u t) before each
crossing. The kick was rebuilt (``circuits/crossing_kick.spice``). It samples the rest
current of ``isns`` after each CH edge and fires when the OTA's error toward the incoming
follower exceeds that level by 40 nA (about 4.7 mV, 80 nA and 9.4 mV in test mode). It can
start only while a replica shows the outgoing follower under 200 nA, lands where the incoming
follower reaches about 0.2 nA, is released by about 23 mV of error the other way, and stays
off until the next CH edge. The ss_cold run of gap_100n now takes 3.4 CPU-minutes and reads
-5 mV with one flag edge per crossing (``signoff sim signoff/channel.toml gap_100n --corner
ss_cold --samples 0``, extracted core).

Fault flops lose their state at the slow corner
-----------------------------------------------

With ``signoff sim signoff/channel.toml fault --corner ss_cold`` (schematic), the P-side
flag of the fault comparator took the right value at its clock edge
(margin 51 mV) and dropped it about 20 us later, with its input steady. The N-side flag
did the same 34 us after its edge. The flops' keepers are weak (L = 2 um), and the drop
lines up with the kick's delayed CH switching. The fault bench reads the flag at the end of
its run, at least 100 us after the edge, so such a loss reads as a wrong verdict.

Full-strength loops with 1 pF per node still lost a verdict in 2 of 13 mismatch samples at
tt, 3.6 ms after the edge with clock and data idle, so ngspice accepted a time point with
the loop in its other state. Each flop then got loop inverters starved to 83 nA, 1 pF on
every storage node and writes through full-strength gates, and each comparator output is
regenerated by a Schmitt trigger before its flop. No loop can then move more than about
0.5 V in one step of up to 5 us. The fault bench then read each flag 10 to 30 us after its CH
edge, where the logic samples, and again 20 us before the next turn (``signoff sim
signoff/channel.toml fault --corner tt --samples 0``: margins of 38.9 to 89.4 mV, both
verdicts held; at ss_cold 36.3 to 60.0 mV). The flops were removed later (Fault verdicts as
levels).

Power-up run stopped at the slow corner
---------------------------------------

In the first full run, the ss_cold power-up bench stopped 62 ms in with a time step too
small at a drain in the test switch, before its second turn. After the fault flags were
moved to the CH clock, the same bench turned at 55.5 and 69.5 ms. The cause of the stop was
not found, and the bench is watched for it.

Hold OTA offset against the fault margin
----------------------------------------

Over mismatch at tt, one sample held SENS_P 39 mV above VREF and flagged the 20 nA wire
at the top turn with a margin of -4 mV, while the follower carried 16.6 nA and the replica
7.0 nA (the fault bench over 13 mismatch samples at tt, schematic, before the change). The
replicas had their sources on VREF, the followers on SENS_P, so the OTA's offset entered the
comparison in full. Both replicas are now sourced on SENS_P, as the followers are. Their
currents nearly cancel there, and what is left shifts both crossings alike.

Operating point with the new kick and flops
-------------------------------------------

The ss_cold run of gap_10u found no operating point (gmin and source stepping failed), and
ngspice fell back to a transient start that ignored every initial condition, so CH started
high with the ramp at 0.26 V and no period was read (``signoff sim signoff/channel.toml
gap_10u --corner ss_cold --samples 0``). The kick's run and ready states and the fault
flops' storage nodes had more than one solution. The channel benches then started them by
``.ic`` (kick done, flops at 0), and the same run read -5 mV. The flops were removed later
(Fault verdicts as levels).

Kick trigger drifting while it sampled
--------------------------------------

The kick's logic limiters first took their bias from the analog mirror lines, and their
switching moved the 1 uA rest-current memory while it sampled. The logic now has mirrors of its own, with bypass
capacitors. Transmission gates in the threshold select lifted the run node by 1.5 V at each
CH edge through their charge and were replaced by plain gates, and a latch that held the
armed state left the operating point two states, so that state is now held as charge.
These were seen in runs of the core bench (``benches/core_run.py``) at tt, on the schematic.

Core drawing faults
-------------------

Drawing the core (``make layout`` and ``signoff run signoff/core.toml``) met five faults.
The kit's guard-ring procedure paints its well type over the whole area it encloses, so a
tap ring around the deep n-well filled the isolated p-well with n-well and shorted vdd to
SENS_P. That ring is now drawn as rectangles. Devices of unequal width with abutting guard
rings overlapped their contact strips (61 Magic errors in cross_comp), so devices are now
0.8 um apart. A helper procedure named ``snap`` hid Magic's own command, which the
generators call, and the script drew no devices while it exited 0; LVS showed it, and the
helper was renamed. The kit's generator limits a MIM plate to 30 um, so the script raises
its limits to keep the schematic's single 60 x 60 um capacitor. The comparator's fall
delay read -0.085 us on 1 us steps, so ``benches/cross_comp_tb.sp`` times its edges on
20 ns steps.

Hold lost before each crossing at ff_hot
----------------------------------------

At ff_hot every gap run read 41 to 57 mV high (``signoff run signoff/channel.toml`` in a
clean clone, extracted core), while tt and ss_cold read -3 to -6 mV. The flags came at the
wire's own crossings, but SENS_P had left VREF by then: +20 mV at the forward flag and
-29 mV at the backward one with the 1 uA wire, with VG falling at the OTA's own pace, so the
kick did not carry VG across. Moving the fault comparators' replicas back to VREF gave the
same 51 mV, so the replicas were not the cause.

The cause was the kick's armed state, held as charge on 0.2 pF at node ``ka``. The same
deck with ``ka`` saved (``signoff sim signoff/channel.toml gap_1u --corner ff_hot --samples
0``, its run deck rerun in ngspice with more nodes saved) showed ``ka`` decaying from 5.5 V
with a time constant of about 5 ms after each CH edge, and ``done`` rising within 2 ms,
so the kick was disarmed some 11 ms before each crossing. An off 1 x 0.5 um nfet with 5 V
across it leaks 220 pA at ff and 70 C (83 pA at tt and 70 C, 13 pA at tt and 27 C), and
0.2 pF loses the 0.9 V that flips ``done`` in under 1 ms at ff_hot. At tt the same leak
takes about 18 ms, close to the 13 ms between a CH edge and its crossing, which fits the
false turn and missing XFLAG rise of the 10 uA run at tt and the 21 mV mismatch sample.
The core bench did not show it, because it armed the kick only 0.7 ms before each crossing.

Fix: two weak keepers on ``ka`` (50 nA up and 100 nA down, switched by ``done``) make the
armed state a latch, which the benches start low by ``.ic``. The core bench's 100 nA case
now arms the kick 13.3 ms before each crossing, as the channel does (1.2 V of ramp at
90 V/s). After the fix: gap_1u at ff_hot reads -5 mV (``signoff sim
signoff/channel.toml gap_1u --corner ff_hot --samples 0``, extracted core, other blocks
schematic), test_mode 9 mV at
ff_hot, gap_10u -4 mV at tt, and the core bench gives one pulse per crossing in all four
cases at tt and ff_hot (``signoff sim signoff/channel.toml core --corner ff_hot --samples
0``, extracted core, other blocks schematic).

Power-up half at the slow corner
--------------------------------

The ss_cold power-up bench gave one turn in its 80 ms run (``signoff sim
signoff/channel.toml startup --corner ss_cold --samples 0``, extracted core, other blocks
schematic). The capacitor stayed within
7 mV of 0 V for the first 18 ms with CH high: the ramp source's ten-unit series stacks start
at 0 V and charge their own nodes with their 4.5 nA until the cascode conducts, and the ramp
mirror's gate line settles over the same time. The 0 V to 3.4 V half then ends at 65.5 ms
and the next turn comes near 91 ms. The bench now runs 100 ms; the logic reports no period
until three CH edges have passed, so the delay costs the user one extra period at power-up.

Loop operating point at ff_hot
------------------------------

``loop_ac`` gave no unity-gain crossing at ff_hot for the 100 nA and 1 uA wires: the
operating point converged in no Newton, gmin or source step, and the transient start that
ngspice then falls back to, 10 us long, stopped with VG at 0.4 V and SENS_P at 1.2 to 1.3 V
before the loop had settled. Whether a run converged also changed with the compatibility
mode and the saved vectors. A retry over looser node tolerances and a 1 TOhm node shunt
fixed some points and lost others, and once the kick's armed state got its keepers (Hold
lost before each crossing at ff_hot) the clean-clone run found no operating point at 8 of 9
points. The bench now takes its operating point from 1 ms of transient in 2 us steps
(ngspice's ``optran 0 0 0 2u 1m 0``), which settles at every corner tried, and fails when
SENS_P ends more than 5 mV off VREF (the deck of the failing clean-clone point at tt and
1 uA, rerun by hand: SENS_P 0.2 mV off VREF, phase margin 87.5 degrees; extracted core, the kick
and the fault comparators schematic).

Fault verdicts as levels
------------------------

The fault flops had to hold each verdict through a whole half beside the kick and the turns
(design notes: Fault flops lose their state at the slow corner), and the fault bench had to
simulate that half, about 20 ms of the whole channel per run and 30 mismatch samples. The
plan lets the logic sample each comparator's level at its own CH edge instead, so the flops
were removed: each Schmitt-regenerated verdict now drives FAULT_N or FAULT_P directly, and the
fault bench runs four short decks (each wire at each turn, from 1 ms before the turn to 60 us
after it) and reads each level over the logic's 10 to 30 us window (``signoff sim
signoff/channel.toml fault --corner tt --samples 0``, extracted core, other blocks schematic:
margins 38.8 to 89.2 mV,
every verdict right).

Planted kick fault crawled the core bench
-----------------------------------------

The first planted circuit fault swapped the kick's drive gates to the other half's
direction. In the clean-clone run of ``.ci/run`` (commit 6c27c35) the core bench under
that patch had not finished after its 20 minutes at any corner, so the fault check caught
nothing. The planted fault is now the kick's arming switch sourced from vss, which leaves
the kick unarmed: the core bench then runs at its usual pace and reads no kick pulse and
no XFLAG edge at the backward crossings (``signoff sim signoff/channel.toml core --corner tt
--samples 0`` on a patched copy, extracted core, other blocks schematic). The core bench now counts a crossing that XFLAG misses as
a crossing with no flag edge, instead of stopping without figures, so that such a failure
reaches the rows as a value.

Fault run without an operating point
------------------------------------

In the clean-clone run of ``.ci/run`` (commit 6c27c35), mismatch sample 21 of the fault
bench found no operating point in its top-turn run with the 2 nA wire: gmin and source
stepping failed from the node set on VG, and ngspice's transient start ignores the run's
initial conditions. Sending ngspice straight to gmin stepping (``noopiter``) or loosening
the node tolerance to 10 uV failed the same way on that deck. Holding VG at its start value
by ``.ic`` for the operating point breaks the loop there and converges, and the loop
settles within 0.5 ms, before the turn. ``benches/fault_run.py`` now repeats a run whose
operating point failed with VG held; sample 21 then holds every verdict (margins 36.2 to
78.8 mV, SENS_P 17 mV above VREF from that sample's OTA offset; ``benches/fault_run.py`` run by
hand with that run's header and netlist, extracted core, other blocks schematic).

Fault comparator sweep outside its range
----------------------------------------

At the three crossing corners of ``make corner-crossings`` the fault comparators' own bench
found no P-side trip point, and its N-side offset read -38.7 mV at ff with 4.5 V and 70 C:
VE_N sat at 2.83 V, below the 2.86 to 3.06 V sweep, and VE_P at 1.90 V, above the 1.64 to
1.84 V one, both ranges having been set around the typical corner. Each sweep now runs 0.6 V
round its replica (2.6 to 3.2 V and 1.5 to 2.1 V) at the same 0.4 mV/us, and the offsets
read 0.06 to 2.4 mV at those corners, within the 5 mV budget (``make corner-crossings``,
schematic, recorded in ``doc/corner_crossing_runs.txt``).

Model: the tracking law did not place the trigger
--------------------------------------------------

The hand model of the hold loop (lag u* = sqrt(nVt r / w_u), the kick firing where the lag
reaches V_th) leaves a lag of V_th - u* at each trigger, within 2 mV for thresholds of 3 to
6 mV and u* of about 4 mV (a hand calculation), while the
hold core at tt fired the backward kick 4.7 mV of ramp ahead of its crossing and the forward
one 0.6 mV after it (``signoff sim signoff/channel.toml model --corner tt``, extracted core).
A model on that law would have read the gap about 4 mV off. The model now takes the trigger's position, the
kick's threshold, VG's travel and the comparator's delay from a run of the hold core at the
channel's own ramp rate and wire (``benches/model_run.py``), and composes the gap from them
with the ramp's rates, its voltage coefficient and its turn levels from the ramp blocks.

Model: the core's fast turn fired the kick early
------------------------------------------------

The core bench sweeps the stretch around the top turn at 3000 V/s. At the ramp's own rate at
ss_cold (71 V/s) that stretch also ran down from 3.4 V to 3.15 V, the kick fired there, 12 ms
before the backward crossing, and the crossing gave no XFLAG edge (``signoff sim
signoff/channel.toml model --corner ss_cold``). The model's core run now sweeps the whole
triangle at the ramp's own rate (``turn_rate`` of the core bench's cases), with its turn at
the top of the window.

Model: CH 50 us after the turn moved the threshold
--------------------------------------------------

With CH switched 50 us after each turn, as in the core bench, the kick's sampled rest at
ss_cold gave a threshold of 0.55 mV at the backward crossing, fired the kick 0.53 ms (18.6 mV)
early, and the model read the gap 8.8 mV below the transistor channel. The same run with CH
1 us or 300 us after the turn gave 2.6 mV and a trigger 5.7 to 6.0 mV early (runs of
``model_run.crossing_parameters`` by hand on the netlist of the failed run). In the channel
CH follows the window comparator and the latch within a few us, so the model's core run
switches CH 1 us after each turn. The model then agrees with the transistors within 1.2 mV at
tt, ss_cold and ff_hot (``signoff sim signoff/channel.toml model --corner CORNER``). Why a
50 us delay in particular moves the sampled rest so far was not found.

Planted ramp fault gave no value at ss_cold
-------------------------------------------

The first clean-clone run with the planted fault ``ramp_copy_net`` found nothing caught: at
ss_cold the faulted rising half lasts about 48 ms, the ramp deck of ``benches/model_run.py``
stopped at 45 ms in the middle of it, and the bench gave no value instead of a missed row.
The deck now runs to 120 ms and stops at the first CH rise after 60 ms, which keeps the period
whole for rising halves of up to about 55 ms. The patched copy then reads 41.6, 47.8 and
35.1 ms at tt, ss_cold and ff_hot (``signoff sim signoff/channel.toml model_blocks``), each
a miss of the row model_half_up. The same run took 30.3 minutes, so ``model_blocks`` now runs
the ramp blocks alone, which are all that its rows need.

Model: backward flag timed from the wrong edge
----------------------------------------------

The first run of the model bench at tt read the model's gap as -1210.8 mV against 596.8 mV on
transistors (``signoff sim signoff/channel.toml model --corner tt``), because the model
counted the XFLAG fall from the CH fall while its period times count every edge from the
opening CH rise. The backward flag time now adds the rising half, and a known-answer test
(``tests/test_model.py``, 600 mV from a symmetric ramp) covers it.

Logic reference kept its results through a later reset
------------------------------------------------------

The logic's reference (``readout/logic.py``) recorded no update while reset was asserted, so
a check taken during a second reset expected the old result, where the logic clears every
output (found by a development case of the logic bench with reset asserted at 190 ms). The
reference now records cleared outputs at every clock edge in reset.

Lean kick: threshold unit switched at its foot disturbed the bias
-----------------------------------------------------------------

The lean kick candidate (``circuits/crossing_kick_lean.spice``) clamps ``isns`` on a diode,
copies its current to ``cmp`` and samples the rest current there with a held pfet. Its first
cut switched the 40 nA threshold unit at the foot of its five-unit stack. At the end of each
window the stack's inner nodes fell and pulled ``ib`` down by 2 mV, which raised ``pb`` by
1.3 mV for about 1 us, and the diode's 1 uA bias from ``pb`` (about 30 uS) lost 40 nA, which is
the whole threshold. The kick fired right after the window on every rising half (core bench at
tt, schematic kick, run by hand). The unit's current is now steered: it flows into ``cmp`` or
into a diode of its own, and its inner nodes stay put.

Lean kick: held bias of the diode leaked
----------------------------------------

Sampling the diode's bias on 1.8 pF, in the same window as the memory, removed the bias
disturbance but the held node fell by 0.43 V/s at tt (0.8 pA through the switch's
junctions), which moved the diode's current by about 10 nA over the 13 ms between a window
and its crossing. That made the forward and backward triggers 5.4 and 2.4 mV (core bench at
tt). The held bias was dropped again once the threshold unit was steered.

Lean kick: charge of the steered stack
--------------------------------------

Steered to vdd while off, the stack's top sat near 3.8 V, and switching it onto ``cmp`` at a
rising half's window end lifted ``cmp`` by 0.26 V past the held level, which fired the kick at
tt and ss_cold. Steered into the limiters' diode ``nbl`` instead, the top sits near 0.8 V,
below every level of ``cmp``, but the dumped charge lifted ``nbl`` by 100 mV and made the
window's Schmitt trigger chatter at ff_hot. The stack now dumps into a diode of its own, and
each Schmitt trigger's keeper was raised from 25 to 100 nA for about 40 mV of hysteresis.

Lean kick: limited Schmitt trigger on the comparator node
---------------------------------------------------------

A Schmitt trigger with 200 nA limiters and thresholds near the device thresholds (near 0.9 V
and vdd - 1 V) cannot read ``cmp``: with 40 nA of excess the node rests near 0.4 V below the
held level and only about 3.8 V above it, inside the upper threshold, and between the
thresholds the trigger's first stage floated at mid-rail and drew 30 uA through the gate after
it. The node is now compared with the held gate ``hg`` by a pfet pair with cross-coupled loads
(about 20 mV of hysteresis), gated by the window while ``cmp`` sits on ``hg``.

Lean kick: latches flipped under gear
-------------------------------------

With full-strength NAND latches and no capacitance, the run latch landed set over one 40 ns
step at a window's end with both inputs idle (core bench at ss_cold), and with 0.1 pF per
node it still flipped in one 235 ns step at tt. Latches limited to 200 nA on every side did
not flip, but took 1.25 us to set, and a test-mode kick's own disturbance of ``cmp`` undid the
set at ss_cold. Each latch is now set and cleared through full-strength devices and held by a
loop limited to 200 nA, with 0.1 pF per node.

Lean kick: comparator output held mid-rail
------------------------------------------

At ff_hot the candidate gave two pulses at each forward crossing and left VG on the wrong side.
Every 2 x 2 um pfet of the kit carries up to ten times its diode's current once its drain is
pulled a few volts away, so the comparator's 200 nA pull-up held ``d`` at 1.7 V, the gate
after it drew 15 uA, and with cross-coupled loads of half the diodes the comparator had no
hysteresis. ``d`` crept through mid-rail for 12 us, a half-switched release ended the kick at
its start, and it restarted 0.8 us later. No pfet of the block is 2 x 2 um now, and the
cross-coupled loads are twice the diodes, for about 25 mV of hysteresis.

Lean kick: latches, release and landing
---------------------------------------

The core bench at the three corners (``signoff sim`` of the core bench on a copy of
``signoff/channel.toml`` with the candidate's schematic, extracted core) met these, each fixed
in the circuit:

- With both sides of each latch loop limited to 200 nA, a landing pulse tens of ns long left
  done half set at ff_hot. Each latch now has a full-strength inverter and only its keeper is
  limited.
- In test mode at ss_cold the 8 uA down-kick pulled SENS_P 40 to 60 mV toward the outgoing
  follower for 1 to 2 us through the followers' gate capacitance, which read as a release and
  stopped VG 27 mV above VREF. A release must now persist about 2.5 us, and the window resets
  that filter.
- A release half charged on the filter let the kick start while it still read as a release
  (ff_hot). The release and the start now read ``fired_d`` and the arming reads ``fired_e``,
  which orders them.
- The threshold unit switched at the window's own edge and dragged the held gate by 10 mV at
  ff_hot, so forward and backward read 3.9 and 5.3 mV. The unit now switches from the delayed
  CH through a limited inverter, about 100 ns after the memory's switch opens.
- The up-kick's switch turned on before ``up`` rose, so the bench read SENS_P already moved by
  the kick (5.6 against 7.1 mV backward in test mode). ``up`` is now made first.
- With the delay node switching near 0.9 V, the falling half's window lasted only 22 us at
  ff_hot, and at ss_cold the recovery case's window closed while VG still slewed, which lost
  the forward kick. The delay node now rises on 10 nA and falls on 45 nA into 2.2 pF.
- The switch's charge sharing pulled the landing nodes for a few ns as it closed, which ended
  an up-kick at once (ff_hot). Each landing detector now charges 32 fF from 200 nA and ignores
  the first 0.15 to 0.4 us of a kick.
- The start state of the benches (run low, done set) armed itself once the filter expired and
  kicked before the first CH edge (tt and ff_hot, in the first candidate too). The window now
  sets run and the kick's start clears it.
- The delay's Schmitt trigger never tripped in one mismatch sample, because its 400 nA limiter
  had too little margin over the 290 nA it must beat (300 nA at ss_cold without mismatch). The
  limiter is now 800 nA.
- Two tries were taken back: keeper limiters shared by both latches let gear jump run high in
  one 26 ns step, and a single nfet memory switch let the held gate sag 8 mV in 12 ms at
  ff_hot, which the complementary pair cancels.

The 100 nA wire's forward kick, 9 to 14 mV early in the candidate's first record, is mostly
the fault comparators' replicas, which leak about 0.5 nA (tt) to 1.3 nA (ff_hot) onto SENS_P.
Without them (hand runs of the core deck) the shifts were -1.8 and +0.2 mV at tt and -2.9 and
+0.2 mV at ff_hot, against -4.2 and +2.2 and -9.3 and +5.8 mV with them. A threshold of 40 nA
(about 4.8 mV of OTA error) in place of about 3.4 mV cut the forward shift at tt from -9.3 to
-4.2 mV.

Lean kick in the channel
------------------------

The rebuilt kick (172 MOS and 13 MIM devices against 365 and 10) replaced
``circuits/crossing_kick.spice``. In its last run of the core bench at the three corners every
case gave one pulse per crossing and two XFLAG edges, trigger ratios of 0.920 or better
(ff_hot, 100 nA wire) and landing margins of 160 mV or more (ff_hot, test mode). The drop to
about 150 devices would need the logic restructured and was not done.

Over the core bench's 10 mismatch samples at tt the kick first missed the trigger symmetry in
4 samples (10 uA wire, ratios 0.12 to 0.58), as the earlier kick had in 4 samples (worst 0.11),
and in one sample the bench saw no backward XFLAG edge. The hold OTA's offset holds SENS_P up
to 30 mV from VREF in these samples, which moves the wire's crossing by up to 30 mV of ramp,
while the bench swept on at its rate for only 0.25 ms past each ideal crossing (23 mV at
90 V/s) before its fast segment at 3000 V/s. In sample 1 the forward crossing therefore fell
into the fast segment and the kick fired 40 mV late. The bench now sweeps at the case's rate
for 0.6 ms past each ideal crossing, and the same 10 samples read ratios of 0.944 or better,
landing margins of 306 mV or more and one pulse per crossing (``signoff sim
signoff/channel.toml core_mc --corner tt --samples 10``, extracted core and fault comparators).
The bench's supply figures are now time averages, where they were averages over the solver's
points, which crowd at each kick.

Ramp source rebuilt for the fast corner, not adopted
----------------------------------------------------

Over 30 mismatch samples at ff_hot the halves of the ramp blocks reach down to 17.5 ms. Two
causes were measured on the block's own decks. The MIM capacitor has a corner of its own of
about 11.5 % either way (2.23 and 1.78 fF/um2 in the kit's high and low capacitance
parameters, 5.63 and 4.46 pF for one 50 x 50 unit at ss_cold and ff_hot), which no current
derived from IBIAS can follow. The ten-unit series stacks drift about 7 % against the
parallel diode from 0 to 70 C. A rebuilt source (every output a stack of the same W/L 1/10
p units) held every sample within 18.7 to 26.5 ms at both corners, but the whole channel
found no operating point in test mode at ff_hot with it, and its sink's output resistance
fell from about 158 to 95 GOhm. The channel kept the landed source.

The spread over both corners' samples, 17.54 to 26.75 ms, fits the 18 to 28 ms range with
4.7 % to spare, so the halves were centred by scale alone. Each of the ten capacitor units
now has 51 um sides in place of 50, 4 % more capacitance, and the samples lie within 24.56
to 27.82 ms at ss_cold (``make ramp-mismatch``) and 18.24 to 20.30 ms at ff_hot (``make
ramp-mismatch-fast``), with test halves of 4.54 ms or more, both on the schematic and
recorded. The margins are 0.18 ms at the top and 0.24 ms at the bottom.

Loop operating point with the replicas on SENS_P
------------------------------------------------

With the fault comparators' replicas moved from VREF to each loop's SENS_P in ``loop_ac``, gmin
and source stepping also failed at tt (8900 iterations spent at 100 nA before the transient
start). A transient start from zero without the first Newton try (``optran 1 0 0``) took half
the steps at 100 nA for the same figures, but stopped with too small a time step at 1 uA and
ran for over ten minutes at 10 uA, and a supply ramp inside the transient left VG at 0.14 V.
The bench keeps its 1 ms transient start. The replicas and the wells put about 1.2 nA onto
SENS_P at ff_hot, and ``loop_low`` trims the wire's DC current once, so that each follower
carries its 3, 10 or 30 nA within 2 %. Its first version, ``benches/f1_loop.sp``, took its
operating point from a bare ``ac`` with node sets and no check, which at ss_cold landed where
the loop did not regulate (49 Hz and 100 degrees at every current).

Fault runs from each other's solution
-------------------------------------

Each fault run's operating point took about 3000 iterations of gmin stepping from the node
set on VG. The 20 nA run at each turn now starts from every node of the 2 nA run's solution,
which ngspice prints, and needs about 40 Newton steps. With VG left at its fixed node set and
every other node taken from that solution, Newton failed at the top turn even so, because the
two wires' solutions differ mainly in VG (about 0.1 V). The top turn's runs cannot start from
the bottom turn's solution, which still needed gmin stepping. The saving is about 25 % of the
bench (``signoff sim signoff/channel.toml fault --corner tt --samples 0``, 84 against about 64
CPU-s by iteration count; the machine was loaded, so the measured seconds varied by 40 %).

Turns upset with the extracted fault comparators
------------------------------------------------

In the clean-clone run with fault_comp simulated from its extracted layout (about 180 fF of
wiring on each of its bias inputs against 10 fF estimated), the ramp latch turned at 2.79 V
instead of 3.4 V in gap_10u at tt, at the 10 uA wire's forward kick, and in mismatch sample 3
of gap_100n CH made three edges at the first bottom turn. Both benches read no gap. The same
benches passed with the schematic in every earlier run. The cause is not found. The fault
comparators share the bias block with the window comparators, and both failures fall on a
turn or a kick. The channel benches simulated fault_comp's schematic again for one run,
while ``signoff/core.toml`` signed off its drawing.

With KLU in place of the sparse solver (CI over its CPU budget) and the ramp capacitor 4 %
larger, the extracted cell ran both cases clean: gap_10u at tt read -4 mV with one CH edge
per turn, and gap_100n at tt and its mismatch samples 1 to 3 read -5 to +4 mV with one CH
edge per turn (``signoff sim`` on a copy of ``signoff/channel.toml`` with fault_comp's
layout key, extracted core). Whether the sparse solver caused the upset was not shown. The
channel benches simulate the extracted fault_comp again.

Planted kick fault read as a bench error
----------------------------------------

In the clean-clone run of commit 979f51a the planted fault ``kick_arming`` was not caught.
With the kick unarmed, the core bench found no trigger at the 100 nA wire's crossings and
exited with 1, so every row of the bench, core_kick_at_least_once among them, had no value,
and signoff counts that as no catch. A case without a landing or without a trigger each way
is now a measured miss: the bench exits 0, prints its pulse counts, and leaves only the
landing and symmetry rows without a value.

CI over its CPU budget
----------------------

The clean-clone run of commit 979f51a took 345.6 CPU-minutes against the 120 that a 2-core
machine allows. A profile of one gap_1u run at tt (ngspice's ``rusage``) put about 8 s into
the operating point and almost all of the transient into loading the device models, at about
4.5 Newton iterations per time step, with the sparse solver. Half of the 13 000 time points
were bounded by the 5 us maximum step, but the events (the start, the crossings and the turns)
took most of the iterations. Three changes were measured on that run
(``signoff sim signoff/channel.toml gap_1u --corner tt``, extracted core, on a loaded
machine):

- KLU in place of the sparse solver: 118 against 230 CPU-s, with the unquantised gap error
  within 0.03 mV (-2.02 against -2.00 mV). Every configured simulation now uses it.
- A 10 us maximum step: 106 CPU-s, so only 10 % more, and the gap benches keep 5 us.
- The default relative tolerance of 1e-3: 161 CPU-s with the sparse solver, and the run lost
  its falling crossing (no XFLAG fall inside the falling half), so 1e-4 stays.

The fault bench then took 56 CPU-s at tt (``signoff sim signoff/channel.toml fault --corner
tt``), against 126 CPU-s per run in the clean-clone run. test_mode stops at the closing turn
as the gap benches do and steps at 5 us at most (116 against 135 CPU-s at tt, unquantised
gap 5.42 against 5.39 mV). The AC sweeps of loop_ac and loop_low take 20 points per decade
(loop_low at tt and 10 nA: the same phase margins within 0.001 degrees as with 40). A plain
operating point without a transient found no solution in loop_ac at 1 uA and 10 uA at every
corner and in loop_low at 5 of 6 points at ss_cold and ff_hot. loop_ac now takes its operating
point from 0.3 ms of transient in 5 us steps, which gave the same margins at the 9 points as
the 1 ms in 2 us steps (67.8 degrees worst, at ff_hot and 100 nA). In loop_low 0.3 ms left the
sourcing loop at 3 nA 29 mV off VREF at ss_cold, so it keeps 1 ms, in 5 us steps (52.1
degrees worst, at ff_hot and 10 nA, as before).

Test-mode gap read low with the rebuilt kick
--------------------------------------------

With the rebuilt kick in the channel, test_mode read an unquantised gap error of -6.0 mV at
tt, -4.5 mV at ss_cold and -11.7 mV at ff_hot, whose worst rounding (-20 mV) broke the +/-15 mV
limit (``signoff sim signoff/channel.toml test_mode``, extracted core and fault comparators).
The core bench showed the cause: both test-mode triggers fired early, the forward one by 5.9
to 6.5 mV of ramp, because the faster kick no longer adds the old one's slow logic delay to a
threshold of about 7 mV. The test-mode threshold unit went from 18 to about 29 nA (W 1 to 1.6
um), which gave -0.5 to -1.7 mV forward and +1.3 to +2.2 mV backward in the core bench at the
three corners, and in test_mode +3.7 mV at tt, +5.7 mV at ss_cold and -1.0 mV at ff_hot
(worst roundings +8, +12 and +9 mV). A unit of W 2 um read +10.0 and +4.7 mV at tt and
ff_hot, worst rounding +17 mV.

Kick drawing
------------

Drawing the kick (``layout/crossing_kick.tcl``, checked with a copy of ``signoff/core.toml``)
met these faults:

- The generator contacts the gates of the 0.42 um memory switches (``xmsn``, ``xmsp``) at
  both ends, and the row procedure put their source and drain vias 0.05 um from the far
  contact, against the metal1 spacing. The row procedure of ``layout/common.tcl`` now puts
  the vias of a device under 1 um wide at the middle of its strips, which leaves every wider
  device where it was (the other cells' drawings are unchanged, by an XOR of their GDS).
- Extracted, the kick's cell bench read forward against backward trigger ratios of 0.73 to
  0.78. The held gate ``hg`` picked up 6.8 fF from the window's track beside it and a long
  metal3 run to the hold capacitor, and with that coupling deleted from a copy of the
  extracted netlist the thresholds came back to 49.7 and 46.2 nA. The nmos devices on
  ``cmp``, ``isns`` and ``hg`` now sit past the pmos row on tracks between quiet nets, and the
  hold capacitor sits over ``hg``'s track. The ratio is now 0.98 or better at every corner.
- LVS refused the schematic while it held the ten estimated wire loads, which a drawn cell
  loses, and they were removed from ``circuits/crossing_kick.spice``.

The cell is 189 x 373 um. Extraction puts 71 fF of wiring on VG, about 12 fF of it to each of
the landing nodes, and 32 fF on ``isns``.

Ramp latch flipped with idle inputs under KLU
---------------------------------------------

With the drawn kick and KLU, gap_1u at ss_cold turned the ramp at 2.81 V, 160 us after the
forward kick, and the kick then chattered through the rest of the half (28 XFLAG edges, a gap
of 15 mV). The saved nodes show the ramp latch going from q = 4.5 V to 0.54 V in one 7 ns step
right after a 5 us step, with set and reset both within 1 uV of ground. The same deck with the
sparse solver ran through with the latch held, and the earlier upsets with the extracted fault
comparators (Turns upset with the extracted fault comparators) came under the sparse solver,
so the latch itself is the weak point: on 0.2 pF its own pair can swing a node 4 V in 7 ns,
which leaves the discretised equations a solution in the other state. Each latch node now
sits on 1 pF, where that swing would need over 500 uA. The same bench then read +4 mV with one
CH edge per turn, and the ramp blocks at ss_cold turned once at each end
(``signoff sim signoff/channel.toml gap_1u --corner ss_cold`` and ``ramp --corner ss_cold``).
The mismatch records of the ramp were run again with the new latch.

Reference spike at each turn with the drawn kick
------------------------------------------------

The first clean-clone run with the drawn kick (commit 93d1721) missed startup_hold_settle at
every corner (67 to 93 ms against 10 ms): the figure was the time of the last turn. A rerun of
the tt deck with the kick's nodes saved showed SENS_P within 0.3 mV of 2.5 V through each
turn, but the vref node 27 mV high for about 3 ns at the CH edge, coupled inside the drawn
kick and held only by the reference's 1 kOhm. With every block simulated from its schematic
(``signoff sim signoff/channel.toml startup --corner tt --schematic``) the figure was 0.24 ms,
and with the ramp latch's earlier 0.2 pF it still failed, so the drawing was the cause. The
channel now decouples vref with 10 pF, and the same deck read 0.26 ms. The core bench
decouples its reference in the same way. Its 10 mismatch samples then read one sample under
0.8 in place of two (0.78, the 10 uA wire's forward trigger at 3.3 against 4.3 mV backward),
which stays listed in ``signoff/pending``.

Planted kick fault lost with the drawn kick
-------------------------------------------

In the same run the planted fault kick_arming was not caught. It changed only the schematic,
which the channel no longer simulates once the kick has its layout key, and with the layout
no longer matching the schematic the extracted netlist lost the kick's net names, so the core
bench found none of its probes and exited with an error. The patch now changes the drawing in
the same way and the fault rebuilds it, and a patched copy read core_kick_at_least_once as
missed, 0 pulses per crossing (``signoff sim signoff/channel.toml core --corner tt --samples
0``, extracted kick).
