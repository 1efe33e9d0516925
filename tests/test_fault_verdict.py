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


def table(turn="bottom", first_at=1.0e-3, second_at=17.0e-3, end=17.1e-3, vg=2.90, ven=2.94, vep=1.74,
          flag_n=None, flag_p=None, chatter=False):
    """A run from one turn to the next; flag_n and flag_p map time to 0 or 1."""
    count = int(round(end / STEP)) + 1
    time = [index * STEP for index in range(count)]
    start_high = turn == "top"
    clock = [5.0 if start_high != (first_at <= t < second_at) else 0.0 for t in time]
    if chatter:
        # CH turns back for 30 us just after the first turn
        clock = [5.0 - level if first_at + 30e-6 <= t < first_at + 60e-6 else level
                 for t, level in zip(time, clock)]
    flag_n = flag_n or (lambda t: 1)
    flag_p = flag_p or (lambda t: 1)
    return {"time": time, "vdd": [5.0] * count, "vddl": [1.8] * count, "xchan.ch5": clock,
            "xchan.vg": [vg] * count, "xchan.xfault.ven": [ven] * count, "xchan.xfault.vep": [vep] * count,
            "xchan.vcap": [2.5] * count, "sens_p": [2.5] * count, "vref": [2.5] * count,
            "fault_n": [1.8 * flag_n(t) for t in time], "fault_p": [1.8 * flag_p(t) for t in time]}


def test_known_answer_flagged_from_the_bottom():
    print("fault_verdict: 2 nA wire, both flags set and held")
    first, second = fault_run.read_run(table(), "bottom", True)
    assert (first.polarity, second.polarity) == ("n", "p")
    assert first.edge == pytest.approx(1.0e-3, abs=STEP)
    assert second.edge == pytest.approx(17.0e-3, abs=STEP)
    assert first.margin_mv == pytest.approx(40.0, abs=1e-6)     # VG 40 mV below VE_N
    assert second.margin_mv == pytest.approx(1160.0, abs=1e-6)  # VG far above VE_P
    assert first.at_logic and first.before_turn and first.changes == 0 and first.held
    assert second.at_logic and second.before_turn is None and second.held


def test_known_answer_passed_from_the_top():
    print("fault_verdict: 20 nA wire, both flags clear")
    data = table(turn="top", vg=1.70, flag_n=lambda t: 0, flag_p=lambda t: 0)
    first, second = fault_run.read_run(data, "top", False)
    assert (first.polarity, second.polarity) == ("p", "n")
    assert first.margin_mv == pytest.approx(40.0, abs=1e-6)     # VG 40 mV below VE_P
    assert first.held and second.held


def test_wrong_side_gives_a_negative_margin():
    print("fault_verdict: VG on the passing side of VE_N for a wire that must be flagged")
    first, _ = fault_run.read_run(table(vg=2.98), "bottom", True)
    assert first.margin_mv == pytest.approx(-40.0, abs=1e-6)


def test_flag_lost_before_the_next_turn_is_caught():
    print("fault_verdict: fault_n drops 12 ms into the half")
    data = table(flag_n=lambda t: 0 if 13.0e-3 <= t else 1)
    first, _ = fault_run.read_run(data, "bottom", True)
    assert first.at_logic
    assert first.before_turn is False
    assert first.changes == 1
    assert not first.held


def test_flag_late_in_the_logic_window_is_caught():
    print("fault_verdict: fault_n written 20 us after its edge")
    data = table(flag_n=lambda t: 0 if t < 1.02e-3 else 1)
    first, _ = fault_run.read_run(data, "bottom", True)
    assert not first.at_logic
    assert not first.held


def test_second_turn_verdict_is_read_in_its_window():
    print("fault_verdict: fault_p wrong after the second turn")
    data = table(flag_p=lambda t: 0 if t >= 17.0e-3 else 1)
    _, second = fault_run.read_run(data, "bottom", True)
    assert not second.held


def test_missing_first_edge_fails():
    print("fault_verdict: no CH edge")
    with pytest.raises(MeasureError, match="never came"):
        fault_run.read_run(table(first_at=18e-3, second_at=19e-3), "bottom", True)


def test_missing_second_edge_fails():
    print("fault_verdict: run ends before the next turn")
    with pytest.raises(MeasureError, match="turn after"):
        fault_run.read_run(table(second_at=18e-3), "bottom", True)


def test_run_ending_inside_the_logic_window_fails():
    print("fault_verdict: run stops 20 us after the second turn")
    with pytest.raises(MeasureError, match="run ends within"):
        fault_run.read_run(table(end=17.02e-3), "bottom", True)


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
    first, second = fault_run.read_run(strip_vectors(read_table(path)), "bottom", True)
    assert first.held and second.held



def test_half_cut_short_by_a_false_edge_counts_as_wrong():
    print("fault_verdict: CH falls 4 ms after the bottom turn")
    first, second = fault_run.read_run(table(second_at=5.0e-3, end=5.1e-3), "bottom", True)
    assert first.short_half and second.short_half
    assert not first.held and not second.held


def test_chatter_at_the_first_turn_is_not_the_next_turn():
    print("fault_verdict: three CH edges at the bottom turn")
    first, second = fault_run.read_run(table(chatter=True), "bottom", True)
    assert first.edge == pytest.approx(1.0e-3, abs=STEP)
    assert second.edge == pytest.approx(17.0e-3, abs=STEP)
    assert first.held and second.held
