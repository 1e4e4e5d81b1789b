import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent

# drawing order, bottom first; cuts are left out, as they only darken the picture
LAYERS = [
    ((64, 20), "#f2e6a0"),
    ((65, 20), "#4caf50"),
    ((65, 44), "#8bc34a"),
    ((66, 20), "#e53935"),
    ((86, 20), "#ff8a65"),
    ((67, 20), "#8e24aa"),
    ((68, 20), "#1e88e5"),
    ((69, 20), "#00acc1"),
    ((70, 20), "#ef6c00"),
    ((89, 44), "#6d4c41"),
    ((71, 20), "#9e9e9e"),
]


def main(source, target):
    cell = gdstk.read_gds(source).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    height = 9.0
    figure, axes = plt.subplots(figsize=(height * (x1 - x0) / (y1 - y0) + 0.4, height))
    for (layer, datatype), colour in LAYERS:
        shapes = [p.points for p in cell.get_polygons(layer=layer, datatype=datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55))
    for label in cell.get_labels():
        axes.text(*label.origin, label.text, fontsize=6, rotation=90, ha="center", va="bottom")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"shaper, {x1 - x0:.0f} um x {y1 - y0:.0f} um", fontsize=9)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=110)


if __name__ == "__main__":
    main(*(sys.argv[1:] or [ROOT / "build/layout/shaper.gds", ROOT / "doc/shaper_layout.png"]))
