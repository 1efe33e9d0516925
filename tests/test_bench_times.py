"""Tests of the bench run-time summary."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from bench_times import bench_seconds  # noqa: E402


def touch(path, moment):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (moment, moment))


def test_sums_each_bench_over_its_runs(tmp_path):
    touch(tmp_path / "gap" / "tt" / "run.sp", 1000)
    touch(tmp_path / "gap" / "tt" / "run.log", 1300)
    touch(tmp_path / "gap" / "ss" / "run.sp", 2000)
    touch(tmp_path / "gap" / "ss" / "case" / "run.log", 2100)
    touch(tmp_path / "loop" / "tt" / "run.sp", 5000)
    touch(tmp_path / "loop" / "tt" / "run.log", 5030)
    assert bench_seconds(tmp_path) == {"gap": 400, "loop": 30}


def test_unequal_runs_in_both_orders(tmp_path):
    touch(tmp_path / "a" / "x" / "1", 0)
    touch(tmp_path / "a" / "x" / "2", 10)
    touch(tmp_path / "b" / "x" / "1", 0)
    touch(tmp_path / "b" / "x" / "2", 20)
    totals = bench_seconds(tmp_path)
    assert totals["a"] == 10 and totals["b"] == 20


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_seconds(tmp_path / "absent")


def test_run_with_one_file_fails(tmp_path):
    touch(tmp_path / "gap" / "tt" / "run.sp", 1000)
    with pytest.raises(ValueError):
        bench_seconds(tmp_path)
