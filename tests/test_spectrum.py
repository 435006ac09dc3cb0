"""Spectrum plot tests"""

import math

import numpy as np
import pytest

from lorimp import model, spectrum


def test_indoor_mask_levels():
    assert spectrum.mask_at(4e9) == -41.3
    assert spectrum.mask_at(3.1e9) == -41.3
    assert spectrum.mask_at(3.0e9) == -51.3
    assert spectrum.mask_at(1.2e9) == -75.3
    with pytest.raises(ValueError):
        spectrum.mask_at(0.5e9)


def test_continuum_of_a_known_monocycle():
    # random data: continuum in 1 MHz is 2·|P(f)|²·B/T into 50 ohm, one-sided
    pulse = model.Polarity.from_duration(235e-12, 0.3, 1e-9, 1)
    negative = model.Polarity(pulse.a, -pulse.amplitude, pulse.delay)
    train = model.Train(pulse, negative)
    frequency, lines, continuum = spectrum.spectrum(train, (3.5e9, 3.6e9))
    expected = 2 * abs(pulse.spectrum(frequency[0])) ** 2 * 1e6 / 100e-9 / 50
    assert continuum[0] == pytest.approx(10 * math.log10(expected / 1e-3), abs=0.01)
    assert np.all(lines < continuum - 60)
    assert frequency.size == 11
