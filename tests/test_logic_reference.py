"""Readout logic reference."""

import pytest

from readout.logic import Result, outputs_at, run, spread_mv
from readout.measure import CLOCK_HZ, MeasureError

TICK = 1 / CLOCK_HZ
PHASE = 0.3 * TICK
QUIET = {"rst_n": 1, "ch": 0, "xflag": 0, "fault_n": 0, "fault_p": 0, "test_l": 0}


def at(count):
    """A moment between clock edges, seen first by the edge of index count."""
    return PHASE + (count - 0.5) * TICK


def stimulus(periods, first=100, up=2000, down=2100, flag_up=1000, flag_down=1200, **levels):
    changes = [(0.0, dict(QUIET, rst_n=0, **levels)), (at(10), dict(QUIET, **levels))]
    start = first
    for _ in range(periods):
        for count, change in ((start, {"ch": 1}), (start + flag_up, {"xflag": 1}), (start + up, {"ch": 0}),
                              (start + up + flag_down, {"xflag": 0})):
            changes.append((at(count), {**changes[-1][1], **change}))
        start += up + down
    changes.append((at(start), {**changes[-1][1], "ch": 1}))
    return changes, start


def final(changes, start):
    updates = run(changes, PHASE, PHASE + (start + 300) * TICK)
    return outputs_at(updates, start + 300)


def test_known_gap_after_three_edges():
    result, overrange = final(*stimulus(3))
    expected = round(1800 * (1000 / 2000 + 1200 / 2100 - 1))
    assert result == Result(expected, 1, 1, 1, 0, 0, 0, 0)
    assert overrange == 0


def test_first_period_after_reset_is_not_reported():
    result, _ = final(*stimulus(1))
    assert result == Result()


def test_swapped_halves_change_the_code():
    result, _ = final(*stimulus(3))
    swapped, _ = final(*stimulus(3, up=2100, down=2000))
    assert result.gap_mv != swapped.gap_mv


def test_faults_void_the_result():
    result, _ = final(*stimulus(3, fault_n=1))
    assert result.gap_valid == 0 and result.no_current_n == 1 and result.no_current_p == 0


def test_halves_more_than_a_quarter_apart_are_not_valid():
    assert final(*stimulus(3, up=2000, down=2500))[0].gap_valid == 1
    assert final(*stimulus(3, up=2000, down=2501))[0].gap_valid == 0


def test_overranged_half():
    result, overrange = final(*stimulus(3, up=4200, down=4000, flag_up=2000, flag_down=2000))
    assert overrange == 0
    assert result.gap_valid == 0


def test_spread_rounding():
    assert spread_mv(100, 106, 2150) == 5
    assert spread_mv(0, 0, 2150) == 0


def test_missing_levels_fail():
    with pytest.raises(MeasureError):
        run([(1e-3, QUIET)], PHASE, 2e-3)
