# Voltage-gap readout channel

This IP reads the voltage gap of one memristive silicon-nanowire biosensor on SKY130 5 V
devices. The wire sits between SENS_P, held at VREF (2.5 V) by a regulation loop, and
SENS_N, which a triangular ramp sweeps between VLO (1.6 V) and VHI (3.4 V) in 20 ms halves.
The loop's OTA drives the common gate VG of a complementary source-follower pair that carries
the wire current in subthreshold. At each zero crossing of the wire current, a crossing kick
carries VG across the pair's dead zone and a hysteretic comparator raises or drops XFLAG. The
logic times the crossings against the ramp halves on a 102.4 kHz clock and computes

    gap = 1800 mV * (t_f / T_up + t_b / T_dn - 1)

so the capacitor value, the ramp current and the slope asymmetry cancel. Every analog block
is a hand-written transistor-level subcircuit under `circuits/`.

```
 VREF ─►┌──────────────┐ VG ┌───────────────┐                     ┌──────────┐
        │ hold_ota     ├───►│ hold_pair     │─SENS_P──┐           │          │ ch
 SENS_P►│ crossing_kick│    └───────────────┘         │           │ level_   │ xflag
        │              │◄─ CH (arm), XFLAG (disarm)   │ nanowire  │ shift x5 ├─► logic (VDDL)
        └──────────────┘                              │           │          │ fault_n, fault_p
        VG ─► cross_comp ──► XFLAG ───────────────────┼──────────►│          │ test_l
        VG ─► fault_comp (replicas at 7 nA) ─► latched as each half ends     └──────────┘
 TEST ─► test_switch (1 MOhm res_xhigh_po, force and sense switches) ─┤ SENS_N
 IBIAS ─► bias ─► ramp_source (50 pF MIM) ─► ramp_buffer (class AB) ──┘
                    ▲ CH        │
                    └ ramp_latch ◄── window_comp x2 (VLO, VHI)
```

## Results

All figures are from the schematic (transistor-level netlists with junction areas and
estimated wire loads; no block is drawn yet), with the nanowire bench model of
`models/nanowire.va`. The typical corner is tt, 5.0 V, 27 C; ss_cold is ss, 4.5 V, 0 C;
ff_hot is ff, 5.5 V, 70 C. Every figure in the table comes from one run of
`signoff run signoff/channel.toml` (the last step of `make test`), from the bench named in
the last column; the run writes them to `build/signoff/channel/spec/values.csv`.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Gap error, 1 uA wire | within +/-20 mV | 2 mV | 4 mV | 3 mV | gap_1u |
| Gap error, 100 nA wire | within +/-20 mV | 3 mV | 7 mV | -1 mV | gap_100n |
| Gap error, 10 uA wire | within +/-20 mV | no gap | no gap | no gap | gap_10u |
| Flag edges per period, 100 nA wire | exactly 2 | 2 | 2 | 2 | gap_100n |
| Flag edges per period, 10 uA wire | exactly 2 | no period | no period | no period | gap_10u |
| Ramp linearity, up / down, 10 uA wire | at most 0.1 % of span | no period | no period | no period | gap_10u |
| Ramp linearity, up / down, 1 uA wire (not a row) | | 0.036 / 0.049 % | 0.028 / 0.092 % | 0.037 / 0.049 % | gap_1u |
| 2 nA wire flagged at both turns | 2 of 2 | 0 | 0 | 1 | fault |
| 20 nA wire passed at both turns | 2 of 2 | 2 | 2 | 2 | fault |
| Smallest fault comparator margin | | 37.9 mV | 36.7 mV | 38.9 mV | fault |
| Loop phase margin, 100 nA to 10 uA | at least 45 deg | 70.3 deg | 72.6 deg | 67.2 deg | loop_ac |
| Buffer phase margin, 100 nA to 10 uA | at least 45 deg | 78.7 deg | 79.3 deg | 78.4 deg | buffer_ac |
| Ramp turnarounds after power-up | at least 2 | 2 | 2 | 3 | startup |
| Test-mode gap | within +/-15 mV | 10 mV | 9 mV | 8 mV | test_mode |
| Supply current without the sensor | at most 120 uA at tt | no period (44.9 uA on the 1 uA run) | | | gap_10u |

The 10 uA run ends early at every corner on a false CH edge from the ramp latch, and the
fault flops do not hold a flagged state. These rows and the parts that are not built yet
stand in `signoff/pending`, each with its figure and reason. Runs at ss_cold take 15 to 25
minutes each, against 1 to 2 minutes at tt, because the crossing kick fires repeatedly
there (see `doc/design_notes.rst`), so a whole `make test` takes about 40 minutes on 8 cores.

The gap benches also print the half lengths (19.96 and 21.15 ms at tt, 22.87 and 24.49 ms
at ss_cold, 16.95 and 17.87 ms at ff_hot on the 1 uA run) and each crossing's shift from the
wire's own crossing, split into the loop lag, the kick travel and the comparator delay. The
model agreement and logic rows have no bench yet.

## Setup

You need the tools of this machine's image: ngspice 45, OpenVAF, Python 3 with pytest, and
`signoff`, the project's sign-off command. The sky130A PDK must sit under `$PDK_ROOT`.

    make         # compile the nanowire model and run the channel with the 1 uA wire at tt
    make test    # unit tests, then signoff run on every configuration in signoff/

`signoff` judges the benches against the locked limits in `signoff/channel.limits.toml`. Only
a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`.

Other targets:

| Target | What it runs |
|---|---|
| `make blocks` | the block testbenches (`benches/*_tb.sp`) at tt, each in `build/runs/` |
| `make f1` | the hold loop at 3, 10 and 30 nA of follower current and VG settling with a 2 nA wire, recorded in `doc/f1_runs.txt` |
| `make CORNER=ss_cold` | the 1 uA channel run at another corner |

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit per block, and `channel.spice`, the channel top |
| `models/nanowire.va` | Verilog-A bench model of the wire: crossings at +/-300 mV, slope ipk / 0.5 V at each crossing, 5 pF |
| `benches/` | sign-off decks, their post scripts, and the block testbenches (`*_tb.sp`) |
| `readout/measure.py` | edge timing on the 102.4 kHz grid and the gap arithmetic |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table, design notes and recorded runs |
| `tests/` | unit tests, their inputs in `tests/cases/` and planted bugs in `tests/bugs/` |
