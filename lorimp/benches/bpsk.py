"""Count missing, extra and wrong-polarity pulses in the BPSK bench."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lorimp import measure

WINDOW = 4e-9
PRESENT = 50e-3
QUIET = 25e-3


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


def largest(time, out, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.max(np.abs(out[inside]))) if np.any(inside) else 0.0


def count_errors(trace):
    """Bit errors, pulses sent, the least peak-to-peak seen and the falling-edge pulses."""
    time, out = trace["time"], trace["v(out)"]
    clock, data, enable = trace["v(clk)"], trace["v(data)"], trace["v(en)"]
    vdd = float(np.max(clock))
    rises = clock_edges(time, clock, vdd / 2)
    falls = clock_edges(time, clock, vdd / 2, rising=False)
    if len(rises) < 2 or not falls:
        raise measure.TraceError("too few clock edges in the trace")
    if rises[-1] + WINDOW > time[-1] or falls[-1] + WINDOW > time[-1]:
        raise measure.TraceError("the trace stops inside the window of its last clock edge")

    # one pulse of the wanted polarity on each rising edge while enabled
    errors, sent, disabled, amplitudes = 0, 0, 0, []
    for number, moment in enumerate(rises):
        stop = moment + WINDOW
        enabled = level_at(time, enable, moment) > vdd / 2
        inside = (time >= moment) & (time <= stop)
        swing = float(np.ptp(out[inside]))
        if enabled:
            sent += 1
            wanted = 1 if level_at(time, data, moment) > vdd / 2 else -1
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
        else:
            disabled += 1
            if largest(time, out, moment, stop) > QUIET:
                print(f"edge {number}: pulse after enable fell ({swing * 1e3:.1f} mV)")
                errors += 1
            else:
                print(f"edge {number}: no pulse, enable low")
    if not disabled:
        raise measure.TraceError("enable never falls, so the disabled edges are not checked")

    # no pulse on any falling edge
    falling = 0
    for number, moment in enumerate(falls):
        seen = largest(time, out, moment, moment + WINDOW)
        if seen > QUIET:
            print(f"falling edge {number}: pulse of {seen * 1e3:.1f} mV")
            falling += 1
    errors += falling

    # extra pulses between the edge windows
    windows = sorted((moment, moment + WINDOW) for moment in rises + falls)
    begin = time[0] + 1e-9
    for start, stop in windows + [(time[-1] + 0.1e-9, None)]:
        if largest(time, out, begin, start - 0.1e-9) > QUIET:
            print(f"extra pulse between {begin * 1e9:.1f} and {start * 1e9:.1f} ns")
            errors += 1
        begin = stop
    return errors, sent, min(amplitudes) if amplitudes else 0.0, falling


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", nargs="?")
    args = parser.parse_args()
    path = Path(args.trace) if args.trace else Path(os.environ["SIGNOFF_DIR"]) / "bpsk.txt"
    try:
        errors, sent, least, falling = count_errors(measure.read_trace(path))
    except measure.TraceError as error:
        print(f"bpsk failed: {error}", file=sys.stderr)
        return 1
    print(f"pulses_sent = {sent}")
    print(f"amplitude_least_mv = {least * 1e3:.2f}")
    print(f"falling_edge_pulses = {falling}")
    print(f"bit_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
