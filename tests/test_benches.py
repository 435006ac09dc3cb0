"""Tests of the row bench decks."""

import re
import sys
from pathlib import Path

import pytest

from lorimp import band, bench
from lorimp.bench import SimulationError, grid_lines
from lorimp.benches import model as model_bench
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


# band settings interpolated from the VCTRL grid
def pulse(duration):
    return {"duration": duration * 1e-12, "amplitude": 0.2, "zero": 100e-12, "peak": 3.5e9}


def grid_point(vctrl, positive, negative=None):
    """A grid point with durations in ps, or one without a full pulse where positive is None."""
    if positive is None:
        return {"vctrl": vctrl, "positive": None, "negative": None, "valid": False}
    negative = positive if negative is None else negative
    return {"vctrl": vctrl, "positive": pulse(positive), "negative": pulse(negative), "valid": True}


def linear_grid(offset, slope, split=0.0, count=13):
    """Points of mean duration offset + slope * VCTRL in ps, the polarities split apart."""
    values = tune.grid(1.8, count)
    return [grid_point(value, offset + slope * value + split, offset + slope * value - split)
            for value in values]


def test_grid_spans_zero_to_vdd():
    print("checking the VCTRL grid at 1.8 V")
    values = tune.grid(1.8)
    assert len(values) == tune.GRID
    assert values[0] == 0.0 and values[-1] == pytest.approx(1.8)


@pytest.mark.parametrize("split", [8.0, -8.0])
@pytest.mark.parametrize("descending", [False, True])
def test_band_settings_interpolate_the_mean_duration(split, descending):
    print(f"interpolating a linear grid, polarities {split:+.0f} ps apart, descending {descending}")
    # 172 + 50 * VCTRL ps puts 210, 235 and 260 ps a share of 0.07 into their intervals
    points = linear_grid(172.0, 50.0, split)
    if descending:
        points.reverse()
    assert tune.interpolate_band(points) == pytest.approx([0.76, 1.26, 1.76], abs=1e-4)


def test_band_settings_follow_a_falling_curve():
    print("interpolating a grid whose duration falls with VCTRL")
    assert tune.interpolate_band(linear_grid(300.0, -50.0)) == pytest.approx([1.8, 1.3, 0.8], abs=1e-4)


def test_band_settings_take_the_nearest_point_short_of_the_range():
    print("interpolating a grid that never reaches 210 ps")
    points = [grid_point(0.0, None), grid_point(0.15, None)] + linear_grid(230.0, 50.0)[2:]
    settings = tune.interpolate_band(points)
    assert settings == pytest.approx([0.3, 0.3, 0.6], abs=1e-4)

    # the nearest point gives 245 ps, which shows as a 35 ps miss
    band = [next(point for point in points if point["vctrl"] == pytest.approx(value)) for value in settings]
    assert tune.band_figures(band)["band_miss_ps"] == pytest.approx(35.0, abs=1e-6)


def test_band_settings_do_not_bridge_a_setting_without_pulse():
    print("interpolating a grid with a hole")
    points = [grid_point(0.3, 200.0), grid_point(0.45, None), grid_point(0.6, 230.0),
              grid_point(0.75, 250.0), grid_point(0.9, 270.0)]
    assert tune.interpolate_band(points) == pytest.approx([0.3, 0.6375, 0.825], abs=1e-4)


def test_band_settings_refuse_a_grid_without_pulses():
    print("interpolating a grid without a full pulse")
    with pytest.raises(SimulationError):
        tune.interpolate_band([grid_point(0.0, None), grid_point(0.9, None)])


# mismatch samples at the recorded settings
RECORD = "[tt]\nvctrl = [0.6828, 0.85, 1.0107]\n"


def signoff_sample(monkeypatch, tmp_path, seed="3"):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.delenv("LORIMP_SEARCH_SAMPLES", raising=False)
    monkeypatch.setattr(tune, "BAND", write_band(tmp_path / "band.toml", RECORD))
    monkeypatch.setattr(sys, "argv", ["tune"])


def fake_simulate(calls, durations):
    """A stand-in for the transient that gives each setting the duration listed, None for no pulse."""
    def simulate(setting, name, settings):
        calls.append(list(settings))
        return [grid_point(value, durations[value]) for value in settings]
    return simulate


def test_sample_runs_the_recorded_settings_once(tmp_path, monkeypatch, capsys):
    print("running a sample at the recorded settings")
    signoff_sample(monkeypatch, tmp_path)
    calls = []
    monkeypatch.setattr(tune, "simulate", fake_simulate(calls, {0.6828: 211.0, 0.85: 236.0, 1.0107: 259.0}))
    assert tune.main() == 0
    assert calls == [[0.6828, 0.85, 1.0107]]
    assert "band_miss_ps = 1.0000" in capsys.readouterr().out


def test_sample_fails_without_stepping_past_a_missing_pulse(tmp_path, monkeypatch, capsys):
    print("running a sample that loses its 210 ps pulse")
    signoff_sample(monkeypatch, tmp_path)
    calls = []
    monkeypatch.setattr(tune, "simulate", fake_simulate(calls, {0.6828: None, 0.85: 236.0, 1.0107: 259.0}))
    assert tune.main() != 0
    assert calls == [[0.6828, 0.85, 1.0107]]
    out = capsys.readouterr().out
    assert "no full pulse of both polarities at VCTRL 0.6828 V, the 210 ps setting" in out
    assert " = " not in out


# model runs without a full pulse
def test_model_runs_every_job_before_it_fails(tmp_path, monkeypatch):
    print("running the model bench with a sample that loses its pulse")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(tune, "BAND", write_band(tmp_path / "band.toml", RECORD))
    monkeypatch.setattr(sys, "argv", ["model", "--folder", str(tmp_path / "run"), "--samples", "3"])
    monkeypatch.setattr(model_bench, "shaper_response", lambda setting: {})
    monkeypatch.setattr(model_bench.jitter, "estimate", lambda setting: 1e-12)
    monkeypatch.setattr(model_bench, "report", lambda label, figures: None)
    monkeypatch.setattr(model_bench, "evaluate",
                        lambda trace, responses, jitter_rms: {"margin": 9.0, "error": 1.0, "imbalance": 2.0})
    ran = []

    def transient(setting, name, vctrl):
        ran.append((setting.folder.name, vctrl))
        return {"folder": setting.folder.name}

    monkeypatch.setattr(model_bench, "transient", transient)
    monkeypatch.setattr(model_bench, "full_pulses", lambda trace: trace["folder"] != "sample_2")
    assert model_bench.main() != 0
    assert sorted(ran) == sorted([("nominal_1", 0.6828), ("nominal_2", 0.85), ("nominal_3", 1.0107),
                                  ("sample_1", 0.85), ("sample_2", 0.85), ("sample_3", 0.85)])


# mismatch header of a sample under signoff
def signoff_header(monkeypatch, tmp_path, seed_line):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.param MC_MM_SWITCH=0\n{seed_line}\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_SEED", "1")


def test_sample_header_keeps_the_options_of_the_seed_line(tmp_path, monkeypatch):
    print("setting a sample's seed on a header whose seed line carries klu")
    signoff_header(monkeypatch, tmp_path, ".option seed=1 klu")
    sample = bench.Sample(bench.Setting(), 4)
    sample.preamble()
    text = (sample.folder / "header.spice").read_text()
    assert ".option seed=4 klu" in text.splitlines()
    assert ".param MC_MM_SWITCH=1" in text.splitlines()


def test_sample_header_without_a_seed_line_fails(tmp_path, monkeypatch):
    print("setting a sample's seed on a header that has none")
    signoff_header(monkeypatch, tmp_path, ".option klu")
    with pytest.raises(SimulationError):
        bench.Sample(bench.Setting(), 4).preamble()
