"""Typical monocycle of both polarities: figures and a plot."""

import argparse
import sys
from pathlib import Path

from lorimp import measure
from lorimp.bench import Setting
from lorimp.benches import tune
from lorimp.corners import ROOT


def plot(folder, settings, path, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = measure.read_trace(folder / tune.trace_name("pulse", 0))
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for offset, label in ((1, "DATA = 1"), (2, "DATA = 0")):
        start = tune.edge(offset)
        inside = (trace["time"] >= start) & (trace["time"] <= start + 2e-9)
        axis.plot((trace["time"][inside] - start) * 1e12, trace["v(out)"][inside] * 1e3, label=label)
    axis.set_xlabel("time after the rising CLK edge (ps)")
    axis.set_ylabel("OUT into 50 ohm (mV)")
    axis.set_title(f"Monocycle at tt, VCTRL = {settings[0]:.2f} V ({source})")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vctrl", type=float, help="default: the corner's recorded 235 ps setting")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", default=str(ROOT / "doc" / "monocycle.png"))
    parser.add_argument("--extracted", help="extracted tx_core netlist to use in place of its blocks")
    args = parser.parse_args()
    setting = Setting(args.corner, ROOT / "build" / "pulse" / args.corner, args.extracted)
    if args.vctrl is None:
        args.vctrl = tune.recorded_band(setting.corner)[1]
    print(f"simulating the transmitter at {setting.corner}, VCTRL = {args.vctrl:.2f} V", flush=True)
    point = tune.simulate(setting, "pulse", [args.vctrl])[0]
    if not point["valid"]:
        print(f"no full pulse of both polarities at VCTRL = {args.vctrl:.2f} V", file=sys.stderr)
        return 1
    for name in ("positive", "negative"):
        pulse = point[name]
        print(f"{name}_duration_ps = {pulse['duration'] * 1e12:.1f}")
        print(f"{name}_amplitude_mv = {pulse['amplitude'] * 1e3:.1f}")
        print(f"{name}_peak_ghz = {pulse['peak'] / 1e9:.2f}")
    mismatch = measure.mismatch_pct(point["positive"]["amplitude"], point["negative"]["amplitude"])
    print(f"polarity_mismatch_pct = {mismatch:.2f}")
    source = "extracted core" if args.extracted else "schematic"
    plot(setting.folder, [args.vctrl], Path(args.plot).resolve(), source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
