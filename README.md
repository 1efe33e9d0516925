# Voltage-gap readout channel

This IP reads the voltage gap of one memristive silicon-nanowire biosensor on SKY130 5 V
devices. The wire sits between SENS_P, held at VREF (2.5 V) by a regulation loop, and
SENS_N, which a triangular ramp sweeps between VLO (1.6 V) and VHI (3.4 V) in halves of
about 23 ms. The loop's OTA drives the common gate VG of a complementary source-follower
pair that carries the wire current in subthreshold. At each zero crossing of the wire
current, a crossing kick carries VG across the pair's dead zone and a hysteretic comparator
raises or drops XFLAG. The logic times the crossings against the ramp halves on a 102.4 kHz
clock and computes

    gap = 1800 mV * (t_f / T_up + t_b / T_dn - 1)

so the capacitor value, the ramp current and the slope asymmetry cancel. The datasheet
(`doc/datasheet.md`) is the user guide: pins, operating conditions, results, the logic's
ports and timing, and the main curves. Every analog block
is a hand-written transistor-level subcircuit under `circuits/`. The core (follower pair,
hold OTA with a common-centroid input pair, crossing comparator) is drawn in Magic by
`layout/core.tcl`, the fault comparators by `layout/fault_comp.tcl` and the crossing kick by
`layout/crossing_kick.tcl`, from the kit's device generators with the procedures of
`layout/common.tcl`. Every channel bench simulates the extracted netlists of these blocks, and
the schematics of the ramp side, bias, test switch and level shifters, which are not drawn yet.

```
 VREF ─►┌──────────────┐ VG ┌───────────────┐                     ┌──────────┐
        │ hold_ota     ├───►│ hold_pair     │─SENS_P──┐           │          │ ch
 SENS_P►│ crossing_kick│    └───────────────┘         │           │ level_   │ xflag
        │              │◄─ CH (arm)                   │ nanowire  │ shift x5 ├─► logic (VDDL)
        └──────────────┘                              │           │          │ fault_n, fault_p
        VG ─► cross_comp ──► XFLAG ───────────────────┼──────────►│          │ test_l
        VG ─► fault_comp (replicas at 7 nA) ─► levels, sampled at each turn  └──────────┘
 TEST ─► test_switch (1 MOhm res_xhigh_po, force and sense switches) ─┤ SENS_N
 IBIAS ─► bias ─► ramp_source (52 pF MIM) ─► ramp_buffer (class AB) ──┘
                    ▲ CH        │
                    └ ramp_latch ◄── window_comp x2 (VLO, VHI)
```

![Drawn core](doc/core_layout.png)

The picture shows hold_pair, cross_comp, hold_ota (with its 7 pF MIM capacitor), fault_comp
and crossing_kick as drawn. `make layout-plot` makes it from the layouts under `build/layout/`.

## Results

Every figure below comes from one clean-clone run of `.ci/run` (commit 09b8544, empty HOME,
no other simulation on the machine), whose `signoff run signoff/channel.toml` simulated the
hold core, the fault comparators and the crossing kick extracted from their layouts and every
other block as its schematic, at tt (5.0 V, 27 C), ss_cold (ss, 4.5 V, 0 C, passives high) and
ff_hot (ff, 5.5 V, 70 C, passives low). Its channel benches drive VREF, VLO and VHI through
1 kOhm, feed IBIAS from 10 GOhm, and load SENS_P and SENS_N with their 0.5 pF pads to ground
and each output with 20 fF. Worst is the value farthest from the limit, with the
corner, sample or point where it was read, and least and greatest span all corners, samples
and points. Every gap figure is the worst code over the 32 ways of rounding the five edge
counts, except the unquantised rows. The Status column is signoff's own wording, which says
schematic because the ramp side, the bias, the test switch and the level shifters are
simulated as their schematics. The model rows compare the channel model with a transistor run
of the whole channel, and the logic rows come from the Icarus bench and the OpenROAD flow,
which simulate no transistor corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gap error, 1 uA sensor, typical corner | at least -20, at most 20 | 3 | mV | tt | 3 | 3 | met on the schematic |
| gap error, 1 uA sensor | at least -20, at most 20 | 4 | mV | ss_cold | -4 | 4 | met on the schematic |
| gap error, 100 nA sensor | at least -20, at most 20 | -5 | mV | ff_hot | -5 | 4 | met on the schematic |
| gap error, 10 uA sensor | at least -20, at most 20 | -8 | mV | ff_hot | -8 | 4 | met on the schematic |
| gap error, 100 nA sensor (stretch) | at least -10, at most 10 | -5 | mV | ff_hot | -5 | 4 | met on the schematic (stretch) |
| gap error, 10 uA sensor (stretch) | at least -10, at most 10 | -8 | mV | ff_hot | -8 | 4 | met on the schematic (stretch) |
| crossing-flag edges per ramp period, 100 nA sensor | at least 2, at most 2 | 2 | edges per period | tt | 2 | 2 | met on the schematic |
| crossing-flag edges per ramp period, 10 uA sensor | at least 2, at most 2 | 2 | edges per period | tt | 2 | 2 | met on the schematic |
| rising half, deviation from the line through its ends | at most 0.1 | 0.051328 | % of span | tt | 0.03824 | 0.051328 | met on the schematic |
| falling half, deviation from the line through its ends | at most 0.1 | 0.064911 | % of span | tt | 0.057515 | 0.064911 | met on the schematic |
| 2 nA wire flagged at both ramp ends | at least 2, at most 2 | 2 | polarities | tt | 2 | 2 | met on the schematic |
| 20 nA wire passed at both ramp ends | at least 2, at most 2 | 2 | polarities | tt | 2 | 2 | met on the schematic |
| 2 nA wire flagged, mismatch samples | at least 2, at most 2 | 2 | polarities | tt sample 1 | 2 | 2 | met on the schematic |
| 20 nA wire passed, mismatch samples | at least 2, at most 2 | 2 | polarities | tt sample 1 | 2 | 2 | met on the schematic |
| regulation loop phase margin, 100 nA to 10 uA | at least 45 | 67.861 | deg | ff_hot isens=1e-07 | 67.861 | 89.157 | met |
| ramp buffer phase margin, 100 nA to 10 uA | at least 45 | 78.418 | deg | ff_hot isens=1e-07 | 78.418 | 83.043 | met on the schematic |
| ramp turnarounds after power-up with the capacitor discharged | at least 2 | 2 | turnarounds | ss_cold | 2 | 4 | met on the schematic |
| gap read in test mode | at least -15, at most 15 | 9 | mV | ss_cold | 7 | 9 | met on the schematic |
| supply current without the sensor's, typical | at most 120 | 46.039 | uA | tt | 46.039 | 46.039 | met on the schematic |
| model gap minus transistor gap, 100 nA sensor | at least -5, at most 5 | -2.0229 | mV | ff_hot | -2.0229 | -0.90247 | met on the schematic |
| logic bench failures against the model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| unknown output bits after reset | at most 0 | 0 | bits | tt | 0 | 0 | met |
| worst setup slack, slow and fast corners | at least 0 | 7810.3 | ns | tt | 7810.3 | 7810.3 | met |
| worst hold slack, slow and fast corners | at least 0 | 0.134 | ns | tt | 0.134 | 0.134 | met |
| violations after detailed routing | at most 0 | 0 | violations | tt | 0 | 0 | met |
| CH edges at each ramp turn, 100 nA wire | at most 1 | 1 | edges per turn | tt | 1 | 1 | met on the schematic |
| CH edges at each ramp turn, 10 uA wire | at most 1 | 1 | edges per turn | tt | 1 | 1 | met on the schematic |
| CH edges at each ramp turn after power-up | at most 1 | 1 | edges per turn | tt | 1 | 1 | met on the schematic |
| rising half | at least 18, at most 28 | 19.375 | ms | ff_hot | 19.375 | 26.248 | met on the schematic |
| falling half | at least 18, at most 28 | 19.222 | ms | ff_hot | 19.222 | 26.415 | met on the schematic |
| rising half in test mode | at least 4.5 | 4.8604 | ms | ff_hot | 4.8604 | 6.578 | met on the schematic |
| falling half in test mode | at least 4.5 | 4.8191 | ms | ff_hot | 4.8191 | 6.6209 | met on the schematic |
| gap error, 100 nA wire, mismatch samples | at least -20, at most 20 | -6 | mV | tt sample 5 | -6 | 5 | met on the schematic |
| spread of the unquantised gap over the mismatch samples | at most 3.3 | 2.1525 | mV | tt, sigma of 10 samples | 2.1525 | 2.1525 | met on the schematic (stretch) |
| rising half, mismatch samples | at least 18, at most 28 | 21.466 | ms | tt sample 2 | 21.466 | 23.761 | met on the schematic |
| falling half, mismatch samples | at least 18, at most 28 | 22.453 | ms | tt sample 8 | 22.453 | 23.31 | met on the schematic |
| rising half of the model, from the ramp blocks | at least 18, at most 28 | 19.367 | ms | ff_hot | 19.367 | 26.236 | met on the schematic |
| falling half of the model, from the ramp blocks | at least 18, at most 28 | 19.212 | ms | ff_hot | 19.212 | 26.404 | met on the schematic |
| largest number of kick pulses at one crossing, 100 nA and 10 uA wires and test resistor | at most 1 | 1 | pulses per crossing | tt | 1 | 1 | met on the schematic |
| smallest number of kick pulses at one crossing | at least 1 | 1 | pulses per crossing | tt | 1 | 1 | met on the schematic |
| largest number of kick pulses at one crossing, 10 uA wire and test resistor, mismatch samples | at most 1 | 1 | pulses per crossing | tt sample 1 | 1 | 1 | met on the schematic |
| smallest number of kick pulses at one crossing, 10 uA wire and test resistor, mismatch samples | at least 1 | 1 | pulses per crossing | tt sample 1 | 1 | 1 | met on the schematic |
| XFLAG edges through both crossings, 100 nA wire | at least 2, at most 2 | 2 | edges | tt | 2 | 2 | met on the schematic |
| XFLAG edges through both crossings, 10 uA wire | at least 2, at most 2 | 2 | edges | tt | 2 | 2 | met on the schematic |
| XFLAG edges through both crossings, test resistor at 360 V/s | at least 2, at most 2 | 2 | edges | tt | 2 | 2 | met on the schematic |
| XFLAG edges after VG starts on the wrong side of the dead zone | at least 2, at most 2 | 2 | edges | tt | 2 | 2 | met on the schematic |
| hold loop phase margin, 3 to 30 nA in the follower with the 100 nA wire's slope, both directions | at least 45 | 52.105 | deg | ff_hot ifol=1e-08 | 52.105 | 60.788 | met |
| forward against backward trigger error, worst of the 100 nA, 10 uA and test cases | at least 0.8 | 0.88017 | smaller over larger | ss_cold | 0.88017 | 0.95679 | met on the schematic |
| VG past the crossing comparator's trip point where the kick ends, both directions, normal and test mode | at least 20 | 230.74 | mV | ff_hot | 230.74 | 497.46 | met on the schematic |
| forward against backward trigger error, 10 uA and test cases, mismatch samples | at least 0.8 | 0.77667 | smaller over larger | tt sample 1 | 0.77667 | 0.98446 | missed on the schematic |
| VG past the crossing comparator's trip point where the kick ends, 10 uA and test cases, mismatch samples | at least 20 | 380.99 | mV | tt sample 9 | 380.99 | 414.01 | met on the schematic |
| time after which SENS_P stays within 10 mV of VREF after power-up, 1 ms about each crossing left out | at most 10 | 0.30091 | ms | ss_cold | 0.21098 | 0.30091 | met on the schematic |
| second ramp turn after power-up, at least a tenth of the 110 ms run before its end | at most 99 | 93.862 | ms | ss_cold | 55.993 | 93.862 | met on the schematic |
| unquantised gap error, 100 nA wire | at least -2.5, at most 2.5 | -3.5312 | mV | ff_hot | -3.5312 | 1.4929 | missed on the schematic (stretch) |
| unquantised gap error, 1 uA wire | at least -2.5, at most 2.5 | 2.3656 | mV | ss_cold | -2.2245 | 2.3656 | met on the schematic (stretch) |
| unquantised gap error, 10 uA wire | at least -2.5, at most 2.5 | -6.888 | mV | ff_hot | -6.888 | 1.6249 | missed on the schematic (stretch) |

In that run the spec check met every locked row, and `signoff run signoff/channel.toml` ended
SIGNOFF OPEN. Its only miss was the project's own row core_trigger_symmetry_mismatch (0.78 in
one of 10 samples against 0.8), which is listed in `signoff/pending`. The stretch rows on the
unquantised gap error read -6.9 to +2.4 mV against +/-2.5 mV, and miss at ff_hot for the
100 nA and 10 uA wires (listed in `signoff/pending`). The hold loop keeps at least 52.1 degrees of phase margin at 3 to
30 nA in the follower with the 100 nA wire's slope (ff_hot, 10 nA). The fault checks caught
all three planted faults, and `signoff run signoff/core.toml` ended SIGNOFF PASS, with the
three planted layout faults caught.

### Run time

The latest clean-clone run of `.ci/run` (commit b220bd9, which changed documents only; empty
HOME, CI=true, an environment of PATH, PDK_ROOT, PDK, FLOW_HOME and PYTHON_EXE alone, no other
simulation on the machine) took 26.0 minutes of wall time and 157.1 CPU-minutes (155.1 user,
2.1 system) on 8 cores, and its values gave the same datasheet results table
(`scripts/results_table.py`) as the run of 09b8544. That is over the 120 CPU-minutes that a
2-core machine allows and over the 25 minutes of wall time, which is listed in
`signoff/pending`. The run of 09b8544 took 28.2 minutes and 178.1 CPU-minutes, and
that of 6cb6238, with the same benches but for the kick's via positions, 25.2 minutes and
156.4 CPU-minutes, so the run-to-run spread is about 15 %. Each bench's minutes below are the
summed run times of its run folders (every ngspice run is one thread), from the folders' file
times, made by `python3 scripts/bench_times.py build/signoff/channel/spec` on the run of
b220bd9. Runs that shared the machine's 8 cores with more than 7 others would read longer than
their CPU time, so take them as an upper bound. The fault checks add about 6 minutes of wall
time, and `signoff/core.toml` about one.

| Bench | Minutes |
|---|---|
| fault | 30.9 |
| gap_100n | 24.8 |
| core_mc | 14.2 |
| core | 11.3 |
| startup | 10.8 |
| loop_low | 10.2 |
| flow | 8.9 |
| gap_1u | 7.4 |
| gap_10u | 6.5 |
| model | 6.4 |
| loop_ac | 5.7 |
| test_mode | 4.3 |
| model_blocks | 1.4 |
| buffer_ac | 0.1 |
| logic | 0.1 |
| all | 142.9 |

Outside CI (schematics, except the extracted core in the last run of `make corner-crossings`
and in `make model-sweep`), `make ramp-mismatch` finds halves of 24.56 to 27.82 ms over 30
samples at ss_cold with test halves of 6.14 ms or more, and `make ramp-mismatch-fast` finds
halves of 18.24 to 20.30 ms at ff_hot with test halves of 4.54 ms or more, so every sample
lies within 18 to 28 ms. `make jitter` estimates the XFLAG jitter from `.noise` at 0.15 mV of ramp
at the trigger and under 0.001 mV at the comparator, `make corner-crossings` runs the block
benches at the crossings of the supply, temperature and passive ranges
(`doc/corner_crossing_runs.txt`), and `make model-sweep` runs the model over the wire's peak
and the ramp half (`doc/model_sweep_runs.txt`, plotted in the datasheet). The records of
`make jitter`, `make corner-crossings`, `make f1` and `make model-sweep` were made with the
earlier kick and the 50 pF ramp capacitor (commit 5542ed8 and before) and were not run again,
so their figures are those of the earlier channel.

## Setup

You need the tools of this machine's image: ngspice 45, OpenVAF, Magic, Netgen, KLayout,
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with
pytest (and matplotlib for `make plots`), and `signoff`, the project's sign-off command. The sky130A PDK must sit
under `$PDK_ROOT`, and every deck and script takes it from there.

    make         # compile the nanowire model, draw the core and run the channel with the 1 uA wire at tt
    make test    # unit tests, then signoff run on every configuration in signoff/

`signoff` judges the benches against the locked limits in `signoff/channel.limits.toml` and
the drawn core against `signoff/core.toml`. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Other targets:

| Target | What it runs |
|---|---|
| `make layout` | Magic draws hold_pair, hold_ota, cross_comp, fault_comp and crossing_kick into `build/layout/` |
| `make layout-plot` | `doc/core_layout.png` from the drawn cells |
| `make blocks` | the block testbenches (`benches/*_tb.sp`) at tt, each in `build/runs/` |
| `make corner-crossings` | the block testbenches at ff 4.5 V 70 C, at ss with the passives low and at ff with the passives high, recorded in `doc/corner_crossing_runs.txt` |
| `make ramp-mismatch` | the ramp halves, normal and test mode, over 30 mismatch samples at ss_cold, recorded in `doc/ramp_mismatch_runs.txt` |
| `make ramp-mismatch-fast` | the same at ff_hot, recorded in `doc/ramp_mismatch_ff_hot_runs.txt` |
| `make jitter` | the XFLAG timing jitter estimated from `.noise`, recorded in `doc/jitter_runs.txt` |
| `make f1` | VG settling with a 2 nA wire, recorded in `doc/f1_runs.txt` (its loop figures are superseded by the bench loop_low, whose operating point is checked) |
| `make CORNER=ss_cold` | the 1 uA channel run at another corner |
| `make model-parameters` | the model's parameters at tt from the block simulations, into `tests/cases/model_parameters_tt.json` |
| `make cases` | the logic bench cases in `tests/cases/logic_*.txt`, made by the channel model from those parameters |
| `make model-sweep` | the gap on the model against the wire's peak and the ramp half at every corner, recorded in `doc/model_sweep_runs.txt` |
| `make plots` | the datasheet's curves from the recorded runs |

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit per block, and `channel.spice`, the channel top |
| `layout/` | `core.tcl`, `fault_comp.tcl` and `crossing_kick.tcl`, the Magic scripts that draw the core, the fault comparators and the kick, `common.tcl` with their shared procedures, and `plot.py` for the picture |
| `models/nanowire.va` | Verilog-A bench model of the wire: crossings at +/-300 mV, slope ipk / 0.5 V at each crossing, 5 pF |
| `benches/` | sign-off decks, their post scripts, and the block testbenches (`*_tb.sp`) |
| `readout/measure.py` | edge timing on the 102.4 kHz grid and the gap arithmetic |
| `readout/model.py` | the channel model: ramp, wire, crossing shifts and the gap at any clock phase |
| `readout/logic.py` | the readout logic's rules as a reference for the logic bench |
| `rtl/` | the readout logic in SystemVerilog (`files.txt` lists the files in compile order) |
| `flow/` | the OpenROAD flow configuration and constraints of the logic |
| `scripts/make_cases.py` | makes the logic bench cases from the channel model |
| `scripts/plot_datasheet.py` | makes the datasheet's plots |
| `scripts/run_bench.py` | runs block testbenches at a named corner with the kit under `$PDK_ROOT` |
| `scripts/bench_times.py` | each bench's run time in a sign-off run, from its run folders' file times |
| `signoff/` | the channel and core configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design notes, recorded runs and plots |
| `tests/` | unit tests, the logic testbenches (`logic_tb.sv`, `logic_reset_tb.sv`), their inputs in `tests/cases/`, planted bugs in `tests/bugs/` and planted design faults in `tests/faults/` |
