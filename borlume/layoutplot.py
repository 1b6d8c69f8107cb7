"""Picture of a drawn block from its built GDS."""

import argparse

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawing order, bottom first
LAYERS = [
    ("deep n-well", (64, 18), "#c8b4e0"),
    ("n-well", (64, 20), "#e8d8a0"),
    ("diffusion", (65, 20), "#58b058"),
    ("tap", (65, 44), "#2e7d32"),
    ("poly", (66, 20), "#d04040"),
    ("li", (67, 20), "#8e8edc"),
    ("metal1", (68, 20), "#4f7fd0"),
    ("metal2", (69, 20), "#d08a2f"),
    ("metal3", (70, 20), "#3fa7a7"),
    ("mim", (89, 44), "#a05090"),
]


def plot(gds, output, label=""):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    figure, axes = plt.subplots(figsize=(8.5, 6), dpi=100)
    for name, (number, datatype), colour in LAYERS:
        region = db.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()
        polygons = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
                    for polygon in region.each()]
        axes.add_collection(PolyCollection(polygons, facecolor=colour, edgecolor="none", alpha=0.55, label=name))
    box = top.dbbox()
    axes.set_xlim(box.left - 2, box.right + 2)
    axes.set_ylim(box.bottom - 2, box.top + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title(f"{top.name}, {box.width():.0f} um x {box.height():.0f} um, from {gds}", fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7)
    figure.tight_layout()
    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="gray")
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("output")
    parser.add_argument("--label", default="", help="the build that made the GDS")
    arguments = parser.parse_args()
    plot(arguments.gds, arguments.output, arguments.label)


if __name__ == "__main__":
    main()
