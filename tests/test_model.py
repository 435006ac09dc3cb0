"""Model tests"""

import math

import numpy as np
import pytest

from lorimp import measure, model
from lorimp.benches import model as model_bench

DURATION = 235e-12
SPAN = 0.3


def monocycle(duration=DURATION, span=SPAN, delay=1e-9, sign=1):
    return model.Polarity.from_duration(duration, span, delay, sign)


def top_margin(positive, negative):
    margin, _ = model.Train(positive, negative).worst_margin()
    return margin


# monocycle shape
def test_monocycle_duration_and_amplitude_match_measurement():
    pulse = monocycle()
    time = np.arange(0, 2e-9, 1e-12)
    wave = pulse.wave(time)
    assert measure.duration(time, wave, 0, 2e-9) == pytest.approx(DURATION, rel=2e-3)
    assert measure.peak_to_peak(time, wave, 0, 2e-9) == pytest.approx(SPAN, rel=1e-3)
    assert measure.polarity(time, wave, 0, 2e-9) == 1
    assert measure.polarity(time, monocycle(sign=-1).wave(time), 0, 2e-9) == -1


def test_spectral_peak_is_088_over_duration():
    pulse = monocycle()
    frequency = np.arange(1e9, 8e9, 1e6)
    peak = frequency[np.argmax(np.abs(pulse.spectrum(frequency)))]
    assert peak * DURATION == pytest.approx(0.88, abs=0.003)
    assert model.spectral_peak(pulse.a) == pytest.approx(peak, rel=1e-3)


def test_spectrum_matches_numeric_transform():
    pulse = monocycle(delay=0.7e-9)
    time = np.arange(0, 3e-9, 0.5e-12)
    wave = pulse.wave(time)
    for frequency in (2e9, 3.76e9, 6e9):
        numeric = np.sum(wave * np.exp(-2j * np.pi * frequency * time)) * 0.5e-12
        assert abs(pulse.spectrum(frequency)) == pytest.approx(abs(numeric), rel=1e-3)
        assert np.angle(pulse.spectrum(frequency) / numeric) == pytest.approx(0, abs=1e-3)


# PRBS-15 train
def test_prbs_is_maximal_length():
    data = model.prbs()
    assert data.size == 32767
    assert np.count_nonzero(data > 0) == 16384
    spectrum = np.abs(np.fft.fft(data)) ** 2
    assert np.allclose(spectrum[1:], 32768, rtol=1e-9)


def test_balanced_train_has_no_lines():
    pulse = monocycle()
    assert top_margin(pulse, monocycle(sign=-1)) > 60


@pytest.mark.parametrize("epsilon", [0.01, 0.03])
def test_amplitude_imbalance_follows_ten_epsilon_squared(epsilon):
    positive = monocycle(span=SPAN * (1 + epsilon))
    negative = monocycle(span=SPAN * (1 - epsilon), sign=-1)
    expected = -10 * math.log10(10 * epsilon ** 2)
    assert top_margin(positive, negative) == pytest.approx(expected, abs=0.3)
    assert top_margin(negative.__class__(positive.a, -positive.amplitude, positive.delay),
                      negative.__class__(negative.a, -negative.amplitude, negative.delay)) \
        == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("skew", [2e-12, -2e-12])
def test_skew_in_both_orders(skew):
    positive = monocycle(delay=1e-9 + skew)
    negative = monocycle(sign=-1)
    margin, frequency = model.Train(positive, negative).worst_margin()
    assert frequency == pytest.approx(5e9)
    assert margin == pytest.approx(-10 * math.log10(10 * math.tan(math.pi * 5e9 * skew) ** 2), abs=0.05)


def test_width_difference_in_both_orders():
    wide, narrow = 240e-12, 230e-12
    first = top_margin(monocycle(wide), monocycle(narrow, sign=-1))
    second = top_margin(monocycle(narrow), monocycle(wide, sign=-1))

    # PRBS-15 has one more +1 than -1, so the orders differ by a few hundredths of a dB
    assert first == pytest.approx(second, abs=0.05)

    # line over continuum in 1 MHz at 10 MHz is 10·|P+ + P-|²/|P+ - P-|²
    frequency = np.arange(310, 501) * 1e7
    positive, negative = monocycle(wide).spectrum(frequency), monocycle(narrow, sign=-1).spectrum(frequency)
    ratio = 10 * np.abs(positive + negative) ** 2 / np.abs(positive - negative) ** 2
    assert first == pytest.approx(-10 * math.log10(ratio.max()), abs=0.1)


def test_jitter_moves_line_power_into_the_continuum():
    positive, negative = monocycle(span=SPAN * 1.02), monocycle(span=SPAN * 0.98, sign=-1)
    quiet, noisy = model.Train(positive, negative), model.Train(positive, negative, jitter=30e-12)
    frequency = 4e9
    assert noisy.line_power(frequency) / quiet.line_power(frequency) == pytest.approx(
        math.exp(-(2 * math.pi * frequency * 30e-12) ** 2), rel=1e-9)
    assert noisy.continuum_power(frequency) > quiet.continuum_power(frequency)
    assert noisy.worst_margin()[0] > quiet.worst_margin()[0] + 1


# shaper and fit
def test_shaped_pulse_of_known_transfer():
    # a pure differentiator with a 50 ps time constant turns a Gaussian into a monocycle
    constant = 50e-12
    time = np.arange(0, 4e-9, 1e-12)
    sigma = 60e-12
    drive = 1.8 * np.exp(-((time - 1e-9) / sigma) ** 2)
    grid, out = model.shaped(time, drive, lambda f: 2j * np.pi * f * constant)
    expected = -1.8 * constant * 2 * (grid - 1e-9) / sigma ** 2 * np.exp(-((grid - 1e-9) / sigma) ** 2)
    assert np.max(np.abs(out - expected)) < 1e-3 * np.max(np.abs(expected))
    fitted = model.fit(grid, out, 1)
    assert fitted.duration == pytest.approx(3.91 * sigma, rel=2e-3)
    assert fitted.delay == pytest.approx(1e-9, abs=0.2e-12)


def test_duration_error_is_symmetric_in_percent():
    assert model.duration_error_pct(220e-12, 200e-12) == pytest.approx(10.0)
    assert model.duration_error_pct(180e-12, 200e-12) == pytest.approx(10.0)
    with pytest.raises(model.ModelError):
        model.duration_error_pct(200e-12, 0.0)


# missing or garbled block results
def test_garbled_driver_waveform_fails():
    time = np.arange(0, 1e-9, 1e-12)
    drive = np.sin(time * 1e10)
    drive[100] = np.nan
    with pytest.raises(model.ModelError):
        model.shaped(time, drive, lambda f: f)
    with pytest.raises(model.ModelError):
        model.shaped(time[:5], drive[:5], lambda f: f)


def test_flat_driver_waveform_fails():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(model.ModelError):
        model.pulse_model(time, np.zeros_like(time), lambda f: 2j * np.pi * f * 50e-12, 0, 4e-9, 1)


def test_transient_without_driver_waveforms_fails():
    time = np.arange(0, 200e-9, 1e-12)
    trace = {"time": time, "v(out)": np.zeros_like(time)}
    with pytest.raises(model_bench.SimulationError):
        model_bench.evaluate(trace, {}, 0.0)


def test_missing_or_garbled_shaper_run_fails(tmp_path):
    with pytest.raises(measure.TraceError):
        measure.read_trace(tmp_path / "shaper_ac.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency positive_re positive_im\n5e7 0.1\n1e8 0.2 x\n")
    with pytest.raises(measure.TraceError):
        measure.read_trace(garbled)


def test_bad_parameters_fail():
    with pytest.raises(model.ModelError):
        model.Polarity(0.0, 1.0, 0.0)
    with pytest.raises(model.ModelError):
        model.Polarity(1e10, float("nan"), 0.0)
