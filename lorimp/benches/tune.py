"""Tuning range, band amplitude, polarity match and spectral peak of the transmitter."""

import argparse
import os
import sys
import tomllib

import numpy as np

from lorimp import measure
from lorimp.bench import FIRST_EDGE, PERIOD, Setting, SimulationError, grid_lines, run
from lorimp.corners import ROOT

WINDOW = 4e-9
TARGETS = (210e-12, 235e-12, 260e-12)
GRID = 13
PRESENT = 50e-3
BAND = ROOT / "lorimp" / "band_settings.toml"


def edge(index):
    return FIRST_EDGE + index * PERIOD


def stimulus(vdd):
    """DATA for one setting: a warm-up and a positive pulse, then a negative one."""
    # DATA changes in the middle of the low clock half, a quarter period ahead of the edge
    change = edge(2) - PERIOD / 4
    data = [(0.0, vdd), (change, vdd), (change + 100e-12, 0.0)]
    return f"Vdata datasource 0 PWL({pwl(data)})"


def pwl(pairs):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in pairs)


def simulate(setting, name, settings):
    """Run one transient for each setting and measure its two pulses."""
    # Each setting starts from its own operating point, so VCTRL has settled through
    # 10 kohm and its decoupling. A step between settings in one transient would
    # still be settling at the first pulse and bias its duration against the second.
    stop = edge(2) + WINDOW + 1e-9
    # write 12 digits, because fewer repeat time values near the grid's breakpoints
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "set numdgt=12", "save v(out)"]
    for number, value in enumerate(settings):
        control += [f"alter vvctrl dc = {value:.6g}", f"tran 1p {stop:.6g} 0 500p",
                    f"wrdata {trace_name(name, number)} v(out)", "destroy all"]
    control.append(".endc")
    # The grid forces 5 ps points over both measured pulses, so the maximum step only
    # paces the quiet stretches. Halving it to 250 ps moved no figure by 0.05 ps.
    grid = grid_lines(edges=[edge(1), edge(2)], span=(0.3e-9, 2.8e-9))
    sources = [stimulus(setting.vdd), f"Vvctrl vctrlsource 0 dc {settings[0]:.6g}", *grid]

    # remove old traces so that a run that writes none cannot pass on them
    for number in range(len(settings)):
        (setting.folder / trace_name(name, number)).unlink(missing_ok=True)
    run(setting, name, "benches/tune.sp", sources + control)
    results = []
    for number, value in enumerate(settings):
        trace = measure.read_trace(setting.folder / trace_name(name, number))
        time, out = trace["time"], trace["v(out)"]
        pulses = {}
        for offset, sign in ((1, 1), (2, -1)):
            start = edge(offset)
            pulses[sign] = pulse_figures(time, out, start, start + WINDOW, sign)
        valid = pulses[1] is not None and pulses[-1] is not None
        if not valid:
            print(f"VCTRL {value:.3f} V: no full pulse of both polarities", flush=True)
        results.append({"vctrl": value, "positive": pulses[1], "negative": pulses[-1], "valid": valid})
    return results


def trace_name(name, number):
    return f"{name}_{number + 1}.txt"


def pulse_figures(time, out, start, stop, sign):
    """Figures of one pulse, or None where it is missing, too small or of the wrong sign."""
    # a trace that stops short of the window is a failed run, not a missing pulse
    measure.window(time, out, start, stop)
    try:
        amplitude = measure.peak_to_peak(time, out, start, stop)
        if amplitude < PRESENT or measure.polarity(time, out, start, stop) != sign:
            return None
        return {
            "duration": measure.duration(time, out, start, stop),
            "amplitude": amplitude,
            "zero": measure.zero_crossing(time, out, start, stop) - start,
            "peak": measure.spectral_peak(time, out, start, stop),
        }
    except measure.ResolutionError:
        raise
    except measure.TraceError:
        return None


def mean_duration(point):
    return 0.5 * (point["positive"]["duration"] + point["negative"]["duration"])


def grid(vdd, count=GRID):
    """VCTRL settings evenly spaced from 0 to VDD."""
    return [vdd * index / (count - 1) for index in range(count)]


def interpolate_band(points, targets=TARGETS):
    """VCTRL for each target duration, linear in the mean duration between neighbouring settings."""
    ordered = sorted(points, key=lambda point: point["vctrl"])
    valid = [point for point in ordered if point["valid"]]
    if not valid:
        raise SimulationError("no VCTRL setting gives a full pulse of both polarities")
    settings = []
    for target in targets:
        value = None

        # Interpolate only between neighbours that both give full pulses, because a setting
        # without one between them can hide a gap in the curve.
        for low, high in zip(ordered, ordered[1:]):
            if not (low["valid"] and high["valid"]):
                continue
            durations = [mean_duration(low), mean_duration(high)]
            if min(durations) <= target <= max(durations):
                value = measure.interpolate_at(durations, [low["vctrl"], high["vctrl"]], target)
                break

        # take the nearest setting outside the reached range
        if value is None:
            nearest = min(valid, key=lambda point: abs(mean_duration(point) - target))
            value = nearest["vctrl"]
            print(f"{target * 1e12:.0f} ps is not reached, nearest VCTRL {value:.4f} V gives "
                  f"{mean_duration(nearest) * 1e12:.1f} ps", flush=True)
        settings.append(round(value, 4))
    return settings


def run_band(setting, name, settings):
    """One transient at each distinct band setting, the results in the order of TARGETS."""
    distinct = sorted(set(settings))
    results = dict(zip(distinct, simulate(setting, name, distinct)))
    return [results[value] for value in settings]


def missing_pulses(band):
    """Report every band setting without a full pulse of both polarities, and count them."""
    missing = 0
    for point, target in zip(band, TARGETS):
        if not point["valid"]:
            print(f"no full pulse of both polarities at VCTRL {point['vctrl']:.4f} V, "
                  f"the {target * 1e12:.0f} ps setting", flush=True)
            missing += 1
    return missing


def recorded_band(corner):
    """The VCTRL settings that gave 210, 235 and 260 ps on the nominal circuit at a corner."""
    if not BAND.is_file():
        raise SimulationError(f"{BAND} is missing: run make band")
    with open(BAND, "rb") as handle:
        table = tomllib.load(handle)
    if corner not in table:
        raise SimulationError(f"{BAND} holds no settings for {corner}")
    settings = table[corner]["vctrl"]
    if len(settings) != len(TARGETS):
        raise SimulationError(f"{BAND}: {corner} needs {len(TARGETS)} settings")
    return [float(value) for value in settings]


def band_figures(band):
    """Figures of the pulses for 210, 235 and 260 ps, in the order of TARGETS."""
    amplitude, mismatch = measure.band_figures(
        (p["positive"]["amplitude"], p["negative"]["amplitude"]) for p in band)
    peaks = [p[sign]["peak"] for p in band for sign in ("positive", "negative")]
    for p, target in zip(band, TARGETS):
        print(f"band {target * 1e12:.0f} ps: VCTRL {p['vctrl']:.4f} V, duration "
              f"{p['positive']['duration'] * 1e12:.1f} / {p['negative']['duration'] * 1e12:.1f} ps, "
              f"peak {p['positive']['peak'] / 1e9:.2f} / {p['negative']['peak'] / 1e9:.2f} GHz", flush=True)
    return {
        "amplitude_min_mv": amplitude * 1e3,
        "polarity_mismatch_pct": mismatch,
        "peak_min_ghz": min(peaks) / 1e9,
        "peak_max_ghz": max(peaks) / 1e9,
        "band_miss_ps": max(abs(mean_duration(p) - target) for p, target in zip(band, TARGETS)) * 1e12,
        "skew_ps": max(abs(p["positive"]["zero"] - p["negative"]["zero"]) for p in band) * 1e12,
        "width_difference_ps": max(abs(p["positive"]["duration"] - p["negative"]["duration"])
                                   for p in band) * 1e12,
    }


def sample_at_recorded_band(setting):
    """Band figures of a mismatch sample at the nominal circuit's band settings, or None."""
    # The grid and interpolation for every sample would take CI past its time, so a sample
    # runs where the nominal circuit gave the band (make band records it). A setting that
    # loses its pulse on a sample fails the run rather than being stepped past, to keep
    # the work fixed. make tune-samples runs the grid for every sample.
    settings = recorded_band(setting.corner)
    print(f"tune at {setting.corner}, sample {setting.seed}, at the recorded band settings "
          + ", ".join(f"{value:.4f}" for value in settings) + " V", flush=True)
    band = run_band(setting, "band", settings)
    if missing_pulses(band):
        return None
    return band_figures(band)


def tune_grid(setting, count):
    """Band figures from a VCTRL grid and one transient at the interpolated settings, or None."""
    sweep = grid(setting.vdd, count)
    print(f"tune at {setting.corner}, {count} VCTRL settings from 0 to {setting.vdd:.2f} V", flush=True)
    points = simulate(setting, "sweep", sweep)
    invalid = sum(1 for point in points if not point["valid"])
    valid = [point for point in points if point["valid"]]
    if len(valid) < 2:
        raise SimulationError("fewer than two VCTRL settings give a full pulse of both polarities")
    for point in valid:
        print(f"VCTRL {point['vctrl']:.3f} V: duration {point['positive']['duration'] * 1e12:.1f} / "
              f"{point['negative']['duration'] * 1e12:.1f} ps, peak-to-peak "
              f"{point['positive']['amplitude'] * 1e3:.1f} / {point['negative']['amplitude'] * 1e3:.1f} mV",
              flush=True)

    # interpolate the band settings and run them
    settings = interpolate_band(points)
    print("interpolated band settings " + ", ".join(f"{value:.4f}" for value in settings) + " V", flush=True)
    band = run_band(setting, "band", settings)
    if missing_pulses(band):
        return None

    # take the range over every full pulse, worse polarity
    reached = valid + band
    short = min(max(p["positive"]["duration"], p["negative"]["duration"]) for p in reached)
    long = max(min(p["positive"]["duration"], p["negative"]["duration"]) for p in reached)
    steps = np.diff([mean_duration(point) for point in valid])

    figures = {
        "duration_short_ps": short * 1e12,
        "duration_long_ps": long * 1e12,
        **band_figures(band),
        "step_max_ps": float(np.max(np.abs(steps))) * 1e12,
        "settings_without_pulse": float(invalid),
    }
    drift = band_drift(setting.corner, band)
    if drift is not None:
        figures["band_drift_mv"] = drift
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--settings", type=int, default=GRID, help="VCTRL settings in the grid")
    args = parser.parse_args()
    setting = Setting(args.corner, args.folder)
    if setting.sample and not os.environ.get("LORIMP_SEARCH_SAMPLES"):
        figures = sample_at_recorded_band(setting)
    else:
        figures = tune_grid(setting, args.settings)
    if figures is None:
        print("tune failed: a band setting gives no full pulse of both polarities", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    return 0


def band_drift(corner, band):
    """How far the interpolated settings lie from the recorded ones, in mV, or None."""
    # printed so that a stale record shows before the samples miss the band
    try:
        recorded = recorded_band(corner)
    except SimulationError:
        return None
    return max(abs(p["vctrl"] - value) for p, value in zip(band, recorded)) * 1e3


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.TraceError, ValueError) as error:
        print(f"tune failed: {error}", file=sys.stderr)
        sys.exit(1)
