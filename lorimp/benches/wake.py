"""First pulse after enable against the fifth, settled one."""

import argparse
import os
import re
import sys
from pathlib import Path

from lorimp import measure

FIRST_EDGE = 50e-9
PERIOD = 100e-9
WINDOW = 4e-9
RAILS_LIMIT_MV = 50.0


def rails_at_start(log):
    match = re.search(r"^rails_start_mv\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise measure.TraceError("the deck printed no rails_start_mv")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args()
    folder = Path(args.folder or os.environ["SIGNOFF_DIR"])
    start = rails_at_start((folder / "run.log").read_text())
    if start > RAILS_LIMIT_MV:
        print(f"rails start at {start:.1f} mV, above {RAILS_LIMIT_MV:.0f} mV", file=sys.stderr)
        return 1
    trace = measure.read_trace(folder / "wake.txt")
    time, out = trace["time"], trace["v(out)"]
    figures = {}
    for name, index in (("first", 0), ("settled", 4)):
        begin = FIRST_EDGE + index * PERIOD
        figures[name] = (measure.duration(time, out, begin, begin + WINDOW),
                         measure.peak_to_peak(time, out, begin, begin + WINDOW))
        print(f"{name} pulse: {figures[name][0] * 1e12:.1f} ps, {figures[name][1] * 1e3:.1f} mV")
    duration_error = 100 * abs(figures["first"][0] - figures["settled"][0]) / figures["settled"][0]
    amplitude_error = 100 * abs(figures["first"][1] - figures["settled"][1]) / figures["settled"][1]
    print(f"duration_error_pct = {duration_error:.3f}")
    print(f"amplitude_error_pct = {amplitude_error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
