from collections import Counter
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

ROOT = Path(__file__).resolve().parents[1]

# drawing layers from the bottom up, with their colours
LAYERS = [
    ("n-well", [(64, 20)], "#c8c8e8"),
    ("diffusion", [(65, 20), (65, 44)], "#2e8b3a"),
    ("poly", [(66, 20)], "#c8322d"),
    ("met1", [(68, 20)], "#2f6fc8"),
    ("met2", [(69, 20)], "#e0902a"),
    ("met3", [(70, 20)], "#8e44ad"),
    ("met4", [(71, 20)], "#1a9e8f"),
]


def main():
    library = gdstk.read_gds(ROOT / "build" / "gds" / "gelid_window.gds")
    core = library["gelid_window"]
    polygons = core.get_polygons()

    figure, axes = plt.subplots(figsize=(4.4, 5.6), dpi=110)
    for name, layers, colour in LAYERS:
        shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) in layers]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45))

    # block names, with the two comparators told apart by height
    counts = Counter(reference.cell.name for reference in core.references)
    seen = Counter()
    for reference in sorted(core.references, key=lambda reference: reference.bounding_box()[0][1]):
        (x0, y0), (x1, y1) = reference.bounding_box()
        name = reference.cell.name
        if counts[name] > 1:
            name += " lower" if seen[name] == 0 else " upper"
            seen[reference.cell.name] += 1
        axes.text((x0 + x1) / 2, (y0 + y1) / 2, name, ha="center", va="center", fontsize=7,
                  bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8, "pad": 1.5})

    (x0, y0), (x1, y1) = core.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.tick_params(labelsize=7)
    axes.set_title(f"gelid_window core, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=8)
    handles = [Patch(facecolor=colour, alpha=0.6, label=name) for name, _, colour in LAYERS]
    axes.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "layout.png")


if __name__ == "__main__":
    main()
