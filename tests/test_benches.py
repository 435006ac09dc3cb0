"""Tests of the row bench decks."""

import re
from pathlib import Path

import pytest

from lorimp import band, bench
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


# band record written from a nominal tune run
def tune_log(folder, corner, lines):
    path = folder / "spec" / "tune" / corner
    path.mkdir(parents=True)
    (path / "command.log").write_text("\n".join(lines) + "\n")


def test_band_settings_read_from_a_tune_log(tmp_path):
    tune_log(tmp_path, "tt", ["tune at tt, 9 VCTRL settings",
                              "band 235 ps: VCTRL 0.4500 V, duration 242.1 / 227.8 ps",
                              "band 210 ps: VCTRL 0.2902 V, duration 214.7 / 204.3 ps",
                              "band 260 ps: VCTRL 0.5832 V, duration 268.7 / 251.1 ps"])
    assert band.settings(tmp_path, "tt") == [0.2902, 0.4500, 0.5832]


@pytest.mark.parametrize("lines", [[], ["band 210 ps: VCTRL 0.2902 V", "band 235 ps: VCTRL x V"]])
def test_band_settings_refuse_a_short_or_garbled_log(tmp_path, lines):
    tune_log(tmp_path, "tt", lines)
    with pytest.raises(SystemExit):
        band.settings(tmp_path, "tt")


def test_band_settings_refuse_a_missing_log(tmp_path):
    with pytest.raises(SystemExit):
        band.settings(tmp_path, "tt")
