"""Datasheet plots from the recorded runs."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from readout.measure import read_table, strip_vectors  # noqa: E402

FIGURE = re.compile(r"^(\w+): (\w+) = (\S+)$")
PEAKS = {"100n": 0.1, "200n": 0.2, "500n": 0.5, "1u": 1.0, "2u": 2.0, "5u": 5.0, "10u": 10.0}
HALVES = {"5ms": 5, "10ms": 10, "20ms": 20, "30ms": 30, "40ms": 40}


def read_sweep(path):
    """Figures of each corner from the record of make model-sweep."""
    corners = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            corners.setdefault(match.group(1), {})[match.group(2)] = float(match.group(3))
    if not corners:
        raise SystemExit(f"plot_datasheet: no figure line in {path}")
    return corners


def sweep_plot(corners, kind, points, xlabel, out, log_x):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, figures in corners.items():
        xs, exact, worst = [], [], []
        for label, x in points.items():
            key = f"{kind}_{label}_gap_mv"
            if key in figures and not figures.get(f"{kind}_{label}_overrange"):
                xs.append(x)
                exact.append(figures[key] - 600)
                worst.append(figures[f"{kind}_{label}_gap_err_mv"])
        line, = axis.plot(xs, exact, marker="o", label=f"{corner}, unquantised")
        axis.plot(xs, worst, marker="x", linestyle=":", color=line.get_color(), label=f"{corner}, worst code")
    axis.axhline(20, color="grey", linewidth=0.8)
    axis.axhline(-20, color="grey", linewidth=0.8)
    if log_x:
        axis.set_xscale("log")
    axis.set_xlabel(xlabel)
    axis.set_ylabel("gap error (mV)")
    axis.set_title("Gap error of a 600 mV wire, channel model")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    print(f"plot_datasheet: wrote {out}", flush=True)


def period_plot(table_path, out):
    table = strip_vectors(read_table(table_path))
    time = [moment * 1e3 for moment in table["time"]]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(time, table["sens_n"], label="SENS_N")
    top.plot(time, table["sens_p"], label="SENS_P")
    top.set_ylabel("V")
    top.legend(fontsize=7)
    top.grid(True, linewidth=0.3)
    top.set_title("One ramp period, 100 nA wire, transistor channel at tt")
    bottom.plot(time, table["ch"], label="CH")
    bottom.plot(time, [value - 0.1 for value in table["xflag"]], label="XFLAG (offset 0.1 V)")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ms)")
    bottom.legend(fontsize=7)
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    print(f"plot_datasheet: wrote {out}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", default=str(ROOT / "doc" / "model_sweep_runs.txt"))
    parser.add_argument("--period", default=str(ROOT / "build" / "work" / "model_tt" / "spec" / "model" / "tt"
                                                / "channel" / "gap.dat"),
                        help="waveform table of a channel run with the 100 nA wire")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    out = Path(args.out)

    corners = read_sweep(args.sweep)
    sweep_plot(corners, "peak", PEAKS, "peak current of the wire (uA)", out / "gap_vs_peak.png", True)
    sweep_plot(corners, "half", HALVES, "ramp half (ms), 1 uA wire", out / "gap_vs_half.png", False)
    period_plot(args.period, out / "ramp_period.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
