"""PNG of a drawn GDS, main layers only."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer: (name, colour, alpha), drawn bottom up
LAYERS = {
    (65, 20): ("diff", "#2e8b57", 0.6),
    (65, 44): ("tap", "#8fbc8f", 0.6),
    (66, 20): ("poly", "#d62728", 0.6),
    (86, 20): ("rpm", "#ffb347", 0.25),
    (68, 20): ("met1", "#1f77b4", 0.35),
    (69, 20): ("met2", "#9467bd", 0.45),
    (70, 20): ("met3", "#17becf", 0.3),
    (89, 44): ("capm", "#bcbd22", 0.45),
    (71, 20): ("met4", "#7f7f7f", 0.25),
}


def main():
    source, target = sys.argv[1], sys.argv[2]
    top = gdstk.read_gds(source).top_level()[0]
    figure, axes = plt.subplots(figsize=(7, 9), dpi=150)
    shapes = {key: [] for key in LAYERS}
    for polygon in top.get_polygons():
        key = (polygon.layer, polygon.datatype)
        if key in shapes:
            shapes[key].append(polygon.points)
    for key, (name, colour, alpha) in LAYERS.items():
        if shapes[key]:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none", alpha=alpha,
                                               label=name))
    for text in top.get_labels():
        if text.layer in (68, 69):
            axes.annotate(text.text, text.origin, fontsize=5, ha="right", va="center", color="black")
    (left, bottom), (right, upper) = top.bounding_box()
    axes.set_xlim(left - 6, right + 1)
    axes.set_ylim(bottom - 1, upper + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("mixer_core")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
