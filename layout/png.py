"""Picture of the drawn core: python3 layout/png.py GDS PNG."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer: (colour, opacity), drawn bottom to top
LAYERS = {(64, 20): ("#c8c8a0", 0.5), (65, 20): ("#3c9a3c", 0.8), (65, 44): ("#7a5c2e", 0.8),
          (75, 20): ("#e0a000", 0.25), (66, 20): ("#d03030", 0.8), (67, 20): ("#9050c0", 0.5),
          (68, 20): ("#3070d0", 0.45), (69, 20): ("#d070b0", 0.45), (70, 20): ("#60c0c0", 0.2),
          (71, 20): ("#e07020", 0.6)}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    top = gdstk.read_gds(gds).top_level()[0]
    polygons = top.get_polygons()
    x0, y0 = top.bounding_box()[0]
    x1, y1 = top.bounding_box()[1]
    figure, axes = plt.subplots(figsize=(16, 16 * (y1 - y0) / (x1 - x0) + 0.6), dpi=110)
    for layer, (colour, alpha) in LAYERS.items():
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    for label in top.labels:
        axes.text(*label.origin, label.text, fontsize=6)
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"tx_core, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main()
