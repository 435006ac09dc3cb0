"""Tests of the duration curves."""

import shutil
from pathlib import Path

import pytest

from lorimp import curves, measure

CASE = Path(__file__).resolve().parent / "cases" / "curves_tt"


def copy_case(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(CASE, folder)
    return folder


# sweep
def test_sweep_spans_zero_to_vdd_in_nine_settings():
    print("checking the VCTRL sweep at 1.8 V")
    settings = curves.sweep(1.8)
    assert len(settings) == 9
    assert settings[0] == 0.0 and settings[-1] == pytest.approx(1.8)
    assert settings[1] == pytest.approx(0.225)


# replot from traces
def test_read_runs_gives_known_durations():
    print("reading the curve case folder")
    points = curves.read_runs(CASE)
    assert [point["vctrl"] for point in points] == [0.0, 0.9]
    assert points[0]["positive"]["duration"] == pytest.approx(200e-12, abs=1e-12)
    assert points[0]["negative"]["duration"] == pytest.approx(210e-12, abs=1e-12)
    assert points[1]["positive"]["duration"] == pytest.approx(300e-12, abs=1e-12)
    assert points[1]["negative"] is None


def test_read_runs_fails_on_a_missing_trace(tmp_path):
    print("reading a case folder without its second trace")
    folder = copy_case(tmp_path)
    (folder / "curve_2.txt").unlink()
    with pytest.raises(measure.TraceError):
        curves.read_runs(folder)


def test_read_runs_fails_on_a_garbled_trace(tmp_path):
    print("reading a case folder with a garbled trace")
    folder = copy_case(tmp_path)
    lines = (folder / "curve_1.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (folder / "curve_1.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.TraceError):
        curves.read_runs(folder)


def test_read_runs_fails_on_a_truncated_trace(tmp_path):
    print("reading a case folder whose trace stops before the second pulse")
    folder = copy_case(tmp_path)
    lines = (folder / "curve_1.txt").read_text().splitlines()
    (folder / "curve_1.txt").write_text("\n".join(lines[:200]) + "\n")
    with pytest.raises(measure.TraceError):
        curves.read_runs(folder)


@pytest.mark.parametrize("text", [None, "title\n.control\n.endc\n", "title\nalter vvctrl dc = x1\n"])
def test_deck_settings_refuse_a_missing_or_garbled_deck(tmp_path, text):
    print("reading VCTRL from a missing or garbled deck")
    if text is not None:
        (tmp_path / "curve.sp").write_text(text)
    with pytest.raises(curves.CurveError):
        curves.deck_settings(tmp_path)


# extracted netlist of a run
def test_check_netlist_accepts_its_own_extraction(tmp_path):
    print("checking a run folder against its extracted netlist")
    (tmp_path / "cells.spice").write_text("* extracted\n.subckt tx_core a\n.ends\n* shaper\n")
    curves.check_netlist(tmp_path, "* extracted\n.subckt tx_core a\n.ends\n")


@pytest.mark.parametrize("cells", [None, "* schematic blocks\n.subckt delay_cell a\n.ends\n"])
def test_check_netlist_refuses_a_stale_or_missing_netlist(tmp_path, cells):
    print("checking a run folder whose netlist is missing or stale")
    if cells is not None:
        (tmp_path / "cells.spice").write_text(cells)
    with pytest.raises(curves.CurveError):
        curves.check_netlist(tmp_path, "* extracted\n.subckt tx_core a\n.ends\n")


# printed table
POINTS = [{"vctrl": 0.0, "positive": {"duration": 177.04e-12}, "negative": {"duration": 180.96e-12}},
          {"vctrl": 0.225, "positive": {"duration": 212.5e-12}, "negative": None},
          {"vctrl": 0.45, "positive": None, "negative": None}]


def test_table_marks_a_missing_pulse():
    print("printing the table of three settings")
    rows = [row.split() for row in curves.table("ss_hot", POINTS)]
    assert rows == [["ss_hot", "0.000", "177.0", "181.0"],
                    ["ss_hot", "0.225", "212.5", "no", "pulse"],
                    ["ss_hot", "0.450", "no", "pulse", "no", "pulse"]]


def test_summary_counts_missing_pulses():
    print("summing up three settings")
    assert curves.summary("ss_hot", POINTS) == "ss_hot: 177.0 to 212.5 ps, 3 of 6 pulses missing"
    assert curves.summary("ss_hot", POINTS[2:]) == "ss_hot: no pulse at any setting"


# plot
def test_plot_writes_a_png_that_names_its_generator(tmp_path):
    print("plotting the case folder")
    path = tmp_path / "curves.png"
    curves.plot({"tt": curves.read_runs(CASE)}, path)
    data = path.read_bytes()
    assert data.startswith(b"\x89PNG")
    assert curves.GENERATOR.encode() in data
