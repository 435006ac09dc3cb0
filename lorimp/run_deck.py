"""Run a plain ngspice deck of the project at one corner, in a run folder of its own."""

import argparse
import subprocess
import sys
from pathlib import Path

from lorimp.bench import absolute_includes, parse_figures
from lorimp.corners import ROOT, condition_header, header


def prepare(deck, corner, folder, mismatch=False, seed=1, condition=None):
    """Write the deck into folder with the corner header and absolute includes.

    A condition (process, vdd, temp, res, cap) stands in for a named corner.
    """
    folder.mkdir(parents=True, exist_ok=True)
    lines = Path(deck).read_text().splitlines()
    if condition is None:
        models = header(corner, mismatch, seed)
    else:
        models = condition_header(condition, mismatch, seed)
    out = [lines[0], models, *absolute_includes(lines[1:])]
    path = folder / "run.sp"
    path.write_text("\n".join(out) + "\n")

    # hold ngspice to one thread even where the deck forgets it
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return path


def run(deck, corner="tt", folder=None, mismatch=False, seed=1, timeout=1800, condition=None):
    """Run the deck and return its printed figures as a dict; raise on any failure."""
    name = Path(deck).stem
    folder = Path(folder or ROOT / "build" / "runs" / name / corner)
    path = prepare(deck, corner, folder, mismatch, seed, condition)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                stdin=subprocess.DEVNULL, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice ran past {timeout} s on {deck} at {corner}") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines()
              if line.startswith("Error") or "Timestep too small" in line]
    if result.returncode != 0:
        lines = [line.strip() for line in log.splitlines() if line.strip()]
        first = f": {(errors or lines or ['no output'])[0 if errors else -1]}"
        raise RuntimeError(f"ngspice exited {result.returncode} on {deck} at {corner}{first}; "
                           f"see {folder / 'run.log'}")
    if errors:
        raise RuntimeError(f"ngspice reported errors on {deck} at {corner}: {errors[0]}")
    return parse_figures(result.stdout), folder


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    figures, folder = run(args.deck, args.corner, args.folder, args.mismatch, args.seed)
    print(f"run folder {folder}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
