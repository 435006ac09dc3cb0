"""Tests of the burst script and its deck."""

import re
import shutil
from pathlib import Path

import pytest

from lorimp import burst

CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "burst_run"
DECK = Path(__file__).resolve().parent.parent / "benches" / "burst.sp"


# the recorded run folder
def test_table_of_the_recorded_run():
    print("checking energy per pulse against the settled 10 pJ for bursts of 1 and 32 pulses")
    runs = burst.collect(RUN, (1, 32))
    rows = burst.table(runs, burst.settled_pulse(runs))
    assert [row["pulses"] for row in rows] == [1, 32]
    assert rows[0]["per_pulse_pj"] == pytest.approx(30.0)
    assert rows[0]["ratio"] == pytest.approx(3.0)
    assert rows[1]["burst_pj"] == pytest.approx(340.0)
    assert rows[1]["ratio"] == pytest.approx(1.0625)


@pytest.mark.parametrize("lengths", [(8, 32), (32, 8)])
def test_settled_pulse_comes_from_the_longest_burst(lengths):
    print(f"checking that the 32-pulse burst's settled pulse is used with the runs in order {lengths}")
    figures = {8: {"settled_pulse_pj": 12.0}, 32: {"settled_pulse_pj": 10.0}}
    assert burst.settled_pulse({count: figures[count] for count in lengths}) == pytest.approx(10.0)


def test_short_bursts_alone_have_no_settled_pulse():
    print("checking that a one-pulse burst alone gives its energy but no settled pulse")
    runs = burst.collect(RUN, (1,))
    assert burst.table(runs) == [{"pulses": 1, "burst_pj": 30.0, "per_pulse_pj": 30.0, "ratio": None}]
    with pytest.raises(burst.InputError):
        burst.settled_pulse(runs)


# failed, garbled and missing runs
def test_missing_log_fails(tmp_path):
    print("checking that a run folder without the 32-pulse log fails")
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    (folder / "burst_32.log").unlink()
    with pytest.raises(burst.InputError):
        burst.collect(folder, (1, 32))


@pytest.mark.parametrize("broken", ["burst_failed.log", "burst_garbled.log", "burst_wrong_length.log"])
def test_broken_log_fails(tmp_path, broken):
    print(f"checking that {broken} in place of the 32-pulse log fails")
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    shutil.copy(CASES / broken, folder / "burst_32.log")
    with pytest.raises(burst.InputError):
        burst.collect(folder, (1, 32))


def test_energy_per_pulse_must_match_the_burst(tmp_path):
    print("checking that a log whose energy per pulse is twice its burst share fails")
    path = tmp_path / "burst_32.log"
    path.write_text((RUN / "burst_32.log").read_text().replace("= 10.625", "= 21.25"))
    with pytest.raises(burst.InputError):
        burst.read_run(path, 32)


# the bench deck
def test_pulse_count_is_replaced_once():
    print("checking that the pulse count of burst.sp is set, and refused where it is missing")
    text = burst.with_pulses(DECK.read_text(), 1)
    assert re.findall(r"^\.param pulses=\S+$", text, re.MULTILINE) == [".param pulses=1"]
    with pytest.raises(burst.InputError):
        burst.with_pulses("title\nR1 a b 1\n", 4)
    with pytest.raises(ValueError):
        burst.with_pulses(DECK.read_text(), 0)


def test_vctrl_is_replaced_once():
    print("checking the VCTRL substitution")
    text = burst.with_vctrl(DECK.read_text(), 0.38)
    assert re.search(r"^Vvctrl vctrlsource 0 0\.3800$", text, re.MULTILINE)
    with pytest.raises(burst.InputError):
        burst.with_vctrl("title\nR1 a b 1\n", 0.38)


def test_burst_deck_starts_from_empty_rails():
    print("checking the initial conditions, the rail check and the enable fall of burst.sp")
    text = DECK.read_text()
    assert re.search(r"^\.ic v\(xtx\.vddv\)=0 v\(xtx\.vddp\)=0 v\(xtx\.vddn\)=0\s*$", text, re.MULTILINE)
    assert "rails_start_mv >= 50" in text
    assert re.search(r"^\.param pulses=32$", text, re.MULTILINE)
    assert re.search(r"^\.param en_fall=\{\(25 \+ 100\*pulses\)\*1n\}$", text, re.MULTILINE)


def test_burst_deck_error_control():
    print("checking the transient options of burst.sp")
    text = DECK.read_text()
    assert re.search(r"^\.options\s+trtol=1\s+reltol=1e-4\s*$", text, re.MULTILINE)
    match = re.search(r"^\.tran\s+\S+\s+\S+\s+\S+\s+(\d+(?:\.\d+)?)p\s*$", text, re.MULTILINE)
    assert match and float(match.group(1)) <= 50
