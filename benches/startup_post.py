"""Ramp turnarounds and hold-loop settling after power-up."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from readout.measure import MeasureError, edges_from_table, edges_per_turn, figure, read_table, turnarounds

SETTLE_BAND = 0.01
# The kick moves SENS_P by design at each crossing, so the band is not judged this close to an
# XFLAG edge. Settling counts only when SENS_P then stays in the band for the last tenth of the run.
CROSSING_GUARD = 1e-3
SETTLED_TAIL = 0.1


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = read_table(os.path.join(folder, "startup.dat"))
        time, vcap = table["time"], table["v(xchan.vcap)"]
        error = [p - r for p, r in zip(table["v(sens_p)"], table["v(vref)"])]
        table["ch"] = table["v(ch)"]
        table["xflag"] = table["v(xflag)"]
        edges = edges_from_table(table, table["v(vddl)"][-1] / 2, signals=("ch", "xflag"))
    except (MeasureError, KeyError) as problem:
        print(f"startup_post: {problem}", file=sys.stderr)
        return 1

    # Ramp turns
    turns = turnarounds(time, vcap)
    for index, moment in enumerate(turns, start=1):
        print(f"startup_post: turn {index} at {moment * 1e3:.3f} ms", flush=True)
    figure("turns", len(turns))
    if turns:
        figure("first_turn_ms", turns[0] * 1e3)
    if len(turns) > 1:
        figure("second_turn_ms", turns[1] * 1e3)

    # CH edges at each turn, after the supplies are up
    groups = edges_per_turn([edge for edge in edges if edge.time > 1e-3], "ch")
    if not groups:
        print("startup_post: CH never moved", file=sys.stderr)
        return 1
    figure("ch_edges", sum(groups))
    figure("ch_edges_per_turn_max", max(groups))

    # Hold-loop settling over the whole run, away from the crossings
    crossings = [edge.time for edge in edges if edge.signal == "xflag" and edge.time > 1e-3]
    for moment in crossings:
        print(f"startup_post: XFLAG edge at {moment * 1e3:.3f} ms", flush=True)

    def near_crossing(moment):
        return any(abs(moment - edge) < CROSSING_GUARD for edge in crossings)

    outside = [moment for moment, value in zip(time, error)
               if abs(value) > SETTLE_BAND and not near_crossing(moment)]
    settled = outside[-1] if outside else time[0]
    if time[-1] - settled < SETTLED_TAIL * (time[-1] - time[0]):
        print(f"startup_post: SENS_P is still more than {SETTLE_BAND * 1e3:.0f} mV off VREF at "
              f"{settled * 1e3:.3f} ms of a {time[-1] * 1e3:.1f} ms run; the hold loop never settles",
              file=sys.stderr)
        return 1
    figure("hold_settle_ms", settled * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
