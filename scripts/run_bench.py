"""Run plain block testbenches in ngspice, each in its own folder under build/runs."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from readout.measure import write_spiceinit  # noqa: E402

OSDI = ROOT / "build" / "nanowire.osdi"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def run(deck, timeout):
    folder = ROOT / "build" / "runs" / deck.stem
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, OSDI)
    print(f"run_bench: ngspice -b {deck.relative_to(ROOT)} in {folder.relative_to(ROOT)}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            timeout=timeout)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = [match.groups() for match in map(FIGURE.match, result.stdout.splitlines()) if match]
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE)]
    return result.returncode, figures, errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("decks", nargs="+", type=Path)
    parser.add_argument("--timeout", type=int, default=1800, help="seconds for one deck")
    args = parser.parse_args()

    if not OSDI.is_file():
        print(f"run_bench: {OSDI} is missing; run make model first", file=sys.stderr)
        return 1

    failed = 0
    for deck in args.decks:
        code, figures, errors = run(deck.resolve(), args.timeout)
        for name, value in figures:
            print(f"{deck.stem}: {name} = {value}")
        for line in errors:
            print(f"{deck.stem}: {line}")
        if code or errors or not figures:
            print(f"run_bench: {deck.stem} failed (exit {code}, {len(errors)} error lines, "
                  f"{len(figures)} figures)", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
