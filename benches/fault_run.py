"""Fault flags of 2 nA and 20 nA wires, read as the logic reads them just after each turn."""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from readout.measure import (MeasureError, column, crossings, figure, read_table, signoff_folder,  # noqa: E402
                             strip_vectors, value_at, write_spiceinit)

# Each run starts about 1 ms of ramp before one turn and stops just after its logic window.
# The bottom turn gives FAULT_N's verdict, the top turn FAULT_P's.
# name, wire peak, turn, whether the wire must be flagged
RUNS = [
    ("bottom_2n", "2n", "bottom", True),
    ("top_2n", "2n", "top", True),
    ("bottom_20n", "20n", "bottom", False),
    ("top_20n", "20n", "top", False),
]

# Logic sampling window after a CH edge
LOGIC_FROM = 10e-6
LOGIC_TO = 30e-6

# Run limits. The turn comes within 3 ms and the run goes on 60 us past it; every CH edge
# from the turn's first one to the end of the run belongs to the turn.
TURN_BY = 3e-3
RUN_LIMIT = 4e-3
AFTER_TURN = 60e-6

# Limit the step to 5 us, as in the gap benches.
MAX_STEP = "5u"

SAVED = ["v(vdd)", "v(vddl)", "v(fault_n)", "v(fault_p)", "v(xchan.ch5)", "v(xchan.vg)",
         "v(xchan.xfault.ven)", "v(xchan.xfault.vep)", "v(xchan.vcap)", "v(sens_p)", "v(vref)"]


@dataclass(frozen=True)
class Comparison:
    """One fault comparator's verdict at one turn."""

    polarity: str           # "n" or "p"
    edge: float             # CH edge of the turn, s
    margin_mv: float        # VG against the replica at the edge, positive when the verdict is right
    at_logic: object        # right over the whole logic sampling window (None if it changed there)
    turn_edges: int         # CH edges at the turn
    ramp: float = 0.0       # ramp capacitor at the edge, V
    hold_error_mv: float = 0.0  # SENS_P off VREF at the edge, mV

    @property
    def right(self):
        return self.at_logic is True and self.turn_edges == 1


def half_vdd():
    return float(os.environ.get("SIGNOFF_VDD", "5")) / 2


def starting_lines(turn, hold_vg, vg=None):
    # Start 90 mV of ramp (about 1 ms) before the turn, with the latch and XFLAG set for the
    # half that ends there, and VG on the conducting follower: a node set, or with hold_vg an
    # initial condition, which holds VG for the operating point and lets the loop settle from
    # there in the first 0.5 ms.
    vg_start = ".ic" if hold_vg else ".nodeset"
    if turn == "bottom":
        return (".ic v(xchan.vcap)=1.69 v(xchan.xlatch.q)=0 v(xchan.xflag5)=0\n"
                f"{vg_start} v(xchan.vg)={vg or 3.0:.6g}\n"
                ".ic v(xchan.xkick.done_k)=0 v(xchan.xkick.run)=0\n")
    return (".ic v(xchan.vcap)=3.31 v(xchan.xlatch.qn)=0 v(xchan.xflag5_b)=0\n"
            f"{vg_start} v(xchan.vg)={vg or 2.0:.6g}\n"
            ".ic v(xchan.xkick.done_k)=0 v(xchan.xkick.run)=0\n")


def started_nodes(lines):
    """Nodes that the starting lines set, by .ic or .nodeset."""
    return set(re.findall(r"v\(([^)]+)\)=", lines))


def guess_lines(guess, skip):
    """.nodeset lines from an operating point, leaving out the nodes in skip."""
    pairs = [f"v({node})={voltage:.6g}" for node, voltage in guess.items() if node not in skip]
    return "".join(".nodeset " + " ".join(pairs[index:index + 8]) + "\n" for index in range(0, len(pairs), 8))


def deck(peak, turn, hold_vg=False, guess=None):
    # A guess from the other wire sets every node, VG included: with VG alone set apart from
    # the rest, Newton failed at the top turn even from the exact solution.
    guess = guess or {}
    start = starting_lines(turn, hold_vg, None if hold_vg else guess.get("xchan.vg"))
    if guess:
        start += guess_lines(guess, started_nodes(start))
    if turn == "bottom":
        turn_edge = f"v(xchan.ch5) > {half_vdd()}"
    else:
        turn_edge = f"v(xchan.ch5) < {half_vdd()}"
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

* Stop at the turn, then run on past its logic window
stop when {turn_edge}
run
let stop_at = time[length(time) - 1] + {AFTER_TURN}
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


def compare(table, polarity, edge, turn_edges, flagged):
    """Judge one comparator's level in the logic window after the CH edge of its turn."""
    time = table["time"]
    values, level = flag_level(table, polarity)
    if edge + LOGIC_TO > time[-1]:
        raise MeasureError(f"the run ends within {LOGIC_TO * 1e6:.0f} us of the turn")

    # A flagged N side has VG below VE_N, a flagged P side has VG above VE_P.
    replica = column(table, "xchan.xfault.ven" if polarity == "n" else "xchan.xfault.vep")
    gate = value_at(time, column(table, "xchan.vg"), edge) - value_at(time, replica, edge)
    toward_flag = -gate if polarity == "n" else gate
    margin_mv = 1e3 * (toward_flag if flagged else -toward_flag)

    seen = reading(time, values, level, edge + LOGIC_FROM, edge + LOGIC_TO)
    at_logic = None if seen is None else seen == flagged
    ramp = value_at(time, column(table, "xchan.vcap"), edge)
    hold_error_mv = 1e3 * (value_at(time, column(table, "sens_p"), edge)
                           - value_at(time, column(table, "vref"), edge))
    return Comparison(polarity, edge, margin_mv, at_logic, turn_edges, ramp, hold_error_mv)


def read_run(table, turn, flagged):
    """The comparison of one run: FAULT_N at the bottom turn, FAULT_P at the top one."""
    time = table["time"]
    edges = crossings(time, column(table, "xchan.ch5"), table["vdd"][-1] / 2)
    sign, polarity = (1, "n") if turn == "bottom" else (-1, "p")
    ends = [moment for moment, direction in edges if direction == sign and moment <= TURN_BY]
    if not ends:
        raise MeasureError(f"the CH edge of the {turn} turn never came")
    edge = ends[0]
    turn_edges = len([1 for moment, _ in edges if moment >= edge])
    return compare(table, polarity, edge, turn_edges, flagged)


def describe(value):
    return {True: "right", False: "wrong", None: "changing"}[value]


def problem(log):
    """The first log line that voids a run, or None. A failed operating point falls back to a
    transient start that ignores the initial conditions, so it voids the run too."""
    for line in log.splitlines():
        lowered = line.lower()
        if "transient op" in lowered or lowered.startswith("error") or "timestep too small" in lowered:
            return line.strip()
    return None


def operating_point(log):
    """Node voltages of the initial transient solution that ngspice prints in batch mode."""
    lines = log.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
    except StopIteration:
        return {}
    voltages = {}
    for line in lines[start + 1:]:
        fields = line.split()
        if not fields and voltages:
            break
        if len(fields) != 2 or "#" in fields[0]:
            continue
        try:
            voltages[fields[0]] = float(fields[1])
        except ValueError:
            continue
    return voltages


def simulate(case, text):
    (case / "run.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=case, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (case / "run.log").write_text(log)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return result.returncode, log, seconds


def run(folder, name, peak, turn, guess=None):
    """Simulate one case; return its table and the operating point it started from."""
    case = folder / name
    case.mkdir(parents=True, exist_ok=True)
    write_spiceinit(case, ROOT / "build" / "nanowire.osdi")
    source = "from the other wire's operating point" if guess else "from a node set on VG"
    print(f"fault_run: {name}: {peak} wire from the {turn} turn, starting {source}", flush=True)
    returncode, log, seconds = simulate(case, deck(peak, turn, guess=guess))
    print(f"fault_run: {name}: ngspice took {seconds:.0f} CPU-s", flush=True)
    total = seconds
    # In one of 30 mismatch samples at tt (top turn, 2 nA wire) gmin and source stepping both
    # failed from the node set, and ngspice's transient start ignores the initial conditions
    # that the run needs. Holding VG for the operating point breaks the loop there, and the
    # loop settles within 0.5 ms, before the turn.
    if returncode == 0 and "transient op" in (problem(log) or "").lower():
        print(f"fault_run: {name}: no operating point; repeating with VG held for the operating point",
              flush=True)
        returncode, log, seconds = simulate(case, deck(peak, turn, hold_vg=True, guess=guess))
        print(f"fault_run: {name}: ngspice took {seconds:.0f} CPU-s", flush=True)
        total += seconds
    if returncode != 0:
        raise MeasureError(f"ngspice exited with {returncode}, see {case / 'run.log'}")
    found = problem(log)
    if found:
        raise MeasureError(f"{found}, see {case / 'run.log'}")
    return strip_vectors(read_table(case / "fault.dat")), operating_point(log), total


def main():
    try:
        folder = signoff_folder("fault_run", ROOT / "build" / "runs" / "fault")
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 1

    flagged_2n = passed_20n = 0
    margins = []
    guesses = {}
    seconds = 0.0
    for name, peak, turn, flagged in RUNS:
        try:
            table, start, spent = run(folder, name, peak, turn, guesses.get(turn))
            seconds += spent
            comparison = read_run(table, turn, flagged)
        except MeasureError as error:
            print(f"fault_run: {name}: {error}", file=sys.stderr)
            return 1

        key = f"{'b' if comparison.polarity == 'n' else 't'}{peak[:-1]}"
        print(f"fault_run: {name}: fault_{comparison.polarity} at the turn at "
              f"{comparison.edge * 1e3:.4f} ms (ramp at {comparison.ramp:.3f} V, "
              f"SENS_P {comparison.hold_error_mv:+.1f} mV off VREF, {comparison.turn_edges} CH edges), "
              f"{describe(comparison.at_logic)} 10 to 30 us later", flush=True)
        if comparison.turn_edges != 1:
            print(f"fault_run: {name}: more than one CH edge at the turn gives the logic no single "
                  "sampling point, so the verdict counts as wrong", flush=True)
        # The other wire at the same turn starts from this operating point, so that its own
        # needs a few Newton steps in place of the gmin stepping that the node set on VG takes.
        guesses.setdefault(turn, start)
        figure(f"margin_{key}_mv", comparison.margin_mv)
        margins.append(comparison.margin_mv)
        if comparison.right:
            if flagged:
                flagged_2n += 1
            else:
                passed_20n += 1

    print(f"fault_run: ngspice took {seconds:.0f} CPU-s in all", flush=True)
    figure("flagged_2n", flagged_2n)
    figure("passed_20n", passed_20n)
    figure("margin_min_mv", min(margins))
    return 0


if __name__ == "__main__":
    sys.exit(main())
