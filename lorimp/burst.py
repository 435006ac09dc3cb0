"""Energy per pulse against burst length, from empty rails."""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lorimp.bench import (Setting, SimulationError, absolute_includes, defined, execute, own_copies,
                          parse_figures)
from lorimp.benches.tune import recorded_band
from lorimp.corners import ROOT

DECK = ROOT / "benches" / "burst.sp"
LENGTHS = (1, 2, 4, 8, 16, 32)
FIGURES = ("burst_pulses", "rails_start_mv", "burst_energy_pj", "energy_per_pulse_pj")
SETTLED = ("settled_pulse_pj", "energy_ratio", "cycle_overhead_pj")

# the deck measures two settled periods only in bursts of this length or longer
SETTLED_FROM = 4

PULSES_LINE = re.compile(r"^\.param\s+pulses\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)
VCTRL_LINE = re.compile(r"^(Vvctrl\s+vctrlsource\s+0\s+)\S+\s*$", re.MULTILINE)


class InputError(ValueError):
    """A run left a log missing, failed or garbled."""


# Decks
def with_pulses(text, count):
    """The burst deck with its pulse count set."""
    if count < 1 or int(count) != count:
        raise ValueError(f"a burst holds a whole number of pulses, not {count}")
    if len(PULSES_LINE.findall(text)) != 1:
        raise InputError("the burst deck needs exactly one .param pulses line")
    return PULSES_LINE.sub(f".param pulses={int(count)}", text)


def with_vctrl(text, vctrl):
    """The burst deck with VCTRL set to another band setting."""
    if len(VCTRL_LINE.findall(text)) != 1:
        raise InputError("the burst deck needs exactly one Vvctrl line")
    return VCTRL_LINE.sub(lambda match: f"{match.group(1)}{vctrl:.4f}", text)


def simulate(setting, lengths, vctrl):
    """Run the burst deck once for each length, two at a time, in the setting's folder."""
    folder = setting.folder

    # clear the last results, so that a run that writes nothing fails
    for count in lengths:
        (folder / f"burst_{count}.log").unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    # write the decks
    preamble = setting.preamble()
    text = with_vctrl(DECK.read_text(), vctrl)
    decks = {}
    for count in lengths:
        lines = with_pulses(text, count).splitlines()
        decks[count] = [lines[0], *preamble, *absolute_includes(own_copies(lines[1:], setting.netlist))]

    # run the longest bursts first, so the two workers finish together
    def one(count):
        print(f"running the {count}-pulse burst in {folder}\n", end="", flush=True)
        start = time.monotonic()
        execute(folder, f"burst_{count}", decks[count])
        print(f"{count}-pulse burst done in {time.monotonic() - start:.0f} s\n", end="", flush=True)

    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(one, sorted(lengths, reverse=True)))


# Results
def read_run(path, count):
    """Figures of one burst run from its log; a failed, garbled or wrong run raises."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    text = path.read_text()
    for line in text.splitlines():
        if line.startswith("Error") or "failed!" in line:
            raise InputError(f"{path}: {line.strip()}")
    figures = parse_figures(text, special=False)
    names = FIGURES + (SETTLED if count >= SETTLED_FROM else ())
    missing = [name for name in names if name not in figures]
    if missing:
        raise InputError(f"{path} lacks {', '.join(missing)}")

    # check the run against its own figures
    if round(figures["burst_pulses"]) != count:
        raise InputError(f"{path} holds a burst of {figures['burst_pulses']:g} pulses, not {count}")
    if figures["rails_start_mv"] >= 50:
        raise InputError(f"{path}: the rails started at {figures['rails_start_mv']:.1f} mV")
    energy = figures["burst_energy_pj"]
    if energy <= 0 or abs(figures["energy_per_pulse_pj"] * count - energy) > 1e-3 * energy:
        raise InputError(f"{path}: burst energy {energy:g} pJ does not match its energy per pulse")
    return {name: figures[name] for name in names}


def run_source(folder):
    """Whether the runs in folder simulated the extracted core or the schematic."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise InputError(f"{cells} is missing")
    return "extracted core" if "tx_core" in defined(cells) else "schematic"


def collect(folder, lengths):
    """Figures of every burst length from the logs in folder."""
    return {count: read_run(Path(folder) / f"burst_{count}.log", count) for count in lengths}


def settled_pulse(runs):
    """Settled energy per pulse of the longest burst that measured one, in pJ."""
    measured = [count for count, figures in runs.items() if "settled_pulse_pj" in figures]
    if not measured:
        raise InputError(f"no burst of {SETTLED_FROM} pulses or more, so no settled pulse")
    return runs[max(measured)]["settled_pulse_pj"]


def table(runs, settled=None):
    """Energy of each burst and its energy per pulse against the settled pulse, if given."""
    rows = []
    for count in sorted(runs):
        figures = runs[count]
        per_pulse = figures["energy_per_pulse_pj"]
        rows.append({"pulses": count, "burst_pj": figures["burst_energy_pj"], "per_pulse_pj": per_pulse,
                     "ratio": per_pulse / settled if settled else None})
    return rows


def plot(rows, settled, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    counts = [row["pulses"] for row in rows]
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(counts, [row["per_pulse_pj"] for row in rows], "o-", label="burst from empty rails")
    axis.axhline(settled, color="grey", linestyle=":", label="settled pulse")
    axis.set_xscale("log", base=2)
    axis.set_xticks(counts)
    axis.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.set_ylim(0, None)
    axis.set_xlabel("pulses in the burst")
    axis.set_ylabel("energy per pulse (pJ)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "lorimp.burst",
                                   "Description": "Generated by python3 -m lorimp.burst"})
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", help="run folder (default build/burst/CORNER)")
    parser.add_argument("--extracted", help="extracted tx_core netlist to use in place of its blocks")
    parser.add_argument("--vctrl", type=float, help="VCTRL in V (default the recorded band middle)")
    parser.add_argument("--lengths", type=int, nargs="+", default=list(LENGTHS), help="pulses in each burst")
    parser.add_argument("--plot", help="write the plot to this PNG (doc/energy_burst.png for the datasheet)")
    parser.add_argument("--reuse", action="store_true", help="read the finished runs in the folder")
    args = parser.parse_args()
    folder = Path(args.folder).resolve() if args.folder else ROOT / "build" / "burst" / args.corner
    setting = Setting(args.corner, folder, args.extracted)

    # run the decks, then read every log back from the folder
    try:
        if not args.reuse:
            vctrl = args.vctrl if args.vctrl is not None else recorded_band(setting.corner)[1]
            source = "extracted core" if args.extracted else "schematic"
            print(f"burst runs at {setting.corner}, {source}, VCTRL = {vctrl:.4f} V, "
                  f"{', '.join(map(str, args.lengths))} pulses", flush=True)
            simulate(setting, args.lengths, vctrl)
        runs = collect(folder, args.lengths)
        source = run_source(folder)
        settled = settled_pulse(runs) if max(runs) >= SETTLED_FROM else None
        rows = table(runs, settled)
    except (SimulationError, InputError, ValueError) as error:
        print(f"burst failed: {error}", file=sys.stderr)
        return 1

    # print the table and the figures of the longest burst
    if settled:
        print(f"\nenergy per pulse at {setting.corner}, {source}, settled pulse {settled:.2f} pJ")
    else:
        print(f"\nenergy per pulse at {setting.corner}, {source}, no burst of {SETTLED_FROM} pulses "
              "or more for a settled pulse")
    print("pulses  burst (pJ)  per pulse (pJ)  against settled")
    for row in rows:
        ratio = f"{row['ratio']:15.3f}" if row["ratio"] else f"{'-':>15}"
        print(f"{row['pulses']:6d}  {row['burst_pj']:10.2f}  {row['per_pulse_pj']:14.2f}  {ratio}")
    longest = runs[max(runs)]
    for name in ("burst_energy_pj", "energy_per_pulse_pj", *SETTLED):
        if name in longest:
            print(f"{name} = {longest[name]:.4f}")
    if 1 in runs:
        print(f"single_pulse_energy_pj = {runs[1]['burst_energy_pj']:.4f}")

    if args.plot:
        if not settled:
            print(f"burst failed: the plot needs a burst of {SETTLED_FROM} pulses or more", file=sys.stderr)
            return 1
        plot(rows, settled, Path(args.plot).resolve(),
             f"Energy per pulse from empty rails at {setting.corner}, {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
