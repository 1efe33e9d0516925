"""Run plain block testbenches in ngspice, each in its own folder under build/runs."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from readout.measure import write_spiceinit  # noqa: E402

OSDI = ROOT / "build" / "nanowire.osdi"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")

# process, vdd, temperature, resistor and capacitor corner, vddl
CORNERS = {
    "tt": ("tt", 5.0, 27, "typical", 1.8),
    "ss_cold": ("ss", 4.5, 0, "high", 1.6),
    "ff_hot": ("ff", 5.5, 70, "low", 1.95),
    "ff_hot_low_supply": ("ff", 4.5, 70, "low", 1.6),
    "ss_cold_passives_low": ("ss", 4.5, 0, "low", 1.6),
    "ff_hot_passives_high": ("ff", 5.5, 70, "high", 1.95),
}


def kit_lines(combined, corner):
    """Model includes, temperature and supplies of one corner, as the sign-off runs load them."""
    process, vdd, temp, passives, vddl = CORNERS[corner]
    models = ["continuous/parameters_fet_{0}.spice", "continuous/parameters_res_{2}.spice",
              "continuous/parameters_cap_{2}.spice", "continuous/models_global.spice",
              "continuous/models_fet.spice", "continuous/models_bjt.spice",
              "continuous/models_diodes.spice", "continuous/models_resistors.spice",
              "continuous/models_capacitors.spice", "corners/{0}.spice",
              "corners/{0}/specialized_cells.spice", "rescap/res_{1}__cap_{1}.spice",
              "rescap/res_{1}__cap_{1}__lin.spice"]
    head = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    nominal = "nom" if passives == "typical" else passives
    head += [f".include '{combined / name.format(process, passives, nominal)}'" for name in models]
    tail = [f".temp {temp}", f".param vdd={vdd}", f".param vddl={vddl}"]
    return head, tail


def build_deck(deck, folder, combined, corner):
    """Copy the deck into its run folder with the corner's models before its body and supplies after it."""
    lines = deck.read_text().splitlines()
    head, tail = kit_lines(combined, corner)
    end = max((index for index, line in enumerate(lines) if line.strip().lower() == ".end"), default=len(lines))
    body = lines[1:end]
    text = "\n".join([lines[0], *head, *body, *tail, ".end", ""])
    (folder / "run.sp").write_text(text)

    # Resolve the deck's relative includes from its own folder
    with open(folder / ".spiceinit", "a") as handle:
        handle.write(f"setcs sourcepath = ( $sourcepath '{deck.parent}' )\n")


def run(deck, combined, corner, timeout):
    name = deck.stem if corner == "tt" else f"{deck.stem}.{corner}"
    folder = ROOT / "build" / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, OSDI)
    build_deck(deck, folder, combined, corner)
    print(f"run_bench: ngspice -b {deck.relative_to(ROOT)} at {corner} in {folder.relative_to(ROOT)}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        return 1, [], [f"error: ngspice did not finish within {timeout} s"]
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = [match.groups() for match in map(FIGURE.match, result.stdout.splitlines()) if match]
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE)]
    return result.returncode, figures, errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("decks", nargs="+", type=Path)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="corner to run at (repeatable); tt when none is given")
    parser.add_argument("--timeout", type=int, default=1800, help="seconds for one deck")
    args = parser.parse_args()

    if not OSDI.is_file():
        print(f"run_bench: {OSDI} is missing; run make model first", file=sys.stderr)
        return 1
    combined = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"
    if "PDK_ROOT" not in os.environ or not (combined / "sky130.lib.spice").is_file():
        print(f"run_bench: no sky130A models under {combined}; set PDK_ROOT", file=sys.stderr)
        return 1

    failed = 0
    for corner in args.corner or ["tt"]:
        for deck in args.decks:
            code, figures, errors = run(deck.resolve(), combined, corner, args.timeout)
            for name, value in figures:
                print(f"{deck.stem} {corner}: {name} = {value}")
            for line in errors:
                print(f"{deck.stem} {corner}: {line}")
            if code or errors or not figures:
                print(f"run_bench: {deck.stem} at {corner} failed (exit {code}, {len(errors)} error lines, "
                      f"{len(figures)} figures)", file=sys.stderr)
                failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
