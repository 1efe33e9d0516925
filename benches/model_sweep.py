"""Channel model over the wire's peak current and the sweep rate."""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_run
from readout.measure import CLOCK_HZ, MeasureError, figure, read_table, signoff_folder, strip_vectors, worst
from readout.logic import COUNT_LIMIT
from readout.model import exact_gap_mv, load_parameters, period_times, rounded_gaps

PEAKS = ["100n", "200n", "500n", "1u", "2u", "5u", "10u"]
HALVES_MS = [5, 10, 20, 30, 40]
RATE_WIRE = "1u"
TRUE_GAP_MV = 600
WORKERS = int(os.environ.get("MODEL_SWEEP_WORKERS", "4"))


def judge(ramp, crossing):
    """Exact gap, worst code error over the 32 roundings, and whether a half overranges."""
    parameters = load_parameters({"ramp": ramp, **crossing})
    times = period_times(parameters)
    halves = (times.fall, times.next_rise - times.fall)
    over = any(half * CLOCK_HZ > COUNT_LIMIT for half in halves)
    errors = [code - TRUE_GAP_MV for code in rounded_gaps(times)]
    return exact_gap_mv(times), worst(errors), over, halves


def main():
    try:
        folder = signoff_folder("model_sweep", ROOT / "build" / "runs" / "model_sweep")
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 1

    # Ramp of this corner
    try:
        print("model_sweep: ramp blocks", flush=True)
        process = model_run.start(folder / "ramp", "ramp", model_run.ramp_deck())
        model_run.finish(process, folder / "ramp", "ramp")
        ramp = model_run.ramp_parameters(strip_vectors(read_table(folder / "ramp" / "ramp.dat")))
    except (MeasureError, KeyError, OSError) as error:
        print(f"model_sweep: ramp simulation failed: {error}", file=sys.stderr)
        return 1
    own_rate = (ramp["rate_up"] + ramp["rate_down"]) / 2
    span = ramp["top"] - ramp["bottom"]

    # Hold core at every point, in parallel runs of one thread each
    points = [("peak", peak, own_rate) for peak in PEAKS]
    points += [("half", RATE_WIRE, span / (half * 1e-3)) for half in HALVES_MS]
    print(f"model_sweep: {len(points)} hold core runs, {WORKERS} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(model_run.crossing_parameters, folder / "core", rate, peak, f"{peak}_{rate:.0f}")
                   for _, peak, rate in points]
    status = 0
    records = []
    for (kind, peak, rate), future, label in zip(points, futures, PEAKS + [f"{h}ms" for h in HALVES_MS]):
        try:
            crossing = future.result()
        except (MeasureError, KeyError, OSError) as error:
            print(f"model_sweep: {kind} {label}: {error}", file=sys.stderr)
            status = 1
            continue
        scale = rate / own_rate
        point_ramp = dict(ramp, rate_up=ramp["rate_up"] * scale, rate_down=ramp["rate_down"] * scale)
        gap, worst, over, halves = judge(point_ramp, crossing)
        figure(f"{kind}_{label}_gap_mv", gap)
        figure(f"{kind}_{label}_gap_err_mv", worst)
        figure(f"{kind}_{label}_overrange", int(over))
        records.append({"kind": kind, "label": label, "peak": peak, "rate": rate, "gap_mv": gap,
                        "gap_err_mv": worst, "overrange": over, "t_up_ms": halves[0] * 1e3,
                        "t_dn_ms": halves[1] * 1e3, "crossing": crossing})
    (folder / "model_sweep.json").write_text(json.dumps({"ramp": ramp, "points": records}, indent=2) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
