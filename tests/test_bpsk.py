"""Tests of the BPSK bench's error count."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from lorimp import measure
from lorimp.benches import bpsk

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
FIRST = 50e-9
PERIOD = 100e-9
STEP = 4e-12
PEAK = 0.25
PATTERN = [1, 0, 0, 1, 1, 1, 0, 1]
SLEEP = FIRST + len(PATTERN) * PERIOD - PERIOD / 4


def add_monocycle(time, out, centre, sign, amplitude=PEAK, duration=235e-12):
    a = 3.91 / duration
    near = slice(int((centre - 2e-9) / STEP), int((centre + 2e-9) / STEP))
    shifted = time[near] - centre
    out[near] += -sign * amplitude * np.sqrt(2 * np.e) * a * shifted * np.exp(-(a * shifted) ** 2)


def trace(bits=PATTERN, wake=25e-9, sleep=SLEEP, stop=SLEEP + 1e-6, lobes=()):
    """Clock rising at 50 ns and every 100 ns, a pulse 1 ns after each enabled rising edge."""
    time = np.arange(0, stop + STEP / 2, STEP)
    phase = np.mod(time - FIRST, PERIOD)
    clock = np.where((time >= FIRST) & (phase < PERIOD / 2), VDD, 0.0)
    enable = np.where(time >= (wake or 0.0), VDD, 0.0)
    if sleep is not None:
        enable[time >= sleep] = 0.0

    # pattern bits, then DATA toggling on every later edge
    data = np.zeros_like(time)
    edges = np.arange(FIRST, stop, PERIOD)
    out = np.zeros_like(time)
    for number, edge in enumerate(edges):
        bit = bits[number] if number < len(bits) else number % 2
        data[(time >= edge - PERIOD / 4) & (time < edge + 3 * PERIOD / 4)] = VDD * bit
        enabled = (wake is None or edge > wake) and (sleep is None or edge < sleep)
        if enabled and edge + 3e-9 < stop:
            add_monocycle(time, out, edge + 1e-9, 1 if bit else -1)
    for moment, share in lobes:
        add_monocycle(time, out, moment, 1, amplitude=share * PEAK)
    return {"time": time, "v(out)": out, "v(clk)": clock, "v(data)": data, "v(en)": enable}


def cut(signals, stop):
    keep = signals["time"] <= stop
    return {name: values[keep] for name, values in signals.items()}


# clean pattern
def test_clean_pattern_has_no_errors():
    print("counting a clean pattern with its wake and disabled tail")
    count = bpsk.count_errors(trace())
    assert (count["errors"], count["sent"], count["falling"]) == (0, 8, 0)
    assert count["least"] == pytest.approx(2 * PEAK, rel=0.01)
    assert count["settled"] == pytest.approx(PEAK, rel=0.01)
    assert count["quiet"] < 1e-3


def test_wrong_polarity_counts():
    print("counting pulses of the wrong polarity")
    signals = trace()
    signals["v(data)"] = VDD - signals["v(data)"]
    assert bpsk.count_errors(signals)["errors"] == 8


def test_missing_pulse_counts(capsys):
    print("counting a missing pulse")
    signals = trace()
    signals["v(out)"][(signals["time"] > 349e-9) & (signals["time"] < 353e-9)] = 0.0
    assert bpsk.count_errors(signals)["errors"] == 1
    assert "missing pulse" in capsys.readouterr().out


# lobes outside the pulse windows, just over and just under 10% of the settled peak
@pytest.mark.parametrize("share, errors", [(0.11, 1), (0.09, 0)])
def test_lobe_before_the_first_edge(share, errors):
    print(f"counting a lobe of {share:.0%} between enable rising and the first edge")
    count = bpsk.count_errors(trace(lobes=[(35e-9, share)]))
    assert (count["errors"], count["falling"]) == (errors, 0)


@pytest.mark.parametrize("share, errors", [(0.11, 1), (0.09, 0)])
def test_lobe_after_enable_falls(share, errors, capsys):
    print(f"counting a lobe of {share:.0%} on a rising edge after enable fell")
    count = bpsk.count_errors(trace(lobes=[(1051e-9, share)]))
    assert (count["errors"], count["falling"]) == (errors, 0)
    reports = [line for line in capsys.readouterr().out.splitlines() if line.startswith("lobe of")]
    assert len(reports) == errors and all("after enable fell" in line for line in reports)


@pytest.mark.parametrize("delay", [0.5e-9, 3e-9])
@pytest.mark.parametrize("share, errors", [(0.11, 1), (0.09, 0)])
def test_lobe_on_a_falling_edge(delay, share, errors):
    print(f"counting a lobe of {share:.0%} {delay * 1e9:.1f} ns after a falling edge")
    count = bpsk.count_errors(trace(lobes=[(200e-9 + delay, share)]))
    assert (count["errors"], count["falling"]) == (errors, errors)


def test_lobe_on_a_falling_edge_after_enable_falls():
    print("counting a lobe on a falling edge of the disabled tail")
    count = bpsk.count_errors(trace(lobes=[(1501e-9, 0.2)]))
    assert (count["errors"], count["falling"]) == (1, 1)


def test_extra_pulse_between_edges():
    print("counting an extra pulse in the middle of a clock half")
    assert bpsk.count_errors(trace(lobes=[(130e-9, 0.5)]))["errors"] == 1


def test_both_lobes_of_one_glitch_count_once():
    print("counting one glitch with two lobes over the limit once")
    count = bpsk.count_errors(trace(lobes=[(1051e-9, 0.6)]))
    assert count["errors"] == 1
    assert count["quiet"] == pytest.approx(0.6, rel=0.01)


# traces that cannot be judged
@pytest.mark.parametrize("stop", [SLEEP + 0.5e-6, 420e-9, SLEEP + 1e-6 - 50e-9])
def test_trace_cut_short_fails(stop):
    print(f"refusing a trace that ends at {stop * 1e9:.0f} ns")
    with pytest.raises(measure.TraceError):
        bpsk.count_errors(cut(trace(), stop))


def test_trace_without_wake_fails():
    print("refusing a trace whose enable is high from the start")
    with pytest.raises(measure.TraceError, match="wake"):
        bpsk.count_errors(trace(wake=None))


def test_late_wake_fails():
    print("refusing a wake 10 ns ahead of the first edge")
    with pytest.raises(measure.TraceError, match="before the first edge"):
        bpsk.count_errors(trace(wake=40e-9))


def test_trace_without_disabled_tail_fails():
    print("refusing a trace whose enable never falls")
    with pytest.raises(measure.TraceError, match="never falls"):
        bpsk.count_errors(trace(sleep=None))


def test_stopped_clock_in_the_tail_fails():
    print("refusing a tail whose clock stops")
    signals = trace()
    signals["v(clk)"][signals["time"] > SLEEP + 300e-9] = 0.0
    with pytest.raises(measure.TraceError, match="after enable falls"):
        bpsk.count_errors(signals)


# rails and core nodes before enable rises
def node_trace(levels, stop=25e-9):
    time = np.linspace(0, stop, 50)
    names = list(bpsk.RAILS) + [bpsk.CORE[0] + node for node in bpsk.NAMED] + ["xtx.xheader.gate"]
    signals = {name: np.zeros_like(time) for name in names}
    signals["xtx.xheader.gate"] += VDD
    for name, level in levels.items():
        signals[name] = np.full_like(time, level)
    signals["time"] = time
    return signals


def test_nodes_before_wake_pick_the_highest():
    print("finding the highest node before enable rises, in both orders")
    first, second = "xtx.vddp", "xtx.xcore.xdrivern_yg"
    assert bpsk.nodes_before_wake(node_trace({first: 0.06, second: 0.02}), 25e-9) == (first, 0.06)
    assert bpsk.nodes_before_wake(node_trace({first: 0.02, second: 0.06}), 25e-9) == (second, 0.06)


def test_nodes_before_wake_ignore_the_header_gate():
    print("leaving the ungated header gate out")
    assert bpsk.nodes_before_wake(node_trace({}), 25e-9)[1] == 0.0


def test_node_trace_without_a_named_node_fails():
    print("refusing a node trace without XP")
    signals = node_trace({})
    del signals["xtx.xcore.xp"]
    with pytest.raises(measure.TraceError, match="xtx.xcore.xp"):
        bpsk.nodes_before_wake(signals, 25e-9)


def test_node_trace_that_stops_early_fails():
    print("refusing a node trace that stops 10 ns ahead of the wake")
    with pytest.raises(measure.TraceError):
        bpsk.nodes_before_wake(node_trace({}, stop=15e-9), 25e-9)


# the script on a run folder
def test_missing_or_garbled_trace_fails(tmp_path, monkeypatch):
    print("refusing a run folder without traces, then one with a garbled trace")
    monkeypatch.setattr("sys.argv", ["bpsk", str(tmp_path)])
    assert bpsk.main() == 1
    shutil.copy(CASES / "garbled.txt", tmp_path / "bpsk.txt")
    assert bpsk.main() == 1
