"""Fault flags of 2 nA and 20 nA wires, latched as the half before each turn ends.

Each of the four cases (wire and turn) is its own single-channel run, started 1 ms of ramp
before its turn. Four channels in one deck took ten times longer to reach an operating point.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from readout.measure import (MeasureError, crossings, figure, read_table, strip_vectors, value_at,
                             write_spiceinit)

# name, wire peak, flag, latching clock, replica, start of the capacitor, latch and flag states
CASES = [
    ("b2", "2n", "fault_n", "ch5", "ven", 1.69, "bottom", True),
    ("t2", "2n", "fault_p", "ch5_b", "vep", 3.31, "top", True),
    ("b20", "20n", "fault_n", "ch5", "ven", 1.69, "bottom", False),
    ("t20", "20n", "fault_p", "ch5_b", "vep", 3.31, "top", False),
]
HOLD = 100e-6


def deck(peak, vcap, turn, flagged):
    # Start each flop in the state opposite to the verdict expected, so that the edge must write it.
    if turn == "bottom":
        start = (f".ic v(xchan.vcap)={vcap} v(xchan.xlatch.q)=0 v(xchan.xflag5)=0\n"
                 ".nodeset v(xchan.vg)=3.0\n")
        flop = "s2_n" if flagged else "s1_n"
    else:
        start = (f".ic v(xchan.vcap)={vcap} v(xchan.xlatch.qn)=0 v(xchan.xflag5_b)=0\n"
                 ".nodeset v(xchan.vg)=2.0\n")
        flop = "s2_p" if flagged else "s1_p"
    return f"""Fault flag, {peak} wire at the {turn} turn
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/circuits/channel.spice
.param test_level=0
.include {ROOT}/benches/channel_tb.spice

.model wire nanowire ipk={peak}
nsens sens_n sens_p wire

{start}.ic v(xchan.xfault.{flop})=0

.save v(vdd) v(vddl) v(fault_n) v(fault_p) v(xchan.ch5) v(xchan.ch5_b) v(xchan.vg)
+ v(xchan.xfault.ven) v(xchan.xfault.vep)
.tran 1u 1.6m 0 5u

.control
set wr_singlescale
set wr_vecnames
run
wrdata fault.dat v(vdd) v(vddl) v(fault_n) v(fault_p) v(xchan.ch5) v(xchan.ch5_b) v(xchan.vg) v(xchan.xfault.ven) v(xchan.xfault.vep)
.endc
.end
"""


def run_case(folder, name, peak, flag, edge, replica, vcap, turn, flagged):
    """Simulate one case and return its margin in mV (positive: right verdict) and verdict."""
    case = folder / name
    case.mkdir(parents=True, exist_ok=True)
    write_spiceinit(case, ROOT / "build" / "nanowire.osdi")
    (case / "run.sp").write_text(deck(peak, vcap, turn, flagged))
    print(f"fault_run: {name}: {peak} wire at the {turn} turn", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=case, capture_output=True, text=True)
    (case / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {case / 'run.log'}")

    table = strip_vectors(read_table(case / "fault.dat"))
    moment, margin, verdict = read_verdict(table, flag, edge, replica, flagged)
    print(f"fault_run: {name}: edge at {moment * 1e3:.4f} ms, {flag} = {int(verdict)}", flush=True)
    return margin, verdict


def read_verdict(table, flag, edge, replica, flagged):
    """Latching moment, margin in mV (positive: the right verdict) and the flag held at the end.

    The margin is VG against the replica at the first rising edge of the latching clock. The
    flag is read at the end of the run, which must lie at least HOLD after that edge, so a flop
    that loses its state afterwards reads wrong.
    """
    time = table["time"]
    half_vdd = table["vdd"][-1] / 2
    rising = [moment for moment, sign in crossings(time, table[f"xchan.{edge}"], half_vdd) if sign > 0]
    if not rising:
        raise MeasureError(f"the {edge} edge never came")
    moment = rising[0]
    if moment + HOLD > time[-1]:
        raise MeasureError(f"the run ends within {HOLD * 1e6:.0f} us of the {edge} edge")

    gate = value_at(time, table["xchan.vg"], moment) - value_at(time, table[f"xchan.xfault.{replica}"], moment)
    # A flagged N side has VG below VE_N; a flagged P side has VG above VE_P.
    toward_flag = -gate if flag == "fault_n" else gate
    margin = 1e3 * (toward_flag if flagged else -toward_flag)
    verdict = table[flag][-1] > table["vddl"][-1] / 2
    return moment, margin, verdict


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / "fault"))
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if variable not in os.environ:
            print(f"fault_run: {variable} is not set; run this through signoff", file=sys.stderr)
            return 1

    flagged_2n = passed_20n = 0
    margins = []
    try:
        for name, peak, flag, edge, replica, vcap, turn, flagged in CASES:
            margin, verdict = run_case(folder, name, peak, flag, edge, replica, vcap, turn, flagged)
            figure(f"margin_{name}_mv", margin)
            margins.append(margin)
            if flagged and verdict:
                flagged_2n += 1
            if not flagged and not verdict:
                passed_20n += 1
    except (MeasureError, KeyError) as error:
        print(f"fault_run: {name}: {error}", file=sys.stderr)
        return 1

    figure("flagged_2n", flagged_2n)
    figure("passed_20n", passed_20n)
    figure("margin_min_mv", min(margins))
    return 0


if __name__ == "__main__":
    sys.exit(main())
