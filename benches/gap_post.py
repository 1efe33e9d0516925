"""Gap, flag, ramp and supply figures of one channel transient."""

import argparse
import os
import statistics
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from readout.measure import (MeasureError, average, crossing_shift, edge_charge, edges_from_table,
                             edges_per_turn, exact_gap, figure, line_deviation_pct, read_halves, read_period,
                             read_table, rounded_codes, strip_vectors, worst)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="gap.dat", help="wrdata table, relative to SIGNOFF_DIR")
    parser.add_argument("--gap", type=float, required=True, help="true gap of the wire, mV")
    parser.add_argument("--vcross", type=float, required=True, help="forward crossing, V")
    args = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    path = args.table if os.path.isabs(args.table) or folder is None else os.path.join(folder, args.table)
    if folder is None and not os.path.isabs(args.table):
        print("gap_post: SIGNOFF_DIR is not set; reading the table from the current folder",
              file=sys.stderr)

    try:
        table = strip_vectors(read_table(path))
        time = table["time"]
        threshold = statistics.median(table["vddl"]) / 2
        edges = edges_from_table(table, threshold)
        rise, fall, next_rise = read_halves(edges)
    except (MeasureError, KeyError) as error:
        print(f"gap_post: no ramp period: {error}", file=sys.stderr)
        return 1

    # Turns
    turns = edges_per_turn(edges, "ch")
    figure("ch_turns", len(turns))
    figure("ch_edges_per_turn_max", max(turns))
    figure("ch_edges_per_turn_min", min(turns))

    # Halves
    start, middle, end = rise.time, fall.time, next_rise.time
    print(f"gap_post: period {start * 1e3:.3f} ms to {end * 1e3:.3f} ms", flush=True)
    figure("t_up_ms", (middle - start) * 1e3)
    figure("t_dn_ms", (end - middle) * 1e3)

    # Flag, against the clock grid
    try:
        period = read_period(edges)
    except MeasureError as error:
        flags = [edge for edge in edges if edge.signal == "xflag" and start <= edge.time < end]
        figure("flag_edges", len(flags))
        print(f"gap_post: no gap: {error}", file=sys.stderr)
        return 1
    figure("n_up", period.n_up)
    figure("n_dn", period.n_dn)
    figure("n_f", period.n_f)
    figure("n_b", period.n_b)
    figure("flag_edges", period.flag_edges)

    # Gap through the logic's arithmetic, worst rounding of the five counts
    errors = [code - args.gap for code in rounded_codes(period)]
    figure("gap_exact_mv", exact_gap(period))
    figure("gap_exact_err_mv", exact_gap(period) - args.gap)
    figure("gap_grid_mv", period.gap_mv)
    figure("gap_mv", args.gap + worst(errors))
    figure("gap_err_mv", worst(errors))
    figure("gap_err_min_mv", min(errors))
    figure("gap_err_max_mv", max(errors))

    # Crossing shifts and their parts
    status = 0
    for label, edge, direction, vcross, low, high in (
            ("f", period.flag_rise, 1, args.vcross, start, middle),
            ("b", period.flag_fall, -1, -args.vcross, middle, end)):
        try:
            shift = crossing_shift(table, edge.time, direction, vcross, low, high)
        except (MeasureError, KeyError) as error:
            print(f"gap_post: no shift for crossing {label}: {error}", file=sys.stderr)
            status = 1
            continue
        figure(f"shift_{label}_mv", shift.total_mv)
        figure(f"shift_{label}_lag_mv", shift.lag_mv)
        figure(f"shift_{label}_kick_mv", shift.kick_mv)
        figure(f"shift_{label}_comp_mv", shift.comp_mv)

    # Ramp shape at the wire
    try:
        sens_n = table["sens_n"]
        figure("span_mv", (max(sens_n) - min(sens_n)) * 1e3)
        figure("ramp_up_dev_pct", line_deviation_pct(time, sens_n, start, middle))
        figure("ramp_down_dev_pct", line_deviation_pct(time, sens_n, middle, end))
    except (MeasureError, KeyError) as error:
        print(f"gap_post: no ramp shape: {error}", file=sys.stderr)
        status = 1

    # Supply current less the wire's own
    try:
        supply = average(time, table["idd"], start, end)
        wire = average(time, [abs(value) for value in table["iwire"]], start, end)
        figure("idd_ua", (supply - wire) * 1e6)
        figure("idd_peak_ua", max(value for moment, value in zip(time, table["idd"])
                                  if start <= moment <= end) * 1e6)
        moments = [edge.time for edge in edges if start <= edge.time <= end]
        figure("idd_edge_charge_pc", edge_charge(time, table["idd"], moments, supply) * 1e12)
        figure("iwire_ua", wire * 1e6)
    except (MeasureError, KeyError) as error:
        print(f"gap_post: no supply current: {error}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
