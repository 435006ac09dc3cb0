"""Tests of the pulse measurements."""

from pathlib import Path

import numpy as np
import pytest

from lorimp import measure

CASES = Path(__file__).resolve().parent / "cases"


def monocycle(duration, amplitude=1e-10, sign=1, step=0.5e-12):
    a = 3.91 / duration
    time = np.arange(-1e-9, 1e-9, step)
    value = -sign * 2 * a * a * amplitude * time * np.exp(-(a * time) ** 2)
    return time + 1e-9, value, a


# duration
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("target", [117.5e-12, 235e-12, 470e-12])
def test_duration_of_known_monocycle(sign, target):
    time, value, _ = monocycle(target, sign=sign)
    assert measure.duration(time, value, 0.2e-9, 1.8e-9) == pytest.approx(target, abs=0.3e-12)


def test_duration_of_trace_file():
    trace = measure.read_trace(CASES / "monocycle_positive.txt")
    result = measure.duration(trace["time"], trace["v(out)"], 0.3e-9, 1.7e-9)
    assert result == pytest.approx(235e-12, abs=1e-12)


# amplitude and polarity
@pytest.mark.parametrize("sign", [1, -1])
def test_peak_to_peak(sign):
    time, value, a = monocycle(235e-12, amplitude=2e-10, sign=sign)
    expected = 2 * np.sqrt(2) * a * 2e-10 * np.exp(-0.5)
    assert measure.peak_to_peak(time, value, 0.2e-9, 1.8e-9) == pytest.approx(expected, rel=1e-3)


def test_polarity_both_signs():
    positive = measure.read_trace(CASES / "monocycle_positive.txt")
    negative = measure.read_trace(CASES / "monocycle_negative.txt")
    assert measure.polarity(positive["time"], positive["v(out)"], 0.3e-9, 1.7e-9) == 1
    assert measure.polarity(negative["time"], negative["v(out)"], 0.3e-9, 1.7e-9) == -1


def test_polarity_is_first_lobe_not_larger_lobe():
    time, value, _ = monocycle(235e-12)
    value = np.where(time > 1e-9, 1.5 * value, value)
    assert measure.polarity(time, value, 0.2e-9, 1.8e-9) == 1


# spectrum
@pytest.mark.parametrize("target", [210e-12, 260e-12])
def test_spectral_peak_of_monocycle(target):
    time, value, _ = monocycle(target)
    assert measure.spectral_peak(time, value, 0.2e-9, 1.8e-9) == pytest.approx(0.88 / target, rel=0.01)


# worst-case picks, both orders
@pytest.mark.parametrize("pair", [(0.30, 0.33), (0.33, 0.30)])
def test_mismatch_either_order(pair):
    assert measure.mismatch_pct(*pair) == pytest.approx(100 * 0.03 / 0.315)


@pytest.mark.parametrize("order", [1, -1])
def test_band_figures_pick_worst(order):
    pulses = [(0.40, 0.38), (0.30, 0.36), (0.35, 0.35)][::order]
    amplitude, mismatch = measure.band_figures(pulses)
    assert amplitude == pytest.approx(0.30)
    assert mismatch == pytest.approx(100 * 0.06 / 0.33)


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_worst_either_order(values):
    assert measure.worst(values) == 3.0
    assert measure.worst(values, larger_is_worse=False) == 1.0


@pytest.mark.parametrize("order", [1, -1])
def test_interpolate_either_direction(order):
    durations = [200e-12, 220e-12, 250e-12][::order]
    values = [0.0, 1.0, 4.0][::order]
    assert measure.interpolate_at(durations, values, 235e-12) == pytest.approx(2.5)


def test_interpolate_outside_range_fails():
    with pytest.raises(ValueError):
        measure.interpolate_at([200e-12, 220e-12], [0.0, 1.0], 260e-12)


# resolution of the saved samples
MEASURES = [measure.duration, measure.peak_to_peak, measure.polarity, measure.spectral_peak]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("function", MEASURES)
def test_resolved_monocycle_passes(function, sign):
    time, value, _ = monocycle(235e-12, sign=sign, step=5e-12)
    function(time, value, 0.2e-9, 1.8e-9)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("function", MEASURES)
def test_monocycle_sampled_at_20_ps_fails(function, sign):
    time, value, _ = monocycle(235e-12, sign=sign, step=20e-12)
    with pytest.raises(measure.ResolutionError):
        function(time, value, 0.2e-9, 1.8e-9)


def test_coarse_steps_outside_the_pulse_pass():
    fine, value, _ = monocycle(235e-12, step=1e-12)
    inside = (fine > 0.75e-9) & (fine < 1.25e-9)
    coarse = np.concatenate([np.arange(0.0, 0.75e-9, 50e-12), fine[inside],
                             np.arange(1.25e-9, 2e-9, 50e-12)])
    result = measure.duration(coarse, np.interp(coarse, fine, value), 0.2e-9, 1.8e-9)
    assert result == pytest.approx(235e-12, abs=0.3e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_one_coarse_step_inside_the_pulse_fails(sign):
    fine, value, _ = monocycle(235e-12, sign=sign, step=1e-12)
    keep = (fine < 1.05e-9) | (fine > 1.06e-9)
    with pytest.raises(measure.ResolutionError):
        measure.duration(fine[keep], value[keep], 0.2e-9, 1.8e-9)


# broken inputs
def test_missing_trace_fails():
    with pytest.raises(measure.TraceError):
        measure.read_trace(CASES / "absent.txt")


@pytest.mark.parametrize("name", ["garbled.txt", "ragged.txt"])
def test_garbled_trace_fails(name):
    with pytest.raises(measure.TraceError):
        measure.read_trace(CASES / name)


def test_truncated_trace_fails():
    trace = measure.read_trace(CASES / "truncated.txt")
    with pytest.raises(measure.TraceError):
        measure.duration(trace["time"], trace["v(out)"], 0.3e-9, 1.7e-9)


def test_pulse_cut_by_window_fails():
    time, value, _ = monocycle(235e-12)
    with pytest.raises(measure.TraceError):
        measure.duration(time, value, 1.05e-9, 1.8e-9)


def test_missing_pulse_fails():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(measure.TraceError):
        measure.duration(time, np.zeros_like(time), 0.2e-9, 1.8e-9)
    with pytest.raises(measure.TraceError):
        measure.peak_to_peak(time, np.zeros_like(time), 0.2e-9, 1.8e-9)
