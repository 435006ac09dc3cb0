"""Run a plain ngspice deck of the project at one corner, in a run folder of its own."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from lorimp.bench import CELLS, absolute_includes, defined, parse_figures
from lorimp.corners import ROOT, condition_header, corners, header

KIT_LIBRARY = Path("sky130A") / "libs.tech" / "ngspice" / "sky130.lib.spice"


def kit_header(corner, mismatch=False, seed=1):
    """The kit's own ngspice library in place of the project's model files.

    corner is a [[corner]] entry or a condition. The library's process sections
    carry typical resistors and capacitors only.
    """
    if mismatch:
        raise RuntimeError("the kit library option runs the nominal circuit only, without --mismatch")
    passives = [kind for kind in ("res", "cap") if corner.get(kind) in ("high", "low")]
    if passives:
        raise RuntimeError(f"the kit's library has no {' or '.join(passives)} corner, "
                           f"so use a corner with typical passives (tt)")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    library = Path(root) / KIT_LIBRARY
    if not library.is_file():
        raise RuntimeError(f"no kit library at {library}")
    lines = [f".lib {library} {corner['process']}",
             f".option seed={seed}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def missing_cells(lines):
    """Includes of the leaf blocks below tx_core that a row deck leaves to signoff."""
    given = set()
    for line in lines:
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and Path(match.group(1)).is_file():
            given |= defined(match.group(1))
        match = re.match(r"^\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if match:
            given.add(match.group(1).lower())
    if not given & {"tx_core", "lorimp_tx"}:
        return []
    return [f".include {ROOT / 'spice' / f'{cell}.spice'}" for cell in CELLS if cell not in given]


def no_bin(log):
    """The device that ngspice found no binned model for, with its size, or None."""
    lines = log.splitlines()
    for index, line in enumerate(lines[1:], 1):
        if "could not find a valid modelname" in line:
            # ngspice echoes the expanded instance line, as m.PATH.MODEL, with sizes in um
            instance = lines[index - 1]
            device = instance.split()[0].split(".", 1)[-1].rsplit(".", 1)[0] if instance.split() else "a device"
            sizes = dict(re.findall(r"\b([wl])=\s*(\S+)", instance))
            if {"w", "l"} <= set(sizes):
                return f"{device} (w = {float(sizes['w']):g} um, l = {float(sizes['l']):g} um)"
            return device
    return None


def prepare(deck, corner, folder, mismatch=False, seed=1, condition=None, kit_library=False):
    """Write the deck into folder with the corner header, the cells it lacks and absolute includes.

    A condition (process, vdd, temp, res, cap) stands in for a named corner.
    """
    folder.mkdir(parents=True, exist_ok=True)
    lines = Path(deck).read_text().splitlines()
    if kit_library:
        models = kit_header(condition or corners()[corner], mismatch, seed)
    elif condition is None:
        models = header(corner, mismatch, seed)
    else:
        models = condition_header(condition, mismatch, seed)
    body = absolute_includes(lines[1:])
    out = [lines[0], models, *missing_cells(body), *body]
    path = folder / "run.sp"
    path.write_text("\n".join(out) + "\n")

    # hold ngspice to one thread even where the deck forgets it
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return path


def run(deck, corner="tt", folder=None, mismatch=False, seed=1, timeout=1800, condition=None,
        kit_library=False):
    """Run the deck and return its printed figures as a dict; raise on any failure."""
    name = Path(deck).stem
    folder = Path(folder or ROOT / "build" / "runs" / name / corner)
    path = prepare(deck, corner, folder, mismatch, seed, condition, kit_library)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                stdin=subprocess.DEVNULL, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice ran past {timeout} s on {deck} at {corner}") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines()
              if line.startswith("Error") or "Timestep too small" in line]
    unbinned = no_bin(log)
    if unbinned:
        raise RuntimeError(f"the models on {deck} at {corner} have no size bin for {unbinned}; "
                           f"see {folder / 'run.log'}")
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
    parser.add_argument("--kit-library", action="store_true",
                        help="models from the kit's own sky130.lib.spice, as a user of the IP has them")
    args = parser.parse_args()
    if args.kit_library:
        print(f"{args.deck} at {args.corner} through {KIT_LIBRARY}", flush=True)
    try:
        figures, folder = run(args.deck, args.corner, args.folder, args.mismatch, args.seed,
                              kit_library=args.kit_library)
    except RuntimeError as error:
        print(f"failed: {error}", file=sys.stderr)
        return 1
    print(f"run folder {folder}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
