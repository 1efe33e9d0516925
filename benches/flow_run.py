#!/usr/bin/env python3
"""Readout logic through the stock flow"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "readout_logic"
PLATFORM = "sky130hd"
SEED = 1
CORES = 2
CORNERS = ("slow", "fast")


def fail(message):
    print(f"flow_run: {message}", file=sys.stderr)
    sys.exit(1)


def rtl_sources(listing):
    if not listing.is_file():
        fail(f"no file list at {listing}")
    sources = []
    for line in listing.read_text().splitlines():
        name = line.split("#", 1)[0].strip()
        if not name:
            continue
        path = Path(name) if Path(name).is_absolute() else ROOT / name
        if not path.is_file():
            fail(f"{listing} names {name}, which is not at {path}")
        sources.append(path)
    if not sources:
        fail(f"{listing} lists no source")
    return sources


def run_flow(run_dir, listing, flow_home):
    work = run_dir / "orfs"

    # Start from an empty work folder
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Yosys's abc can hang with a long TMPDIR.
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(flow_home))
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        f"RTL_FILE_LIST={listing}",
        f"NUM_CORES={CORES}",
        f"OR_SEED={SEED}",
        "finish",
    ]
    log_path = run_dir / "flow.log"
    print(f"flow_run: {' '.join(command)}", flush=True)
    print(f"flow_run: log in {log_path}", flush=True)

    # Run to the final report and the GDS, which stops short of the flow's own lvs
    stage = re.compile(r"^Running (\S+)\.tcl, stage (\S+)")
    tail = []
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=run_dir, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            tail = (tail + [line])[-40:]
            found = stage.match(line)
            if found:
                print(f"flow_run: stage {found.group(2)}", flush=True)
            elif "yosys" in line and "synth.tcl" in line:
                print("flow_run: stage 1_2_yosys", flush=True)
        status = process.wait()
    if status != 0:
        sys.stderr.write("".join(tail))
        fail(f"the flow stopped with exit status {status}")
    return work


def read_metrics(path):
    if not path.is_file():
        fail(f"no metrics file {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        fail(f"{path} does not parse: {error}")


def number(metrics, key, path):
    if key not in metrics:
        fail(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(f"{path} gives {key} as {value!r}, not a number")
    return value


def corner_slacks(path):
    if not path.is_file():
        fail(f"no corner report {path}")
    slacks = {}
    for line in path.read_text().splitlines():
        found = re.fullmatch(r"(\w+) (setup|hold) (-?\d+\.\d+)", line.strip())
        if not found:
            fail(f"{path}: can't read the line {line!r}")
        slacks[found.group(1), found.group(2)] = float(found.group(3))
    return slacks


def worst_slack(slacks, metrics, kind, path):
    # Take the worst corner and check it against the flow's own figure over both
    missing = [corner for corner in CORNERS if (corner, kind) not in slacks]
    if missing:
        fail(f"no {kind} slack for {', '.join(missing)}")
    worst = min(slacks[corner, kind] for corner in CORNERS)
    overall = number(metrics, f"finish__timing__{kind}__ws", path)
    # The metrics file keeps six significant digits
    if not math.isclose(worst, overall, rel_tol=1e-5, abs_tol=1e-3):
        fail(f"{kind} slack over the corners is {worst}, the flow's metric {overall}")
    return worst


def main():
    parser = argparse.ArgumentParser(description="Run the readout logic through the stock flow")
    parser.add_argument("--files", type=Path, default=ROOT / "rtl" / "files.txt",
                        help="source list, paths from the project root")
    args = parser.parse_args()

    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "flow").resolve()
    flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    listing = args.files.resolve()
    if not (flow_home / "Makefile").is_file():
        fail(f"no flow at {flow_home}")
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    run_dir.mkdir(parents=True, exist_ok=True)

    sources = rtl_sources(listing)
    print(f"flow_run: {len(sources)} sources from {listing}", flush=True)
    work = run_flow(run_dir, listing, flow_home)

    # Read the final figures
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.gds", "1_2_yosys.v"):
        if not (results / name).is_file():
            fail(f"the flow left no {results / name}")
    final_path = logs / "6_report.json"
    final = read_metrics(final_path)
    slacks = corner_slacks(work / "reports" / PLATFORM / DESIGN / "base" / "6_corner_slack.rpt")
    for (corner, kind), slack in sorted(slacks.items()):
        print(f"flow_run: {corner} {kind} slack {slack:.4f} ns", flush=True)
    setup = worst_slack(slacks, final, "setup", final_path)
    hold = worst_slack(slacks, final, "hold", final_path)
    route_path = logs / "5_2_route.json"
    violations = number(read_metrics(route_path), "detailedroute__route__drc_errors", route_path)
    if violations != int(violations):
        fail(f"{route_path} gives {violations} violations")
    drc_path = work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    if not drc_path.is_file():
        fail(f"no routing report {drc_path}")
    listed = len(re.findall(r"violation type:", drc_path.read_text()))
    if listed != violations:
        fail(f"{drc_path} lists {listed} violations, the metric {int(violations)}")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {int(violations)}")


if __name__ == "__main__":
    main()
