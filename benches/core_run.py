"""Hold core through one crossing each way: kick pulses, SENS_P error and crossing shift."""

import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from readout.measure import (MeasureError, crossings, figure, read_table, signoff_folder, strip_vectors,
                             value_at, write_spiceinit)

LEAD = 0.7e-3
# The 100 nA case arms the kick as long before each crossing as the channel does (1.2 V of
# ramp at 90 V/s), so that an armed state which leaks away shows in the count of pulses.
CHANNEL_LEAD = 1.2 / 90.0
# The run goes on 0.6 ms past each ideal crossing, which holds a crossing that the hold OTA's
# offset (up to about 50 mV at SENS_P over mismatch) moves later at 90 V/s.
POST = 0.6e-3
FAST_RATE = 3000.0
# CH follows each turn within about 1 us in the channel, so the bench switches it 1 us after.
SETTLE = 1e-6


@dataclass(frozen=True)
class Case:
    name: str
    label: str
    sensor: str
    rate: float
    vcross: float
    test: int
    recovery: bool = False
    lead: float = LEAD
    turn_rate: float = FAST_RATE
    settle: float = SETTLE


CASES = [
    Case("w100n", "100 nA wire at 90 V/s", "100n", 90.0, 0.3, 0, lead=CHANNEL_LEAD),
    Case("w10u", "10 uA wire at 90 V/s", "10u", 90.0, 0.3, 0),
    Case("test", "test resistor at 360 V/s", "resistor", 360.0, 0.0, 1),
    Case("recovery", "1 uA wire, VG started on the wrong side", "1u", 90.0, 0.3, 0, recovery=True),
]


def schedule(case):
    """SENS_N corners, CH edges and the ideal crossing times of one case.

    The operating point starts below the wire's forward crossing with SENS_N under VREF, so the
    wire's undecided direction state still asks for the NMOS follower, and a fast pre-roll then
    sets that state. The ramp reaches each crossing at the case's rate after its lead. The stretch
    between the crossings (turn at 3.4 V for a wire) is swept at the case's turn rate, fast by
    default while the kick is done, so that both crossings fit in under 3 ms.
    """
    rate, forward, backward = case.rate, 2.5 + case.vcross, 2.5 - case.vcross
    start_level = forward - rate * case.lead
    first = min(start_level - 0.05, 2.45)
    start = (start_level - first) / FAST_RATE
    points = [(0.0, first), (start, start_level)]
    t_forward = start + case.lead
    t = t_forward + POST
    level = forward + rate * POST
    points.append((t, level))
    resume = backward + rate * (case.lead + case.settle)
    top = 3.4 if case.sensor != "resistor" else resume
    t += (top - level) / case.turn_rate
    points.append((t, top))
    if top != resume:
        t += (top - resume) / case.turn_rate
        points.append((t, resume))
    t_fast_end = t
    t_backward = t + case.lead + case.settle
    t_stop = t_backward + POST
    points.append((t_stop, backward - rate * POST))
    ch_rise = 20e-6 if case.recovery else start + case.settle
    ch_fall = t_fast_end + case.settle
    return points, ch_rise, ch_fall, t_forward, t_backward, t_stop


def pwl(points):
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def sensor_lines(case):
    if case.sensor == "resistor":
        # Same device and length as the test switch's resistor
        return "xrt sens_p sens_n 0 sky130_fd_pr__res_xhigh_po_0p69 l=317"
    return f".model wire nanowire ipk={case.sensor}\nnsens sens_n sens_p wire"


def front(title):
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.option method=gear itl1=500

* supplies, the kick on its own
vdd vdd 0 {{vdd}}
vdd_kick vdd_kick 0 {{vdd}}

* reference and bias through their source impedance, the reference decoupled as in the channel
vref_source vref_source 0 2.5
rref vref_source vref 1k
xcvref vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
iibias 0 ibias 1u
ribias ibias 0 10g
xbias vdd 0 ibias ib_ota ib_kick ib_xcmp ib_fltn ib_fltp ib_wlo ib_whi ib_ramp ib_buf bias
"""


def hold_deck(case):
    """The hold loop alone at the start of the ramp, for its operating point."""
    points = schedule(case)[0]
    return front(f"Hold loop operating point, {case.label}") + f"""
xota vdd 0 vref sens_p vg ib_ota isns hold_ota
xpair vdd 0 vg sens_p hold_pair
visns isns 0 1.6
vramp ramp 0 {points[0][1]:.6g}
rramp ramp sens_n 1k
cpad_p sens_p 0 0.5p
cpad_n sens_n 0 0.5p
{sensor_lines(case)}
.nodeset v(vg)=3.1 v(sens_p)=2.5

.control
op
echo "hold_vg = $&v(vg)"
echo "hold_sens_p = $&v(sens_p)"
.endc
.end
"""


# Probes of the kick: its start state, the nodes that drive VG and the sampling window
KICK_PROBES = {"start": "v(xkick.done_k)=0 v(xkick.run)=0",
               "drive": ["xkick.dn", "xkick.up"], "window": "xkick.window"}


def deck(case, vg, sens_p):
    points, ch_rise, ch_fall, _, _, t_stop = schedule(case)
    probes = KICK_PROBES
    saved = " ".join(f"v({node})" for node in probes["drive"] + [probes["window"]])
    ch = [(0, 0), (ch_rise, 0), (ch_rise + 20e-9, 1), (ch_fall, 1), (ch_fall + 20e-9, 0)]
    ch_wave = " ".join(f"{t:.9g} {{{level}*vdd}}" for t, level in ch)
    ch_b_wave = " ".join(f"{t:.9g} {{{1 - level}*vdd}}" for t, level in ch)
    # Start VG and SENS_P where the hold loop alone settles, or VG on the wrong side
    if case.recovery:
        start = ".ic v(vg)=1.9 v(sens_p)=2.5 v(xcross.out)=5 v(xflag_b)=0"
    else:
        start = f".ic v(vg)={vg:.6f} v(sens_p)={sens_p:.6f} v(xcross.out)=0 v(xflag_b)=5"
    return front(f"Hold core crossings, {case.label}") + f"""
* hold core with the fault comparators on vg and their replicas on sens_p, as in the
* channel, the loop first as in the hold deck so that a mismatch sample draws the same
* values for it in both
xota vdd 0 vref sens_p vg ib_ota isns hold_ota
xpair vdd 0 vg sens_p hold_pair
xkick vdd_kick 0 vref vg ch ch_b test_h test_hb ib_kick isns crossing_kick
xcross vdd 0 vg vref ib_xcmp xflag xflag_b cross_comp
xfault vdd 0 sens_p vg ib_fltn ib_fltp fault_n fault_p fault_comp
cw_vg vg 0 15f
cw_sens_p sens_p 0 20f
cw_isns isns 0 5f

* half direction and test mode from 5 V drivers
vch ch_source 0 pwl({ch_wave})
rch ch_source ch 1k
vch_b ch_b_source 0 pwl({ch_b_wave})
rch_b ch_b_source ch_b 1k
vtest test_source 0 {{{case.test}*vdd}}
rtest test_source test_h 1k
vtest_b test_b_source 0 {{{1 - case.test}*vdd}}
rtest_b test_b_source test_hb 1k

* ramp on sens_n, pads and the sensor
vramp ramp 0 pwl({pwl(points)})
rramp ramp sens_n 1k
cpad_p sens_p 0 0.5p
cpad_n sens_n 0 0.5p
{sensor_lines(case)}

{start}
.ic {probes['start']}

.save v(sens_n) v(sens_p) v(vref) v(vg) v(ch) v(xflag) {saved} v(isns) i(vdd_kick)
.tran 0.1u {t_stop:.6g} 0 2u

.control
set wr_singlescale
set wr_vecnames
run
let idd_kick = -i(vdd_kick)
wrdata core.dat v(sens_n) v(sens_p) v(vref) v(vg) v(ch) v(xflag) {saved} v(isns) idd_kick
.endc
.end
"""


def trip_deck():
    """The crossing comparator alone, VG swept slowly through VREF both ways."""
    return front("Crossing comparator trip points") + """
vvg vg_source 0 pwl(0 2.7 1m 2.3 2m 2.7)
rvg vg_source vg 1k
xcross vdd 0 vg vref ib_xcmp xflag xflag_b cross_comp
cw_xflag xflag 0 20f
vhalf half 0 {vdd/2}
.save v(vg) v(xflag) v(half)
.tran 2u 2m 0 2u

.control
run
let half = v(half)[0]
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(xflag)=half rise=1 from=0 to=1m
meas tran t_fall when v(xflag)=half fall=1 from=1m to=2m
if t_rise < 0
  echo "error: no XFLAG rise on the falling sweep"
  quit 1
end
if t_fall < 0
  echo "error: no XFLAG fall on the rising sweep"
  quit 1
end
meas tran trip_down find v(vg) at=t_rise
meas tran trip_up find v(vg) at=t_fall
echo "trip_down = $&trip_down"
echo "trip_up = $&trip_up"
.endc
.end
"""


def trip_points(folder):
    """VG at which XFLAG rises (falling VG) and falls (rising VG), from the comparator alone."""
    work = folder / "trip"
    work.mkdir(parents=True, exist_ok=True)
    write_spiceinit(work, ROOT / "build" / "nanowire.osdi")
    print("core_run: trip: crossing comparator thresholds", flush=True)
    found = {}
    for line in ngspice(work, "trip", trip_deck()).splitlines():
        name, _, value = line.partition(" = ")
        if name in ("trip_down", "trip_up"):
            found[name] = float(value)
    if len(found) != 2:
        raise MeasureError(f"no comparator trip points, see {work / 'trip.log'}")
    return found["trip_down"], found["trip_up"]


def ngspice(work, name, text):
    (work / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {work / (name + '.log')}")
    # A failed operating point falls back to a transient start that ignores the initial states.
    if "Transient op started" in log:
        raise MeasureError(f"no operating point, see {work / (name + '.log')}")
    return log


def simulate(folder, case):
    work = folder / case.name
    work.mkdir(parents=True, exist_ok=True)
    write_spiceinit(work, ROOT / "build" / "nanowire.osdi")
    print(f"core_run: {case.name}: {case.label}", flush=True)

    # Take VG and SENS_P from the hold loop alone, whose operating point converges at once.
    # The whole core, with its latches and nA nodes, can fail gmin and source stepping from
    # a plain node set.
    found = {}
    for line in ngspice(work, "hold", hold_deck(case)).splitlines():
        name, _, value = line.partition(" = ")
        if name in ("hold_vg", "hold_sens_p"):
            found[name] = float(value)
    if len(found) != 2:
        raise MeasureError(f"no hold loop operating point, see {work / 'hold.log'}")
    ngspice(work, "run", deck(case, found["hold_vg"], found["hold_sens_p"]))
    table = strip_vectors(read_table(work / "core.dat"))

    # The kick drives VG while any of its drive nodes is high
    probes = KICK_PROBES
    table["kick"] = [max(levels) for levels in zip(*(table[node] for node in probes["drive"]))]
    table["window"] = table[probes["window"]]
    return table


def pulses(time, values, level, start, end):
    """Rising crossings of level between start and end."""
    return [moment for moment, sign in crossings(time, values, level) if sign > 0 and start <= moment < end]


def edges(time, values, level, start, end):
    return [moment for moment, _ in crossings(time, values, level) if start <= moment < end]


def mean(time, values, start, end):
    """Time average from start to end, by the trapezoidal rule over the solver's own points,
    which crowd where anything moves."""
    picked = [(moment, value) for moment, value in zip(time, values) if start <= moment <= end]
    if len(picked) < 2:
        raise MeasureError(f"fewer than two samples between {start:.6e} and {end:.6e} s")
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(picked, picked[1:]))
    return area / (picked[-1][0] - picked[0][0])


def crossing(table, case, direction, start, end, t_ideal, trips):
    """Figures of the crossing in the half from start to end; direction +1 rising, -1 falling.

    trips holds the comparator's trip points for a falling and a rising VG.
    """
    time = table["time"]
    half_vdd = max(table["ch"]) / 2
    sens_n, sens_p, vg, vref = table["sens_n"], table["sens_p"], table["vg"], table["vref"]
    vcross = direction * case.vcross

    # Rest level of SENS_P just before the crossing, where the loop still tracks
    rest = mean(time, sens_p, t_ideal - 0.3e-3, t_ideal - 0.25e-3)
    wire = [n - p for n, p in zip(sens_n, [rest] * len(sens_n))]
    ideal = [moment for moment, _ in crossings(time, wire, vcross) if start <= moment < end]
    if not ideal:
        raise MeasureError("the ramp never reaches the crossing")
    ideal = ideal[0]

    # Count full kick pulses, each starting where it rose through a tenth of the supply,
    # before VG has moved
    rises = pulses(time, table["kick"], 0.2 * half_vdd, start, end)
    runs = [max(moment for moment in rises if moment <= full)
            for full in pulses(time, table["kick"], half_vdd, start, end)]
    flags = edges(time, table["xflag"], half_vdd, max(start, ideal - 0.4e-3), end)
    result = {"pulses": len(runs), "flag_edges": len(flags)}
    if not flags:
        # A crossing that XFLAG misses is a measured failure: its counts still go to the rows.
        print(f"core_run: {case.name}: no XFLAG edge at the {'forward' if direction > 0 else 'backward'} "
              "crossing", flush=True)
        return result
    t_flag = flags[0]
    result["excursion_mv"] = 1e3 * max(abs(p - rest) for moment, p in zip(time, sens_p)
                                       if ideal - 0.3e-3 <= moment < t_flag + 0.1e-3)
    scale = direction * 1e3
    result["shift_mv"] = scale * (value_at(time, sens_n, t_flag) - value_at(time, sens_n, ideal))
    if runs:
        t_kick = runs[0]
        passed = [moment for moment, _ in crossings(time, [g - r for g, r in zip(vg, vref)], 0.0)
                  if t_kick <= moment <= t_flag + 1e-9]
        t_vref = passed[0] if passed else t_flag
        result["error_mv"] = scale * (value_at(time, sens_p, t_kick) - value_at(time, vref, t_kick))
        # The memory samples the OTA's output current as the window after the CH edge ends
        sampled = [moment for moment, sign in crossings(time, table["window"], half_vdd)
                   if sign < 0 and start < moment < t_kick]
        if sampled:
            # Trigger error: SENS_P at the kick against SENS_P where the memory sampled its rest
            result["trigger_mv"] = scale * (value_at(time, sens_p, t_kick) - value_at(time, sens_p, sampled[-1]))
        result["lag_mv"] = scale * (value_at(time, sens_n, t_kick) - value_at(time, sens_n, ideal))
        result["travel_mv"] = scale * (value_at(time, sens_n, t_vref) - value_at(time, sens_n, t_kick))
        result["comp_mv"] = scale * (value_at(time, sens_n, t_flag) - value_at(time, sens_n, t_vref))
        ends = [moment for moment, sign in crossings(time, table["kick"], half_vdd) if sign < 0 and moment > t_kick]
        if ends:
            landing = value_at(time, vg, ends[0])
            result["landing_mv"] = 1e3 * (landing - value_at(time, vref, ends[0]))
            # VG must land past the comparator's trip point: below it on a rising half, above on a falling one
            trip = trips[0] if direction > 0 else trips[1]
            result["landing_margin_mv"] = scale * (trip - landing)
    return result


def main():
    try:
        folder = signoff_folder("core_run", ROOT / "build" / "runs" / "core")
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 1

    # Run only the cases named on the command line, if any
    chosen = [case for case in CASES if case.name in sys.argv[1:]] or CASES

    status = 0
    try:
        trips = trip_points(folder)
    except MeasureError as error:
        print(f"core_run: trip: {error}", file=sys.stderr)
        return 1
    figure("trip_down_mv", 1e3 * (trips[0] - 2.5))
    figure("trip_up_mv", 1e3 * (trips[1] - 2.5))

    counts = []
    ratios = []
    margins = []
    landed = True
    symmetric = True
    for case in chosen:
        try:
            table = simulate(folder, case)
        except (MeasureError, KeyError) as error:
            print(f"core_run: {case.name}: {error}", file=sys.stderr)
            status = 1
            continue
        _, ch_rise, ch_fall, t_forward, t_backward, t_stop = schedule(case)
        total_edges = 0
        triggers = []
        for label, direction, start, end, t_ideal in (("f", 1, ch_rise, ch_fall, t_forward),
                                                      ("b", -1, ch_fall, t_stop, t_backward)):
            try:
                result = crossing(table, case, direction, start, end, t_ideal, trips)
            except (MeasureError, KeyError) as error:
                print(f"core_run: {case.name} {label}: {error}", file=sys.stderr)
                status = 1
                continue
            for key, value in result.items():
                figure(f"{case.name}_{label}_{key}", value)
            counts.append(result["pulses"])
            total_edges += result["flag_edges"]
            if "trigger_mv" in result:
                triggers.append(result["trigger_mv"])
            if "landing_margin_mv" in result:
                margins.append(result["landing_margin_mv"])
            else:
                # A crossing without a landing is a measured failure: the landing row gets no value
                print(f"core_run: {case.name} {label}: no landing", file=sys.stderr)
                landed = False
        figure(f"{case.name}_flag_edges", total_edges)
        # Forward and backward trigger errors against each other, 1 when equal
        if len(triggers) == 2 and min(triggers) > 0:
            ratio = min(triggers) / max(triggers)
            figure(f"{case.name}_trigger_ratio", ratio)
            if not case.recovery:
                ratios.append(ratio)
        elif not case.recovery:
            # A case without a trigger each way is a measured failure: the symmetry row gets no value
            print(f"core_run: {case.name}: no trigger error in both directions", file=sys.stderr)
            symmetric = False
        idd = table["idd_kick"]
        figure(f"{case.name}_idd_kick_ua", 1e6 * mean(table["time"], idd, 0, t_stop))
        figure(f"{case.name}_idd_kick_peak_ua", 1e6 * max(idd))

    if counts:
        figure("kick_pulses_max", max(counts))
        figure("kick_pulses_min", min(counts))
    if ratios and symmetric:
        figure("trigger_ratio_min", min(ratios))
    if margins and landed:
        figure("landing_margin_min_mv", min(margins))
    return status


if __name__ == "__main__":
    sys.exit(main())
