"""Edge times, windows, driver edges and OUT at both CLK edges of the pulse path."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lorimp import measure

SETTINGS = (("vctrl0", "edges_vctrl0.txt"), ("vddctrl", "edges_vddctrl.txt"))
PULSES = {"p": 250e-9, "n": 350e-9}
FALLS = {"p": 300e-9, "n": 400e-9}
WINDOW = 3e-9
LOW, MIDDLE, HIGH = 0.1, 0.5, 0.9

# figure name, vector, its rail, pulses on which it is measured
NODES = (
    ("x", "v(xtx.xcore.x)", "v(xtx.vddv)", "pn"),
    ("y", "v(xtx.xcore.y)", "v(xtx.vddv)", "pn"),
    ("xp", "v(xtx.xcore.xp)", "v(xtx.vddv)", "p"),
    ("yp", "v(xtx.xcore.yp)", "v(xtx.vddv)", "p"),
    ("xg_p", "v(xtx.xcore.xdriverp_xg)", "v(xtx.vddp)", "p"),
    ("yg_p", "v(xtx.xcore.xdriverp_yg)", "v(xtx.vddp)", "p"),
    ("xn", "v(xtx.xcore.xn)", "v(xtx.vddv)", "n"),
    ("yn", "v(xtx.xcore.yn)", "v(xtx.vddv)", "n"),
    ("xg_n", "v(xtx.xcore.xdrivern_xg)", "v(xtx.vddn)", "n"),
    ("yg_n", "v(xtx.xcore.xdrivern_yg)", "v(xtx.vddn)", "n"),
)

# driver, its vector and rail, whether its pulse rises first, sign of its first lobe at OUT
DRIVERS = {
    "p": ("drvp", "v(xtx.drvp)", "v(xtx.vddp)", True, 1),
    "n": ("drvn", "v(xtx.drvn)", "v(xtx.vddn)", False, -1),
}

# DRV edges matched between the polarities
MATCHES = (
    ("drvp_rise_drvn_fall_match_pct", ("drvp", "rise"), ("drvn", "fall")),
    ("drvp_fall_drvn_rise_match_pct", ("drvp", "fall"), ("drvn", "rise")),
)

# window name, pulse, opening and closing node
WINDOWS = (
    ("window_former_p", "p", "x", "y"),
    ("window_former_n", "n", "x", "y"),
    ("window_p", "p", "xg_p", "yg_p"),
    ("window_n", "n", "xg_n", "yg_n"),
)


class NoTransition(measure.TraceError):
    """A node that makes no full transition after the clock edge."""


def _cross(time, progress, index, level):
    """Time where progress passes level between samples index - 1 and index."""
    if time[index] - time[index - 1] > measure.RESOLUTION + 1e-15:
        raise measure.ResolutionError(f"samples {(time[index] - time[index - 1]) * 1e12:.1f} ps apart "
                                      f"at the {level:.0%} crossing")
    before, after = progress[index - 1], progress[index]
    return time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (after - before)


def _progress(value, high, low):
    """Direction of the first transition and the share of the swing made along it."""
    share = (value - low) / (high - low)
    if share[0] < LOW:
        rising = True
    elif share[0] > HIGH:
        rising = False
    else:
        raise NoTransition(f"rests at {share[0]:.0%} of the swing, between the 10 and 90% levels")
    return rising, share if rising else 1.0 - share


def _departure(progress):
    """Samples of the first departure, arrival and half swing, refusing a runt."""
    departed = np.flatnonzero(progress >= LOW)
    if departed.size == 0:
        raise NoTransition("never leaves its rest level")
    leave = departed[0]
    arrived = np.flatnonzero(progress[leave:] >= HIGH)
    returned = np.flatnonzero(progress[leave:] < LOW)
    if arrived.size == 0 or (returned.size and returned[0] < arrived[0]):
        reach = np.max(progress[leave:returned[0] + leave] if returned.size else progress[leave:])
        raise NoTransition(f"a runt that reaches {reach:.0%} of the swing")
    arrive = leave + arrived[0]
    middle = leave + np.flatnonzero(progress[leave:] >= MIDDLE)[0]
    return leave, arrive, middle


def transition(time, value, start, stop, high, low=0.0):
    """Direction, 10-90% time and half-swing time of the first full transition after start."""
    time, value = measure.window(time, value, start, stop)
    rising, progress = _progress(value, high, low)
    leave, arrive, middle = _departure(progress)
    first = _cross(time, progress, leave, LOW)
    last = _cross(time, progress, arrive, HIGH)
    return rising, last - first, _cross(time, progress, middle, MIDDLE)


def pulse_edges(time, value, start, stop, high, low=0.0):
    """Direction of the first full pulse after start and the 10-90% times of its two edges."""
    time, value = measure.window(time, value, start, stop)
    rising, progress = _progress(value, high, low)
    leave, arrive, _ = _departure(progress)
    leading = _cross(time, progress, arrive, HIGH) - _cross(time, progress, leave, LOW)

    # end the return at the first sample back below 10%, start it at the last above 90%
    returned = np.flatnonzero(progress[arrive:] < LOW)
    if returned.size == 0:
        least = np.min(progress[arrive:])
        raise NoTransition(f"never returns to its rest level, coming back no nearer than "
                           f"{least:.0%} of the swing")
    back = arrive + returned[0]
    top = arrive + np.flatnonzero(progress[arrive:back] >= HIGH)[-1]
    trailing = _cross(time, progress, back, LOW) - _cross(time, progress, top + 1, HIGH)
    return rising, leading, trailing


def excursion(time, value, start, stop):
    """Largest magnitude of a trace in the window, refusing samples more than 5 ps apart."""
    time, value = measure.window(time, value, start, stop)
    gap = np.max(np.diff(time))
    if gap > measure.RESOLUTION + 1e-15:
        raise measure.ResolutionError(f"samples {gap * 1e12:.1f} ps apart after the clock edge")
    return float(np.max(np.abs(value)))


def clock_crossing(time, clock, after, level, rising=True):
    """First crossing of level by the clock after a moment, rising or falling."""
    sign = 1 if rising else -1
    above, below = sign * clock[1:] > sign * level, sign * clock[:-1] <= sign * level
    index = np.flatnonzero((time[1:] > after) & below & above)
    if index.size == 0:
        direction = "rising" if rising else "falling"
        raise measure.TraceError(f"no {direction} clock edge after {after * 1e9:.1f} ns")
    k = index[0]
    return time[k] + (level - clock[k]) * (time[k + 1] - time[k]) / (clock[k + 1] - clock[k])


def measure_setting(trace, setting):
    """Figures of one VCTRL setting and the reports of those not measured."""
    wanted = ["v(clk)", "v(out)", "v(xtx.drvp)", "v(xtx.drvn)",
              *(node[1] for node in NODES), *(node[2] for node in NODES)]
    missing = sorted({name for name in wanted if name not in trace})
    if missing:
        raise measure.TraceError(f"the trace lacks {', '.join(missing)}")
    time, clock = trace["time"], trace["v(clk)"]
    supply = float(np.max(clock))
    out = trace["v(out)"]
    figures, failures, crossings, drive = {}, [], {}, {}

    # edge and crossing of each node on its pulses
    for pulse, moment in PULSES.items():
        edge = clock_crossing(time, clock, moment - 1e-9, supply / 2)
        for name, vector, rail, pulses in NODES:
            if pulse not in pulses:
                continue
            label = f"{name}_{pulse}" if len(pulses) > 1 else name
            high = float(np.interp(edge, time, trace[rail]))
            try:
                rising, edge_time, crossing = transition(time, trace[vector], edge, edge + WINDOW, high)
            except NoTransition as error:
                failures.append(f"{setting}_{label}: no full transition, {error}")
                continue
            print(f"{setting} {pulse.upper()} pulse: {name} {'rises' if rising else 'falls'}")
            figures[f"{label}_edge_ps"] = edge_time * 1e12
            figures[f"{label}_time_ps"] = (crossing - edge) * 1e12
            crossings[name, pulse] = crossing

        # driver swing from its rest level at the edge
        inside = (time >= edge) & (time <= edge + WINDOW)
        if pulse == "p":
            rest = float(np.interp(edge, time, trace["v(xtx.drvp)"]))
            figures["drvp_swing_mv"] = (float(np.max(trace["v(xtx.drvp)"][inside])) - rest) * 1e3
        else:
            rest = float(np.interp(edge, time, trace["v(xtx.drvn)"]))
            figures["drvn_swing_mv"] = (rest - float(np.min(trace["v(xtx.drvn)"][inside]))) * 1e3

        # measure both DRV edges of the pulse
        driver, vector, rail, rises, sign = DRIVERS[pulse]
        names = ("rise", "fall") if rises else ("fall", "rise")
        high = float(np.interp(edge, time, trace[rail]))
        try:
            rising, leading, trailing = pulse_edges(time, trace[vector], edge, edge + WINDOW, high)
            if rising != rises:
                raise NoTransition(f"{names[1]}s first, away from its rest level")
        except NoTransition as error:
            failures.append(f"{setting}_{driver}: no full pulse, {error}")
        else:
            for direction, value in zip(names, (leading, trailing)):
                figures[f"{driver}_{direction}_edge_ps"] = value * 1e12
                drive[driver, direction] = value

        # compare the precursor and OUT after the falling CLK edge with the peak
        stop = moment + WINDOW
        try:
            share, lobe = measure.precursor(time, out, edge, stop)
            peak = excursion(time, out, edge, stop)
        except measure.TraceError as error:
            failures.append(f"{setting}_precursor_{pulse}: not measured, {error}")
            failures.append(f"{setting}_fall_excursion_{pulse}: not measured, no pulse to compare with")
            continue
        print(f"{setting} {pulse.upper()} pulse: {'positive' if lobe > 0 else 'negative'} first, "
              f"peak {peak * 1e3:.1f} mV at OUT")
        if lobe == sign:
            figures[f"precursor_{pulse}_pct"] = share
        else:
            failures.append(f"{setting}_precursor_{pulse}: the pulse has the wrong polarity")
        fall = clock_crossing(time, clock, FALLS[pulse] - 1e-9, supply / 2, rising=False)
        try:
            after = excursion(time, out, fall, FALLS[pulse] + WINDOW)
            figures[f"fall_excursion_{pulse}_pct"] = 100.0 * after / peak
        except measure.TraceError as error:
            failures.append(f"{setting}_fall_excursion_{pulse}: not measured, {error}")

    # match the opening and closing DRV edges between the polarities
    for name, first, second in MATCHES:
        if first in drive and second in drive:
            figures[name] = measure.mismatch_pct(drive[first], drive[second])
        else:
            failures.append(f"{setting}_{name}: not measured, a DRV edge is missing")

    # windows between the two inputs of the former and of each output gate
    for name, pulse, opening, closing in WINDOWS:
        if (opening, pulse) in crossings and (closing, pulse) in crossings:
            figures[f"{name}_ps"] = (crossings[closing, pulse] - crossings[opening, pulse]) * 1e12
        else:
            failures.append(f"{setting}_{name}: not measured, an input makes no full transition")
    return {f"{setting}_{key}": value for key, value in figures.items()}, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args()
    folder = Path(args.folder or os.environ["SIGNOFF_DIR"])
    problems = []
    for setting, name in SETTINGS:
        try:
            figures, failures = measure_setting(measure.read_trace(folder / name), setting)
        except measure.TraceError as error:
            problems.append(f"{setting}: {error}")
            continue
        for key, value in figures.items():
            print(f"{key} = {value:.2f}")
        problems += failures
    for problem in problems:
        print(problem)
    if problems:
        print(f"edges failed: {len(problems)} figures not measured", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
