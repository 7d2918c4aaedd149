import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "weyreg_core.gds"
HERE = Path(__file__).resolve().parent

# bottom to top: name, GDS layer and datatype, colour, opacity
LAYERS = [
    ("nwell", (64, 20), "#c8c8c8", 0.5),
    ("diff", (65, 20), "#2ca02c", 0.6),
    ("tap", (65, 44), "#98df8a", 0.6),
    ("poly", (66, 20), "#d62728", 0.6),
    ("li", (67, 20), "#9467bd", 0.35),
    ("met1", (68, 20), "#1f77b4", 0.35),
    ("met2", (69, 20), "#e377c2", 0.45),
    ("met3", (70, 20), "#17becf", 0.5),
    ("capm", (89, 44), "#8c564b", 0.5),
    ("met4", (71, 20), "#ff7f0e", 0.45),
]


def main():
    if not GDS.is_file():
        sys.exit(f"layout_plot: {GDS} is missing; run python3 layout/core.py first")
    library = gdstk.read_gds(str(GDS))
    top = library.top_level()[0]
    figure, axis = plt.subplots(figsize=(12, 4.8))
    handles = []
    for name, (layer, datatype), colour, alpha in LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        axis.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour,
                                           edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
    for label in top.labels:
        axis.annotate(label.text, label.origin, xytext=(0, 4), textcoords="offset points",
                      ha="center", va="bottom", rotation=90, fontsize=7)
    (x0, y0), (x1, y1) = top.bounding_box()
    axis.set(xlim=(x0 - 2, x1 + 2), ylim=(y0 - 2, y1 + 14), aspect="equal", xlabel="x (um)", ylabel="y (um)",
             title=f"{top.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axis.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(HERE / "layout.png", dpi=110)


if __name__ == "__main__":
    main()
