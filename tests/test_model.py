"""Channel model arithmetic."""

import json
import math

import pytest

from readout.measure import CLOCK_HZ
from readout.model import (Crossing, ModelError, Parameters, PeriodTimes, Ramp, Wire, counts, exact_gap_mv,
                           fault, gap_at_phase, load_parameters, period_times, read_parameters, rounded_gaps)

STILL = {"threshold_mv": 4.0, "trigger_mv": 0.0, "travel": 0.0, "comparator": 0.0}


def parameters(rate_up=90.0, rate_down=90.0, slope=0.0, forward=STILL, backward=STILL):
    return {"ramp": {"rate_up": rate_up, "rate_down": rate_down, "slope_up": slope, "slope_down": slope,
                     "bottom": 1.6, "top": 3.4},
            "forward": dict(forward), "backward": dict(backward)}


def test_symmetric_ramp_reads_true_gap():
    times = period_times(load_parameters(parameters()))
    assert times.flag_rise == pytest.approx(1.2 / 90)
    assert times.fall == pytest.approx(0.02)
    assert exact_gap_mv(times) == pytest.approx(600.0)


def test_unequal_rates_cancel():
    times = period_times(load_parameters(parameters(rate_up=90.0, rate_down=45.0)))
    assert times.next_rise - times.fall == pytest.approx(0.04)
    assert exact_gap_mv(times) == pytest.approx(600.0)


def test_shift_adds_to_gap():
    late = {"threshold_mv": 4.0, "trigger_mv": 1.0, "travel": 5e-6, "comparator": 1e-6}
    times = period_times(load_parameters(parameters(forward=late, backward=late)))
    shift = 1.0 + 90.0 * 6e-6 * 1e3
    assert exact_gap_mv(times) == pytest.approx((600 + 2 * shift) / 1.8 * 1.8, rel=1e-9)


def test_factor_of_two_half_is_caught():
    times = PeriodTimes(flag_rise=1.2 / 90, fall=0.02, flag_fall=0.02 + 1.2 / 90, next_rise=0.04)
    doubled = PeriodTimes(flag_rise=1.2 / 90, fall=0.04, flag_fall=0.04 + 1.2 / 90, next_rise=0.06)
    assert exact_gap_mv(times) == pytest.approx(600.0)
    assert exact_gap_mv(doubled) == pytest.approx(0.0, abs=1e-9)


def test_swapped_flag_edges_are_caught():
    times = PeriodTimes(flag_rise=0.010, fall=0.020, flag_fall=0.050, next_rise=0.060)
    swapped = PeriodTimes(flag_rise=0.030, fall=0.020, flag_fall=0.030, next_rise=0.060)
    assert exact_gap_mv(times) == pytest.approx(450.0)
    assert exact_gap_mv(swapped) != pytest.approx(450.0, abs=100)


def test_voltage_coefficient_matches_integral():
    ramp = Ramp(rate_up=90.0, rate_down=90.0, slope_up=0.02, slope_down=-0.01, bottom=1.6, top=3.4)
    steps = 20000
    width = (ramp.top - ramp.bottom) / steps
    numeric = sum(width / ramp.rate(ramp.bottom + (step + 0.5) * width, True) for step in range(steps))
    assert ramp.half_up == pytest.approx(numeric, rel=1e-7)
    numeric = sum(width / ramp.rate(ramp.bottom + (step + 0.5) * width, False) for step in range(steps))
    assert ramp.half_down == pytest.approx(numeric, rel=1e-7)


def test_counts_at_a_phase():
    period = 1 / CLOCK_HZ
    times = PeriodTimes(flag_rise=1000.5 * period, fall=2000.5 * period, flag_fall=3100.5 * period,
                        next_rise=4100.5 * period)
    assert counts(times, 0.25 * period) == (1001, 2001, 1100, 2100)
    assert counts(times, 0.75 * period) == (1000, 2000, 1100, 2100)
    assert gap_at_phase(times, 0.75 * period) == round(1800 * (1000 / 2000 + 1100 / 2100 - 1))


def test_roundings_bracket_exact_gap():
    times = period_times(load_parameters(parameters(rate_up=88.0, rate_down=83.0)))
    codes = rounded_gaps(times)
    assert len(codes) == 32
    assert min(codes) <= exact_gap_mv(times) <= max(codes)
    assert max(codes) - min(codes) >= 1


def test_wire_faults_at_turns():
    ramp = load_parameters(parameters()).ramp
    assert fault(Wire(2e-9), ramp, "bottom")
    assert fault(Wire(2e-9), ramp, "top")
    assert not fault(Wire(20e-9), ramp, "bottom")
    assert not fault(Wire(100e-9), ramp, "top")
    assert Wire(100e-9).current(0.3, 1, 0.0) == pytest.approx(0.0, abs=1e-18)
    assert Wire(1e-6).current(0.9, -1, 0.0) == pytest.approx(1e-6, rel=1e-6)


@pytest.mark.parametrize("group, key, value", [
    ("ramp", "top", None),
    ("ramp", "rate_up", "90x"),
    ("forward", "travel", float("nan")),
    ("backward", "trigger_mv", True),
])
def test_missing_or_garbled_parameter_fails(group, key, value):
    data = parameters()
    if value is None:
        del data[group][key]
    else:
        data[group][key] = value
    with pytest.raises(ModelError):
        load_parameters(data)


def test_missing_group_fails():
    data = parameters()
    del data["backward"]
    with pytest.raises(ModelError):
        load_parameters(data)


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text("{\"ramp\": {")
    with pytest.raises(ModelError):
        read_parameters(path)
    with pytest.raises(ModelError):
        read_parameters(tmp_path / "absent.json")
    path.write_text(json.dumps(parameters()))
    assert isinstance(read_parameters(path), Parameters)


def test_crossing_outside_span_fails():
    far = {"threshold_mv": 4.0, "trigger_mv": 700.0, "travel": 0.0, "comparator": 0.0}
    with pytest.raises(ModelError):
        period_times(load_parameters(parameters(forward=far)))
