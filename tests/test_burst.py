"""Tests of the burst energy model."""

import math
import re
import shutil
from pathlib import Path

import pytest

from lorimp import burst, measure

CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "burst_run"
DECK = Path(__file__).resolve().parent.parent / "benches" / "burst.sp"
RAILS = ("vddv", "vddp", "vddn")


# energy of a burst
def test_energy_per_pulse_of_known_burst():
    print("checking (160 pJ + 32 x 10 pJ) / 32")
    assert burst.energy_per_pulse(32, 160e-12, 10e-12) == pytest.approx(15e-12, rel=1e-9)


def test_standby_adds_to_one_burst():
    print("checking (50 pJ + 4 x 10 pJ + 30 pJ) / 4")
    assert burst.energy_per_pulse(4, 50e-12, 10e-12, 30e-12) == pytest.approx(30e-12, rel=1e-9)


@pytest.mark.parametrize("count", [0, -1, 2.5])
def test_burst_needs_whole_pulses(count):
    print(f"checking that {count} pulses are refused")
    with pytest.raises(ValueError):
        burst.burst_energy(count, 160e-12, 10e-12)


# charge that the header puts back
def test_recharge_fraction_of_known_levels():
    print("checking the recharge share of three rails")
    capacitance = {"vddv": 8e-12, "vddp": 22e-12, "vddn": 22e-12}
    full = {rail: 1.8 for rail in RAILS}
    level = {"vddv": 1.1, "vddp": 1.7, "vddn": 1.79}
    expected = (8 * 0.7 + 22 * 0.1 + 22 * 0.01) / (52 * 1.8)
    assert burst.recharge_fraction(capacitance, full, level) == pytest.approx(expected, rel=1e-9)


def test_recharge_fraction_of_empty_rails_is_one():
    print("checking that empty rails take back all their charge")
    capacitance = {"vddv": 7e-12, "vddp": 20e-12, "vddn": 20e-12}
    full = {rail: 1.8 for rail in RAILS}
    assert burst.recharge_fraction(capacitance, full, {rail: 0.0 for rail in RAILS}) == pytest.approx(1.0)


# rail decay
def straight_line(end, span=10e-6, steps=100):
    time = [span * index / steps for index in range(steps + 1)]
    return time, [1.8 + (end - 1.8) * moment / span for moment in time]


def test_rail_level_inside_the_trace_is_interpolated():
    print("checking the level halfway through the trace")
    time, level = straight_line(1.0)
    assert burst.rail_level(5e-6, time, level, 0.1) == pytest.approx(1.4, abs=1e-9)


def test_rail_level_after_the_trace_follows_the_end_rate():
    print("checking the exponential after 1 ms from a 1 mV/us end rate")
    time, level = straight_line(1.79)
    tau = (1.79 - 0.1) / 1e3
    expected = 0.1 + (1.79 - 0.1) * math.exp(-(1e-3 - 10e-6) / tau)
    assert burst.rail_level(1e-3, time, level, 0.1) == pytest.approx(expected, abs=1e-6)


def test_decay_constant_of_known_rate():
    print("checking 1 V above balance at 10 mV/us")
    assert burst.decay_constant(1.1, -1e4, 0.1) == pytest.approx(100e-6, rel=1e-9)


@pytest.mark.parametrize("level, rate", [(1.1, 1e4), (1.1, 0.0), (0.05, -1e4)])
def test_decay_away_from_balance_is_refused(level, rate):
    print(f"checking that {level} V moving {rate} V/s is refused")
    with pytest.raises(ValueError):
        burst.decay_constant(level, rate, 0.1)


def test_rail_at_balance_stays():
    print("checking a rail that has reached its balance level")
    time, level = straight_line(0.1005)
    level[-30:] = [0.1005] * 30
    assert burst.rail_level(1.0, time, level, 0.1) == pytest.approx(0.1005)


# the worst drift of the balance run
@pytest.mark.parametrize("drifts, worst", [((3e-3, 1e-3), "vddv"), ((1e-3, 3e-3), "vddp")])
def test_largest_drift_in_both_orders(drifts, worst):
    print(f"checking that the largest of {drifts} is picked")
    start = {rail: 0.1 for rail in RAILS}
    end = {"vddv": 0.1 + drifts[0], "vddp": 0.1 - drifts[1], "vddn": 0.1}
    rail, drift = burst.largest_drift(start, end)
    assert rail == worst
    assert drift == pytest.approx(max(drifts))


# decoupling of the header
HEADER = """.subckt power_header VDD EN VCTRL VDDV VDDP VDDN VSS
XCV1 VDDV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP1 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP2 VSS VDDP sky130_fd_pr__cap_mim_m3_1 w=20 l=10 m=2
XCN1 VDDN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC1 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends power_header
"""


def test_decoupling_of_each_rail():
    print("checking the MIM instances and capacitance of each rail")
    instances = burst.decoupling(HEADER)
    unit = {(30.0, 30.0): 1.8e-12, (20.0, 10.0): 0.4e-12}
    capacitance = burst.rail_capacitance(instances, unit)
    assert capacitance["vddv"] == pytest.approx(1.8e-12)
    assert capacitance["vddp"] == pytest.approx(2.6e-12)
    assert capacitance["vddn"] == pytest.approx(1.8e-12)


@pytest.mark.parametrize("broken", [
    HEADER.replace("XCN1 VDDN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n", ""),
    HEADER.replace("w=20 l=10 m=2", "w=20 l="),
    HEADER.replace("w=20 l=10 m=2", "w=20 area=200"),
])
def test_garbled_or_missing_decoupling_fails(broken):
    print("checking that a header without a rail's caps or with a garbled cap fails")
    with pytest.raises(burst.InputError):
        burst.decoupling(broken)


def test_capacitance_of_an_unsimulated_size_fails():
    print("checking that a MIM size without a simulated capacitance fails")
    with pytest.raises(burst.InputError):
        burst.rail_capacitance(burst.decoupling(HEADER), {(30.0, 30.0): 1.8e-12})


# the recorded run folder, with 4, 11 and 11 MIMs of 2 pF
RUN_HEADER = "\n".join(
    [f"XC{rail}{index} {rail.upper()} VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30"
     for rail, count in (("vddv", 4), ("vddp", 11), ("vddn", 11)) for index in range(count)]
    + ["XCC1 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30"])


def test_cases_of_the_recorded_run():
    print("checking wake, standby and energy per pulse from tests/cases/burst_run")
    inputs = burst.collect(RUN, 1.8, RUN_HEADER)
    assert inputs["capacitance"]["vddp"] == pytest.approx(22e-12)
    rows = {row["name"]: row for row in burst.cases(inputs)}

    assert rows["empty rails"]["wake"] == pytest.approx(160e-12, rel=1e-9)
    assert rows["empty rails"]["standby"] == 0

    short = rows["10 us sleep"]
    assert short["wake"] == pytest.approx(160e-12 * 8.02 / 93.6, rel=1e-6)
    assert short["standby"] == pytest.approx(1.8 * 1e-9 * 10e-6, rel=1e-6)
    assert burst.energy_per_pulse(1, short["wake"], 10e-12, short["standby"]) == pytest.approx(
        160e-12 * 8.02 / 93.6 + 10e-12 + 1.8e-14, rel=1e-6)

    levels = rows["1 ms sleep"]["level"]
    assert levels["vddv"] == pytest.approx(0.1, abs=1e-6)
    assert levels["vddp"] == pytest.approx(0.101 + 1.599 * math.exp(-990e-6 / 159.9e-6), abs=1e-5)
    assert levels["vddn"] == pytest.approx(0.1 + 1.69 * math.exp(-990e-6 / 1.69e-3), abs=1e-5)

    long = rows["1 s sleep"]
    assert long["wake"] == pytest.approx(160e-12 * (8 * 1.7 + 22 * 1.699 + 22 * 1.7) / 93.6, rel=1e-6)
    assert long["standby"] == pytest.approx(1.8e-9, rel=1e-6)


def test_table_marks_the_simulated_point():
    print("checking that only the 32-pulse burst from empty rails is marked simulated")
    inputs = burst.collect(RUN, 1.8, RUN_HEADER)
    lines = burst.table(inputs, burst.cases(inputs))
    assert sum(line.count("*") for line in lines) == 1
    assert re.search(r"^empty rails .*15\.00\*", "\n".join(lines), re.MULTILINE)


@pytest.mark.parametrize("name", ["burst.log", "mim.log", "balance.log", "sleep.txt"])
def test_missing_run_file_fails(tmp_path, name):
    print(f"checking that a run folder without {name} fails")
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    (folder / name).unlink()
    with pytest.raises((burst.InputError, measure.TraceError)):
        burst.collect(folder, 1.8, RUN_HEADER)


@pytest.mark.parametrize("broken, name", [
    ("burst_garbled_sleep.txt", "sleep.txt"),
    ("burst_truncated_balance.log", "balance.log"),
    ("burst_failed_burst.log", "burst.log"),
    ("burst_drifting_balance.log", "balance.log"),
    ("burst_transient_op_balance.log", "balance.log"),
])
def test_broken_run_file_fails(tmp_path, broken, name):
    print(f"checking that {broken} in place of {name} fails")
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    shutil.copy(CASES / broken, folder / name)
    with pytest.raises((burst.InputError, measure.TraceError)):
        burst.collect(folder, 1.8, RUN_HEADER)


# the bench deck and the decks derived from it
def test_burst_deck_starts_from_empty_rails():
    print("checking the initial conditions and the rail check of burst.sp")
    text = DECK.read_text()
    assert re.search(r"^\.ic v\(xtx\.vddv\)=0 v\(xtx\.vddp\)=0 v\(xtx\.vddn\)=0\s*$", text, re.MULTILINE)
    assert "rails_start_mv < 50" in text


def test_burst_deck_error_control():
    print("checking the transient options of burst.sp")
    text = DECK.read_text()
    assert re.search(r"^\.options\s+trtol=1\s+reltol=1e-4\s*$", text, re.MULTILINE)
    match = re.search(r"^\.tran\s+\S+\s+\S+\s+\S+\s+(\d+(?:\.\d+)?)p\s*$", text, re.MULTILINE)
    assert match and float(match.group(1)) <= 50


def test_derived_decks_replace_enable_and_drop_includes():
    print("checking the sleep deck derived from burst.sp")
    lines = burst.sleep_deck(DECK.read_text())
    enable = [line for line in lines if line.startswith("Ven ")]
    assert enable == ["Ven ensource 0 PWL(0 {vdd} 225n {vdd} 225.1n 0)"]
    assert not [line for line in lines if line.lower().startswith((".include", ".ic"))]


def test_vctrl_is_replaced_once():
    print("checking the VCTRL substitution")
    text = burst.with_vctrl(DECK.read_text(), 0.38)
    assert re.search(r"^Vvctrl vctrlsource 0 0\.3800$", text, re.MULTILINE)
    with pytest.raises(burst.InputError):
        burst.with_vctrl("title\nR1 a b 1\n", 0.38)
