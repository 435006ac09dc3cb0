"""Tests of the edge bench's measurements."""

from pathlib import Path

import numpy as np
import pytest

from lorimp import measure
from lorimp.benches import edges

CASES = Path(__file__).resolve().parent / "cases"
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


# both edges of a DRV pulse
def pulse(time, start, rise, width, fall, low, high):
    """Ramp from low to high, a flat top, and a ramp back, each ramp's 10-90% time 0.8 of its length."""
    return ramp(time, start, rise, low, high) - ramp(time, start + rise + width, fall, 0.0, high - low)


@pytest.mark.parametrize("rise, fall", [(50e-12, 80e-12), (80e-12, 50e-12)])
def test_edges_of_a_rising_pulse(rise, fall):
    print(f"measuring a rising pulse with ramps of {rise * 1e12:.0f} and {fall * 1e12:.0f} ps")
    time = np.arange(0, 2e-9, STEP)
    value = pulse(time, 0.6e-9, rise, 150e-12, fall, 0.0, VDD)
    rising, leading, trailing = edges.pulse_edges(time, value, 0.2e-9, 1.8e-9, VDD)
    assert rising
    assert leading == pytest.approx(0.8 * rise, abs=0.1e-12)
    assert trailing == pytest.approx(0.8 * fall, abs=0.1e-12)


@pytest.mark.parametrize("fall, rise", [(60e-12, 70e-12), (70e-12, 60e-12)])
def test_edges_of_a_falling_pulse(fall, rise):
    print(f"measuring a falling pulse with ramps of {fall * 1e12:.0f} and {rise * 1e12:.0f} ps")
    time = np.arange(0, 2e-9, STEP)
    value = VDD - pulse(time, 0.6e-9, fall, 150e-12, rise, 0.0, VDD)
    rising, leading, trailing = edges.pulse_edges(time, value, 0.2e-9, 1.8e-9, VDD)
    assert not rising
    assert leading == pytest.approx(0.8 * fall, abs=0.1e-12)
    assert trailing == pytest.approx(0.8 * rise, abs=0.1e-12)


def test_pulse_edges_pass_over_feedthrough_and_overshoot():
    print("measuring a falling pulse with a kick above the rail ahead and an undershoot at the bottom")
    time = np.arange(0, 2e-9, STEP)
    value = VDD - pulse(time, 0.6e-9, 60e-12, 150e-12, 70e-12, 0.0, VDD)
    value += 0.05 * np.exp(-((time - 0.55e-9) / 15e-12) ** 2)
    value -= 0.04 * np.exp(-((time - 0.74e-9) / 20e-12) ** 2)
    _, leading, trailing = edges.pulse_edges(time, value, 0.2e-9, 1.8e-9, VDD)
    assert leading == pytest.approx(48e-12, abs=0.1e-12)
    assert trailing == pytest.approx(56e-12, abs=0.1e-12)


def test_pulse_edges_take_the_return_from_its_last_sample_at_the_top():
    print("measuring a pulse that dips to 70% of the swing before it returns")
    time = np.arange(0, 2e-9, STEP)
    value = pulse(time, 0.5e-9, 50e-12, 300e-12, 80e-12, 0.0, VDD)
    value -= 0.3 * VDD * np.exp(-((time - 0.65e-9) / 20e-12) ** 2)
    _, leading, trailing = edges.pulse_edges(time, value, 0.2e-9, 1.8e-9, VDD)
    assert leading == pytest.approx(40e-12, abs=0.1e-12)
    assert trailing == pytest.approx(64e-12, abs=0.1e-12)


def test_pulse_that_stays_up_is_reported():
    print("refusing a pulse that never returns to its rest level")
    time = np.arange(0, 2e-9, STEP)
    value = ramp(time, 0.6e-9, 50e-12, 0.0, VDD) - ramp(time, 1.0e-9, 50e-12, 0.0, 0.5 * VDD)
    with pytest.raises(edges.NoTransition, match="never returns"):
        edges.pulse_edges(time, value, 0.2e-9, 1.8e-9, VDD)


def test_runt_pulse_is_reported():
    print("refusing a DRV pulse that reaches 1.2 V of 1.8 V")
    time = np.arange(0, 2e-9, STEP)
    with pytest.raises(edges.NoTransition, match="runt"):
        edges.pulse_edges(time, pulse(time, 0.6e-9, 50e-12, 100e-12, 50e-12, 0.0, 1.2), 0.2e-9, 1.8e-9, VDD)


def test_coarse_pulse_is_refused():
    print("refusing a pulse sampled 20 ps apart")
    time = np.arange(0, 2e-9, 20e-12)
    with pytest.raises(measure.ResolutionError):
        edges.pulse_edges(time, pulse(time, 0.6e-9, 100e-12, 200e-12, 100e-12, 0.0, VDD), 0.2e-9, 1.8e-9, VDD)


# precursor at OUT
def lobes(time, shape, width=20e-12):
    """Gaussian lobes at the given moments and heights."""
    value = np.zeros_like(time)
    for moment, height in shape:
        value += height * np.exp(-((time - moment) / width) ** 2)
    return value


@pytest.mark.parametrize("first, second", [(0.12, -0.16), (0.16, -0.12)])
def test_precursor_of_a_positive_first_pulse(first, second):
    print(f"measuring a 6 mV precursor ahead of lobes of {first * 1e3:.0f} and {second * 1e3:.0f} mV")
    time = np.arange(0, 2e-9, STEP)
    value = lobes(time, ((0.5e-9, -0.006), (0.7e-9, first), (0.9e-9, second)))
    share, sign = measure.precursor(time, value, 0.2e-9, 1.8e-9)
    assert sign == 1
    assert share == pytest.approx(100 * 0.006 / 0.16, rel=1e-3)


@pytest.mark.parametrize("bumps", [((0.4e-9, 0.009), (0.5e-9, 0.004)), ((0.4e-9, 0.004), (0.5e-9, 0.009))])
def test_precursor_is_the_largest_opposite_excursion_ahead(bumps):
    print(f"measuring the larger of two precursors at {bumps[0][0] * 1e9:.1f} and {bumps[1][0] * 1e9:.1f} ns")
    time = np.arange(0, 2e-9, STEP)
    value = lobes(time, (*bumps, (0.7e-9, -0.15), (0.9e-9, 0.10)))
    share, sign = measure.precursor(time, value, 0.2e-9, 1.8e-9)
    assert sign == -1
    assert share == pytest.approx(100 * 0.009 / 0.15, rel=1e-3)


def test_precursor_leaves_out_a_same_sign_bump_and_the_second_lobe():
    print("measuring a pulse whose only early bump has the sign of its first lobe")
    time = np.arange(0, 2e-9, STEP)
    value = lobes(time, ((0.5e-9, 0.01), (0.7e-9, 0.12), (0.9e-9, -0.16), (1.2e-9, 0.02)))
    share, sign = measure.precursor(time, value, 0.2e-9, 1.8e-9)
    assert sign == 1
    assert share == 0.0


def test_precursor_larger_than_the_second_lobe_is_still_a_precursor():
    print("measuring a 30% precursor ahead of lobes of 100 and 25%")
    time = np.arange(0, 2e-9, STEP)
    value = lobes(time, ((0.5e-9, -0.03), (0.7e-9, 0.10), (0.9e-9, -0.025)))
    share, sign = measure.precursor(time, value, 0.2e-9, 1.8e-9)
    assert sign == 1
    assert share == pytest.approx(30.0, rel=1e-3)


def test_precursor_needs_a_pulse():
    print("refusing a window without a pulse")
    time = np.arange(0, 2e-9, STEP)
    with pytest.raises(measure.TraceError, match="no pulse"):
        measure.precursor(time, np.zeros_like(time), 0.2e-9, 1.8e-9)


def test_coarse_precursor_is_refused():
    print("refusing a precursor sampled 10 ps apart")
    time = np.concatenate([np.arange(0, 0.6e-9, 10e-12), np.arange(0.6e-9, 2e-9, STEP)])
    value = lobes(time, ((0.5e-9, -0.006), (0.7e-9, 0.12), (0.9e-9, -0.16)))
    with pytest.raises(measure.ResolutionError):
        measure.precursor(time, value, 0.2e-9, 1.8e-9)


# OUT after the falling clock edge
@pytest.mark.parametrize("shape, expected", [
    (((0.5e-9, -0.004), (0.8e-9, 0.0024)), 0.004),
    (((0.5e-9, -0.0024), (0.8e-9, 0.004)), 0.004),
    (((0.5e-9, 0.004), (0.8e-9, -0.0024)), 0.004),
    (((0.5e-9, 0.0024), (0.8e-9, -0.004)), 0.004),
])
def test_excursion_is_the_largest_magnitude(shape, expected):
    print(f"measuring lobes of {shape[0][1] * 1e3:+.1f} and {shape[1][1] * 1e3:+.1f} mV")
    time = np.arange(0, 2e-9, STEP)
    assert edges.excursion(time, lobes(time, shape), 0.2e-9, 1.8e-9) == pytest.approx(expected, rel=1e-4)


def test_coarse_excursion_is_refused():
    print("refusing a window sampled 10 ps apart")
    time = np.arange(0, 2e-9, 10e-12)
    with pytest.raises(measure.ResolutionError):
        edges.excursion(time, lobes(time, ((0.5e-9, 0.004),)), 0.2e-9, 1.8e-9)


@pytest.mark.parametrize("rising, expected", [(True, 0.6e-9), (False, 1.6e-9)])
def test_clock_crossing_in_both_directions(rising, expected):
    print(f"finding the {'rising' if rising else 'falling'} clock crossing")
    time = np.arange(0, 2e-9, STEP)
    clock = ramp(time, 0.5e-9, 200e-12, 0.0, VDD) - ramp(time, 1.5e-9, 200e-12, 0.0, VDD)
    crossing = edges.clock_crossing(time, clock, 0.1e-9, VDD / 2, rising=rising)
    assert crossing == pytest.approx(expected, abs=1e-15)
    with pytest.raises(measure.TraceError, match="falling" if not rising else "rising"):
        edges.clock_crossing(time, clock, 1.7e-9, VDD / 2, rising=rising)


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

# DRV pulse after the clock crossing: start, leading ramp, flat top, trailing ramp
DRV = {"p": (650e-12, 50e-12, 200e-12, 80e-12), "n": (650e-12, 60e-12, 200e-12, 70e-12)}

# OUT lobes after the rising and after the falling clock crossings: moment, height
OUT = {"p": ((600e-12, -0.006), (800e-12, 0.12), (1000e-12, -0.16)),
       "n": ((600e-12, 0.009), (800e-12, -0.15), (1000e-12, 0.10))}
FALL = {"p": ((600e-12, -0.004), (800e-12, 0.0024)),
        "n": ((600e-12, -0.003), (1000e-12, 0.0045))}


def setting_trace(timing=TIMING, drvp=VDD, drvn=0.0, drv=DRV, out=OUT, fall=FALL):
    """Clock pin crossing half supply 100 ps after 250, 300, 350 and 400 ns, each node moving after it."""
    # sample every 2 ps near the clock edges and every 1 ns between
    time = np.unique(np.concatenate([np.arange(249e-9, 404.6e-9, 1e-9),
                                     *(np.arange(edge - 1e-9, edge + 4.5e-9, 2 * STEP)
                                       for edge in (250e-9, 300e-9, 350e-9, 400e-9))]))
    clock = (ramp(time, 250e-9, 200e-12, 0.0, VDD) - ramp(time, 300e-9, 200e-12, 0.0, VDD)
             + ramp(time, 350e-9, 200e-12, 0.0, VDD) - ramp(time, 400e-9, 200e-12, 0.0, VDD))
    trace = {"time": time, "v(clk)": clock}
    for rail in ("v(xtx.vddv)", "v(xtx.vddp)", "v(xtx.vddn)"):
        trace[rail] = np.full_like(time, VDD)
    for name, vector, _, pulses in edges.NODES:
        rest, delay, duration = timing[name]
        other = VDD - rest
        value = np.full_like(time, rest)
        for pulse_name in pulses:
            edge = edges.PULSES[pulse_name] + 100e-12
            value += ramp(time, edge + delay, duration, 0.0, other - rest)
            value -= ramp(time, edge + 20e-9, duration, 0.0, other - rest)
        trace[vector] = value
    start, leading, width, trailing = drv["p"]
    trace["v(xtx.drvp)"] = pulse(time, 250.1e-9 + start, leading, width, trailing, 0.0, drvp)
    start, leading, width, trailing = drv["n"]
    trace["v(xtx.drvn)"] = VDD - pulse(time, 350.1e-9 + start, leading, width, trailing, 0.0, VDD - drvn)
    shape = []
    for name in ("p", "n"):
        shape += [(edges.PULSES[name] + 100e-12 + moment, height) for moment, height in out[name]]
        shape += [(edges.FALLS[name] + 100e-12 + moment, height) for moment, height in fall[name]]
    trace["v(out)"] = lobes(time, shape)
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
    assert figures["vctrl0_drvp_swing_mv"] == pytest.approx(1800, abs=1)
    assert figures["vctrl0_drvn_swing_mv"] == pytest.approx(1800, abs=1)
    assert len(figures) == 2 * 2 * 2 + 8 * 2 + 4 + 2 + 4 + 2 + 2 + 2


def test_setting_drv_edges_and_their_match():
    print("measuring DRV edges of 40 and 64 ps (P) and 48 and 56 ps (N)")
    figures, _ = edges.measure_setting(setting_trace(), "vctrl0")
    assert figures["vctrl0_drvp_rise_edge_ps"] == pytest.approx(40, abs=0.1)
    assert figures["vctrl0_drvp_fall_edge_ps"] == pytest.approx(64, abs=0.1)
    assert figures["vctrl0_drvn_fall_edge_ps"] == pytest.approx(48, abs=0.1)
    assert figures["vctrl0_drvn_rise_edge_ps"] == pytest.approx(56, abs=0.1)
    assert figures["vctrl0_drvp_rise_drvn_fall_match_pct"] == pytest.approx(100 * 8 / 44, abs=0.05)
    assert figures["vctrl0_drvp_fall_drvn_rise_match_pct"] == pytest.approx(100 * 8 / 60, abs=0.05)


def test_setting_match_is_the_same_in_both_orders():
    print("measuring the match with the P edges slower than the N edges and then faster")
    slow = dict(DRV, p=(650e-12, 60e-12, 200e-12, 70e-12), n=(650e-12, 50e-12, 200e-12, 80e-12))
    figures, _ = edges.measure_setting(setting_trace(drv=slow), "vctrl0")
    assert figures["vctrl0_drvp_rise_drvn_fall_match_pct"] == pytest.approx(100 * 8 / 44, abs=0.05)
    assert figures["vctrl0_drvp_fall_drvn_rise_match_pct"] == pytest.approx(100 * 8 / 60, abs=0.05)


def test_setting_precursor_and_falling_edge():
    print("measuring precursors of 3.75 and 6% and falling-edge lobes of 2.5 and 3%")
    figures, _ = edges.measure_setting(setting_trace(), "vddctrl")
    assert figures["vddctrl_precursor_p_pct"] == pytest.approx(3.75, abs=0.01)
    assert figures["vddctrl_precursor_n_pct"] == pytest.approx(6.0, abs=0.01)
    assert figures["vddctrl_fall_excursion_p_pct"] == pytest.approx(2.5, abs=0.01)
    assert figures["vddctrl_fall_excursion_n_pct"] == pytest.approx(3.0, abs=0.01)


def test_runt_at_a_driver_leaves_its_edges_out():
    print("reporting a DRVP runt of 1.2 V and leaving its edges and both matches out")
    figures, failures = edges.measure_setting(setting_trace(drvp=1.2), "vctrl0")
    assert not any(key.startswith("vctrl0_drvp_") and key.endswith("_edge_ps") for key in figures)
    assert not any(key.endswith("_match_pct") for key in figures)
    assert figures["vctrl0_drvn_fall_edge_ps"] == pytest.approx(48, abs=0.1)
    assert figures["vctrl0_drvp_swing_mv"] == pytest.approx(1200, abs=1)
    assert any(failure.startswith("vctrl0_drvp: no full pulse, a runt") for failure in failures)
    assert sum(failure.endswith("not measured, a DRV edge is missing") for failure in failures) == 2


def test_driver_that_does_not_return_is_reported():
    print("reporting a DRVN that stays low")
    stuck = dict(DRV, n=(650e-12, 60e-12, 50e-9, 70e-12))
    figures, failures = edges.measure_setting(setting_trace(drv=stuck), "vctrl0")
    assert "vctrl0_drvn_fall_edge_ps" not in figures
    assert any(failure.startswith("vctrl0_drvn: no full pulse, never returns") for failure in failures)


def test_driver_resting_at_the_wrong_rail_is_reported():
    print("reporting a DRVP that rests high and pulses low")
    trace = setting_trace()
    trace["v(xtx.drvp)"] = VDD - trace["v(xtx.drvp)"]
    figures, failures = edges.measure_setting(trace, "vctrl0")
    assert "vctrl0_drvp_rise_edge_ps" not in figures and "vctrl0_drvp_fall_edge_ps" not in figures
    assert any(failure.startswith("vctrl0_drvp: no full pulse, falls first") for failure in failures)


def test_pulse_of_the_wrong_polarity_has_no_precursor():
    print("reporting a P pulse that comes out negative first")
    flipped = dict(OUT, p=tuple((moment, -height) for moment, height in OUT["p"]))
    figures, failures = edges.measure_setting(setting_trace(out=flipped), "vctrl0")
    assert "vctrl0_precursor_p_pct" not in figures
    assert "vctrl0_precursor_n_pct" in figures
    assert "vctrl0_precursor_p: the pulse has the wrong polarity" in failures


def test_missing_pulse_at_out_is_reported():
    print("reporting an N pulse missing at OUT")
    quiet = dict(OUT, n=((800e-12, 0.0),))
    figures, failures = edges.measure_setting(setting_trace(out=quiet), "vctrl0")
    assert "vctrl0_precursor_n_pct" not in figures and "vctrl0_fall_excursion_n_pct" not in figures
    assert any(failure.startswith("vctrl0_precursor_n: not measured, no pulse") for failure in failures)
    assert any(failure.startswith("vctrl0_fall_excursion_n: not measured") for failure in failures)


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


@pytest.mark.parametrize("vector", ["v(xtx.xcore.yp)", "v(out)"])
def test_trace_without_a_node_is_refused(vector):
    print(f"refusing a trace without {vector}")
    trace = setting_trace()
    del trace[vector]
    with pytest.raises(measure.TraceError, match=vector.replace("(", r"\(").replace(")", r"\)")):
        edges.measure_setting(trace, "vctrl0")


def test_trace_without_the_second_falling_edge_is_refused():
    print("refusing a trace that ends before the clock falls at 400 ns")
    trace = setting_trace()
    kept = trace["time"] < 399e-9
    with pytest.raises(measure.TraceError, match="no falling clock edge"):
        edges.measure_setting({name: vector[kept] for name, vector in trace.items()}, "vctrl0")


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
    write_trace(tmp_path / "edges_vddctrl.txt", setting_trace(drvp=1.75))
    monkeypatch.setattr("sys.argv", ["edges", str(tmp_path)])
    assert edges.main() == 0
    out = capsys.readouterr().out
    assert "vddctrl_drvp_swing_mv = 1750.00" in out
    assert "vctrl0_drvp_fall_edge_ps = 64.00" in out
    assert "vddctrl_precursor_n_pct = 6.00" in out
    assert "vctrl0_fall_excursion_p_pct = 2.50" in out


def test_script_fails_on_a_driver_runt(tmp_path, monkeypatch, capsys):
    print("running the script with a DRVN runt at VCTRL = 0")
    write_trace(tmp_path / "edges_vctrl0.txt", setting_trace(drvn=0.9))
    write_trace(tmp_path / "edges_vddctrl.txt", setting_trace())
    monkeypatch.setattr("sys.argv", ["edges", str(tmp_path)])
    assert edges.main() == 1
    captured = capsys.readouterr()
    assert "vctrl0_drvn_fall_edge_ps" not in captured.out
    assert "vctrl0_drvn: no full pulse" in captured.out
    assert "vddctrl_drvn_fall_edge_ps = 48.00" in captured.out
    assert "edges failed" in captured.err


def test_script_fails_on_a_garbled_trace(tmp_path, monkeypatch, capsys):
    print("running the script with a garbled trace")
    (tmp_path / "edges_vctrl0.txt").write_text(Path(CASES / "garbled.txt").read_text())
    write_trace(tmp_path / "edges_vddctrl.txt", setting_trace())
    monkeypatch.setattr("sys.argv", ["edges", str(tmp_path)])
    assert edges.main() == 1
    assert "vctrl0: " in capsys.readouterr().out
