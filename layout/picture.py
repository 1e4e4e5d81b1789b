import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent

# two panels, bottom layer first; cuts are left out, as they only darken the picture
PANELS = [
    ("devices and routing", [
        ((64, 20), "#f2e6a0"),
        ((65, 20), "#4caf50"),
        ((65, 44), "#8bc34a"),
        ((66, 20), "#e53935"),
        ((86, 20), "#ff8a65"),
        ((68, 20), "#1e88e5"),
        ((69, 20), "#00acc1"),
    ]),
    ("capacitors and straps", [
        ((70, 20), "#ef6c00"),
        ((89, 44), "#6d4c41"),
        ((71, 20), "#9e9e9e"),
    ]),
]


def main(source, target):
    cell = gdstk.read_gds(source).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    height = 9.0
    figure, panels = plt.subplots(1, 2, sharey=True, figsize=(2 * height * (x1 - x0) / (y1 - y0) + 1.0, height))
    for axes, (title, layers) in zip(panels, PANELS):
        for (layer, datatype), colour in layers:
            shapes = [p.points for p in cell.get_polygons(layer=layer, datatype=datatype)]
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.6))
        axes.set_xlim(x0, x1)
        axes.set_ylim(y0, y1)
        axes.set_aspect("equal")
        axes.set_xlabel("um")
        axes.set_title(title, fontsize=8)
    figure.suptitle(f"shaper, {x1 - x0:.0f} um x {y1 - y0:.0f} um", fontsize=9)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=110)


if __name__ == "__main__":
    main(*(sys.argv[1:] or [ROOT / "build/layout/shaper.gds", ROOT / "doc/shaper_layout.png"]))
