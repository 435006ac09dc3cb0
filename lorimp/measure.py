"""Pulse measurements: duration, amplitude, polarity and spectral peak."""

from pathlib import Path

import numpy as np

THRESHOLD = 0.1
RESOLUTION = 5e-12


class TraceError(ValueError):
    """A trace is missing, garbled, truncated or holds no pulse."""


class ResolutionError(TraceError):
    """A pulse whose saved samples are too far apart to measure."""


def read_trace(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: no such trace")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TraceError(f"{path}: too few lines")
    names = lines[0]
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise TraceError(f"{path}: unparsed value ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise TraceError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise TraceError(f"{path}: holds a value that is not finite")
    trace = {name: data[:, index] for index, name in enumerate(names)}
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise TraceError(f"{path}: time does not rise")
    trace["time"] = time
    return trace


def window(time, value, start, stop):
    """Cut one pulse window out of a trace that must cover it."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise TraceError("time and value differ in length or are empty")
    if stop <= start:
        raise TraceError("window stops before it starts")
    if time[0] > start or time[-1] < stop:
        raise TraceError(f"trace covers {time[0]:.4g} to {time[-1]:.4g} s, not the window "
                         f"{start:.4g} to {stop:.4g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise TraceError("too few samples in the window")
    return time[inside], value[inside]


def _crossing(time, value, index, level):
    """Time where |value| passes level between samples index and index + 1."""
    first, second = abs(value[index]), abs(value[index + 1])
    if second == first:
        return time[index]
    share = (level - first) / (second - first)
    return time[index] + share * (time[index + 1] - time[index])


def _above_threshold(time, value, floor):
    """Indices at or above 10% of the peak magnitude, and that level."""
    magnitude = np.abs(value)
    peak = magnitude.max()
    if not peak > 0 or peak < floor:
        raise TraceError(f"no pulse in the window (peak {peak:.3g} V)")
    above = np.flatnonzero(magnitude >= THRESHOLD * peak)
    _check_resolution(time, above)
    return above, THRESHOLD * peak


def _check_resolution(time, above):
    """Refuse a pulse whose samples across its 10% span lie more than 5 ps apart."""
    # The intervals that hold the two outer crossings count as well, because each
    # crossing is interpolated across one of them.
    first = max(above[0] - 1, 0)
    last = min(above[-1] + 1, time.size - 1)
    gap = np.max(np.diff(time[first:last + 1])) if last > first else np.inf
    # allow 1 fs of rounding in the saved times
    if gap > RESOLUTION + 1e-15:
        raise ResolutionError(f"the pulse is not resolved: samples {gap * 1e12:.1f} ps apart "
                              f"inside its 10% span, more than {RESOLUTION * 1e12:.0f} ps")


def _pulse(time, value, start, stop, floor):
    """Window, its samples, the indices at or above 10% of the peak magnitude and that level."""
    time, value = window(time, value, start, stop)
    above, level = _above_threshold(time, value, floor)
    return time, value, above, level


def duration(time, value, start, stop, floor=1e-3):
    """Span between the outer crossings of 10% of the peak magnitude, in seconds."""
    leading, trailing = outer_crossings(time, value, start, stop, floor)
    return trailing - leading


def outer_crossings(time, value, start, stop, floor=1e-3):
    """Times of the first and last crossings of 10% of the peak magnitude."""
    time, value, above, level = _pulse(time, value, start, stop, floor)
    first, last = above[0], above[-1]
    if first == 0 or last == value.size - 1:
        raise TraceError("the pulse is cut by its window")
    return _crossing(time, value, first - 1, level), _crossing(time, value, last, level)


def peak_to_peak(time, value, start, stop, floor=1e-3):
    """Peak-to-peak amplitude of the pulse in the window, in volts."""
    time, value = window(time, value, start, stop)
    span = value.max() - value.min()
    if span < floor:
        raise TraceError(f"no pulse in the window ({span:.3g} V peak to peak)")
    _above_threshold(time, value, 0.0)
    return span


def polarity(time, value, start, stop, floor=1e-3):
    """Sign of the first lobe: +1 when the pulse first passes 10% of its peak going up."""
    _, value, above, _ = _pulse(time, value, start, stop, floor)
    return 1 if value[above[0]] > 0 else -1


def zero_crossing(time, value, start, stop):
    """Time of the sign change between the two lobes."""
    time, value = window(time, value, start, stop)
    top, bottom = np.argmax(value), np.argmin(value)
    low, high = sorted((top, bottom))
    segment = value[low:high + 1]
    index = np.flatnonzero(np.diff(np.sign(segment)) != 0)
    if index.size == 0:
        raise TraceError("no zero crossing between the lobes")
    k = low + index[0]
    return time[k] - value[k] * (time[k + 1] - time[k]) / (value[k + 1] - value[k])


def precursor(time, value, start, stop, floor=1e-3):
    """Precursor of the pulse in the window and the sign of its first main lobe.

    The first main lobe is the first to reach half the largest magnitude, and the precursor
    is the largest excursion of the other sign ahead of that lobe's peak, in percent of the
    largest magnitude. The samples must lie 5 ps apart or less from the start of the window
    to the end of the pulse.
    """
    time, value = window(time, value, start, stop)
    above, _ = _above_threshold(time, value, floor)
    gap = np.max(np.diff(time[:min(above[-1] + 2, time.size)]))
    if gap > RESOLUTION + 1e-15:
        raise ResolutionError(f"the precursor is not resolved: samples {gap * 1e12:.1f} ps apart "
                              f"ahead of the pulse's end, more than {RESOLUTION * 1e12:.0f} ps")
    magnitude = np.abs(value)
    first = np.flatnonzero(magnitude >= 0.5 * magnitude.max())[0]
    sign = 1 if value[first] > 0 else -1

    # find the lobe's peak, the lobe ending where the value changes sign
    ended = np.flatnonzero(sign * value[first:] <= 0)
    end = first + ended[0] if ended.size else value.size
    top = first + int(np.argmax(sign * value[first:end]))

    # take the largest opposite excursion up to that peak
    excursion = max(0.0, float(np.max(-sign * value[:top + 1])))
    return 100.0 * excursion / magnitude.max(), sign


def spectral_peak(time, value, start, stop, low=0.5e9, high=10e9, step=10e6):
    """Frequency of the largest spectral magnitude of the pulse, in hertz."""
    time, value = window(time, value, start, stop)
    _above_threshold(time, value, 0.0)
    grid = np.arange(time[0], time[-1], 0.5e-12)
    samples = np.interp(grid, time, value)
    frequency = np.arange(low, high + step / 2, step)
    spectrum = np.abs(np.exp(-2j * np.pi * np.outer(frequency, grid)) @ samples)
    if not np.any(spectrum > 0):
        raise TraceError("no pulse in the window")
    return frequency[np.argmax(spectrum)]


def mismatch_pct(first, second):
    """Difference of two peak-to-peak amplitudes over their mean, in percent."""
    if first <= 0 or second <= 0:
        raise ValueError("amplitudes must be positive")
    return 100.0 * abs(first - second) / (0.5 * (first + second))


def interpolate_at(durations, values, target):
    """Value at a target duration, linear between the two settings that bracket it."""
    durations = np.asarray(durations, dtype=float)
    values = np.asarray(values, dtype=float)
    if durations.size != values.size or durations.size < 2:
        raise ValueError("need at least two settings of equal length")
    for index in range(durations.size - 1):
        low, high = durations[index], durations[index + 1]
        if min(low, high) <= target <= max(low, high):
            if high == low:
                return float(values[index])
            share = (target - low) / (high - low)
            return float(values[index] + share * (values[index + 1] - values[index]))
    raise ValueError(f"no two settings bracket {target}")


def worst(values, larger_is_worse=True):
    """The worse of a set of figures."""
    values = list(values)
    if not values:
        raise ValueError("no figures")
    return max(values) if larger_is_worse else min(values)


def band_figures(pulses):
    """Least amplitude and largest polarity mismatch over the band's pulses.

    Each pulse is a pair of peak-to-peak amplitudes (positive-first, negative-first).
    """
    pulses = list(pulses)
    if not pulses:
        raise ValueError("no pulses in the band")
    amplitude = worst((min(pair) for pair in pulses), larger_is_worse=False)
    mismatch = worst(mismatch_pct(*pair) for pair in pulses)
    return amplitude, mismatch
