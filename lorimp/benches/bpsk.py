"""Count missing, extra and wrong-polarity pulses in the BPSK bench."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lorimp import measure

WINDOW = 4e-9
PRESENT = 50e-3
LOBE = 0.1
WAKE_LEAD = 20e-9
TAIL = 1e-6
NODES_LIMIT = 50e-3
SAME_EVENT = 1e-9
RAILS = ("xtx.vddv", "xtx.vddp", "xtx.vddn", "xtx.drvp", "xtx.drvn")
CORE = ("xtx.xcore.", "m.xtx.xcore.")
NAMED = ("x", "y", "xp", "yp", "xn", "yn", "xdriverp_xg", "xdriverp_yg", "xdrivern_xg", "xdrivern_yg")


def clock_edges(time, clock, level, rising=True):
    above = clock > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    return [time[i] + (level - clock[i]) * (time[i + 1] - time[i]) / (clock[i + 1] - clock[i])
            for i in index]


def level_at(time, value, moment):
    return float(np.interp(moment, time, value))


def enable_edges(time, enable, level):
    """The single rise and the later single fall of EN."""
    if enable[0] > level:
        raise measure.TraceError("enable is high from the start, so the wake is not checked")
    rises = clock_edges(time, enable, level)
    falls = clock_edges(time, enable, level, rising=False)
    if not rises:
        raise measure.TraceError("enable never rises")
    if not falls:
        raise measure.TraceError("enable never falls, so the disabled tail is not checked")
    if len(rises) > 1 or len(falls) > 1 or falls[0] < rises[0]:
        raise measure.TraceError("enable must rise once and fall once after that")
    return rises[0], falls[0]


def check_timing(time, rises, falls, wake, sleep):
    """Refuse a trace without the wake lead, the pattern or the whole disabled tail."""
    if len(rises) < 2 or not falls:
        raise measure.TraceError("too few clock edges in the trace")
    pattern = [moment for moment in rises if wake < moment < sleep]
    if len(pattern) < 2:
        raise measure.TraceError("fewer than two rising clock edges while enabled")
    lead = pattern[0] - wake
    if lead < WAKE_LEAD:
        raise measure.TraceError(f"enable rises {lead * 1e9:.1f} ns before the first edge, "
                                 f"less than {WAKE_LEAD * 1e9:.0f} ns")
    tail = time[-1] - sleep
    if tail < TAIL - 1e-12:
        raise measure.TraceError(f"the trace ends {tail * 1e9:.0f} ns after enable falls, "
                                 f"short of {TAIL * 1e9:.0f} ns")

    # the clock must keep running through the tail
    period = float(np.median(np.diff(rises)))
    disabled = [moment for moment in rises if moment > sleep]
    if len(disabled) < round(TAIL / period) - 1:
        raise measure.TraceError(f"only {len(disabled)} rising clock edges after enable falls")
    if rises[-1] + WINDOW > time[-1] or falls[-1] + WINDOW > time[-1]:
        raise measure.TraceError("the trace stops inside the window of its last clock edge")
    return pattern


def lobe_events(time, out, quiet, limit):
    """Start time and peak of each group of samples above the limit outside the pulse windows."""
    index = np.flatnonzero(quiet & (np.abs(out) > limit))
    if index.size == 0:
        return []
    breaks = np.flatnonzero(np.diff(time[index]) > SAME_EVENT) + 1
    return [(float(time[group[0]]), float(np.max(np.abs(out[group]))))
            for group in np.split(index, breaks)]


def count_errors(trace):
    """Figures of the pattern: errors, pulses sent, least peak-to-peak, settled peak and lobes."""
    time, out = trace["time"], trace["v(out)"]
    clock, data, enable = trace["v(clk)"], trace["v(data)"], trace["v(en)"]
    vdd = float(np.max(clock))
    if vdd < 0.5:
        raise measure.TraceError(f"the clock never swings ({vdd:.3f} V)")
    rises = clock_edges(time, clock, vdd / 2)
    falls = clock_edges(time, clock, vdd / 2, rising=False)
    wake, sleep = enable_edges(time, enable, vdd / 2)
    pattern = check_timing(time, rises, falls, wake, sleep)

    # one pulse of the wanted polarity on each rising edge while enabled
    errors, amplitudes, peaks = 0, [], []
    for number, moment in enumerate(pattern):
        stop = moment + WINDOW
        wanted = 1 if level_at(time, data, moment) > vdd / 2 else -1
        inside = (time >= moment) & (time <= stop)
        swing = float(np.ptp(out[inside]))
        peaks.append(float(np.max(np.abs(out[inside]))))
        if swing < PRESENT:
            print(f"edge {number}: missing pulse ({swing * 1e3:.1f} mV)")
            errors += 1
            continue
        seen = measure.polarity(time, out, moment, stop)
        amplitudes.append(swing)
        if seen != wanted:
            print(f"edge {number}: polarity {seen:+d}, wanted {wanted:+d}")
            errors += 1
        else:
            print(f"edge {number}: polarity {seen:+d}, {swing * 1e3:.1f} mV")

    # The settled peak is the median of the pulses' largest magnitudes, leaving out the
    # first pulse after the wake, so neither the wake nor one bad pulse can move it.
    settled = float(np.median(peaks[1:]))
    if settled < PRESENT / 2:
        raise measure.TraceError(f"no settled pulse to scale the lobe limit ({settled * 1e3:.1f} mV)")
    limit = LOBE * settled

    # every lobe outside the enabled pulse windows
    quiet = np.ones_like(time, dtype=bool)
    for moment in pattern:
        quiet &= ~((time >= moment) & (time <= moment + WINDOW))
    falling = 0
    for start, peak in lobe_events(time, out, quiet, limit):
        on_fall = any(moment <= start <= moment + WINDOW for moment in falls)
        falling += on_fall
        if start < pattern[0]:
            place = "before the first pulse"
        elif start > sleep:
            place = "after enable fell"
        elif on_fall:
            place = "between pulses"
        else:
            place = "extra pulse between pulses"
        if on_fall:
            place += ", on a falling clock edge"
        print(f"lobe of {peak * 1e3:.1f} mV ({100 * peak / settled:.1f}% of settled) "
              f"at {start * 1e9:.2f} ns, {place}")
        errors += 1
    quiet_peak = float(np.max(np.abs(out[quiet]))) if np.any(quiet) else 0.0
    print(f"{sum(1 for moment in rises if moment > sleep)} rising edges in the disabled tail, "
          f"largest lobe outside the pulses {quiet_peak * 1e3:.1f} mV")
    return {
        "errors": errors,
        "sent": len(pattern),
        "least": min(amplitudes) if amplitudes else 0.0,
        "settled": settled,
        "quiet": quiet_peak / settled,
        "falling": falling,
        "wake": wake,
    }


def nodes_before_wake(trace, wake):
    """Name and level of the highest gated rail or core node before enable rises."""
    names = [name for name in trace if name in RAILS or name.startswith(CORE)]
    missing = [name for name in RAILS + tuple(CORE[0] + node for node in NAMED) if name not in trace]
    if missing:
        raise measure.TraceError(f"the node trace lacks {', '.join(missing)}")
    time = trace["time"]
    if time[-1] < wake - 1e-9:
        raise measure.TraceError(f"the node trace stops {(wake - time[-1]) * 1e9:.1f} ns before enable rises")
    before = time <= wake
    levels = {name: float(np.max(np.abs(trace[name][before]))) for name in names}
    worst = max(levels, key=levels.get)
    return worst, levels[worst]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args()
    folder = Path(args.folder or os.environ["SIGNOFF_DIR"])
    try:
        count = count_errors(measure.read_trace(folder / "bpsk.txt"))
        node, level = nodes_before_wake(measure.read_trace(folder / "bpsk_wake.txt"), count["wake"])
    except measure.TraceError as error:
        print(f"bpsk failed: {error}", file=sys.stderr)
        return 1

    print(f"highest node before enable rises: {node}")
    print(f"nodes_start_mv = {level * 1e3:.2f}")
    if level > NODES_LIMIT:
        print(f"bpsk failed: {node} starts at {level * 1e3:.1f} mV, above {NODES_LIMIT * 1e3:.0f} mV",
              file=sys.stderr)
        return 1
    print(f"pulses_sent = {count['sent']}")
    print(f"amplitude_least_mv = {count['least'] * 1e3:.2f}")
    print(f"settled_peak_mv = {count['settled'] * 1e3:.2f}")
    print(f"quiet_lobe_pct = {100 * count['quiet']:.2f}")
    print(f"falling_edge_pulses = {count['falling']}")
    print(f"bit_errors = {count['errors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
