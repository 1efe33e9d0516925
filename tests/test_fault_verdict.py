"""Tests of the fault bench's verdict reading on synthetic waveforms."""

import importlib.util
from pathlib import Path

import pytest

from readout.measure import MeasureError, read_table, strip_vectors

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("fault_run", ROOT / "benches" / "fault_run.py")
fault_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fault_run)

STEP = 1e-6


def table(turn="bottom", turn_at=1.0e-3, end=1.06e-3, vg=2.90, ven=2.94, vep=1.74,
          flag_n=None, flag_p=None, chatter=False):
    """A run through one turn; flag_n and flag_p map time to 0 or 1."""
    count = int(round(end / STEP)) + 1
    time = [index * STEP for index in range(count)]
    start_high = turn == "top"
    clock = [5.0 if start_high != (turn_at <= t) else 0.0 for t in time]
    if chatter:
        # CH turns back for 20 us just after the turn
        clock = [5.0 - level if turn_at + 5e-6 <= t < turn_at + 25e-6 else level
                 for t, level in zip(time, clock)]
    flag_n = flag_n or (lambda t: 1)
    flag_p = flag_p or (lambda t: 1)
    return {"time": time, "vdd": [5.0] * count, "vddl": [1.8] * count, "xchan.ch5": clock,
            "xchan.vg": [vg] * count, "xchan.xfault.ven": [ven] * count, "xchan.xfault.vep": [vep] * count,
            "xchan.vcap": [2.5] * count, "sens_p": [2.5] * count, "vref": [2.5] * count,
            "fault_n": [1.8 * flag_n(t) for t in time], "fault_p": [1.8 * flag_p(t) for t in time]}


def test_known_answer_flagged_at_the_bottom():
    print("fault_verdict: 2 nA wire, FAULT_N high at the bottom turn")
    comparison = fault_run.read_run(table(), "bottom", True)
    assert comparison.polarity == "n"
    assert comparison.edge == pytest.approx(1.0e-3, abs=STEP)
    assert comparison.margin_mv == pytest.approx(40.0, abs=1e-6)     # VG 40 mV below VE_N
    assert comparison.at_logic is True and comparison.turn_edges == 1 and comparison.right


def test_known_answer_passed_at_the_top():
    print("fault_verdict: 20 nA wire, FAULT_P low at the top turn")
    data = table(turn="top", vg=1.70, flag_p=lambda t: 0)
    comparison = fault_run.read_run(data, "top", False)
    assert comparison.polarity == "p"
    assert comparison.margin_mv == pytest.approx(40.0, abs=1e-6)     # VG 40 mV below VE_P
    assert comparison.right


def test_top_turn_reads_fault_p_not_fault_n():
    print("fault_verdict: FAULT_N high, FAULT_P low at the top turn of a 2 nA wire")
    data = table(turn="top", vg=1.78, flag_n=lambda t: 1, flag_p=lambda t: 0)
    comparison = fault_run.read_run(data, "top", True)
    assert comparison.polarity == "p"
    assert comparison.at_logic is False and not comparison.right


def test_wrong_side_gives_a_negative_margin():
    print("fault_verdict: VG on the passing side of VE_N for a wire that must be flagged")
    comparison = fault_run.read_run(table(vg=2.98), "bottom", True)
    assert comparison.margin_mv == pytest.approx(-40.0, abs=1e-6)


def test_flag_late_in_the_logic_window_is_caught():
    print("fault_verdict: FAULT_N rises 20 us after the turn")
    data = table(flag_n=lambda t: 0 if t < 1.02e-3 else 1)
    comparison = fault_run.read_run(data, "bottom", True)
    assert comparison.at_logic is None
    assert not comparison.right


def test_wrong_level_over_the_window_is_caught():
    print("fault_verdict: FAULT_N low through the logic window of a 2 nA wire")
    data = table(flag_n=lambda t: 0)
    comparison = fault_run.read_run(data, "bottom", True)
    assert comparison.at_logic is False
    assert not comparison.right


def test_chatter_at_the_turn_counts_as_wrong():
    print("fault_verdict: three CH edges at the bottom turn")
    comparison = fault_run.read_run(table(chatter=True), "bottom", True)
    assert comparison.edge == pytest.approx(1.0e-3, abs=STEP)
    assert comparison.turn_edges == 3
    assert comparison.at_logic is True and not comparison.right


def test_missing_edge_fails():
    print("fault_verdict: no CH edge within the run")
    with pytest.raises(MeasureError, match="never came"):
        fault_run.read_run(table(turn_at=2e-3, end=1.9e-3), "bottom", True)


def test_edge_of_the_other_turn_is_not_taken():
    print("fault_verdict: CH falls where a bottom turn is expected")
    with pytest.raises(MeasureError, match="never came"):
        fault_run.read_run(table(turn="top"), "bottom", True)


def test_run_ending_inside_the_logic_window_fails():
    print("fault_verdict: run stops 20 us after the turn")
    with pytest.raises(MeasureError, match="run ends within"):
        fault_run.read_run(table(end=1.02e-3), "bottom", True)


def test_missing_column_fails():
    print("fault_verdict: no VE_N column")
    data = table()
    del data["xchan.xfault.ven"]
    with pytest.raises(MeasureError, match="no column"):
        fault_run.read_run(data, "bottom", True)


def test_garbled_table_fails(tmp_path):
    print("fault_verdict: a field that is not a number")
    path = tmp_path / "fault.dat"
    path.write_text("time v(fault_n)\n0 1.8\n1e-6 1.8x\n")
    with pytest.raises(MeasureError, match="not a number"):
        strip_vectors(read_table(path))


def test_table_written_by_wrdata_reads_back(tmp_path):
    print("fault_verdict: the bench's own table format")
    data = table()
    names = ["time"] + [f"v({name})" for name in data if name != "time"]
    rows = zip(*[data[name] for name in data])
    path = tmp_path / "fault.dat"
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows))
    comparison = fault_run.read_run(strip_vectors(read_table(path)), "bottom", True)
    assert comparison.right


LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                          5
sens_p                                 2.49987
xchan.vg                               2.86239
vdd#branch                         -4.6632e-05

 Reference value :  0.00000e+00
"""


def test_operating_point_reads_node_voltages():
    print("fault_verdict: node voltages from the printed initial solution")
    voltages = fault_run.operating_point(LOG)
    assert voltages == {"vdd": 5.0, "sens_p": 2.49987, "xchan.vg": 2.86239}


def test_operating_point_missing_gives_no_guess():
    print("fault_verdict: a log without an initial solution")
    assert fault_run.operating_point("Note: no solution\n") == {}


def test_guess_sets_vg_and_leaves_the_initial_conditions():
    print("fault_verdict: a guess replaces the node set on VG and keeps every .ic")
    guess = {"xchan.vg": 2.87, "xchan.vcap": 1.5, "sens_p": 2.5}
    lines = fault_run.starting_lines("bottom", False, guess["xchan.vg"])
    lines += fault_run.guess_lines(guess, fault_run.started_nodes(lines))
    assert ".nodeset v(xchan.vg)=2.87" in lines
    assert "v(xchan.vcap)=1.69" in lines and "v(xchan.vcap)=1.5" not in lines
    assert ".nodeset v(sens_p)=2.5" in lines
