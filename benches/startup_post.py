"""Ramp turnarounds and hold-loop settling after power-up."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from readout.measure import MeasureError, edges_from_table, edges_per_turn, figure, read_table, turnarounds

SETTLE_BAND = 0.01
SETTLE_WINDOW = 20e-3


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = read_table(os.path.join(folder, "startup.dat"))
        time, vcap = table["time"], table["v(xchan.vcap)"]
        error = [p - r for p, r in zip(table["v(sens_p)"], table["v(vref)"])]
        table["ch"] = table["v(ch)"]
        edges = edges_from_table(table, table["v(vddl)"][-1] / 2, signals=("ch",))
    except (MeasureError, KeyError) as problem:
        print(f"startup_post: {problem}", file=sys.stderr)
        return 1

    turns = turnarounds(time, vcap)
    for index, moment in enumerate(turns, start=1):
        print(f"startup_post: turn {index} at {moment * 1e3:.3f} ms", flush=True)
    figure("turns", len(turns))
    if turns:
        figure("first_turn_ms", turns[0] * 1e3)

    # CH edges at each turn, after the supplies are up
    groups = edges_per_turn([edge for edge in edges if edge.time > 1e-3], "ch")
    if not groups:
        print("startup_post: CH never moved", file=sys.stderr)
        return 1
    figure("ch_edges", sum(groups))
    figure("ch_edges_per_turn_max", max(groups))

    outside = [moment for moment, value in zip(time, error)
               if moment <= SETTLE_WINDOW and abs(value) > SETTLE_BAND]
    figure("hold_settle_ms", (outside[-1] if outside else 0.0) * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
