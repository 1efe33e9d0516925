"""Channel model against the transistor channel, 100 nA wire."""

import argparse
import json
import os
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import core_run
from readout.measure import (MeasureError, crossings, edges_from_table, exact_gap, figure, read_period,
                             read_table, signoff_folder, strip_vectors, write_spiceinit)
from readout.model import (VREF, Ramp, exact_gap_mv, gap_at_phase, period_times, read_parameters,
                           rounded_gaps)

OSDI = ROOT / "build" / "nanowire.osdi"
WIRE_PEAK = "100n"
# Levels between which each half's rate is read, inside the window on both sides of VREF
RATE_LEVELS = (1.8, VREF, 3.2)


def header():
    return f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"


def ramp_deck():
    return "Ramp blocks alone, one period\n" + header() + f"""
.include {ROOT / 'benches' / 'ramp_fixture.spice'}
.option method=gear
.save v(ch) v(vcap)
.tran 10u 120m 0 5u

.control
set wr_singlescale
set wr_vecnames
* Stop at the CH rise that closes the period, or in the next rising half when that rise
* came before 60 ms; either way the period is whole, even with a rising half of 55 ms.
stop when time > 60m when v(ch) > 2
run
wrdata ramp.dat v(ch) v(vcap)
.endc
.end
"""


def channel_deck():
    return "Channel with the 100 nA wire, one period\n" + header() + f"""
.include {ROOT / 'circuits' / 'channel.spice'}
.param test_level=0
.include {ROOT / 'benches' / 'channel_tb.spice'}
.include {ROOT / 'benches' / 'gap_run.spice'}

* wire with its current probe
.model wire nanowire ipk={WIRE_PEAK}
vprobe sens_n wire_n 0
nsens wire_n sens_p wire
.end
"""


def start(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, OSDI)
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(process, folder, name):
    status = process.wait()
    log = (folder / f"{name}.log").read_text()
    if status != 0:
        raise MeasureError(f"ngspice exited with {status}, see {folder / (name + '.log')}")
    # A failed operating point falls back to a transient start that ignores the initial states.
    if "Transient op started" in log:
        raise MeasureError(f"no operating point, see {folder / (name + '.log')}")


# Parameters from the ramp blocks

def level_time(time, values, level, start, end, direction):
    found = [moment for moment, sign in crossings(time, values, level)
             if sign == direction and start <= moment <= end]
    if not found:
        raise MeasureError(f"the capacitor never passes {level} V between {start:.6e} and {end:.6e} s")
    return found[0]


def ramp_parameters(table):
    time, ch, vcap = table["time"], table["ch"], table["vcap"]
    half_vdd = max(ch) / 2
    edges = crossings(time, ch, half_vdd)
    rise = next((moment for moment, sign in edges if sign > 0), None)
    fall = next((moment for moment, sign in edges if sign < 0 and rise is not None and moment > rise), None)
    if rise is None or fall is None:
        raise MeasureError("the ramp blocks gave no CH rise and fall")
    # Turn levels where CH switches the ramp, the closing CH rise for the bottom one
    bottom = min(value for moment, value in zip(time, vcap) if moment >= fall)
    top = max(value for moment, value in zip(time, vcap) if rise <= moment)

    def rates(rising, start, end):
        direction = 1 if rising else -1
        low, middle, high = (level_time(time, vcap, level, start, end, direction) for level in RATE_LEVELS)
        if not rising:
            low, high = high, low
        first = (RATE_LEVELS[1] - RATE_LEVELS[0]) / abs(middle - low)
        second = (RATE_LEVELS[2] - RATE_LEVELS[1]) / abs(high - middle)
        # Each mean rate sits at the middle of its stretch; the rate at VREF lies between them.
        rate = (first + second) / 2
        slope = (second - first) / (rate * (RATE_LEVELS[2] - RATE_LEVELS[0]) / 2)
        return rate, slope

    rate_up, slope_up = rates(True, rise, fall)
    rate_down, slope_down = rates(False, fall, time[-1])
    return {"rate_up": rate_up, "rate_down": rate_down, "slope_up": slope_up, "slope_down": slope_down,
            "bottom": bottom, "top": top}


# Parameters from the hold core

# CH switches 1 us after each turn, as the window comparator and latch do in the channel
CH_DELAY = 1e-6

def channel_lead(rate):
    """Lead from the ramp's bottom to the forward crossing, as in the channel.

    With the turn swept at the same rate, the core sees the channel's own triangle.
    """
    return (VREF + 0.9 - (VREF - 0.3)) / rate - CH_DELAY - 1e-6


def crossing_parameters(folder, rate, peak=WIRE_PEAK, name="model"):
    """Kick threshold, trigger, travel and comparator delay of both crossings of one wire."""
    case = core_run.Case(name, f"{peak} wire at {rate:.1f} V/s", peak, rate, 0.3, 0,
                         lead=channel_lead(rate), turn_rate=rate, settle=CH_DELAY)
    trips = core_run.trip_points(folder / name)
    table = core_run.simulate(folder, case)
    _, ch_rise, ch_fall, t_forward, t_backward, t_stop = core_run.schedule(case)
    found = {}
    for label, direction, low, high, ideal in (("forward", 1, ch_rise, ch_fall, t_forward),
                                               ("backward", -1, ch_fall, t_stop, t_backward)):
        result = core_run.crossing(table, case, direction, low, high, ideal, trips)
        missing = [key for key in ("trigger_mv", "lag_mv", "travel_mv", "comp_mv") if key not in result]
        if missing or result["pulses"] != 1:
            raise MeasureError(f"{case.label}: the {label} crossing gave {result['pulses']} kick pulses"
                               + (f" and no {', '.join(missing)}" if missing else ""))
        found[label] = {"threshold_mv": result["trigger_mv"], "trigger_mv": result["lag_mv"],
                        "travel": result["travel_mv"] * 1e-3 / rate,
                        "comparator": result["comp_mv"] * 1e-3 / rate}
    return found


# Transistor gap

def transistor_gap(table):
    threshold = statistics.median(table["vddl"]) / 2
    return exact_gap(read_period(edges_from_table(table, threshold)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ramp-only", action="store_true",
                        help="the ramp blocks and the model's halves only")
    args = parser.parse_args()
    try:
        folder = signoff_folder("model_run", ROOT / "build" / "runs" / "model")
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 1

    # Start the transistor channel beside the block simulations
    channel = None if args.ramp_only else start(folder / "channel", "channel", channel_deck())
    try:
        print("model_run: ramp blocks", flush=True)
        ramp = start(folder / "ramp", "ramp", ramp_deck())
        finish(ramp, folder / "ramp", "ramp")
        ramp_values = ramp_parameters(strip_vectors(read_table(folder / "ramp" / "ramp.dat")))
        ramp_model = Ramp(**ramp_values)
        figure("t_up_ms", ramp_model.half_up * 1e3)
        figure("t_dn_ms", ramp_model.half_down * 1e3)
        if args.ramp_only:
            for key, value in ramp_values.items():
                figure(f"ramp_{key}", value)
            return 0
        rate = (ramp_values["rate_up"] + ramp_values["rate_down"]) / 2
        print(f"model_run: hold core at {rate:.2f} V/s", flush=True)
        values = {"ramp": ramp_values, **crossing_parameters(folder / "core", rate)}
    except (MeasureError, KeyError, OSError) as error:
        print(f"model_run: block simulation failed: {error}", file=sys.stderr)
        if channel is not None:
            channel.kill()
        return 1

    # Model from the parameters as written
    path = folder / "model_parameters.json"
    note = (f"generated by benches/model_run.py from block simulations at corner "
            f"{os.environ.get('SIGNOFF_CORNER', 'unknown')}")
    path.write_text(json.dumps({"generated": note, **values}, indent=2) + "\n")
    try:
        parameters = read_parameters(path)
        times = period_times(parameters)
    except MeasureError as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1
    for group, entries in values.items():
        for key, value in entries.items():
            figure(f"{group}_{key}", value)
    figure("shift_f_mv", parameters.forward.shift(parameters.ramp.rate(VREF + 0.3, True)) * 1e3)
    figure("shift_b_mv", parameters.backward.shift(parameters.ramp.rate(VREF - 0.3, False)) * 1e3)
    model_gap = exact_gap_mv(times)
    codes = rounded_gaps(times)
    figure("gap_mv", model_gap)
    figure("gap_code_phase0_mv", gap_at_phase(times, 0.0))
    figure("gap_code_min_mv", min(codes))
    figure("gap_code_max_mv", max(codes))
    if channel is None:
        return 0

    # Transistor channel
    print("model_run: waiting for the transistor channel", flush=True)
    try:
        finish(channel, folder / "channel", "channel")
        measured = transistor_gap(strip_vectors(read_table(folder / "channel" / "gap.dat")))
    except (MeasureError, KeyError, OSError) as error:
        print(f"model_run: transistor channel failed: {error}", file=sys.stderr)
        return 1
    figure("transistor_gap_mv", measured)
    figure("gap_diff_mv", model_gap - measured)
    return 0


if __name__ == "__main__":
    sys.exit(main())
