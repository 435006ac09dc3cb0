"""Tests of the row bench decks."""

import re
from pathlib import Path

import pytest

from lorimp import bench
from lorimp.bench import SimulationError, grid_lines
from lorimp.benches import tune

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


# recorded band settings of the mismatch samples
def write_band(path, text):
    path.write_text(text)
    return path


def test_recorded_band_reads_three_settings(tmp_path, monkeypatch):
    record = write_band(tmp_path / "band.toml", "[tt]\nvctrl = [0.29, 0.45, 0.58]\n")
    monkeypatch.setattr(tune, "BAND", record)
    assert tune.recorded_band("tt") == [0.29, 0.45, 0.58]


@pytest.mark.parametrize("text", ["", "[tt]\nvctrl = [0.29, 0.45]\n", "[ss_hot]\nvctrl = [0.1, 0.2, 0.3]\n"])
def test_recorded_band_refuses_missing_or_short_records(tmp_path, monkeypatch, text):
    record = write_band(tmp_path / "band.toml", text)
    monkeypatch.setattr(tune, "BAND", record)
    with pytest.raises(SimulationError):
        tune.recorded_band("tt")


def test_recorded_band_refuses_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setattr(tune, "BAND", tmp_path / "absent.toml")
    with pytest.raises(SimulationError):
        tune.recorded_band("tt")
