import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection


# layer, colour, opacity, name in the legend
LAYERS = [
    ((31, 0), "#d8d8a0", 0.35, "NWell"),
    ((1, 0), "#3c9b3c", 0.55, "Activ"),
    ((14, 0), "#e8a040", 0.15, "pSD"),
    ((5, 0), "#d03030", 0.75, "GatPoly"),
    ((8, 0), "#3060d0", 0.35, "Metal1"),
    ((10, 0), "#a040c0", 0.35, "Metal2"),
    ((30, 0), "#20a0a0", 0.40, "Metal3"),
]


def main(cell):
    gds = f"build/gds/{cell}.gds"
    png = f"doc/plots/{cell}_layout.png"
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    top_name = top.name
    figure, axes = plt.subplots(figsize=(8, 4.6), dpi=100)
    for (number, datatype), colour, alpha, name in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        polygons = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
                    for polygon in region.each()]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors=colour,
                                           linewidths=0.3, alpha=alpha, label=name))
    for number in (8, 10, 30):
        index = layout.find_layer(number, 25)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.text
                axes.annotate(text.string, (text.x * layout.dbu, text.y * layout.dbu), fontsize=8,
                              ha="center", va="center", weight="bold")
    bounds = top.dbbox()
    axes.set_xlim(bounds.left - 0.5, bounds.right + 0.5)
    axes.set_ylim(bounds.bottom - 0.5, bounds.top + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top_name}, {bounds.width():.2f} x {bounds.height():.2f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m layout.plot_layout CELL")
    main(sys.argv[1])
