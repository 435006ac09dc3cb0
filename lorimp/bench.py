"""Compose and run transient decks of the whole transmitter, inside or outside signoff."""

import copy
import os
import re
import subprocess
from pathlib import Path

from lorimp.corners import ROOT, corners, header

GRID_STEP = 7.5e-12
GRID_SPAN = (0.2e-9, 3e-9)
FIRST_EDGE = 50e-9
PERIOD = 100e-9
CELLS = ["clock_receiver", "delay_cell", "impulse_former", "bpsk_modulator",
         "output_driver_p", "output_driver_n", "pulse_shaper", "power_header"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(RuntimeError):
    """ngspice failed, reported an error, or left out a result."""


class Setting:
    """Corner, supply and run folder, from signoff's environment or from arguments."""

    def __init__(self, corner=None, folder=None, extracted=None):
        self.signoff = "SIGNOFF_HEADER" in os.environ
        self.extracted = Path(extracted) if extracted else None
        if self.signoff:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.seed = os.environ.get("SIGNOFF_SEED", "")
        else:
            self.corner = corner or "tt"
            self.vdd = float(corners()[self.corner]["vdd"])
            self.folder = Path(folder or ROOT / "build" / "runs" / self.corner).resolve()
            self.seed = ""
        self.folder.mkdir(parents=True, exist_ok=True)

    def moved(self, name):
        """The same setting in a run folder of its own below this one."""
        other = copy.copy(self)
        other.folder = self.folder / name
        other.folder.mkdir(parents=True, exist_ok=True)
        return other

    @property
    def sample(self):
        return bool(self.seed)

    @property
    def netlist(self):
        """The cells file that a deck in this setting includes."""
        if self.signoff:
            return getattr(self, "cells", None) or Path(os.environ["SIGNOFF_NETLIST"])
        return self.folder / "cells.spice"

    def leaves(self, name):
        """A run folder whose netlist holds the leaf blocks alone, for schematic-level runs."""
        other = self.moved(name)
        if self.signoff:
            text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            text = re.sub(r"(?ims)^\.subckt\s+tx_core\b.*?^\.ends\b[^\n]*\n?", "", text)
            other.cells = other.folder / "leaves.spice"
            other.cells.write_text(text)
        else:
            other.extracted = None
        return other

    def preamble(self):
        """Model header and cells for a deck in this setting."""
        if self.signoff:
            return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {self.netlist}"]
        if self.extracted:
            # the extracted core stands in for its blocks, the rest stays schematic
            text = self.extracted.read_text() + "".join(
                (ROOT / "spice" / f"{cell}.spice").read_text() for cell in ("power_header", "pulse_shaper"))
        else:
            text = "".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in CELLS)
        self.netlist.write_text(text)
        (self.folder / "header.spice").write_text(header(self.corner))
        return [f".include {self.folder / 'header.spice'}", f".include {self.netlist}"]


class Sample(Setting):
    """A fixed-seed mismatch sample of a setting, in a run folder of its own."""

    def __init__(self, base, seed):
        self.__dict__.update(base.moved(f"sample_{seed}").__dict__)
        self.seed = str(seed)

    def preamble(self):
        lines = super().preamble()
        if self.signoff:
            # signoff's header for this corner, with the kit's mismatch switch on
            text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            text, switched = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$",
                                     ".param MC_MM_SWITCH=1", text)
            # the seed line also carries the [spice] options, such as klu, which stay
            text, seeded = re.subn(r"(?im)^\.option\s+seed\s*=\s*\d+(\s.*)?$",
                                   lambda line: f".option seed={self.seed}{line.group(1) or ''}", text)
            if switched != 1 or seeded != 1:
                raise SimulationError("the corner header has no mismatch switch or seed line to set")
        else:
            text = header(self.corner, mismatch=True, seed=int(self.seed))
        path = self.folder / "header.spice"
        path.write_text(text)
        return [f".include {path}", lines[1]]


def grid_lines(edges=None, span=GRID_SPAN):
    """A source whose breakpoints place a time point every 7.5 ps after each rising CLK edge.

    With edges given, the points follow those edges only; otherwise they repeat every
    clock period.
    """
    # The truncation error control leaves up to 16 ps between the saved points on the
    # slow tail of a long pulse at ss, and the measurements refuse more than 5 ps.
    # PWL breakpoints force the points. ngspice cuts its step after each breakpoint, so
    # breakpoints 7.5 ps apart left the saved points at most 4.2 ps apart at tt; at 5 ps
    # they gave twice the points for the same figures (design notes).
    count = round((span[1] - span[0]) / GRID_STEP)
    points = ["0 0"]
    for edge in (edges or [FIRST_EDGE]):
        for index in range(count + 1):
            moment = edge + span[0] + index * GRID_STEP
            points.append(f"{moment * 1e9:.3f}n 0")
    if not edges:
        points.append(f"{PERIOD * 1e9:.0f}n 0")
    lines = []
    for index in range(0, len(points), 16):
        lines.append(("Vgrid grid 0 PWL(" if index == 0 else "+ ") + " ".join(points[index:index + 16]))
    lines[-1] += ")" if edges else ") r=0"
    return lines + ["Rgrid grid 0 1k"]


def absolute_includes(lines):
    """Point project-relative .include lines at the project."""
    result = []
    for line in lines:
        match = re.match(r"^(\s*\.include\s+)(\S+)(.*)$", line, re.IGNORECASE)
        if match and not Path(match.group(2)).is_absolute():
            line = f"{match.group(1)}{ROOT / match.group(2)}{match.group(3)}"
        result.append(line)
    return result


def defined(path):
    """Names of the subcircuits that a netlist file defines."""
    text = Path(path).read_text()
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def own_copies(lines, netlist):
    """Drop the template's includes of subcircuits that the given netlist already defines."""
    # Under signoff the netlist holds the extracted core, and a second definition from
    # spice/ would be ignored by ngspice with only a warning.
    given = defined(netlist)
    kept = []
    for line in lines:
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and (ROOT / match.group(1)).is_file():
            names = defined(ROOT / match.group(1))
            if names and names <= given:
                continue
        kept.append(line)
    return kept


def run(setting, name, template, extra, timeout=3600):
    """Write template plus extra lines as deck NAME in the run folder, run it, return figures."""
    lines = (ROOT / template).read_text().splitlines()
    preamble = setting.preamble()
    body = own_copies(lines[1:], setting.netlist)
    deck = [lines[0], *preamble, *absolute_includes(body), *extra, ".end"]
    return parse_figures(execute(setting.folder, name, deck, timeout), special=False)


def execute(folder, name, deck, timeout=3600):
    """Write deck lines as NAME.sp in folder, run ngspice on it, return its output."""
    deck = [line for line in deck if line.strip().lower() != ".end"] + [".end"]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                stdin=subprocess.DEVNULL, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}; see {name}.log")
    for line in log.splitlines():
        if line.startswith("Error") or "failed!" in line or "Timestep too small" in line:
            raise SimulationError(f"{name}: {line.strip()}")
    return result.stdout


def parse_figures(text, special=True):
    """Lines 'name = number' as a dict; nan and inf only where special is set."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and (special or match.group(2) not in ("nan", "inf")):
            figures[match.group(1)] = float(match.group(2))
    return figures
