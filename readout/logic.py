"""Readout logic reference."""

import math
from dataclasses import dataclass, field

from readout.measure import CLOCK_HZ, VSPAN_MV, MeasureError, gap_code

INPUTS = ("rst_n", "ch", "xflag", "fault_n", "fault_p", "test_l")
COUNT_LIMIT = 4095
CROSSING_LIMIT = 15
# Clock edges after the CH edge at which the fault levels are taken (19.5 to 29.3 us)
FAULT_DELAY = 2
# Clock edges that the reset synchroniser holds the logic after rst_n is seen high
RESET_RELEASE = 2
EDGES_BEFORE_PERIOD = 2


@dataclass(frozen=True)
class Result:
    gap_mv: int = 0
    gap_valid: int = 0
    crossings_up: int = 0
    crossings_down: int = 0
    spread_up_mv: int = 0
    spread_down_mv: int = 0
    no_current_n: int = 0
    no_current_p: int = 0


@dataclass
class Half:
    start: int
    rising: bool
    edge_number: int
    crossings: int = 0
    first: int = 0
    last: int = 0


@dataclass
class State:
    edges: int = 0
    half: Half = None
    rising: Half = None
    length_up: int = 0
    overranged_up: bool = False
    fault_p: int = 0
    result: Result = field(default_factory=Result)
    overrange: int = 0


def rounded_ratio(numerator, denominator):
    """numerator / denominator in whole units, rounded half away from zero."""
    magnitude = (2 * abs(numerator) + denominator) // (2 * denominator)
    return magnitude if numerator >= 0 else -magnitude


def spread_mv(first, last, length):
    return min(rounded_ratio(VSPAN_MV * (last - first), length), COUNT_LIMIT)


def period_result(rising, length_up, overranged_up, falling, length_dn, overranged_dn, fault_n, fault_p):
    """Result registers of one period, in the logic's integer arithmetic."""
    gap = max(-2048, min(2047, gap_code(rising.first, length_up, falling.first, length_dn)))
    valid = (rising.crossings == 1 and falling.crossings == 1 and not fault_n and not fault_p
             and not overranged_up and not overranged_dn
             and 4 * abs(length_up - length_dn) <= min(length_up, length_dn))
    return Result(gap, int(valid), rising.crossings, falling.crossings,
                  spread_mv(rising.first, rising.last, length_up),
                  spread_mv(falling.first, falling.last, length_dn), int(fault_n), int(fault_p))


def sample(changes, moment):
    """Input levels at moment from a time-ordered list of (time, levels)."""
    levels = None
    for time, values in changes:
        if time > moment:
            break
        levels = values
    if levels is None:
        raise MeasureError(f"no input levels at {moment:.9f} s")
    return levels


def run(changes, phase, end, clock_hz=CLOCK_HZ):
    """Results of the logic over a stimulus, as (clock index, Result, overrange) at each update.

    changes is a time-ordered list of (time in s, dict of the INPUTS levels); the first clock
    edge is at phase.
    """
    period = 1.0 / clock_hz
    steps = math.floor((end - phase) * clock_hz)
    updates = []
    state = State()
    previous = None
    released_at = None
    pending = []

    for index in range(steps + 1):
        levels = sample(changes, phase + index * period)

        # Reset and its synchronised release
        if not levels["rst_n"]:
            released_at = None
            state = State()
            pending = []
            previous = levels
            updates.append((index, state.result, state.overrange))
            continue
        if released_at is None:
            released_at = index + RESET_RELEASE
        if index < released_at:
            previous = levels
            continue

        # Fault levels taken after their CH edge
        due = [action for moment, action in pending if moment == index]
        for action in due:
            action(levels)
        pending = [item for item in pending if item[0] != index]

        # TEST change restarts the count of CH edges
        if levels["test_l"] != previous["test_l"]:
            state.edges = 0
            state.half = None
            state.rising = None

        ch_edge = levels["ch"] != previous["ch"]
        if ch_edge:
            state.edges += 1
            ended = state.half
            if ended is not None:
                length = index - ended.start
                overranged = length > COUNT_LIMIT
                state.overrange = int(overranged)
                if ended.rising and levels["ch"] == 0:
                    state.rising = ended
                    state.length_up = min(length, COUNT_LIMIT)
                    state.overranged_up = overranged

                    def take_fault_p(sampled, state=state):
                        state.fault_p = sampled["fault_p"]
                    pending.append((index + FAULT_DELAY, take_fault_p))
                elif not ended.rising and levels["ch"] == 1:
                    rising = state.rising
                    if rising is not None and rising.edge_number > EDGES_BEFORE_PERIOD:
                        falling = ended
                        length_dn = min(length, COUNT_LIMIT)

                        def finish(sampled, state=state, rising=rising, falling=falling, length_dn=length_dn,
                                   overranged_dn=overranged, length_up=state.length_up,
                                   overranged_up=state.overranged_up):
                            state.result = period_result(rising, length_up, overranged_up, falling, length_dn,
                                                         overranged_dn, sampled["fault_n"], state.fault_p)
                        pending.append((index + FAULT_DELAY, finish))
                    state.rising = None
            state.half = Half(index, levels["ch"] == 1, state.edges)

        # Crossings in the running half, each counted from its start
        flag_edge = levels["xflag"] != previous["xflag"]
        half = state.half
        if flag_edge and half is not None and levels["xflag"] == (1 if half.rising else 0):
            moment = min(index - half.start, COUNT_LIMIT)
            if half.crossings == 0:
                half.first = moment
            half.last = moment
            half.crossings = min(half.crossings + 1, CROSSING_LIMIT)

        previous = levels
        if due or ch_edge:
            updates.append((index, state.result, state.overrange))

    updates.append((steps, state.result, state.overrange))
    return updates


def outputs_at(updates, index):
    """Result and overrange in force at clock index."""
    found = (Result(), 0)
    for moment, result, overrange in updates:
        if moment > index:
            break
        found = (result, overrange)
    return found
