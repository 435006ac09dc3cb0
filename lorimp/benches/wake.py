"""First pulse after enable against the fifth, settled one, and how fast the rails rise."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from lorimp import measure

FIRST_EDGE = 50e-9
PERIOD = 100e-9
WINDOW = 4e-9
RAILS_LIMIT_MV = 50.0
RAILS = (("VDDV", "v(xtx.vddv)"), ("VDDP", "v(xtx.vddp)"), ("VDDN", "v(xtx.vddn)"))
SLEW_SPAN = 100e-12
AWAKE = 0.9


def rails_at_start(log):
    match = re.search(r"^rails_start_mv\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise measure.TraceError("the deck printed no rails_start_mv")
    return float(match.group(1))


def fastest_rise(time, value, start, stop, span=SLEW_SPAN):
    """Largest rise over any interval of the given span in the window, in V/s, and its start.

    The trace is taken as linear between samples. The rise over an interval then changes
    linearly between the moments where either end of the interval meets a sample, so those
    moments hold its largest value.
    """
    time, value = measure.window(time, value, start, stop)
    gap = np.max(np.diff(time))
    # allow 1 fs of rounding in the saved times, as the deck's 50 ps maximum step meets the limit
    if gap > span / 2 + 1e-15:
        raise measure.ResolutionError(f"samples {gap * 1e12:.1f} ps apart, more than half of "
                                      f"the {span * 1e12:.0f} ps span")
    starts = np.concatenate([time, time - span])
    starts = np.unique(starts[(starts >= time[0]) & (starts <= time[-1] - span)])
    if starts.size == 0:
        raise measure.TraceError(f"the window is shorter than {span * 1e12:.0f} ps")
    rise = np.interp(starts + span, time, value) - np.interp(starts, time, value)
    best = int(np.argmax(rise))
    return float(rise[best]) / span, float(starts[best])


def rail_slew(trace, start=0.0, stop=FIRST_EDGE):
    """Fastest rise of each rail up to the first CLK edge, in V/ns, and the fastest rail's name."""
    missing = [vector for vector in ("v(vdd)", *(vector for _, vector in RAILS)) if vector not in trace]
    if missing:
        raise measure.TraceError(f"the trace lacks {', '.join(missing)}")
    time = trace["time"]
    supply = float(np.interp(stop, time, trace["v(vdd)"]))
    rates = {}
    for name, vector in RAILS:
        # A rail that has not woken would give a small rate that passes any maximum.
        level = float(np.interp(stop, time, trace[vector])) / supply
        if level < AWAKE:
            raise measure.TraceError(f"{name} is at {level:.0%} of VDD at the first CLK edge, "
                                     f"below the {AWAKE:.0%} of a finished wake")
        rate, moment = fastest_rise(time, trace[vector], start, stop)
        rates[name] = rate * 1e-9
        print(f"{name} rises fastest at {rates[name]:.3f} V/ns over the "
              f"{SLEW_SPAN * 1e12:.0f} ps from {moment * 1e9:.2f} ns")
    fastest = max(rates, key=rates.get)
    return rates, fastest


def compare(trace):
    """Duration and amplitude errors of the first pulse against the fifth, in percent."""
    time, out = trace["time"], trace["v(out)"]
    figures = {}
    for name, index in (("first", 0), ("settled", 4)):
        begin = FIRST_EDGE + index * PERIOD
        figures[name] = (measure.duration(time, out, begin, begin + WINDOW),
                         measure.peak_to_peak(time, out, begin, begin + WINDOW))
        print(f"{name} pulse: {figures[name][0] * 1e12:.1f} ps, {figures[name][1] * 1e3:.1f} mV")
    duration_error = 100 * abs(figures["first"][0] - figures["settled"][0]) / figures["settled"][0]
    amplitude_error = 100 * abs(figures["first"][1] - figures["settled"][1]) / figures["settled"][1]
    return duration_error, amplitude_error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args()
    folder = Path(args.folder or os.environ["SIGNOFF_DIR"])
    try:
        start = rails_at_start((folder / "run.log").read_text())
        if start > RAILS_LIMIT_MV:
            raise measure.TraceError(f"rails start at {start:.1f} mV, above {RAILS_LIMIT_MV:.0f} mV")
        trace = measure.read_trace(folder / "wake.txt")
        if "v(out)" not in trace:
            raise measure.TraceError("the trace lacks v(out)")
        duration_error, amplitude_error = compare(trace)
        print(f"duration_error_pct = {duration_error:.3f}")
        print(f"amplitude_error_pct = {amplitude_error:.3f}")

        # find the fastest rail rise before the first CLK edge
        rates, fastest = rail_slew(trace)
    except (measure.TraceError, OSError) as error:
        print(f"wake failed: {error}", file=sys.stderr)
        return 1
    print(f"fastest rail: {fastest}")
    print(f"rail_slew_v_per_ns = {rates[fastest]:.3f}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
