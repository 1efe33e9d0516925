"""Tests of the channel's edge timing and gap arithmetic."""

import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from readout.measure import (CLOCK_HZ, Edge, MeasureError, average, crossing_shift, edge_charge, edges_per_turn,
                             exact_gap,
                             gap_code, line_deviation_pct, read_edges, read_period, read_table, rounded_codes,
                             strip_vectors, tick, turnarounds, worst)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUGS = ROOT / "tests" / "bugs"

KNOWN = [
    ("known_equal", 2048, 2048, 1366, 1366, 601),
    ("known_unequal", 2048, 1536, 1300, 1100, 632),
    ("known_unequal_reversed", 2048, 1536, 1300, 1100, 632),
    ("negative_gap", 2048, 2048, 1500, 300, -218),
]


def period_of(name, module=None):
    reader = module.read_period if module else read_period
    edges = (module.read_edges if module else read_edges)(CASES / f"{name}.edges")
    return reader(edges)


# Known answers

@pytest.mark.parametrize("name, n_up, n_dn, n_f, n_b, gap", KNOWN)
def test_known_answer(name, n_up, n_dn, n_f, n_b, gap):
    period = period_of(name)
    assert (period.n_up, period.n_dn, period.n_f, period.n_b) == (n_up, n_dn, n_f, n_b)
    assert period.gap_mv == gap
    assert period.flag_edges == 2


def test_gap_formula_against_floats():
    for n_f, n_up, n_b, n_dn in [(1366, 2048, 1366, 2048), (1300, 2048, 1100, 1536), (17, 40, 3, 41)]:
        exact = 1800 * (n_f / n_up + n_b / n_dn - 1)
        assert abs(gap_code(n_f, n_up, n_b, n_dn) - exact) <= 0.5


def test_gap_rounds_half_away_from_zero():
    # 1800 * (1 / 3600) = 0.5 mV either way
    assert gap_code(1801, 3600, 1799, 3600) == 0
    assert gap_code(1, 3600, 3600, 3600) == 1
    assert gap_code(0, 3600, 3599, 3600) == -1


def test_tick_grid():
    assert tick(0.0) == 0
    assert tick(1 / 102400) == 1
    assert tick(0.5 / 102400) == 1
    assert tick(1.5 / 102400) == 2


def test_chatter_counted_and_first_edge_used():
    period = period_of("chatter")
    assert period.flag_edges == 4
    assert period.gap_mv == 601


# Inputs that must fail

@pytest.mark.parametrize("name, message", [
    ("flag_outside", "no XFLAG rise inside the rising half"),
    ("truncated", "no CH rise ends the falling half"),
    ("garbled", "level 'high' is neither 0 nor 1"),
])
def test_bad_edge_lists_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        period_of(name)


def test_missing_edge_list_fails():
    with pytest.raises(MeasureError, match="cannot read edge list"):
        read_edges(CASES / "absent.edges")


def test_empty_edge_list_fails(tmp_path):
    path = tmp_path / "empty.edges"
    path.write_text("# nothing\n")
    with pytest.raises(MeasureError, match="holds no edge"):
        read_edges(path)


@pytest.mark.parametrize("name, message", [
    ("table_truncated", "2 fields where the header has 3"),
    ("table_garbled", "'nan' is not finite"),
])
def test_bad_tables_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        read_table(CASES / f"{name}.dat")


def test_missing_table_fails():
    with pytest.raises(MeasureError, match="cannot read waveform table"):
        read_table(CASES / "absent.dat")


def test_zero_half_fails():
    with pytest.raises(MeasureError, match="half lengths must be positive"):
        gap_code(10, 0, 10, 100)


# Planted bugs in a copy of the code

def load_patched(patch, tmp_path):
    copy = tmp_path / "readout"
    shutil.copytree(ROOT / "readout", copy)
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(tmp_path), "-i", str(patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, f"patch {patch.name} does not apply: {result.stdout}{result.stderr}"
    spec = importlib.util.spec_from_file_location(f"patched_{patch.stem}", copy / "measure.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("patch", sorted(BUGS.glob("*.patch")), ids=lambda path: path.stem)
def test_planted_bug_is_caught(patch, tmp_path):
    assert patch.read_text().startswith("Deliberate test bug")
    module = load_patched(patch, tmp_path)
    caught = []
    for name, n_up, n_dn, n_f, n_b, gap in KNOWN:
        period = period_of(name, module)
        if (period.n_up, period.n_dn, period.n_f, period.n_b, period.gap_mv) != (n_up, n_dn, n_f, n_b, gap):
            caught.append(name)
    print(f"{patch.stem}: caught by {', '.join(caught) or 'no case'}")
    assert caught


# Ramp shape, averages and crossing parts on synthetic waveforms

def test_line_deviation_of_a_bow():
    time = [index * 1e-5 for index in range(2001)]
    values = [1.6 + 90 * t + 0.5 * t * (0.02 - t) for t in time]
    bow = 0.5 * 0.01 * 0.01
    assert line_deviation_pct(time, values, 0.0, 0.02) == pytest.approx(100 * bow / 1.8, rel=1e-3)


def test_line_deviation_of_a_straight_ramp_is_zero():
    time = [index * 1e-5 for index in range(101)]
    values = [3.4 - 90 * t for t in time]
    assert line_deviation_pct(time, values, 0.0, 1e-3) == pytest.approx(0.0, abs=1e-9)


def test_average_of_a_step():
    time = [0.0, 1.0, 1.0 + 1e-9, 3.0]
    values = [2.0, 2.0, 5.0, 5.0]
    assert average(time, values, 0.0, 3.0) == pytest.approx(4.0, rel=1e-6)


def synthetic_crossing(direction):
    """Wire crossing at 13.333 ms, kick start 40 us later, VREF passed 4 us after, flag 1 us after."""
    rate = 90.0
    ideal, kick, comparator, flag = 13.333e-3, 13.373e-3, 13.377e-3, 13.378e-3
    time = [index * 1e-6 for index in range(20001)]
    vcross = 0.3 * direction
    sens_p = [2.5] * len(time)
    sens_n = [2.5 + vcross + direction * rate * (t - ideal) for t in time]
    vg = []
    for t in time:
        if t < ideal:
            level = 0.45
        elif t < kick:
            level = 0.45 - 0.05 * (t - ideal) / (kick - ideal)
        elif t < comparator:
            level = 0.40 - 0.40 * (t - kick) / (comparator - kick)
        else:
            level = -0.40 * (t - comparator) / 1e-6 if t < comparator + 1e-6 else -0.40
        vg.append(2.5 + direction * level)
    table = {"time": time, "sens_n": sens_n, "sens_p": sens_p, "vg": vg, "vref": [2.5] * len(time)}
    return table, flag, rate, (ideal, kick, comparator)


@pytest.mark.parametrize("direction", [1, -1])
def test_crossing_shift_parts(direction):
    table, flag, rate, (ideal, kick, comparator) = synthetic_crossing(direction)
    shift = crossing_shift(table, flag, direction, 0.3 * direction, 0.0, 0.02)
    scale = rate * 1e3
    assert shift.lag_mv == pytest.approx(scale * (kick - ideal), abs=1e-3)
    assert shift.kick_mv == pytest.approx(scale * (comparator - kick), abs=1e-3)
    assert shift.comp_mv == pytest.approx(scale * (flag - comparator), abs=1e-3)
    assert shift.total_mv == pytest.approx(shift.lag_mv + shift.kick_mv + shift.comp_mv, abs=1e-9)
    assert math.isclose(shift.total_mv, scale * (flag - ideal), abs_tol=1e-3)


def test_crossing_shift_without_crossing_fails():
    table, flag, _, _ = synthetic_crossing(1)
    with pytest.raises(MeasureError, match="no crossing"):
        crossing_shift(table, flag, 1, 0.3, 0.0, 0.005)


def test_turnarounds_of_a_triangle():
    time = [index * 1e-4 for index in range(1000)]
    values = [1.6 + 1.8 * abs((t / 0.02) % 2 - 1) for t in time]
    assert [round(moment, 6) for moment in turnarounds(time, values)] == [0.02, 0.04, 0.06, 0.08]


def test_turnarounds_ignore_a_ripple():
    time = [index * 1e-4 for index in range(1000)]
    values = [2.5 + 0.02 * math.sin(2 * math.pi * t / 1e-3) for t in time]
    assert turnarounds(time, values) == []


def test_turnarounds_of_a_stuck_ramp():
    time = [index * 1e-4 for index in range(1000)]
    values = [min(4.5, 90 * t) for t in time]
    assert turnarounds(time, values) == []


def test_table_merges_equal_times(tmp_path):
    path = tmp_path / "equal.dat"
    path.write_text(" time v(ch)\n 0.0 0.0\n 1.0e-6 0.5\n 1.0e-6 0.7\n 2.0e-6 1.0\n")
    table = read_table(path)
    assert table["time"] == [0.0, 1.0e-6, 2.0e-6]
    assert table["v(ch)"] == [0.0, 0.7, 1.0]


def test_table_with_time_running_backwards_fails(tmp_path):
    path = tmp_path / "backwards.dat"
    path.write_text(" time v(ch)\n 0.0 0.0\n 2.0e-6 0.5\n 1.0e-6 0.7\n")
    with pytest.raises(MeasureError, match="time runs backwards"):
        read_table(path)


def test_strip_vectors_keeps_plain_names():
    table = strip_vectors({"time": [0.0], "v(xchan.vg)": [1.0], "idd": [2.0]})
    assert table == {"time": [0.0], "xchan.vg": [1.0], "idd": [2.0]}


# Worst rounding of the five counts

def period_at_ticks(rise, flag_rise, fall, flag_fall, next_rise):
    edges = [Edge(rise / CLOCK_HZ, "ch", 1), Edge(flag_rise / CLOCK_HZ, "xflag", 1),
             Edge(fall / CLOCK_HZ, "ch", 0), Edge(flag_fall / CLOCK_HZ, "xflag", 0),
             Edge(next_rise / CLOCK_HZ, "ch", 1)]
    return read_period(edges)


def test_test_half_rounding_reaches_seven_mv():
    # 512-count halves with every edge half-way between ticks, true gap zero
    period = period_at_ticks(0.5, 256.5, 512.5, 768.5, 1024.5)
    codes = rounded_codes(period)
    assert len(codes) == 32
    assert exact_gap(period) == pytest.approx(0.0, abs=1e-9)
    assert (min(codes), max(codes)) == (-7, 7)


def test_edges_on_ticks_round_one_way():
    period = period_at_ticks(1.0, 1367.0, 2049.0, 3415.0, 4097.0)
    assert set(rounded_codes(period)) == {601}
    assert exact_gap(period) == pytest.approx(1800 * (1366 / 2048 * 2 - 1))


def test_exact_gap_of_unequal_halves():
    period = period_at_ticks(10.25, 1310.25, 2058.25, 3158.25, 3594.25)
    assert exact_gap(period) == pytest.approx(1800 * (1300 / 2048 + 1100 / 1536 - 1))


def test_rounding_spread_covers_the_grid_code():
    period = period_at_ticks(0.3, 1366.9, 2048.6, 3415.2, 4097.7)
    codes = rounded_codes(period)
    assert min(codes) <= period.gap_mv <= max(codes)
    assert max(codes) - min(codes) >= 1


@pytest.mark.parametrize("values, expected", [
    ([-3, 5], 5), ([5, -3], 5), ([-6, 4], -6), ([4, -6], -6), ([2.5], 2.5),
])
def test_worst_picks_the_largest_magnitude(values, expected):
    assert worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError, match="no value"):
        worst([])


def test_negative_edge_time_fails():
    period = period_at_ticks(0.5, 256.5, 512.5, 768.5, 1024.5)
    broken = period.__class__(**{**period.__dict__, "rise": Edge(-1e-3, "ch", 1)})
    with pytest.raises(MeasureError, match="not a finite time"):
        rounded_codes(broken)


def test_edges_per_turn_counts_a_bounce():
    edges = [Edge(0.2e-3, "ch", 1), Edge(20.1e-3, "ch", 0), Edge(20.13e-3, "ch", 1),
             Edge(20.16e-3, "ch", 0), Edge(30e-3, "xflag", 1), Edge(41e-3, "ch", 1)]
    assert edges_per_turn(edges, "ch") == [1, 3, 1]


def test_edges_per_turn_of_clean_turns():
    edges = [Edge(moment, "ch", level) for moment, level in ((0.2e-3, 1), (20.2e-3, 0), (41e-3, 1))]
    assert edges_per_turn(edges, "ch") == [1, 1, 1]


# Supply charge at the edges

def supply_with_pulses(pulses):
    """40 uA with rectangular pulses of (start, width, height) on a 10 ns grid."""
    time = [index * 1e-8 for index in range(20001)]
    values = []
    for moment in time:
        extra = sum(height for start, width, height in pulses if start <= moment < start + width)
        values.append(40e-6 + extra)
    return time, values


def test_edge_charge_of_a_crowbar_pulse():
    # 1 mA for 2 us at 100 us is 2 nC
    time, values = supply_with_pulses([(100e-6, 2e-6, 1e-3)])
    assert edge_charge(time, values, [101e-6], 40e-6) == pytest.approx(2e-9, rel=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_edge_charge_takes_the_larger_of_two(order):
    # 2 mA for 10 ns (20 pC) at one edge and 1 mA for 1 us (1 nC) at another, either order
    pulses = [(50e-6, 1e-8, 2e-3), (150e-6, 1e-6, 1e-3)][::order]
    time, values = supply_with_pulses(pulses)
    moments = [start for start, _, _ in pulses]
    assert edge_charge(time, values, moments, 40e-6) == pytest.approx(1e-9, rel=0.02)


def test_edge_charge_without_edges_fails():
    time, values = supply_with_pulses([])
    with pytest.raises(MeasureError, match="no edge"):
        edge_charge(time, values, [], 40e-6)
