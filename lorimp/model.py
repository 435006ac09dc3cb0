"""Monocycle model and PRBS-15 spectrum"""

import math

import numpy as np

from lorimp import measure

# outer 10% crossings of the monocycle lie 3.91/a apart
DURATION_FACTOR = 3.91
PERIOD = 100e-9
BANDWIDTH = 1e6
BAND = (3.1e9, 5.0e9)
PRBS_ORDER = 15
CONTINUUM_BINS = 8
RESAMPLE_STEP = 1e-12


class ModelError(ValueError):
    """A block result is missing or garbled, or a fit does not converge."""


class Polarity:
    """One polarity's monocycle: y(t) = -2a²A(t - t0)exp(-a²(t - t0)²).

    t0 is the zero crossing after the pulse's own CLK edge, and A carries the sign,
    positive for the positive-first pulse of DATA = 1.
    """

    def __init__(self, a, amplitude, delay):
        if not (a > 0 and math.isfinite(a) and math.isfinite(amplitude) and math.isfinite(delay)):
            raise ModelError(f"monocycle parameters a={a}, A={amplitude}, t0={delay} are not usable")
        self.a, self.amplitude, self.delay = a, amplitude, delay

    @classmethod
    def from_duration(cls, duration, peak_to_peak, delay, sign=1):
        """The monocycle of a given duration, peak-to-peak and zero crossing."""
        a = DURATION_FACTOR / duration
        return cls(a, sign * peak_to_peak / (2 * math.sqrt(2) * math.exp(-0.5) * a), delay)

    @property
    def duration(self):
        return DURATION_FACTOR / self.a

    @property
    def peak_to_peak(self):
        # lobe peaks lie at t0 -+ 1/(a·sqrt 2)
        return 2 * math.sqrt(2) * math.exp(-0.5) * self.a * abs(self.amplitude)

    def wave(self, time):
        u = np.asarray(time) - self.delay
        return -2 * self.a ** 2 * self.amplitude * u * np.exp(-(self.a * u) ** 2)

    def spectrum(self, frequency):
        """Fourier transform, Y(f) = j2πf·A·(√π/a)·exp(-(πf/a)²)·exp(-j2πf·t0)."""
        f = np.asarray(frequency, dtype=float)
        envelope = self.amplitude * math.sqrt(math.pi) / self.a * np.exp(-(math.pi * f / self.a) ** 2)
        return 2j * math.pi * f * envelope * np.exp(-2j * math.pi * f * self.delay)


def spectral_peak(a):
    """Frequency of the monocycle's spectral peak, a/(π√2), near 0.88/duration."""
    return a / (math.pi * math.sqrt(2))


def prbs(order=PRBS_ORDER):
    """One period of the maximal-length sequence x^15 + x^14 + 1, as +1 and -1."""
    if order != 15:
        raise ModelError("only PRBS-15 is tabled")
    state = (1 << order) - 1
    bits = np.empty((1 << order) - 1, dtype=np.int8)
    for index in range(bits.size):
        feedback = ((state >> 14) ^ (state >> 13)) & 1
        bits[index] = state & 1
        state = ((state << 1) | feedback) & ((1 << order) - 1)
    return np.where(bits == 1, 1, -1)


class Train:
    """A PRBS-15 BPSK train of the two polarities at one pulse a period, with jitter.

    The train repeats every N·T, so its lines lie on multiples of 1/(N·T). At the
    multiples of 1/T they are the discrete lines; every other one belongs to the
    continuum, which carries N·T·B of them in a bandwidth B.
    """

    def __init__(self, positive, negative, jitter=0.0, data=None, period=PERIOD):
        self.positive, self.negative = positive, negative
        self.jitter = jitter
        self.data = prbs() if data is None else np.asarray(data)
        self.period = period
        self.count = self.data.size
        self.where_positive = np.flatnonzero(self.data > 0)
        self.where_negative = np.flatnonzero(self.data < 0)

        # sum exp(-j2πmk/N) over each polarity's pulses, for every bin m
        self.sums_positive = np.fft.fft((self.data > 0).astype(float))
        self.sums_negative = np.fft.fft((self.data < 0).astype(float))

    def coefficient(self, frequency):
        """Exact Fourier coefficient of the periodic train at a multiple of 1/(N·T).

        c(f) = (1/NT)·[P+(f)·Σ_{b_k=+1} exp(-j2πfkT) + P-(f)·Σ_{b_k=-1} exp(-j2πfkT)]
        """
        span = self.count * self.period
        bin_number = round(frequency * span)
        if abs(frequency * span - bin_number) > 1e-6:
            raise ModelError(f"{frequency} Hz is not a multiple of 1/(N·T)")
        plus = self.sums_positive[bin_number % self.count]
        minus = self.sums_negative[bin_number % self.count]
        return (self.positive.spectrum(frequency) * plus
                + self.negative.spectrum(frequency) * minus) / span

    def coherence(self, frequency):
        """|E exp(-j2πfJ)|² for Gaussian timing jitter J of the given rms."""
        return math.exp(-(2 * math.pi * frequency * self.jitter) ** 2)

    def line_power(self, frequency):
        """Power of the discrete line at a multiple of 1/T."""
        return abs(self.coefficient(frequency)) ** 2 * self.coherence(frequency)

    def continuum_power(self, frequency, bandwidth=BANDWIDTH):
        """Continuum power in the bandwidth around a frequency, from exact bins beside it.

        Jitter moves the lines' lost power into a continuum of its own,
        (1 - |χ|²)·mean|P(f)|²·B/T.
        """
        span = self.count * self.period
        spacing = 1 / span
        offsets = np.linspace(-0.4, 0.4, CONTINUUM_BINS) * bandwidth
        bins = [frequency + round(offset / spacing) * spacing for offset in offsets]
        if any(abs(round(value * self.period) - value * self.period) < 1e-9 for value in bins):
            raise ModelError("a continuum bin falls on a discrete line")
        per_bin = np.mean([abs(self.coefficient(value)) ** 2 for value in bins])
        data = per_bin * span * bandwidth * self.coherence(frequency)
        mean_square = (len(self.where_positive) * abs(self.positive.spectrum(frequency)) ** 2
                       + len(self.where_negative) * abs(self.negative.spectrum(frequency)) ** 2) / self.count
        return data + (1 - self.coherence(frequency)) * mean_square * bandwidth / self.period

    def margins(self, band=BAND, bandwidth=BANDWIDTH):
        """Continuum over line in dB at every discrete line in the band."""
        first = math.ceil(band[0] * self.period - 1e-9)
        last = math.floor(band[1] * self.period + 1e-9)
        frequencies = np.arange(first, last + 1) / self.period
        margins = []
        for frequency in frequencies:
            line = self.line_power(frequency)
            continuum = self.continuum_power(frequency, bandwidth)
            margins.append(10 * math.log10(continuum / max(line, continuum * 1e-30)))
        return frequencies, np.array(margins)

    def worst_margin(self, band=BAND, bandwidth=BANDWIDTH):
        """Smallest line margin in the band and its frequency."""
        frequencies, margins = self.margins(band, bandwidth)
        index = int(np.argmin(margins))
        return float(margins[index]), float(frequencies[index])

    def spectrum(self, frequencies, bandwidth=BANDWIDTH):
        """Line and continuum power in the bandwidth at given multiples of 1/T, in watts into 50 ohm."""
        lines = np.array([self.line_power(f) for f in frequencies]) * 2 / 50
        continuum = np.array([self.continuum_power(f, bandwidth) for f in frequencies]) * 2 / 50
        return lines, continuum


def shaped(time, drive, response):
    """Output of the shaper for a driver waveform, by its transfer function.

    drive is the DRV swing from its rest level; response maps frequency to the
    complex OUT/DRV ratio of the shaper with its idle branch and load.
    """
    time, drive = np.asarray(time, float), np.asarray(drive, float)
    if time.size < 16 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(drive)):
        raise ModelError("the driver waveform is missing, too short or garbled")
    grid = np.arange(time[0], time[-1], RESAMPLE_STEP)
    samples = np.interp(grid, time, drive)

    # Pad to four times the window, because the high-pass tail would otherwise wrap round.
    length = 1 << int(math.ceil(math.log2(4 * grid.size)))
    frequency = np.fft.rfftfreq(length, RESAMPLE_STEP)
    out = np.fft.irfft(np.fft.rfft(samples, length) * response(frequency), length)[:grid.size]
    return grid, out


def fit(time, value, sign):
    """The monocycle of the pulse's own outer 10% crossings and peak-to-peak.

    t0 is taken halfway between the crossings, where the monocycle has its zero.
    A shelf near zero between the lobes would move a measured zero crossing by tens
    of picoseconds.
    """
    try:
        leading, trailing = measure.outer_crossings(time, value, time[0], time[-1])
        span = measure.peak_to_peak(time, value, time[0], time[-1])
    except measure.TraceError as error:
        raise ModelError(f"the shaped pulse cannot be fitted: {error}") from None
    return Polarity.from_duration(trailing - leading, span, 0.5 * (leading + trailing), sign)


def duration_error_pct(model, transistor):
    """Model duration against the transistor pulse's, in percent."""
    if not transistor > 0:
        raise ModelError("no transistor duration to compare with")
    return 100 * abs(model - transistor) / transistor


def pulse_model(time, drive, response, start, stop, sign):
    """Monocycle fitted to one branch's driver waveform passed through the shaper."""
    time, drive = measure.window(time, drive, start, stop)
    grid, out = shaped(time, drive - drive[0], response)
    polarity = fit(grid - start, out, sign)
    return polarity, (grid, out)
