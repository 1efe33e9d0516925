"""Channel model."""

import json
import math
from dataclasses import dataclass, fields

from readout.measure import CLOCK_HZ, VSPAN_MV, MeasureError, codes_for_moments, gap_code

VREF = 2.5
# Shape of the wire's loop, as in the wire's Verilog-A model: 2 w tanh(1.2 / w) = 1
LOOP_WIDTH = 0.50904337132522
WIRE_CAPACITANCE = 5e-12
FAULT_THRESHOLD = 7e-9


class ModelError(MeasureError):
    """A parameter set that the model cannot use."""


# Parameters

@dataclass(frozen=True)
class Ramp:
    """Capacitor ramp between the two turns.

    The rate at capacitor voltage v is rate (1 + slope (v - VREF)), the ramp current over the
    capacitor with its voltage coefficient. bottom and top are the capacitor voltages at the
    CH rise and fall, the window thresholds with the comparators' offsets and overshoot.
    """

    rate_up: float
    rate_down: float
    slope_up: float
    slope_down: float
    bottom: float
    top: float

    def rate(self, voltage, rising):
        rate, slope = (self.rate_up, self.slope_up) if rising else (self.rate_down, self.slope_down)
        return rate * (1 + slope * (voltage - VREF))

    def time_between(self, start, end, rising):
        """Time for the ramp to run from start to end, the integral of dv / rate(v)."""
        rate, slope = (self.rate_up, self.slope_up) if rising else (self.rate_down, self.slope_down)
        distance = end - start if rising else start - end
        if abs(slope) < 1e-9:
            return distance / rate
        sign = 1 if rising else -1
        ratio = (1 + slope * (end - VREF)) / (1 + slope * (start - VREF))
        return sign * math.log(ratio) / (rate * slope)

    @property
    def span(self):
        return self.top - self.bottom

    @property
    def half_up(self):
        return self.time_between(self.bottom, self.top, True)

    @property
    def half_down(self):
        return self.time_between(self.top, self.bottom, False)


@dataclass(frozen=True)
class Crossing:
    """How the hold core reads one crossing at one wire and sweep rate.

    trigger_mv is where the kick starts, as SENS_N's distance past the crossing in the
    direction of the sweep: the loop's lag left at the trigger, negative where the kick fires
    ahead of the crossing. travel is VG's travel from the trigger to VREF and comparator the
    crossing comparator's delay after it.
    """

    threshold_mv: float
    trigger_mv: float
    travel: float
    comparator: float

    def shift(self, rate):
        """SENS_N's distance past the crossing at the XFLAG edge, V."""
        return self.trigger_mv * 1e-3 + rate * (self.travel + self.comparator)


@dataclass(frozen=True)
class Wire:
    """The wire's pinched loop with its displacement current."""

    peak: float
    vcross: float = 0.3
    capacitance: float = WIRE_CAPACITANCE

    def current(self, voltage, direction, sweep_rate):
        """Current from SENS_N into SENS_P at wire voltage voltage, sweeping up (+1) or down (-1)."""
        static = self.peak * 2 * LOOP_WIDTH * math.tanh((voltage - self.vcross * direction) / LOOP_WIDTH)
        return static + self.capacitance * direction * sweep_rate

    @property
    def slope(self):
        return self.peak / 0.5


@dataclass(frozen=True)
class Parameters:
    """Model parameters of one corner, from the block simulations."""

    ramp: Ramp
    forward: Crossing
    backward: Crossing


def load_parameters(data):
    """Parameters from a dictionary, as the model bench writes them; every value is required."""
    def build(kind, values, name):
        if not isinstance(values, dict):
            raise ModelError(f"parameter group {name} is missing")
        found = {}
        for field in fields(kind):
            value = values.get(field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {name}.{field.name} is missing or not a finite number: {value!r}")
            found[field.name] = float(value)
        return kind(**found)

    if not isinstance(data, dict):
        raise ModelError("parameters are not a table")
    ramp = build(Ramp, data.get("ramp"), "ramp")
    if ramp.rate_up <= 0 or ramp.rate_down <= 0 or ramp.top <= ramp.bottom:
        raise ModelError(f"ramp parameters give no ramp: {ramp}")
    return Parameters(ramp, build(Crossing, data.get("forward"), "forward"),
                      build(Crossing, data.get("backward"), "backward"))


def read_parameters(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read parameters from {path}: {error}") from error
    return load_parameters(data)


# One ramp period

@dataclass(frozen=True)
class PeriodTimes:
    """Edge times of one period from its opening CH rise, s."""

    flag_rise: float
    fall: float
    flag_fall: float
    next_rise: float

    def moments(self, start=0.0):
        return tuple(start + moment for moment in (0.0, self.flag_rise, self.fall, self.flag_fall, self.next_rise))


def period_times(parameters, vcross=0.3):
    """Edges of one period: the flag where SENS_N has passed each crossing by its shift."""
    ramp = parameters.ramp
    forward_level = VREF + vcross + parameters.forward.shift(ramp.rate(VREF + vcross, True))
    backward_level = VREF - vcross - parameters.backward.shift(ramp.rate(VREF - vcross, False))
    if not ramp.bottom < forward_level < ramp.top or not ramp.bottom < backward_level < ramp.top:
        raise ModelError("a crossing lies outside the ramp's span")
    half_up = ramp.half_up
    return PeriodTimes(ramp.time_between(ramp.bottom, forward_level, True), half_up,
                       half_up + ramp.time_between(ramp.top, backward_level, False), half_up + ramp.half_down)


def exact_gap_mv(times):
    """Vspan (t_f / T_up + t_b / T_dn - 1) from the edge times."""
    half_down = times.next_rise - times.fall
    return VSPAN_MV * (times.flag_rise / times.fall + (times.flag_fall - times.fall) / half_down - 1)


def counts(times, phase, clock_hz=CLOCK_HZ):
    """Clock counts of the period's edges, the first clock edge at phase (s) after its CH rise."""
    ticks = [math.ceil((moment - phase) * clock_hz - 1e-9) for moment in times.moments()]
    start, flag_rise, middle, flag_fall, end = ticks
    return flag_rise - start, middle - start, flag_fall - middle, end - middle


def gap_at_phase(times, phase, clock_hz=CLOCK_HZ):
    """Gap code of the logic at one clock phase."""
    return gap_code(*counts(times, phase, clock_hz))


def rounded_gaps(times, clock_hz=CLOCK_HZ):
    """Gap codes for the 32 ways of rounding each edge's count down or up.

    The period starts half a count after a clock edge, so that every edge has two roundings.
    """
    return codes_for_moments(times.moments(start=0.5 / clock_hz), clock_hz)


# Fault verdicts at the turns

def follower_current(wire, ramp, turn):
    """Follower current as a half ends at the bottom ('bottom') or top ('top') turn."""
    if turn == "bottom":
        return abs(wire.current(ramp.bottom - VREF, -1, ramp.rate(ramp.bottom, False)))
    return abs(wire.current(ramp.top - VREF, 1, ramp.rate(ramp.top, True)))


def fault(wire, ramp, turn, threshold=FAULT_THRESHOLD):
    """Fault verdict at a turn: the follower carries less than the threshold."""
    return follower_current(wire, ramp, turn) < threshold
