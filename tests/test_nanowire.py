"""Tests of the nanowire bench model on a slow sweep in ngspice."""

import shutil
import subprocess
from pathlib import Path

import pytest

from readout.measure import crossings, read_table, value_at

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "nanowire.osdi"
RATE = 90.0


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    assert OSDI.is_file(), f"{OSDI} is missing; run make first"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("nanowire")
    deck = (ROOT / "tests" / "cases" / "nanowire_sweep.sp").read_text().replace("@OSDI@", str(OSDI))
    (folder / "nanowire_sweep.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print("running the nanowire sweep in ngspice")
    result = subprocess.run(["ngspice", "-b", "nanowire_sweep.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_table(folder / "nanowire_sweep.dat")


def current(table, name):
    # The probe source carries the wire's current from its sweep side
    return table[name]


@pytest.mark.parametrize("name, peak", [("i100n", 100e-9), ("i1u", 1e-6), ("i10u", 10e-6)])
def test_crossings_slopes_and_peak(sweep, name, peak):
    time, sweep_v, wire = sweep["time"], sweep["v(sweep)"], current(sweep, name)
    found = crossings(time, wire, 0.0)
    assert [sign for _, sign in found] == [1, -1], f"crossings {found}"

    for (moment, sign), expected in zip(found, (0.3, -0.3)):
        voltage = value_at(time, sweep_v, moment)
        assert voltage == pytest.approx(expected, abs=0.5e-3)

        # slope over +/-10 mV of sweep around the crossing
        step = 0.01 / RATE
        slope = (value_at(time, wire, moment + step) - value_at(time, wire, moment - step)) \
            / (value_at(time, sweep_v, moment + step) - value_at(time, sweep_v, moment - step))
        assert slope == pytest.approx(peak / 0.5, rel=5e-3)

    largest = max(abs(value) for value in wire)
    assert largest == pytest.approx(peak, rel=0.02)
    assert largest <= peak * 1.001


def test_capacitance(sweep):
    time = sweep["time"]
    plain, loaded = current(sweep, "i1u"), current(sweep, "i1u_cap")
    for moment, sign in ((10e-3, 1), (30e-3, -1)):
        displacement = value_at(time, loaded, moment) - value_at(time, plain, moment)
        assert displacement == pytest.approx(sign * 5e-12 * RATE, rel=0.01)


def test_direction_lags_the_turn(sweep):
    # the wire's current jumps toward the new branch within about 1 ms of the turn at 20 ms
    time, wire = sweep["time"], current(sweep, "i1u")
    before, after = value_at(time, wire, 19.9e-3), value_at(time, wire, 22.0e-3)
    assert before > 0.8e-6 and after > 0.95e-6
    settled = next(moment for moment in time if moment > 20e-3 and value_at(time, wire, moment) > 0.95e-6)
    assert 0.2e-3 < settled - 20e-3 < 2e-3
