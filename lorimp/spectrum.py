"""PRBS-15 spectrum of the model against the indoor UWB mask"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from lorimp import measure, model
from lorimp.bench import Setting, SimulationError
from lorimp.benches import jitter, tune
from lorimp.benches import model as model_bench
from lorimp.corners import ROOT

# FCC 47 CFR Part 15 Subpart F, section 15.517(c): indoor UWB average EIRP in 1 MHz
INDOOR_MASK = [(0.96e9, 1.61e9, -75.3), (1.61e9, 1.99e9, -53.3), (1.99e9, 3.1e9, -51.3),
               (3.1e9, 10.6e9, -41.3), (10.6e9, 12e9, -51.3)]
SPAN = (1e9, 8e9)


def mask_at(frequency):
    for low, high, level in INDOOR_MASK:
        if low <= frequency < high:
            return level
    raise ValueError(f"{frequency / 1e9:.2f} GHz lies outside the mask table")


def dbm(watts):
    return 10 * np.log10(np.maximum(watts, 1e-30) / 1e-3)


def spectrum(train, span=SPAN):
    """Lines and continuum in 1 MHz at every 10 MHz line of the span, in dBm."""
    frequency = np.arange(math.ceil(span[0] * train.period), math.floor(span[1] * train.period) + 1) / train.period
    lines, continuum = train.spectrum(frequency)
    return frequency, dbm(lines), dbm(continuum)


def plot(frequency, lines, continuum, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(frequency / 1e9, continuum, label="continuum in 1 MHz")
    axis.plot(frequency / 1e9, lines, ".", markersize=2, label="10 MHz lines")
    steps = [(low / 1e9, high / 1e9, level) for low, high, level in INDOOR_MASK if low < SPAN[1]]
    mask_x = [value for low, high, _ in steps for value in (low, min(high, SPAN[1] / 1e9))]
    mask_y = [level for _, _, level in steps for _ in (0, 1)]
    axis.plot(mask_x, mask_y, "k-", linewidth=1.2, label="FCC 15.517 indoor mask")
    axis.axvspan(3.1, 5.0, color="0.9", zorder=0)
    axis.set_xlim(SPAN[0] / 1e9, SPAN[1] / 1e9)
    axis.set_ylim(-110, -20)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("power into 50 ohm (dBm in 1 MHz)")
    axis.set_title(title, fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=str(ROOT / "build" / "spectrum"))
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted" / "tx_core.spice"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "spectrum.png"))
    args = parser.parse_args()
    if not Path(args.extracted).is_file():
        print(f"{args.extracted} is missing: run make pulse first", file=sys.stderr)
        return 1
    setting = Setting(args.corner, args.folder, args.extracted)
    vctrl = tune.recorded_band(setting.corner)[1]

    # run the model's blocks at the middle band setting
    print(f"model spectrum at {setting.corner}, VCTRL = {vctrl:.4f} V, extracted core", flush=True)
    responses = model_bench.shaper_response(setting.moved("shaper"))
    jitter_rms = jitter.estimate(setting.leaves("jitter"))
    trace = model_bench.transient(setting.moved("nominal"), "nominal", vctrl)
    figures = model_bench.evaluate(trace, responses, jitter_rms)
    model_bench.report("nominal", figures)

    # compare lines and continuum with the mask
    train = model.Train(figures["polarities"][1], figures["polarities"][-1], jitter_rms)
    frequency, lines, continuum = spectrum(train)
    mask = np.array([mask_at(value) for value in frequency])
    top = int(np.argmax(continuum))
    print(f"continuum peak {continuum[top]:.1f} dBm in 1 MHz at {frequency[top] / 1e9:.2f} GHz")
    print(f"smallest margin to the indoor mask {np.min(mask - np.maximum(lines, continuum)):.1f} dB")
    over = frequency[np.maximum(lines, continuum) > mask]
    if over.size:
        print(f"over the mask from {over.min() / 1e9:.2f} to {over.max() / 1e9:.2f} GHz")
    title = (f"PRBS-15 BPSK at 10 MHz, model at {setting.corner}, VCTRL {vctrl:.2f} V\n"
             f"lines {figures['margin']:.1f} dB below the continuum")
    plot(frequency, lines, continuum, Path(args.plot).resolve(), title)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.TraceError, model.ModelError, ValueError) as error:
        print(f"spectrum failed: {error}", file=sys.stderr)
        sys.exit(1)
