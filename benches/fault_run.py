"""Fault flags of 2 nA and 20 nA wires, latched at the turns and held through the next half."""

import os
import resource
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from readout.measure import (MeasureError, column, crossings, figure, read_table, strip_vectors,  # noqa: E402
                             value_at, write_spiceinit)

# Each run starts about 1 ms of ramp before one turn and stops just after the next one.
# name, wire peak, first turn, whether the wire must be flagged
RUNS = [
    ("bottom_2n", "2n", "bottom", True),
    ("top_20n", "20n", "top", False),
]

# Logic sampling window after a CH edge, and the reading just before the next turn
LOGIC_FROM = 10e-6
LOGIC_TO = 30e-6
BEFORE_TURN = 20e-6

# Run limits. A run stops only after its first turn, CH edges within 1 ms of a turn belong
# to it, a half shorter than 15 ms was ended by a false CH edge, and no half lasts longer
# than 30 ms.
FIRST_TURN_BY = 3e-3
SHORTEST_HALF = 15e-3
TURN_SPREAD = 1e-3
RUN_LIMIT = 33e-3
AFTER_LAST_TURN = 40e-6

# Limit the step to 5 us. The first flops, at full strength, took their other state in one
# 5 us step during kicks elsewhere in the channel; the starved loops hold at this step.
MAX_STEP = "5u"

SAVED = ["v(vdd)", "v(vddl)", "v(fault_n)", "v(fault_p)", "v(xchan.ch5)", "v(xchan.vg)",
         "v(xchan.xfault.ven)", "v(xchan.xfault.vep)", "v(xchan.vcap)", "v(sens_p)", "v(vref)"]


@dataclass(frozen=True)
class Comparison:
    """One fault comparator's verdict at one turn."""

    polarity: str           # "n" or "p"
    edge: float             # latching CH edge, s
    margin_mv: float        # VG against the replica at the edge, positive when the verdict is right
    at_logic: bool          # right over the whole logic sampling window
    before_turn: object     # right just before the next turn (None if the run ends first)
    changes: int            # flag edges between the logic window and the next turn
    ramp: float = 0.0       # ramp capacitor at the edge, V
    hold_error_mv: float = 0.0  # SENS_P off VREF at the edge, mV
    short_half: bool = False

    @property
    def held(self):
        return self.at_logic and self.before_turn is not False and not self.short_half


def half_vdd():
    return float(os.environ.get("SIGNOFF_VDD", "5")) / 2


def deck(peak, turn):
    # Start 90 mV of ramp (about 1 ms) before the turn, with the latch and XFLAG set for the
    # half that ends there, and VG on the conducting follower.
    if turn == "bottom":
        start = (".ic v(xchan.vcap)=1.69 v(xchan.xlatch.q)=0 v(xchan.xflag5)=0\n"
                 ".nodeset v(xchan.vg)=3.0\n"
                 ".ic v(xchan.xkick.done_b)=0 v(xchan.xkick.run)=0 v(xchan.xkick.ready)=0\n")
        next_edge = f"v(xchan.ch5) < {half_vdd()}"
    else:
        start = (".ic v(xchan.vcap)=3.31 v(xchan.xlatch.qn)=0 v(xchan.xflag5_b)=0\n"
                 ".nodeset v(xchan.vg)=2.0\n"
                 ".ic v(xchan.xkick.done_b)=0 v(xchan.xkick.run)=0 v(xchan.xkick.ready)=0\n")
        next_edge = f"v(xchan.ch5) > {half_vdd()}"
    saved = " ".join(SAVED)
    return f"""Fault flags, {peak} wire from the {turn} turn
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/circuits/channel.spice
.param test_level=0
.include {ROOT}/benches/channel_tb.spice

.model wire nanowire ipk={peak}
nsens sens_n sens_p wire

{start}
.option method=gear
.save {saved}
.tran 1u {RUN_LIMIT} 0 {MAX_STEP}

.control
set wr_singlescale
set wr_vecnames

* Stop at the second turn, then run on past its logic window
stop when time > {FIRST_TURN_BY} when {next_edge}
run
let stop_at = time[length(time) - 1] + {AFTER_LAST_TURN}
delete all
stop when time > $&stop_at
resume
wrdata fault.dat {saved}
.endc
.end
"""


def flag_level(table, polarity):
    return column(table, f"fault_{polarity}"), table["vddl"][-1] / 2


def reading(time, values, level, start, stop):
    """True if every point of values in [start, stop] lies above level, False if every point lies
    below it, None if they differ."""
    points = [value for moment, value in zip(time, values) if start <= moment <= stop]
    points.append(value_at(time, values, start))
    points.append(value_at(time, values, stop))
    flagged = [value > level for value in points]
    if all(flagged):
        return True
    if not any(flagged):
        return False
    return None


def compare(table, polarity, edge, next_edge, flagged):
    """Judge one comparator latched at edge; next_edge is the following turn, if run to."""
    time = table["time"]
    values, level = flag_level(table, polarity)
    if edge + LOGIC_TO > time[-1]:
        raise MeasureError(f"the run ends within {LOGIC_TO * 1e6:.0f} us of the fault_{polarity} edge")

    # A flagged N side has VG below VE_N, a flagged P side has VG above VE_P.
    replica = column(table, "xchan.xfault.ven" if polarity == "n" else "xchan.xfault.vep")
    gate = value_at(time, column(table, "xchan.vg"), edge) - value_at(time, replica, edge)
    toward_flag = -gate if polarity == "n" else gate
    margin_mv = 1e3 * (toward_flag if flagged else -toward_flag)

    at_logic = reading(time, values, level, edge + LOGIC_FROM, edge + LOGIC_TO) == flagged
    before_turn = None
    changes = 0
    if next_edge is not None:
        moment = next_edge - BEFORE_TURN
        before_turn = (value_at(time, values, moment) > level) == flagged
        changes = len([1 for when, _ in crossings(time, values, level) if edge + LOGIC_TO < when < moment])
    ramp = value_at(time, column(table, "xchan.vcap"), edge)
    hold_error_mv = 1e3 * (value_at(time, column(table, "sens_p"), edge)
                           - value_at(time, column(table, "vref"), edge))
    return Comparison(polarity, edge, margin_mv, at_logic, before_turn, changes, ramp, hold_error_mv)


def read_run(table, turn, flagged):
    """The two comparisons of one run: the first turn's polarity with its hold, then the other."""
    time = table["time"]
    edges = crossings(time, column(table, "xchan.ch5"), table["vdd"][-1] / 2)
    first_sign, first, second = (1, "n", "p") if turn == "bottom" else (-1, "p", "n")
    ends_first = [moment for moment, sign in edges if sign == first_sign]
    if not ends_first:
        raise MeasureError(f"the CH edge of the {turn} turn never came")
    edge = ends_first[0]
    ends_second = [moment for moment, sign in edges if sign == -first_sign and moment > edge + TURN_SPREAD]
    if not ends_second:
        raise MeasureError(f"the CH edge of the turn after the {turn} turn never came")
    next_edge = ends_second[0]
    first_comparison = compare(table, first, edge, next_edge, flagged)
    second_comparison = compare(table, second, next_edge, None, flagged)

    # A half cut short by a false CH edge gives no turn to judge
    if next_edge - edge < SHORTEST_HALF:
        return (replace(first_comparison, short_half=True), replace(second_comparison, short_half=True))
    return first_comparison, second_comparison


def describe(value):
    return {True: "right", False: "wrong", None: "not read"}[value]


def run(folder, name, peak, turn):
    case = folder / name
    case.mkdir(parents=True, exist_ok=True)
    write_spiceinit(case, ROOT / "build" / "nanowire.osdi")
    (case / "run.sp").write_text(deck(peak, turn))
    print(f"fault_run: {name}: {peak} wire from the {turn} turn", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=case, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (case / "run.log").write_text(log)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"fault_run: {name}: ngspice took {seconds:.0f} CPU-s", flush=True)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {case / 'run.log'}")
    # A failed operating point falls back to a transient start that ignores the initial conditions.
    for line in log.splitlines():
        lowered = line.lower()
        if "transient op" in lowered or lowered.startswith("error") or "timestep too small" in lowered:
            raise MeasureError(f"{line.strip()}, see {case / 'run.log'}")
    return strip_vectors(read_table(case / "fault.dat"))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / "fault"))
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if variable not in os.environ:
            print(f"fault_run: {variable} is not set; run this through signoff", file=sys.stderr)
            return 1

    flagged_2n = passed_20n = 0
    margins = []
    for name, peak, turn, flagged in RUNS:
        try:
            table = run(folder, name, peak, turn)
            comparisons = read_run(table, turn, flagged)
        except MeasureError as error:
            print(f"fault_run: {name}: {error}", file=sys.stderr)
            return 1

        for comparison in comparisons:
            key = f"{'b' if comparison.polarity == 'n' else 't'}{peak[:-1]}"
            print(f"fault_run: {name}: fault_{comparison.polarity} latched at "
                  f"{comparison.edge * 1e3:.4f} ms (ramp at {comparison.ramp:.3f} V, "
                  f"SENS_P {comparison.hold_error_mv:+.1f} mV off VREF), "
                  f"{describe(comparison.at_logic)} 10 to 30 us later, "
                  f"{describe(comparison.before_turn)} before the next turn "
                  f"({comparison.changes} changes between)", flush=True)
            if comparison.short_half:
                print(f"fault_run: {name}: the half lasted under {SHORTEST_HALF * 1e3:.0f} ms, "
                      "so a false CH edge ended it; the verdicts around it count as wrong", flush=True)
            figure(f"margin_{key}_mv", comparison.margin_mv)
            margins.append(comparison.margin_mv)
            if comparison.held:
                if flagged:
                    flagged_2n += 1
                else:
                    passed_20n += 1

    figure("flagged_2n", flagged_2n)
    figure("passed_20n", passed_20n)
    figure("margin_min_mv", min(margins))
    return 0


if __name__ == "__main__":
    sys.exit(main())
