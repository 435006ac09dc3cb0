"""Supply sensitivity of the pulse duration at the 235 ps setting."""

import argparse
import sys

from lorimp import measure
from lorimp.bench import Setting, SimulationError
from lorimp.benches import tune
from lorimp.corners import ROOT, condition_header, corners

STEPS = (-5.0, 0.0, 5.0)


class SupplySetting(Setting):
    """A corner with its supply moved by a share, in a run folder of its own."""

    def __init__(self, corner, share, folder, extracted=None):
        super().__init__(corner, folder, extracted)
        self.condition = dict(corners()[corner], vdd=corners()[corner]["vdd"] * (1 + share / 100))
        self.vdd = self.condition["vdd"]

    def preamble(self):
        lines = super().preamble()
        (self.folder / "header.spice").write_text(condition_header(self.condition))
        return lines


def slope(shares, durations):
    """Least-squares slope of duration against supply share, ps per 1%."""
    if len(shares) != len(durations) or len(shares) < 2:
        raise ValueError("need at least two supply steps with a duration each")
    mean_share = sum(shares) / len(shares)
    mean_duration = sum(durations) / len(durations)
    spread = sum((share - mean_share) ** 2 for share in shares)
    if spread == 0:
        raise ValueError("the supply steps are all equal")
    return sum((share - mean_share) * (duration - mean_duration)
               for share, duration in zip(shares, durations)) / spread


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--extracted", help="extracted tx_core netlist to use in place of its blocks")
    args = parser.parse_args()
    vctrl = tune.recorded_band(args.corner)[1]
    durations = []
    for share in STEPS:
        folder = ROOT / "build" / "supply" / f"{args.corner}_{share:+.0f}"
        setting = SupplySetting(args.corner, share, folder, args.extracted)
        print(f"simulating {args.corner} at VDD {setting.vdd:.3f} V, VCTRL {vctrl:.4f} V", flush=True)
        point = tune.simulate(setting, "supply", [vctrl])[0]
        if not point["valid"]:
            raise SimulationError(f"no full pulse of both polarities at VDD {setting.vdd:.3f} V")
        mean = tune.mean_duration(point) * 1e12
        print(f"VDD {share:+.0f}%: duration {point['positive']['duration'] * 1e12:.1f} / "
              f"{point['negative']['duration'] * 1e12:.1f} ps", flush=True)
        durations.append(mean)
    print(f"supply_sensitivity_ps_per_pct = {slope(list(STEPS), durations):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.TraceError, ValueError) as error:
        print(f"supply failed: {error}", file=sys.stderr)
        sys.exit(1)
