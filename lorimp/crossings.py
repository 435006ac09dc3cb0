"""Block design benches at the range crossings."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lorimp import run_deck
from lorimp.corners import ROOT

# The passives crossings keep the typical supply and temperature, so that only the
# process of the devices and of the resistors and capacitors is crossed.
CROSSINGS = {
    "slow_cold": {"process": "ss", "vdd": 1.62, "temp": -40, "res": "high", "cap": "high"},
    "fast_hot_low_supply": {"process": "ff", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low"},
    "slow_devices_low_rc": {"process": "ss", "vdd": 1.80, "temp": 27, "res": "low", "cap": "low"},
    "fast_devices_high_rc": {"process": "ff", "vdd": 1.80, "temp": 27, "res": "high", "cap": "high"},
}
DESIGN = ROOT / "benches" / "design"
BUILD = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"
COMMAND = "make crossings"
WORKERS = 3
TIMEOUT = 3600


def run_one(deck, crossing):
    """Run one bench at one crossing; a failure comes back as its first error line."""
    folder = BUILD / crossing / deck.stem
    begin = time.monotonic()
    try:
        figures, _ = run_deck.run(deck, crossing, folder, timeout=TIMEOUT,
                                  condition=CROSSINGS[crossing])
        error = None if figures else "the bench printed no figures"

        # the benches echo "failed" or "not measured" for every measure that did not hold
        for line in (folder / "run.log").read_text().splitlines():
            if "failed" in line.lower() or "not measured" in line.lower():
                error = error or line.strip()
        if figures.get("measure_failures", 0) > 0:
            error = error or f"measure_failures = {figures['measure_failures']:g}"
    except Exception as failure:
        figures, error = {}, str(failure).splitlines()[0]
    seconds = time.monotonic() - begin
    state = f"failed: {error}" if error else f"{len(figures)} figures"
    print(f"{deck.stem} at {crossing}: {state} ({seconds:.0f} s)", flush=True)
    return {"figures": figures, "error": error, "seconds": seconds}


def number(value):
    return f"{value:.4g}"


def table(rows):
    """An RST grid table from rows of cells, the first row being the header."""
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    lines = [rule]
    for index, row in enumerate(rows):
        lines.append("| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |")
        lines.append(rule.replace("-", "=") if index == 0 else rule)
    return lines


def write_doc(benches, results, seconds, page):
    """Write the page from the results of every bench at every crossing."""
    names = list(CROSSINGS)
    lines = ["Block benches at the range crossings", "====================================", "",
             f"This page is written by ``{COMMAND}`` (``python3 -m lorimp.crossings``) and is "
             "not edited by hand.", "",
             "The named corners of the limits file move process, supply, temperature and the "
             "passives together. The runs below take each block design bench in "
             "``benches/design/`` once to the crossings that the specification's ranges also "
             "allow, on the schematic. They run outside CI, so a failure here gates nothing, "
             "and you must read the table to see where a block stops working.", "",
             f"You can repeat the runs with ``{COMMAND}``, which writes this page. "
             f"Each run has its own folder in ``build/crossings/CROSSING/BENCH/``, and "
             f"the whole set took {seconds / 60:.1f} minutes on {WORKERS} cores.", "",
             "Crossings", "---------", ""]
    rows = [["Crossing", "Devices", "Supply (V)", "Temperature (C)", "R and C"]]
    for name, condition in CROSSINGS.items():
        rows.append([name, condition["process"], f"{condition['vdd']:.2f}", str(condition["temp"]),
                     condition["res"]])
    lines += table(rows) + [""]

    lines += ["Results", "-------", "",
              "Each table gives the figures that a bench prints, in the units of their names. "
              "A bench that failed at a crossing is marked as failed with the first error line "
              "of its run.", ""]
    for deck in benches:
        title = f"{deck.stem} (``benches/design/{deck.name}``)"
        lines += [title, "~" * len(title), ""]
        cells = {name: results[(deck, name)] for name in names}
        failures = [(name, cells[name]["error"]) for name in names if cells[name]["error"]]
        keys = []
        for name in names:
            keys += [key for key in cells[name]["figures"] if key not in keys]
        if keys:
            rows = [["Figure", *names]]
            for key in keys:
                rows.append([key, *(number(cells[name]["figures"][key])
                                    if key in cells[name]["figures"] else
                                    ("failed" if cells[name]["error"] else "not printed")
                                    for name in names)])
            lines += table(rows) + [""]
        for name, error in failures:
            quoted = error.replace("`", "'")
            lines += [f"Failed at {name}: ``{quoted}``", ""]
    page.parent.mkdir(parents=True, exist_ok=True)
    page.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {page}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--bench", action="append", help="run only these benches (file stems)")
    parser.add_argument("--doc", help="page to write, build/crossings/crossings.rst with --bench")
    args = parser.parse_args()
    benches = sorted(DESIGN.glob("*.sp"))
    if args.bench:
        benches = [deck for deck in benches if deck.stem in args.bench]
    if not benches:
        print("no design benches to run", file=sys.stderr)
        return 1
    workers = max(1, min(args.workers, WORKERS))

    # run every bench at every crossing
    jobs = [(deck, crossing) for deck in benches for crossing in CROSSINGS]
    print(f"{len(jobs)} runs: {len(benches)} benches at {len(CROSSINGS)} crossings, "
          f"{workers} at a time", flush=True)
    begin = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(run_one, *job) for job in jobs}
        results = {job: future.result() for job, future in futures.items()}
    seconds = time.monotonic() - begin

    # record every result, failures too
    page = Path(args.doc) if args.doc else BUILD / "crossings.rst" if args.bench else DOC
    write_doc(benches, results, seconds, page)
    failed = sum(1 for result in results.values() if result["error"])
    print(f"{failed} of {len(jobs)} runs failed, {seconds / 60:.1f} minutes", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
