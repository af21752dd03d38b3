#!/usr/bin/env python3
"""Pictures of the sense core's cells for the documents, drawn from their GDS."""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

# LAYERS TO DRAW
# (layer, datatype): colour, opacity, name; lowest first
STYLE = [
    ((64, 20), "#c8c8a0", 0.35, "nwell"),
    ((65, 20), "#3c9a3c", 0.55, "diff"),
    ((65, 44), "#6a4ea0", 0.55, "tap"),
    ((66, 20), "#d03030", 0.60, "poly"),
    ((67, 20), "#8080e0", 0.40, "li"),
    ((68, 20), "#2060c0", 0.35, "met1"),
    ((69, 20), "#e08020", 0.35, "met2"),
    ((70, 20), "#20a0a0", 0.25, "met3"),
    ((89, 44), "#604020", 0.40, "capm"),
    ((71, 20), "#a020a0", 0.25, "met4"),
]


def render(gds, png):
    library = gdstk.read_gds(str(gds))
    cell = library.top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    height = 7.0
    width = max(2.5, height * (x1 - x0) / (y1 - y0))
    figure, axes = plt.subplots(figsize=(width, height))
    for (layer, datatype), colour, alpha, name in STYLE:
        shapes = [p for p in cell.polygons if (p.layer, p.datatype) == (layer, datatype)]
        for index, polygon in enumerate(shapes):
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colour, edgecolor=colour,
                                   alpha=alpha, linewidth=0.2, label=name if index == 0 else None))
    for label in cell.labels:
        if label.texttype == 5 and label.layer in (68, 69, 71):
            axes.text(*label.origin, label.text, fontsize=7, ha="center", va="center", weight="bold")
    axes.set_xlim(x0 - 0.3, x1 + 0.3)
    axes.set_ylim(y0 - 0.3, y1 + 0.3)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(cell.name, fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plt.close(figure)


def main(argv):
    gds_folder = Path(argv[1]) if len(argv) > 1 else Path("build/gds")
    out = Path(argv[2]) if len(argv) > 2 else Path("doc")
    for name in ("sense_slice", "vref_replica"):
        render(gds_folder / f"{name}.gds", out / f"{name}.png")


if __name__ == "__main__":
    main(sys.argv)
