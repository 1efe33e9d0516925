"""Edge timing and gap arithmetic of the readout channel."""

import math
import os
from dataclasses import dataclass
from pathlib import Path

CLOCK_HZ = 102400
VSPAN_MV = 1800
SIGNALS = ("ch", "xflag")


class MeasureError(Exception):
    """The input cannot give a figure."""


@dataclass(frozen=True)
class Edge:
    time: float
    signal: str
    level: int


@dataclass(frozen=True)
class Period:
    """One ramp period, from a CH rise to the next, in clock ticks."""

    rise: Edge
    fall: Edge
    next_rise: Edge
    flag_rise: Edge
    flag_fall: Edge
    flag_edges: int
    n_up: int
    n_dn: int
    n_f: int
    n_b: int
    gap_mv: int


# Waveform tables

def read_table(path):
    """Read an ngspice wrdata table written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read waveform table {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"waveform table {path} holds fewer than two rows")

    names = lines[0]
    columns = [[] for _ in names]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        for column, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: '{field}' is not finite")
            column.append(value)

    # Keep the last row of a run of equal times: wrdata prints nine digits, so time steps
    # shorter than that round to the same time.
    time = columns[0]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    keep = [index for index in range(len(time)) if index + 1 == len(time) or time[index + 1] > time[index]]
    table = {name: [column[index] for index in keep] for name, column in zip(names, columns)}
    table["time"] = table[names[0]]
    return table


def strip_vectors(table):
    """Drop the v( ) that wrdata writes around node names."""
    return {name[2:-1] if name.startswith("v(") and name.endswith(")") else name: values
            for name, values in table.items()}


def figure(name, value):
    """Print one figure the way the sign-off tool reads it."""
    print(f"{name} = {value:.6g}", flush=True)


def signoff_folder(tool, default):
    """Run folder of a command bench; the bench needs the sign-off header and netlist."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if missing:
        raise MeasureError(f"{tool}: {', '.join(missing)} not set; run this through signoff")
    return Path(os.environ.get("SIGNOFF_DIR", default))


def write_spiceinit(folder, osdi):
    """Give an ngspice run folder the start-up file of the sign-off runs, with the wire model."""
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
        f"osdi '{osdi}'\n")


def column(table, name):
    try:
        return table[name]
    except KeyError:
        raise MeasureError(f"waveform table has no column '{name}'") from None


def crossings(time, values, level):
    """Times where values cross level, each with +1 rising or -1 falling."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before >= 0 > after:
            fraction = before / (before - after)
            moment = time[index - 1] + fraction * (time[index] - time[index - 1])
            found.append((moment, 1 if after >= 0 else -1))
    return found


def value_at(time, values, moment):
    """Linear interpolation of values at moment."""
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"time {moment:.6e} s lies outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    fraction = (moment - time[low]) / span if span else 0.0
    return values[low] + fraction * (values[high] - values[low])


def edges_from_table(table, threshold, signals=SIGNALS):
    edges = []
    for signal in signals:
        for moment, direction in crossings(table["time"], column(table, signal), threshold):
            edges.append(Edge(moment, signal, 1 if direction > 0 else 0))
    return sorted(edges, key=lambda edge: edge.time)


# Edge lists

def read_edges(path):
    """Read an edge list: one 'time signal level' line per edge, '#' starts a comment."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read edge list {path}: {error.strerror}") from None

    edges = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: expected 'time signal level', got '{line}'")
        try:
            moment = float(fields[0])
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{fields[0]}' is not a time") from None
        if not math.isfinite(moment) or moment < 0:
            raise MeasureError(f"{path}:{number}: time '{fields[0]}' is not a finite time")
        if fields[1] not in SIGNALS:
            raise MeasureError(f"{path}:{number}: unknown signal '{fields[1]}'")
        if fields[2] not in ("0", "1"):
            raise MeasureError(f"{path}:{number}: level '{fields[2]}' is neither 0 nor 1")
        edges.append(Edge(moment, fields[1], int(fields[2])))

    if not edges:
        raise MeasureError(f"edge list {path} holds no edge")
    return sorted(edges, key=lambda edge: edge.time)


# Clock grid and gap arithmetic

def tick(moment, clock_hz=CLOCK_HZ):
    """Index of the first clock tick at or after moment; ticks start at t = 0."""
    return math.ceil(moment * clock_hz - 1e-9)


def gap_code(n_f, n_up, n_b, n_dn, vspan_mv=VSPAN_MV):
    """Vspan (n_f / n_up + n_b / n_dn - 1) in whole mV, rounded half away from zero."""
    if n_up <= 0 or n_dn <= 0:
        raise MeasureError(f"half lengths must be positive, got {n_up} and {n_dn} ticks")
    numerator = vspan_mv * (n_f * n_dn + n_b * n_up - n_up * n_dn)
    denominator = n_up * n_dn
    magnitude = (2 * abs(numerator) + denominator) // (2 * denominator)
    return magnitude if numerator >= 0 else -magnitude


def read_halves(edges):
    """The first CH rise, the CH fall after it and the CH rise after that."""
    ch = [edge for edge in edges if edge.signal == "ch"]
    rise = next((edge for edge in ch if edge.level == 1), None)
    if rise is None:
        raise MeasureError("no CH rise starts a period")
    fall = next((edge for edge in ch if edge.time > rise.time and edge.level == 0), None)
    if fall is None:
        raise MeasureError("no CH fall ends the rising half")
    next_rise = next((edge for edge in ch if edge.time > fall.time and edge.level == 1), None)
    if next_rise is None:
        raise MeasureError("no CH rise ends the falling half")
    return rise, fall, next_rise


def read_period(edges, clock_hz=CLOCK_HZ):
    """Take the first whole ramp period from a list of edges and read its gap."""
    rise, fall, next_rise = read_halves(edges)

    flags = [edge for edge in edges
             if edge.signal == "xflag" and rise.time <= edge.time < next_rise.time]
    flag_rise = next((edge for edge in flags if edge.level == 1 and edge.time < fall.time), None)
    if flag_rise is None:
        raise MeasureError("no XFLAG rise inside the rising half")
    flag_fall = next((edge for edge in flags if edge.level == 0 and edge.time >= fall.time), None)
    if flag_fall is None:
        raise MeasureError("no XFLAG fall inside the falling half")

    start, middle, end = (tick(edge.time, clock_hz) for edge in (rise, fall, next_rise))
    n_up, n_dn = middle - start, end - middle
    n_f = tick(flag_rise.time, clock_hz) - start
    n_b = tick(flag_fall.time, clock_hz) - middle
    return Period(rise, fall, next_rise, flag_rise, flag_fall, len(flags),
                  n_up, n_dn, n_f, n_b, gap_code(n_f, n_up, n_b, n_dn))


# Worst rounding of the counts

def exact_gap(period, vspan_mv=VSPAN_MV):
    """Vspan (t_f / T_up + t_b / T_dn - 1) from the edge times, with no clock grid."""
    start, middle, end = period.rise.time, period.fall.time, period.next_rise.time
    return vspan_mv * ((period.flag_rise.time - start) / (middle - start)
                       + (period.flag_fall.time - middle) / (end - middle) - 1)


def rounded_codes(period, clock_hz=CLOCK_HZ):
    """Gap codes for the 32 ways of rounding each of the five edges' counts down or up.

    The clock is not locked to the ramp, so each edge lands at its own fraction of a count.
    """
    return codes_for_moments((period.rise.time, period.flag_rise.time, period.fall.time,
                              period.flag_fall.time, period.next_rise.time), clock_hz)


def codes_for_moments(moments, clock_hz=CLOCK_HZ):
    """Gap codes for the 32 roundings of the five edge times (CH rise, XFLAG rise, CH fall,
    XFLAG fall, CH rise)."""
    choices = []
    for moment in moments:
        if not math.isfinite(moment) or moment < 0:
            raise MeasureError(f"edge time {moment} is not a finite time")
        counts = moment * clock_hz
        choices.append(sorted({math.floor(counts), math.ceil(counts)}))

    codes = []
    for mask in range(32):
        start, flag_rise, middle, flag_fall, end = (
            options[(mask >> index) & 1] if len(options) == 2 else options[0]
            for index, options in enumerate(choices))
        codes.append(gap_code(flag_rise - start, middle - start, flag_fall - middle, end - middle))
    return codes


def worst(values):
    """The value farthest from zero; the first of equal magnitudes."""
    if not values:
        raise MeasureError("no value to pick the worst from")
    return max(values, key=abs)


def edges_per_turn(edges, signal="ch", gap=1e-3):
    """Edge counts of signal, grouped into turns that lie more than gap apart."""
    moments = [edge.time for edge in edges if edge.signal == signal]
    groups = []
    for moment in moments:
        if groups and moment - groups[-1][-1] <= gap:
            groups[-1].append(moment)
        else:
            groups.append([moment])
    return [len(group) for group in groups]


# Ramp shape and supply

def line_deviation_pct(time, values, start, end):
    """Largest distance of values from the line through their ends, in % of the span."""
    v_start, v_end = value_at(time, values, start), value_at(time, values, end)
    span = abs(v_end - v_start)
    if span == 0:
        raise MeasureError("the ramp half has no span")
    slope = (v_end - v_start) / (end - start)
    worst = 0.0
    for moment, value in zip(time, values):
        if start < moment < end:
            worst = max(worst, abs(value - (v_start + slope * (moment - start))))
    return 100.0 * worst / span


def turnarounds(time, values, hysteresis=0.05):
    """Times where values reverse after moving at least hysteresis the other way."""
    turns = []
    direction, extreme, extreme_time = 0, values[0], time[0]
    for moment, value in zip(time, values):
        if direction == 0:
            if abs(value - values[0]) > hysteresis:
                direction = 1 if value > values[0] else -1
                extreme, extreme_time = value, moment
        elif direction * (value - extreme) > 0:
            extreme, extreme_time = value, moment
        elif direction * (extreme - value) > hysteresis:
            turns.append(extreme_time)
            direction, extreme, extreme_time = -direction, value, moment
    return turns


def average(time, values, start, end):
    """Time average of values between start and end, by the trapezoid rule."""
    if end <= start:
        raise MeasureError("averaging window is empty")
    points = [(start, value_at(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < end]
    points.append((end, value_at(time, values, end)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


# Crossing shift and its parts

@dataclass(frozen=True)
class Shift:
    """Lateness of one crossing in mV of ramp, split at the kick start and the comparator input."""

    total_mv: float
    lag_mv: float
    kick_mv: float
    comp_mv: float


def nearest(found, moment, direction, start, end):
    """The crossing of the given direction inside [start, end) nearest to moment."""
    inside = [when for when, sign in found if sign == direction and start <= when < end]
    if not inside:
        raise MeasureError(f"no crossing between {start:.6e} s and {end:.6e} s")
    return min(inside, key=lambda when: abs(when - moment))


def crossing_shift(table, edge_time, direction, vcross, start, end, kick_mv=50.0):
    """Split the delay from the wire's ideal crossing to the flag edge.

    direction is +1 for the forward crossing (rising half) and -1 for the backward one.
    The ideal crossing is where SENS_N - SENS_P passes vcross; the kick start is where VG
    has moved kick_mv from its value there, toward the crossing; the comparator input is
    where VG passes VREF.
    """
    time = table["time"]
    sens_n, sens_p = column(table, "sens_n"), column(table, "sens_p")
    vg, vref = column(table, "vg"), column(table, "vref")
    wire = [n - p for n, p in zip(sens_n, sens_p)]

    ideal = nearest(crossings(time, wire, vcross), edge_time, direction, start, end)
    window = min(0.5e-3, (ideal - start) / 2, (end - ideal) / 2)
    rate = abs(value_at(time, sens_n, ideal + window) - value_at(time, sens_n, ideal - window)) / (2 * window)

    gate = [g - r for g, r in zip(vg, vref)]
    gate_start = value_at(time, gate, ideal)
    moved = [(g - gate_start) * -direction for g in gate]
    kick = nearest(crossings(time, moved, kick_mv * 1e-3), ideal, 1, ideal, end)
    comparator = nearest(crossings(time, gate, 0.0), edge_time, -direction, start, end)

    scale = rate * 1e3
    return Shift(total_mv=scale * (edge_time - ideal), lag_mv=scale * (kick - ideal),
                 kick_mv=scale * (comparator - kick), comp_mv=scale * (edge_time - comparator))


def edge_charge(time, values, moments, baseline, window=30e-6):
    """Largest charge above baseline drawn within window of any of the moments, in coulombs.

    A gate driven by a slow node conducts for microseconds and draws nanocoulombs; an edge
    that charges its load draws picocoulombs.
    """
    if not moments:
        raise MeasureError("no edge to measure the supply charge at")
    excess = [value - baseline for value in values]
    worst = 0.0
    for moment in moments:
        start, end = max(time[0], moment - window), min(time[-1], moment + window)
        worst = max(worst, average(time, excess, start, end) * (end - start))
    return worst
