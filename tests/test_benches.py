"""Tests of the row bench decks."""

import re
from pathlib import Path

import pytest

from lorimp import bench
from lorimp.bench import grid_lines

BENCHES = Path(__file__).resolve().parent.parent / "benches"
PULSE_BENCHES = ["bpsk.sp", "wake.sp"]


def deck(name):
    return (BENCHES / name).read_text()


@pytest.mark.parametrize("name", ["tune.sp", "bpsk.sp", "wake.sp", "energy.sp", "standby.sp"])
def test_tight_error_control(name):
    print(f"checking the transient options of {name}")
    assert re.search(r"^\.options\s+trtol=1\s+reltol=1e-4\s*$", deck(name), re.MULTILINE)


@pytest.mark.parametrize("name", PULSE_BENCHES + ["energy.sp"])
def test_maximum_step_at_most_50_ps(name):
    print(f"checking the maximum step of {name}")
    match = re.search(r"^\.tran\s+\S+\s+\S+\s+\S+\s+(\d+(?:\.\d+)?)p\s*$", deck(name), re.MULTILINE)
    assert match and float(match.group(1)) <= 50


@pytest.mark.parametrize("name", PULSE_BENCHES)
def test_time_point_grid_is_current(name):
    print(f"checking the time point grid of {name}")
    assert "\n".join(grid_lines()) in deck(name)


# includes that the signoff netlist replaces
def test_own_copies_drops_only_what_the_netlist_defines(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tx_core a b\n.ends\n.subckt power_header a\n.ends\n")
    lines = [".include spice/tx_core.spice", ".include spice/lorimp_tx.spice", "R1 a b 1"]
    assert bench.own_copies(lines, netlist) == [".include spice/lorimp_tx.spice", "R1 a b 1"]


def test_own_copies_keeps_everything_for_an_empty_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    lines = [".include spice/tx_core.spice", ".include spice/lorimp_tx.spice"]
    assert bench.own_copies(lines, netlist) == lines
