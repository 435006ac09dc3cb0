"""Tests of the edge bench's measurements."""

import numpy as np
import pytest

from lorimp import measure
from lorimp.benches import edges

VDD = 1.8
STEP = 1e-12


def ramp(time, start, duration, low, high):
    """Linear ramp from low to high over the duration, so its 10-90% time is 0.8 of it."""
    share = np.clip((time - start) / duration, 0.0, 1.0)
    return low + (high - low) * share


# one transition
@pytest.mark.parametrize("low, high, rising", [(0.0, VDD, True), (VDD, 0.0, False)])
@pytest.mark.parametrize("duration", [50e-12, 100e-12])
def test_transition_of_known_ramp(low, high, rising, duration):
    print(f"measuring a {'rising' if rising else 'falling'} ramp of {duration * 1e12:.0f} ps")
    time = np.arange(0, 2e-9, STEP)
    value = ramp(time, 0.7e-9, duration, low, high)
    seen, edge, crossing = edges.transition(time, value, 0.2e-9, 1.8e-9, VDD)
    assert seen == rising
    assert edge == pytest.approx(0.8 * duration, abs=0.1e-12)
    assert crossing == pytest.approx(0.7e-9 + 0.5 * duration, abs=0.1e-12)


def test_transition_uses_the_rail_for_its_levels():
    print("measuring a ramp to a 1.6 V rail")
    time = np.arange(0, 2e-9, STEP)
    value = ramp(time, 0.5e-9, 100e-12, 0.0, 1.6)
    _, edge, crossing = edges.transition(time, value, 0.2e-9, 1.8e-9, 1.6)
    assert edge == pytest.approx(80e-12, abs=0.1e-12)
    assert crossing == pytest.approx(0.55e-9, abs=0.1e-12)


def test_runt_is_reported():
    print("refusing a runt that turns back at 60% of the swing")
    time = np.arange(0, 2e-9, STEP)
    value = ramp(time, 0.5e-9, 60e-12, 0.0, 0.6 * VDD) - ramp(time, 0.6e-9, 60e-12, 0.0, 0.6 * VDD)
    with pytest.raises(edges.NoTransition, match="runt"):
        edges.transition(time, value, 0.2e-9, 1.8e-9, VDD)


def test_runt_before_a_full_transition_is_still_reported():
    print("refusing a runt followed by a full transition")
    time = np.arange(0, 3e-9, STEP)
    value = (ramp(time, 0.5e-9, 60e-12, 0.0, 0.6 * VDD) - ramp(time, 0.6e-9, 60e-12, 0.0, 0.6 * VDD)
             + ramp(time, 1.5e-9, 60e-12, 0.0, VDD))
    with pytest.raises(edges.NoTransition, match="runt"):
        edges.transition(time, value, 0.2e-9, 2.8e-9, VDD)


@pytest.mark.parametrize("level", [0.0, 0.5 * VDD])
def test_still_or_midway_node_is_reported(level):
    print(f"refusing a node that stays at {level:.2f} V")
    time = np.arange(0, 2e-9, STEP)
    with pytest.raises(edges.NoTransition):
        edges.transition(time, np.full_like(time, level), 0.2e-9, 1.8e-9, VDD)


def test_coarse_samples_are_refused():
    print("refusing an edge sampled 20 ps apart")
    time = np.arange(0, 2e-9, 20e-12)
    value = ramp(time, 0.7e-9, 100e-12, 0.0, VDD)
    with pytest.raises(measure.ResolutionError):
        edges.transition(time, value, 0.2e-9, 1.8e-9, VDD)


def test_trace_that_stops_early_is_refused():
    print("refusing a trace that stops inside the window")
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(measure.TraceError):
        edges.transition(time, ramp(time, 0.5e-9, 50e-12, 0.0, VDD), 0.2e-9, 1.8e-9, VDD)


# a whole setting
# node, rest level, start after the clock crossing, duration
TIMING = {
    "x": (VDD, 200e-12, 60e-12),
    "y": (0.0, 500e-12, 100e-12),
    "xp": (VDD, 260e-12, 40e-12),
    "yp": (0.0, 560e-12, 80e-12),
    "xg_p": (0.0, 600e-12, 50e-12),
    "yg_p": (VDD, 850e-12, 70e-12),
    "xn": (0.0, 280e-12, 30e-12),
    "yn": (VDD, 600e-12, 90e-12),
    "xg_n": (VDD, 640e-12, 60e-12),
    "yg_n": (0.0, 820e-12, 40e-12),
}


def setting_trace(timing=TIMING, drvp=1.2, drvn=0.4):
    """Clock pin crossing half supply at 250.1 and 350.1 ns, each node ramping after it."""
    time = np.arange(249e-9, 356e-9, 2 * STEP)
    clock = (ramp(time, 250e-9, 200e-12, 0.0, VDD) - ramp(time, 300e-9, 200e-12, 0.0, VDD)
             + ramp(time, 350e-9, 200e-12, 0.0, VDD))
    trace = {"time": time, "v(clk)": clock}
    for rail in ("v(xtx.vddv)", "v(xtx.vddp)", "v(xtx.vddn)"):
        trace[rail] = np.full_like(time, VDD)
    for name, vector, _, pulses in edges.NODES:
        rest, delay, duration = timing[name]
        other = VDD - rest
        value = np.full_like(time, rest)
        for pulse in pulses:
            edge = edges.PULSES[pulse] + 100e-12
            value += ramp(time, edge + delay, duration, 0.0, other - rest)
            value -= ramp(time, edge + 20e-9, duration, 0.0, other - rest)
        trace[vector] = value
    trace["v(xtx.drvp)"] = ramp(time, 250.9e-9, 50e-12, 0.0, drvp) - ramp(time, 251.2e-9, 50e-12, 0.0, drvp)
    trace["v(xtx.drvn)"] = VDD - ramp(time, 350.9e-9, 50e-12, 0.0, VDD - drvn) + \
        ramp(time, 351.2e-9, 50e-12, 0.0, VDD - drvn)
    return trace


def test_setting_figures():
    print("measuring a whole setting with known edges")
    figures, failures = edges.measure_setting(setting_trace(), "vctrl0")
    assert failures == []
    assert figures["vctrl0_x_p_edge_ps"] == pytest.approx(48, abs=0.1)
    assert figures["vctrl0_x_n_time_ps"] == pytest.approx(230, abs=0.1)
    assert figures["vctrl0_y_p_time_ps"] == pytest.approx(550, abs=0.1)
    assert figures["vctrl0_xg_p_edge_ps"] == pytest.approx(40, abs=0.1)
    assert figures["vctrl0_yn_time_ps"] == pytest.approx(645, abs=0.1)
    assert figures["vctrl0_window_former_p_ps"] == pytest.approx(320, abs=0.1)
    assert figures["vctrl0_window_p_ps"] == pytest.approx(260, abs=0.1)
    assert figures["vctrl0_window_n_ps"] == pytest.approx(170, abs=0.1)
    assert figures["vctrl0_drvp_swing_mv"] == pytest.approx(1200, abs=1)
    assert figures["vctrl0_drvn_swing_mv"] == pytest.approx(1400, abs=1)
    assert len(figures) == 2 * 2 * 2 + 8 * 2 + 4 + 2


def test_window_sign_follows_the_order_of_the_inputs():
    print("measuring the P gate window with its inputs in both orders")
    timing = dict(TIMING, xg_p=(0.0, 850e-12, 50e-12), yg_p=(VDD, 600e-12, 70e-12))
    figures, _ = edges.measure_setting(setting_trace(timing), "vddctrl")
    assert figures["vddctrl_window_p_ps"] == pytest.approx(-240, abs=0.1)


def test_runt_at_a_gate_input_leaves_its_window_out():
    print("reporting a runt at the N gate and leaving its window out")
    trace = setting_trace()
    runt = trace["time"] > 350.5e-9
    trace["v(xtx.xcore.xdrivern_xg)"][runt] = np.maximum(trace["v(xtx.xcore.xdrivern_xg)"][runt], 0.8)
    figures, failures = edges.measure_setting(trace, "vctrl0")
    assert "vctrl0_xg_n_edge_ps" not in figures and "vctrl0_window_n_ps" not in figures
    assert "vctrl0_window_p_ps" in figures
    assert any(failure.startswith("vctrl0_xg_n: no full transition") for failure in failures)
    assert any(failure.startswith("vctrl0_window_n: not measured") for failure in failures)


def test_trace_without_a_node_is_refused():
    print("refusing a trace without YP")
    trace = setting_trace()
    del trace["v(xtx.xcore.yp)"]
    with pytest.raises(measure.TraceError, match="yp"):
        edges.measure_setting(trace, "vctrl0")


# the script on a run folder
def write_trace(path, trace):
    names = list(trace)
    rows = np.column_stack([trace[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


def test_script_prints_figures_and_fails_on_a_missing_trace(tmp_path, monkeypatch, capsys):
    print("running the script with one trace of the two")
    write_trace(tmp_path / "edges_vctrl0.txt", setting_trace())
    monkeypatch.setattr("sys.argv", ["edges", str(tmp_path)])
    assert edges.main() == 1
    out = capsys.readouterr().out
    assert "vctrl0_window_p_ps = 260.00" in out
    assert "vddctrl: " in out and "no such trace" in out


def test_script_passes_with_both_traces(tmp_path, monkeypatch, capsys):
    print("running the script with both traces")
    write_trace(tmp_path / "edges_vctrl0.txt", setting_trace())
    write_trace(tmp_path / "edges_vddctrl.txt", setting_trace(drvp=1.5))
    monkeypatch.setattr("sys.argv", ["edges", str(tmp_path)])
    assert edges.main() == 0
    assert "vddctrl_drvp_swing_mv = 1500.00" in capsys.readouterr().out
