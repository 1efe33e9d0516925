"""Fault verdicts and comparator margins at the latching window edges."""

import os
import statistics
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from readout.measure import MeasureError, crossings, read_table, value_at

# channel, flag, latching edge, replica, sign of (VG - replica) for a flagged wire, flagged expected
CHANNELS = [
    ("b2", "fault_n_b2", "xb2.xchan.set", "xb2.xchan.xfault.ven", -1, True),
    ("t2", "fault_p_t2", "xt2.xchan.reset", "xt2.xchan.xfault.vep", 1, True),
    ("b20", "fault_n_b20", "xb20.xchan.set", "xb20.xchan.xfault.ven", -1, False),
    ("t20", "fault_p_t20", "xt20.xchan.reset", "xt20.xchan.xfault.vep", 1, False),
]


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = read_table(os.path.join(folder, "fault.dat"))
        table = {name[2:-1] if name.startswith("v(") else name: values for name, values in table.items()}
        time = table["time"]
        half_vddl = statistics.median(table["vddl"]) / 2

        flagged_2n = passed_20n = 0
        margins = []
        for label, flag, edge, replica, flagged_sign, flagged_expected in CHANNELS:
            clock = table[edge]
            rising = [moment for moment, sign in crossings(time, clock, max(clock) / 2) if sign > 0]
            if not rising:
                raise MeasureError(f"channel {label}: no latching edge on {edge}")
            moment = rising[0]
            gate = edge.rsplit(".", 1)[0] + ".vg"
            difference = value_at(time, table[gate], moment) - value_at(time, table[replica], moment)
            margin = 1e3 * difference * (flagged_sign if flagged_expected else -flagged_sign)
            verdict = table[flag][-1] > half_vddl
            print(f"fault_post: {label}: edge at {moment * 1e3:.4f} ms, flag {int(verdict)}", flush=True)
            figure(f"margin_{label}_mv", margin)
            margins.append(margin)
            if flagged_expected and verdict:
                flagged_2n += 1
            if not flagged_expected and not verdict:
                passed_20n += 1
    except (MeasureError, KeyError) as error:
        print(f"fault_post: {error}", file=sys.stderr)
        return 1

    figure("flagged_2n", flagged_2n)
    figure("passed_20n", passed_20n)
    figure("margin_min_mv", min(margins))
    return 0


if __name__ == "__main__":
    sys.exit(main())
