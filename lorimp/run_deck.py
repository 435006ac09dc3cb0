"""Run a plain ngspice deck of the project at one corner, in a run folder of its own."""

import argparse
import subprocess
import sys
from pathlib import Path

from lorimp.bench import absolute_includes, parse_figures
from lorimp.corners import ROOT, header


def prepare(deck, corner, folder, mismatch=False, seed=1):
    """Write the deck into folder with the corner header and absolute includes."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = Path(deck).read_text().splitlines()
    out = [lines[0], header(corner, mismatch, seed), *absolute_includes(lines[1:])]
    path = folder / "run.sp"
    path.write_text("\n".join(out) + "\n")
    return path


def run(deck, corner="tt", folder=None, mismatch=False, seed=1, timeout=1800):
    """Run the deck and return its printed figures as a dict; raise on any failure."""
    name = Path(deck).stem
    folder = Path(folder or ROOT / "build" / "runs" / name / corner)
    path = prepare(deck, corner, folder, mismatch, seed)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck} at {corner}; see {folder / 'run.log'}")
    figures = parse_figures(result.stdout)
    errors = [line for line in result.stdout.splitlines() if line.startswith("Error")]
    if errors:
        raise RuntimeError(f"ngspice reported errors on {deck} at {corner}: {errors[0]}")
    return figures, folder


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
