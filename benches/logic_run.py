"""Readout logic cases and reset test under Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FILE_LIST = ROOT / "rtl" / "files.txt"
CASES = ROOT / "tests" / "cases"
CASE_BENCH = ROOT / "tests" / "logic_tb.sv"
RESET_BENCH = ROOT / "tests" / "logic_reset_tb.sv"

# A case simulates about 0.3 s of logic time in well under a second.
RUN_TIMEOUT = 120

CLOSING = re.compile(r"^logic_tb: (\S+) checks=(\d+) failures=(\d+)$")
UNKNOWN = re.compile(r"^logic_reset_tb: unknown_outputs=(\d+)$")


class BenchError(Exception):
    pass


def closing_line(text, case):
    """Checks and failures from the bench's closing line for case, or None without one."""
    found = None
    for line in text.splitlines():
        match = CLOSING.match(line.strip())
        if match and match.group(1) == case:
            found = (int(match.group(2)), int(match.group(3)))
    return found


def unknown_outputs(text):
    """Unknown output bits from the reset test's closing line, or None without one."""
    found = None
    for line in text.splitlines():
        match = UNKNOWN.match(line.strip())
        if match:
            found = int(match.group(1))
    return found


def sources():
    if not FILE_LIST.is_file():
        raise BenchError(f"{FILE_LIST.relative_to(ROOT)} is missing")
    paths = [line.strip() for line in FILE_LIST.read_text().splitlines() if line.strip()]
    if not paths:
        raise BenchError(f"{FILE_LIST.relative_to(ROOT)} lists no file")
    for path in paths:
        if not (ROOT / path).is_file():
            raise BenchError(f"{path}, listed in rtl/files.txt, is missing")
    return paths


def compile_bench(bench, output, paths):
    command = ["iverilog", "-g2012", "-o", str(output), *paths, str(bench.relative_to(ROOT))]
    print("logic_run: compiling", bench.relative_to(ROOT), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=RUN_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"iverilog did not run: {error}") from error
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"iverilog failed on {bench.relative_to(ROOT)}")


def simulate(image, arguments, log):
    """Run vvp and return its output, or None when it could not run to the end."""
    try:
        result = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=ROOT,
                                capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        log.write_text(f"vvp did not run: {error}\n")
        print(f"logic_run: vvp did not run: {error}", flush=True)
        return None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"logic_run: vvp exited with {result.returncode}, see {log}", flush=True)
        return None
    return result.stdout


def report_lines(output, limit=20):
    """Print the bench's own messages, except its closing line."""
    lines = [line for line in output.splitlines()
             if line.startswith("logic_tb:") and not CLOSING.match(line.strip())]
    for line in lines[:limit]:
        print(line, flush=True)
    if len(lines) > limit:
        print(f"logic_run: {len(lines) - limit} more lines in the log", flush=True)


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "logic")
    run_dir.mkdir(parents=True, exist_ok=True)

    try:
        paths = sources()
        case_image = run_dir / "logic_tb.vvp"
        reset_image = run_dir / "logic_reset_tb.vvp"
        compile_bench(CASE_BENCH, case_image, paths)
        compile_bench(RESET_BENCH, reset_image, paths)
    except BenchError as error:
        print(f"logic_run: {error}", file=sys.stderr)
        return 1

    cases = sorted(CASES.glob("*.txt"))
    if not cases:
        print(f"logic_run: no case file in {CASES.relative_to(ROOT)}", file=sys.stderr)
        return 1

    # Run every case
    failures = 0
    broken = 0
    for case in cases:
        name = str(case.relative_to(ROOT))
        output = simulate(case_image, [f"+case={name}"], run_dir / f"{case.stem}.log")
        counts = closing_line(output, name) if output is not None else None
        if output is not None:
            report_lines(output)
        if counts is None:
            print(f"logic_run: {name}: no closing line", flush=True)
            failures += 1
            broken += 1
            continue
        checks, case_failures = counts
        print(f"logic_run: {name}: checks={checks} failures={case_failures}", flush=True)
        failures += case_failures

    # Reset test
    print("logic_run: reset test", flush=True)
    output = simulate(reset_image, [], run_dir / "logic_reset_tb.log")
    unknown = unknown_outputs(output) if output is not None else None

    print(f"failures = {failures}")
    if unknown is None:
        print("logic_run: the reset test gave no closing line", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
