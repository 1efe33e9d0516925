"""Run time of each bench in a sign-off run, from its run folders' file times."""

import argparse
import sys
from pathlib import Path


def folder_seconds(folder):
    """Seconds from a run folder's oldest file to its newest, over every file below it."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise ValueError(f"{folder} holds fewer than two files")
    return max(times) - min(times)


def bench_seconds(spec):
    """Summed seconds of every run folder (one per corner, sample or point) of each bench."""
    if not spec.is_dir():
        raise ValueError(f"{spec} is not a folder")
    totals = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if not runs:
            raise ValueError(f"{bench} holds no run folder")
        totals[bench.name] = sum(folder_seconds(run) for run in runs)
    if not totals:
        raise ValueError(f"{spec} holds no bench")
    return totals


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a run, such as build/signoff/channel/spec")
    args = parser.parse_args()
    try:
        totals = bench_seconds(args.spec)
    except (OSError, ValueError) as problem:
        print(f"bench_times: {problem}", file=sys.stderr)
        return 1
    print("| Bench | Minutes |")
    print("|---|---|")
    for name, seconds in sorted(totals.items(), key=lambda item: -item[1]):
        print(f"| {name} | {seconds / 60:.1f} |")
    print(f"| all | {sum(totals.values()) / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
