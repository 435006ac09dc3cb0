"""Pulse duration against VCTRL at every corner."""

import argparse
import math
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lorimp import measure
from lorimp.bench import Setting, SimulationError
from lorimp.benches import tune
from lorimp.corners import ROOT, corners

NAME = "curve"
SETTINGS = 9
BAND = (210.0, 260.0)
EXTRACTED = ROOT / "build" / "extracted" / "tx_core.spice"
FOLDER = ROOT / "build" / "curves"
PLOT = ROOT / "doc" / "duration_vctrl.png"
GENERATOR = "python3 -m lorimp.curves"
ALTER = re.compile(r"^\s*alter\s+vvctrl\s+dc\s*=\s*(\S+)\s*$", re.IGNORECASE)
POLARITIES = (("positive", "DATA = 1", "-"), ("negative", "DATA = 0", "--"))
HEADING = f"{'corner':<8} {'VCTRL (V)':>9} {'DATA = 1 (ps)':>14} {'DATA = 0 (ps)':>14}"


class CurveError(RuntimeError):
    """A run folder that cannot give a curve: missing, stale or garbled."""


def sweep(vdd, count=SETTINGS):
    # round to the six digits that the deck holds, so that a replot prints the same settings
    return [float(f"{vdd * index / (count - 1):.6g}") for index in range(count)]


def deck_settings(folder):
    """The VCTRL settings of a run, in the order of its traces, read from its deck."""
    deck = Path(folder) / f"{NAME}.sp"
    if not deck.is_file():
        raise CurveError(f"{deck}: no such deck")
    settings = []
    for line in deck.read_text().splitlines():
        match = ALTER.match(line)
        if match:
            try:
                settings.append(float(match.group(1)))
            except ValueError:
                raise CurveError(f"{deck}: unparsed VCTRL setting '{match.group(1)}'") from None
    if not settings:
        raise CurveError(f"{deck}: sets no VCTRL")
    return settings


def check_netlist(folder, extracted_text):
    """Refuse a run folder whose cells were not taken from this extracted netlist."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise CurveError(f"{cells}: no such netlist")
    if not cells.read_text().startswith(extracted_text):
        raise CurveError(f"{cells} does not hold the current extracted core, so its traces are stale")


def read_runs(folder):
    """Both pulses at every setting of a finished run, measured from its traces."""
    points = []
    for number, value in enumerate(deck_settings(folder)):
        trace = measure.read_trace(Path(folder) / tune.trace_name(NAME, number))
        point = {"vctrl": value}
        for offset, (key, sign) in enumerate((("positive", 1), ("negative", -1)), start=1):
            start = tune.edge(offset)
            point[key] = tune.pulse_figures(trace["time"], trace["v(out)"], start, start + tune.WINDOW, sign)
        points.append(point)
    return points


def cell(pulse):
    return "no pulse" if pulse is None else f"{pulse['duration'] * 1e12:.1f}"


def table(corner, points):
    """Rows of the printed table for one corner."""
    return [f"{corner:<8} {point['vctrl']:>9.3f} {cell(point['positive']):>14} {cell(point['negative']):>14}"
            for point in points]


def durations(points, key):
    """Durations of one polarity in ps, NaN where a setting gave no pulse."""
    return [math.nan if point[key] is None else point[key]["duration"] * 1e12 for point in points]


def summary(corner, points):
    found = [value for key, _, _ in POLARITIES for value in durations(points, key) if not math.isnan(value)]
    missing = sum(1 for point in points for key, _, _ in POLARITIES if point[key] is None)
    if not found:
        return f"{corner}: no pulse at any setting"
    text = f"{corner}: {min(found):.1f} to {max(found):.1f} ps"
    if missing:
        text += f", {missing} of {2 * len(points)} pulses missing"
    return text


def plot(curves, path):
    """Duration against VCTRL, a colour per corner, with the specification band shaded."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D
    from matplotlib.patches import Patch

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.axhspan(*BAND, color="0.88", zorder=0)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    handles = []
    for index, (corner, points) in enumerate(curves.items()):
        colour = colours[index % len(colours)]
        vctrl = [point["vctrl"] for point in points]
        for key, _, style in POLARITIES:
            axis.plot(vctrl, durations(points, key), style, color=colour, marker="o", markersize=3)
        handles.append(Line2D([], [], color=colour, label=corner))

    # key the line styles and the band apart from the corners
    handles += [Line2D([], [], color="0.3", linestyle=style, label=label) for _, label, style in POLARITIES]
    handles.append(Patch(color="0.88", label=f"{BAND[0]:.0f} to {BAND[1]:.0f} ps"))
    axis.legend(handles=handles, loc="center left", bbox_to_anchor=(1.02, 0.5), fontsize=8, frameon=False)
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("duration (ps)")
    axis.set_title("Pulse duration against VCTRL, extracted core", fontsize=10)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": GENERATOR,
                                   "Description": f"Generated by {GENERATOR} from the extracted core"})
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def simulate(corner, folder, extracted, extracted_text):
    """Sweep VCTRL at one corner in its own ngspice run."""
    setting = Setting(corner, folder / corner, extracted)
    begin = time.monotonic()
    points = tune.simulate(setting, NAME, sweep(setting.vdd))

    # Check the cells again after the run, because the core can be extracted anew while it runs.
    check_netlist(setting.folder, extracted_text)
    return points, time.monotonic() - begin


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", help="corners of the limits file to run, all by default")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="extracted tx_core netlist")
    parser.add_argument("--folder", default=str(FOLDER), help="parent of the run folders, one a corner")
    parser.add_argument("--plot", default=str(PLOT))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--from-runs", action="store_true", help="replot from the traces of earlier runs")
    args = parser.parse_args()
    known = list(corners())
    chosen = args.corners or known
    unknown = [corner for corner in chosen if corner not in known]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}; the limits file has {', '.join(known)}")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    chosen = [corner for corner in known if corner in chosen]
    extracted = Path(args.extracted).resolve()
    if not extracted.is_file():
        print(f"{extracted} is missing: extract the core first "
              "(signoff extract signoff/lorimp.toml tx_core)", file=sys.stderr)
        return 1
    extracted_text = extracted.read_text()
    folder = Path(args.folder).resolve()
    curves = {}

    # replot from finished runs
    if args.from_runs:
        print(f"reading the runs in {folder}", flush=True)
        print(HEADING, flush=True)
        for corner in chosen:
            check_netlist(folder / corner, extracted_text)
            curves[corner] = read_runs(folder / corner)
            print("\n".join(table(corner, curves[corner])), flush=True)
            print(summary(corner, curves[corner]), flush=True)
        plot(curves, Path(args.plot).resolve())
        return 0

    # sweep every corner, printing each as it finishes
    print(f"sweeping VCTRL in {SETTINGS} settings at {', '.join(chosen)}, {args.jobs} at a time, "
          f"on {extracted}", flush=True)
    print(HEADING, flush=True)
    lock = threading.Lock()
    failures = {}

    def run(corner):
        try:
            points, seconds = simulate(corner, folder, extracted, extracted_text)
        except (SimulationError, CurveError, measure.TraceError) as error:
            with lock:
                failures[corner] = str(error)
                print(f"{corner}: failed: {error}", flush=True)
            return
        with lock:
            curves[corner] = points
            print("\n".join(table(corner, points)), flush=True)
            print(f"{summary(corner, points)} ({seconds / 60:.1f} min)", flush=True)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(run, chosen))
    if failures:
        print(f"{len(failures)} of {len(chosen)} corners failed, so no plot was written", file=sys.stderr)
        return 1
    plot({corner: curves[corner] for corner in chosen}, Path(args.plot).resolve())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CurveError, measure.TraceError) as error:
        print(f"curves failed: {error}", file=sys.stderr)
        sys.exit(1)
