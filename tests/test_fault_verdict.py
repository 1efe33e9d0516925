"""Tests of the fault bench's margin and verdict reading on synthetic waveforms."""

import importlib.util
from pathlib import Path

import pytest

from readout.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("fault_run", ROOT / "benches" / "fault_run.py")
fault_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fault_run)


def table(edge_at=1.0e-3, vg=2.90, replica=2.94, flag_high=True, flag_drops_at=None):
    time = [index * 1e-6 for index in range(1601)]
    clock = [0.0 if t < edge_at else 5.0 for t in time]
    flag = [1.8 if flag_high and (flag_drops_at is None or t < flag_drops_at) else 0.0 for t in time]
    return {"time": time, "vdd": [5.0] * len(time), "vddl": [1.8] * len(time),
            "xchan.ch5": clock, "xchan.ch5_b": clock, "xchan.vg": [vg] * len(time),
            "xchan.xfault.ven": [replica] * len(time), "xchan.xfault.vep": [replica] * len(time),
            "fault_n": flag, "fault_p": flag}


@pytest.mark.parametrize("flag, edge, replica, flagged, vg, expected", [
    ("fault_n", "ch5", "ven", True, 2.90, 40.0),     # 2 nA wire, VG below VE_N
    ("fault_n", "ch5", "ven", True, 2.98, -40.0),    # 2 nA wire read as passing
    ("fault_n", "ch5", "ven", False, 2.98, 40.0),    # 20 nA wire, VG above VE_N
    ("fault_p", "ch5_b", "vep", True, 2.98, 40.0),   # 2 nA wire, VG above VE_P
    ("fault_p", "ch5_b", "vep", False, 2.90, 40.0),  # 20 nA wire, VG below VE_P
])
def test_margin_sign(flag, edge, replica, flagged, vg, expected):
    moment, margin, verdict = fault_run.read_verdict(table(vg=vg), flag, edge, replica, flagged)
    assert moment == pytest.approx(1.0e-3, abs=1e-6)
    assert margin == pytest.approx(expected, abs=1e-6)
    assert verdict


def test_flag_lost_after_the_edge_reads_as_cleared():
    data = table(flag_drops_at=1.05e-3)
    _, _, verdict = fault_run.read_verdict(data, "fault_n", "ch5", "ven", True)
    assert not verdict


def test_missing_edge_fails():
    with pytest.raises(MeasureError, match="never came"):
        fault_run.read_verdict(table(edge_at=2e-3), "fault_n", "ch5", "ven", True)


def test_edge_too_late_to_read_fails():
    with pytest.raises(MeasureError, match="run ends within"):
        fault_run.read_verdict(table(edge_at=1.55e-3), "fault_n", "ch5", "ven", True)


def test_missing_column_fails():
    data = table()
    del data["xchan.xfault.ven"]
    with pytest.raises(KeyError):
        fault_run.read_verdict(data, "fault_n", "ch5", "ven", True)
