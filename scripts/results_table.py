"""Datasheet results table from a sign-off run."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/channel.limits.toml", "signoff/channel.toml"]


def rows():
    """Specification rows in file order, with their figure, limits and description."""
    found = {}
    for config in CONFIGS:
        with open(ROOT / config, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                found[row["name"]] = row
    return found


def source(figure):
    bench = figure.split(".", 1)[0]
    if bench.startswith("model"):
        return "model"
    if bench == "logic":
        return "logic (Icarus)"
    if bench == "flow":
        return "OpenROAD flow"
    return "transistors"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return ", ".join(parts)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    args = parser.parse_args()

    # Collect the values of each row over corners and samples
    values = {}
    try:
        with open(args.values, newline="") as handle:
            for record in csv.DictReader(handle):
                values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    except (OSError, KeyError, ValueError) as error:
        print(f"results_table: cannot read {args.values}: {error}", file=sys.stderr)
        return 1

    print("| Quantity | Limit | Min | Typ (tt) | Max | Unit | Source |")
    print("|---|---|---|---|---|---|---|")
    missing = []
    for name, row in rows().items():
        if row.get("statistic") or name not in values:
            if name not in values:
                missing.append(name)
            continue
        readings = values[name]
        numbers = [value for _, value in readings]
        typical = next((value for where, value in readings if where == "tt"), None)
        samples = " (mismatch samples)" if row.get("samples") and "mismatch" not in row["about"] else ""
        print(f"| {row['about']}{samples} | {limit(row)} | {min(numbers):.4g} | "
              f"{'' if typical is None else f'{typical:.4g}'} | {max(numbers):.4g} | {row['unit']} | "
              f"{source(row['figure'])} |")
    for name in missing:
        print(f"results_table: row {name} has no value in {args.values}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
