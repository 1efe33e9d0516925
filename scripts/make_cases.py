"""Logic bench cases from the channel model."""

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from readout.logic import INPUTS, outputs_at, run
from readout.measure import CLOCK_HZ
from readout.model import FAULT_THRESHOLD, VREF, Wire, fault, period_times, read_parameters

CLOCK_NS = 1e9 / CLOCK_HZ
# An open wire carries only its displacement current, which reverses at each turn, and XFLAG
# follows CH after the loop has carried VG across (about 40 us).
OPEN_FLAG_DELAY = 40e-6
RESET_END = 0.2e-3
CHECK_AFTER = 3e-3
# Input changes stay this far from a clock edge, so every flop samples a settled level
GUARD_NS = 50
TEST_RESISTOR = Wire(0.5e-6, vcross=0.0, capacitance=0.0)


@dataclass(frozen=True)
class Period:
    """One ramp period of the stimulus."""

    wire: Wire = Wire(100e-9)
    open_wire: bool = False
    rate_scale: float = 1.0
    down_scale: float = 1.0
    test: int = 0
    chatter: bool = False
    forward_missing: bool = False
    backward_missing: bool = False


class Timeline:
    """Input levels of the logic as a list of changes."""

    def __init__(self, levels):
        self.changes = [(0.0, dict(levels))]

    def set(self, moment, **levels):
        if moment < self.changes[-1][0]:
            raise ValueError(f"change at {moment} s before the last one at {self.changes[-1][0]} s")
        self.changes.append((moment, {**self.changes[-1][1], **levels}))

    def level(self, name):
        return self.changes[-1][1][name]


def scaled(parameters, scale, down_scale=1.0):
    ramp = replace(parameters.ramp, rate_up=parameters.ramp.rate_up * scale,
                   rate_down=parameters.ramp.rate_down * scale * down_scale)
    return replace(parameters, ramp=ramp)


def quiet_time(wire, ramp, rising):
    """Time into a half at which the outgoing follower's current falls below the fault threshold."""
    direction = 1 if rising else -1
    crossing = direction * wire.vcross
    outer, inner = crossing - direction * 0.5, crossing

    # Bisect for |current| = threshold on the side that the sweep comes from
    for _ in range(60):
        middle = (outer + inner) / 2
        current = abs(wire.current(middle, direction, ramp.rate(middle + VREF, rising)))
        if current >= FAULT_THRESHOLD:
            outer = middle
        else:
            inner = middle
    start = ramp.bottom if rising else ramp.top
    return ramp.time_between(start, (outer + inner) / 2 + VREF, rising)


def add_period(timeline, parameters, period, start):
    """Edges of one period from its opening CH rise at start; returns the closing rise."""
    model = scaled(parameters, period.rate_scale * (4 if period.test else 1), period.down_scale)
    ramp = model.ramp
    # The test resistor of 1 MOhm, as a loop of the same slope crossing at 0 V
    wire = TEST_RESISTOR if period.test else period.wire
    times = period_times(model, vcross=wire.vcross)
    fall, next_rise = start + times.fall, start + times.next_rise

    if period.open_wire:
        flag_rise, flag_fall = start + OPEN_FLAG_DELAY, fall + OPEN_FLAG_DELAY
    else:
        flag_rise, flag_fall = start + times.flag_rise, start + times.flag_fall

    # Follower currents below the fault threshold, from the wire's loop
    weak = period.open_wire or (fault(wire, ramp, "bottom") and fault(wire, ramp, "top"))
    timeline.set(start, ch=1, fault_n=int(weak), fault_p=1)
    if not weak:
        quiet_up = start + quiet_time(wire, ramp, True)
        timeline.set(min(quiet_up, flag_rise - 1e-6), fault_n=1)
    if not period.forward_missing and timeline.level("xflag") == 0:
        timeline.set(flag_rise, xflag=1)
        if period.chatter:
            timeline.set(flag_rise + 25e-6, xflag=0)
            timeline.set(flag_rise + 60e-6, xflag=1)
    if not weak:
        timeline.set(flag_rise + 0.5e-3, fault_p=0)
    timeline.set(fall, ch=0)
    if not weak:
        quiet_down = fall + quiet_time(wire, ramp, False)
        timeline.set(min(quiet_down, flag_fall - 1e-6), fault_p=1)
    if not period.backward_missing and timeline.level("xflag") == 1:
        timeline.set(flag_fall, xflag=0)
    if not weak:
        timeline.set(flag_fall + 0.5e-3, fault_n=0)
    return next_rise


def guarded_ns(moment, phase_ns):
    """Whole ns, moved clear of the nearest clock edge."""
    nanoseconds = round(moment * 1e9)
    offset = (nanoseconds - phase_ns) % CLOCK_NS
    if offset < GUARD_NS:
        nanoseconds += GUARD_NS - math.floor(offset) + 1
    elif offset > CLOCK_NS - GUARD_NS:
        nanoseconds += math.ceil(CLOCK_NS - offset) + GUARD_NS
    return nanoseconds


def write_case(path, timeline, phase_ns, checks, end):
    # Put every change on whole ns clear of the clock, then let the reference logic read them
    changes = []
    for moment, levels in timeline.changes:
        nanoseconds = 0 if moment == 0 else guarded_ns(moment, phase_ns)
        if changes and nanoseconds <= changes[-1][0]:
            nanoseconds = changes[-1][0] + 1
        changes.append((nanoseconds, levels))
    updates = run([(ns * 1e-9, levels) for ns, levels in changes], phase_ns * 1e-9, end)

    lines = [f"# Logic bench case, generated by scripts/make_cases.py from the channel model", f"p {phase_ns}"]
    for nanoseconds, levels in changes:
        lines.append("i " + " ".join(str(value) for value in [nanoseconds] + [levels[name] for name in INPUTS]))
    records = []
    for moment in checks:
        nanoseconds = guarded_ns(moment, phase_ns)
        index = math.floor((nanoseconds - phase_ns) / CLOCK_NS)
        result, overrange = outputs_at(updates, index)
        values = [result.gap_mv, result.gap_valid, result.crossings_up, result.crossings_down,
                  result.spread_up_mv, result.spread_down_mv, result.no_current_n, result.no_current_p,
                  overrange]
        records.append((nanoseconds, "c " + " ".join(str(value) for value in [nanoseconds] + values)))
        lines.append(records[-1][1])
    lines.sort(key=lambda line: (0 if line.startswith("#") else 1 if line.startswith("p") else 2,
                                 int(line.split()[1]) if line[0] in "ic" else 0))
    lines.append(f"e {round(end * 1e9)}")
    path.write_text("\n".join(lines) + "\n")
    valid = sum(1 for _, record in records if record.split()[3] == "1")
    print(f"make_cases: {path.name}: {len(records)} checks, {valid} valid results", flush=True)


def standard(parameters, periods, phase_ns, reset_high_at=None, ch_high=False, power_up=None, test_at=None):
    """Stimulus of periods after a reset, with a check after every CH rise and mid-half."""
    timeline = Timeline({"rst_n": 0, "ch": int(ch_high), "xflag": int(ch_high), "fault_n": 1, "fault_p": 1,
                         "test_l": 0})
    release = RESET_END if reset_high_at is None else reset_high_at
    timeline.set(release, rst_n=1)
    checks = []
    moment = power_up if power_up is not None else release + 5e-3
    if ch_high:
        # Rising half already under way: its fall comes first
        timeline.set(moment, ch=0)
        timeline.set(moment + parameters.ramp.time_between(parameters.ramp.top, VREF - 0.3, False), xflag=0)
        moment += parameters.ramp.half_down
    if power_up is not None:
        # Power-up half from 0 V to the top of the window
        up = replace(parameters.ramp, bottom=0.0)
        timeline.set(moment, ch=1)
        timeline.set(moment + up.time_between(0.0, VREF + 0.3, True), xflag=1)
        moment += up.half_up
        timeline.set(moment, ch=0)
        timeline.set(moment + parameters.ramp.time_between(parameters.ramp.top, VREF - 0.3, False), xflag=0)
        moment += parameters.ramp.half_down
    for number, period in enumerate(periods):
        if test_at is not None and number == test_at[0]:
            # TEST changes part of the way into this period's rising half
            end = add_period(timeline, parameters, period, moment)
            change = moment + test_at[1] * (end - moment)
            timeline.changes = [item for item in timeline.changes if item[0] < change]
            timeline.set(change, test_l=1 - timeline.level("test_l"))
            moment = change + 2e-3
            continue
        checks.append(moment + CHECK_AFTER)
        end = add_period(timeline, parameters, period, moment)
        checks.append(moment + (end - moment) * 0.6)
        moment = end
    timeline.set(moment, ch=1)
    checks.append(moment + CHECK_AFTER)
    return timeline, checks, moment + CHECK_AFTER + 1e-3


def cases(parameters):
    normal = Period()
    weak = Period(wire=Wire(2e-9))
    strong = Period(wire=Wire(10e-6))
    for name, phase, periods, options in [
        ("normal_100n", 1234, [normal] * 5, {}),
        ("normal_1u_gap_400", 7001, [Period(wire=Wire(1e-6, vcross=0.2))] * 5, {}),
        ("normal_10u_gap_900", 4444, [Period(wire=Wire(10e-6, vcross=0.45))] * 5, {}),
        ("normal_mixed_peaks", 333, [normal, strong, Period(wire=Wire(1e-6)), strong, normal], {}),
        ("open_wire", 2500, [Period(open_wire=True)] * 5, {}),
        ("weak_2n", 9000, [weak] * 5, {}),
        ("no_crossing_half", 5555, [normal, normal, normal, Period(backward_missing=True), Period(forward_missing=True),
                                    normal], {}),
        ("chattering_flag", 100, [normal, normal, normal, Period(chatter=True), normal], {}),
        ("unequal_halves", 2222, [normal, normal, normal, Period(down_scale=0.85), Period(down_scale=0.75),
                                  Period(down_scale=1.3), normal], {}),
        ("overranged_half", 6100, [normal, normal, normal, Period(rate_scale=0.45), normal, normal], {}),
        ("test_toggled", 3210, [normal, normal, normal, normal] + [Period(test=1)] * 6, {"test_at": (3, 0.5)}),
        ("reset_ch_high", 8765, [normal] * 5, {"ch_high": True, "reset_high_at": 10e-3}),
        ("reset_at_power_up", 4321, [normal] * 4, {"power_up": 1e-3}),
    ]:
        yield name, phase, standard(parameters, periods, phase, **options)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="model parameters written by benches/model_run.py")
    parser.add_argument("--out", default=str(ROOT / "tests" / "cases"))
    args = parser.parse_args()
    parameters = read_parameters(args.parameters)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, phase, (timeline, checks, end) in cases(parameters):
        write_case(folder / f"logic_{name}.txt", timeline, phase, checks, end)
    return 0


if __name__ == "__main__":
    sys.exit(main())
