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


def rising_edges(time, clock, level):
    above = clock > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    return [time[i] + (level - clock[i]) * (time[i + 1] - time[i]) / (clock[i + 1] - clock[i])
            for i in index]


def level_at(time, value, moment):
    return float(np.interp(moment, time, value))


def count_errors(trace):
    """Bit errors, pulses sent and the least peak-to-peak of the pulses seen."""
    time, out = trace["time"], trace["v(out)"]
    clock, data, enable = trace["v(clk)"], trace["v(data)"], trace["v(en)"]
    vdd = float(np.max(clock))
    edges = rising_edges(time, clock, vdd / 2)
    if len(edges) < 2:
        raise measure.TraceError("fewer than two clock edges in the trace")
    errors, sent, amplitudes = 0, 0, []
    for number, moment in enumerate(edges):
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
        elif np.max(np.abs(out[inside])) > QUIET:
            print(f"edge {number}: pulse after enable fell ({swing * 1e3:.1f} mV)")
            errors += 1

    # extra pulses between the windows
    bounds = [time[0] + 1e-9] + [edge for edge in edges] + [time[-1]]
    for number in range(len(bounds) - 1):
        start = bounds[number] + (WINDOW if number > 0 else 0.0)
        stop = bounds[number + 1] - 0.1e-9
        quiet = (time >= start) & (time <= stop)
        if np.any(quiet) and np.max(np.abs(out[quiet])) > QUIET:
            print(f"extra pulse between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
            errors += 1
    return errors, sent, min(amplitudes) if amplitudes else 0.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", nargs="?")
    args = parser.parse_args()
    path = Path(args.trace) if args.trace else Path(os.environ["SIGNOFF_DIR"]) / "bpsk.txt"
    errors, sent, least = count_errors(measure.read_trace(path))
    print(f"pulses_sent = {sent}")
    print(f"amplitude_least_mv = {least * 1e3:.2f}")
    print(f"bit_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
