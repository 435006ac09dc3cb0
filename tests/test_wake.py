"""Tests of the wake bench's pulse comparison and rail slew."""

from pathlib import Path

import numpy as np
import pytest

from lorimp import measure
from lorimp.benches import wake

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
STEP = 1e-12
RAILS = ("v(xtx.vddv)", "v(xtx.vddp)", "v(xtx.vddn)")


def ramp(time, start, duration, low, high):
    share = np.clip((time - start) / duration, 0.0, 1.0)
    return low + (high - low) * share


# fastest rise of one trace
def test_rise_of_a_linear_ramp():
    print("measuring a ramp of 1 V/ns")
    time = np.arange(0, 5e-9, 10e-12)
    rate, moment = wake.fastest_rise(time, ramp(time, 1e-9, 1.8e-9, 0.0, VDD), 0.0, 5e-9)
    assert rate == pytest.approx(1e9, rel=1e-6)
    assert 1e-9 - 1e-15 <= moment <= 2.7e-9 + 1e-15


def test_rise_of_a_step_is_taken_over_the_whole_span():
    print("measuring a 1.8 V step over 20 ps, which gives 18 V/ns over 100 ps")
    time = np.arange(0, 5e-9, 10e-12)
    rate, moment = wake.fastest_rise(time, ramp(time, 2e-9, 20e-12, 0.0, VDD), 0.0, 5e-9)
    assert rate == pytest.approx(18e9, rel=1e-6)
    assert 1.92e-9 - 1e-15 <= moment <= 2e-9 + 1e-15


def test_rise_is_found_between_samples():
    print("measuring a rise whose best 100 ps interval starts between samples 40 ps apart")
    time = 1e-9 + np.arange(0, 11) * 40e-12
    value = np.array([0.0, 0.0, 1.0, 1.1, 3.1, 3.1, 3.1, 3.1, 3.1, 3.1, 3.1])
    rate, moment = wake.fastest_rise(time, value, 1e-9, 1.4e-9)
    assert rate == pytest.approx(26e9, rel=1e-6)
    assert moment == pytest.approx(1.06e-9, abs=1e-15)


@pytest.mark.parametrize("fast_first", [True, False])
def test_fastest_part_is_found_early_or_late(fast_first):
    print(f"measuring a 3 V/ns part {'before' if fast_first else 'after'} a 0.5 V/ns part")
    time = np.arange(0, 10e-9, 10e-12)
    fast, slow = (1e-9, 4e-9) if fast_first else (7e-9, 2e-9)
    value = ramp(time, fast, 0.3e-9, 0.0, 0.9) + ramp(time, slow, 1.8e-9, 0.0, 0.9)
    rate, moment = wake.fastest_rise(time, value, 0.0, 10e-9)
    assert rate == pytest.approx(3e9, rel=1e-6)
    assert fast - 1e-15 <= moment <= fast + 0.2e-9 + 1e-15


def test_falls_do_not_count():
    print("measuring a 0.5 V/ns rise after a 3 V/ns fall")
    time = np.arange(0, 10e-9, 10e-12)
    value = VDD - ramp(time, 1e-9, 0.6e-9, 0.0, VDD) + ramp(time, 4e-9, 3.6e-9, 0.0, VDD)
    rate, _ = wake.fastest_rise(time, value, 0.0, 10e-9)
    assert rate == pytest.approx(0.5e9, rel=1e-6)


def test_coarse_rail_is_refused():
    print("refusing a rail sampled 60 ps apart")
    time = np.arange(0, 5e-9, 60e-12)
    with pytest.raises(measure.ResolutionError):
        wake.fastest_rise(time, ramp(time, 1e-9, 1.8e-9, 0.0, VDD), 0.0, 4.5e-9)


def test_window_outside_the_trace_is_refused():
    print("refusing a window that the trace does not cover")
    time = np.arange(0, 5e-9, 10e-12)
    with pytest.raises(measure.TraceError):
        wake.fastest_rise(time, ramp(time, 1e-9, 1.8e-9, 0.0, VDD), 0.0, 6e-9)


# fastest of the three rails
def rails_trace(durations=(6e-9, 3e-9, 2e-9), levels=(VDD, VDD, VDD), stop=60e-9):
    """Rails from zero to their levels in linear ramps starting at 30.1 ns."""
    time = np.arange(0, stop, 10e-12)
    trace = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    for vector, duration, level in zip(RAILS, durations, levels):
        trace[vector] = ramp(time, 30.1e-9, duration, 0.0, level)
    return trace


@pytest.mark.parametrize("fastest, durations", [
    ("VDDV", (1.5e-9, 3e-9, 6e-9)),
    ("VDDP", (6e-9, 1.5e-9, 3e-9)),
    ("VDDN", (3e-9, 6e-9, 1.5e-9)),
])
def test_fastest_rail_is_named(fastest, durations, capsys):
    print(f"measuring rails of which {fastest} rises in 1.5 ns")
    rates, name = wake.rail_slew(rails_trace(durations))
    assert name == fastest
    assert rates[fastest] == pytest.approx(1.2, rel=1e-6)
    assert sorted(rates.values()) == pytest.approx([0.3, 0.6, 1.2], rel=1e-6)
    out = capsys.readouterr().out
    assert "VDDV rises fastest at" in out and "VDDN rises fastest at" in out


def test_rail_that_does_not_wake_is_refused():
    print("refusing a VDDP that stops at half the supply")
    with pytest.raises(measure.TraceError, match="VDDP is at 50% of VDD"):
        wake.rail_slew(rails_trace(levels=(VDD, VDD / 2, VDD)))


def test_rail_still_rising_at_the_first_edge_is_refused():
    print("refusing a VDDN that takes 30 ns to rise")
    with pytest.raises(measure.TraceError, match="VDDN"):
        wake.rail_slew(rails_trace(durations=(3e-9, 3e-9, 30e-9)))


@pytest.mark.parametrize("vector", ["v(vdd)", "v(xtx.vddn)"])
def test_trace_without_a_rail_is_refused(vector):
    print(f"refusing a trace without {vector}")
    trace = rails_trace()
    del trace[vector]
    with pytest.raises(measure.TraceError, match="lacks"):
        wake.rail_slew(trace)


# the script on a run folder
def monocycle(time, centre, duration, amplitude):
    """Positive-first Gaussian monocycle whose peak is the amplitude."""
    a = 3.91 / duration
    shifted = time - centre
    return amplitude * np.sqrt(2 * np.e) * a * shifted * np.exp(-(a * shifted) ** 2)


def wake_trace(first=(188e-12, 0.24), settled=(235e-12, 0.25), durations=(6e-9, 3e-9, 2e-9)):
    """Rails waking from 30.1 ns, a first pulse at 51 ns and a fifth at 451 ns."""
    time = np.unique(np.concatenate([np.arange(0, 456e-9, 50e-12), np.arange(29e-9, 50.5e-9, 10e-12),
                                     np.arange(50e-9, 52.5e-9, STEP), np.arange(450e-9, 452.5e-9, STEP)]))
    trace = {"time": time, "v(out)": monocycle(time, 51e-9, *first) + monocycle(time, 451e-9, *settled),
             "v(vdd)": np.full_like(time, VDD)}
    for vector, duration in zip(RAILS, durations):
        trace[vector] = ramp(time, 30.1e-9, duration, 0.0, VDD)
    return trace


def write_run(folder, trace, start_mv=0.01):
    names = list(trace)
    rows = np.column_stack([trace[name] for name in names])
    np.savetxt(folder / "wake.txt", rows, header=" ".join(names), comments="")
    (folder / "run.log").write_text(f"rail_v = 1e-05\nrails_start_mv = {start_mv}\n")


def test_script_prints_all_figures(tmp_path, monkeypatch, capsys):
    print("running the script on a run folder of known pulses and rails")
    write_run(tmp_path, wake_trace())
    monkeypatch.setattr("sys.argv", ["wake", str(tmp_path)])
    assert wake.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["duration_error_pct"]) == pytest.approx(20.0, abs=0.3)
    assert float(figures["amplitude_error_pct"]) == pytest.approx(4.0, abs=0.05)
    assert float(figures["rail_slew_v_per_ns"]) == pytest.approx(0.9, abs=1e-3)


def test_script_fails_when_the_rails_start_charged(tmp_path, monkeypatch, capsys):
    print("running the script with rails at 120 mV before enable")
    write_run(tmp_path, wake_trace(), start_mv=120.0)
    monkeypatch.setattr("sys.argv", ["wake", str(tmp_path)])
    assert wake.main() == 1
    assert "120.0 mV" in capsys.readouterr().err


def test_script_fails_without_rails(tmp_path, monkeypatch, capsys):
    print("running the script on a trace that holds OUT alone")
    trace = wake_trace()
    write_run(tmp_path, {"time": trace["time"], "v(out)": trace["v(out)"]})
    monkeypatch.setattr("sys.argv", ["wake", str(tmp_path)])
    assert wake.main() == 1
    captured = capsys.readouterr()
    assert "rail_slew_v_per_ns" not in captured.out
    assert "lacks" in captured.err


@pytest.mark.parametrize("case", ["garbled.txt", "truncated.txt", None])
def test_script_fails_on_a_bad_or_missing_trace(case, tmp_path, monkeypatch, capsys):
    print(f"running the script with {case or 'no trace'}")
    (tmp_path / "run.log").write_text("rails_start_mv = 0.01\n")
    if case:
        (tmp_path / "wake.txt").write_text((CASES / case).read_text())
    monkeypatch.setattr("sys.argv", ["wake", str(tmp_path)])
    assert wake.main() == 1
    assert "wake failed" in capsys.readouterr().err


def test_script_fails_without_its_log(tmp_path, monkeypatch, capsys):
    print("running the script on a folder without run.log")
    write_run(tmp_path, wake_trace())
    (tmp_path / "run.log").unlink()
    monkeypatch.setattr("sys.argv", ["wake", str(tmp_path)])
    assert wake.main() == 1
    assert "wake failed" in capsys.readouterr().err
