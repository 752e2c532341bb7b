"""Plot of a drawn cell from the built GDS (make layout-plot): the core, and
the whole mixer.

    python -m ramix.layout_plot [build/layout/ramix_core.gds] [doc/core_layout.png]

The GDS's top cell is plotted, with the labels of its own ports.
"""
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

CAPTION = ("%s layout (drawn), generated from "
           "%s by ramix/layout_plot.py (make layout-plot)")

# layer: (name, colour, alpha), drawn in this order
LAYERS = [((64, 20), "nwell", "#c8c8c8", 0.5),
          ((65, 20), "diff", "#2ca02c", 0.6),
          ((65, 44), "tap", "#98df8a", 0.6),
          ((66, 20), "poly", "#d62728", 0.6),
          ((68, 20), "metal1", "#1f77b4", 0.35),
          ((69, 20), "metal2", "#ff7f0e", 0.35),
          ((70, 20), "metal3", "#9467bd", 0.25),
          ((89, 44), "MIM (capm)", "#8c564b", 0.35),
          ((71, 20), "metal4", "#17becf", 0.25)]
PINS = {(68, 5), (69, 5), (70, 5), (71, 5)}


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ramix_core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
    lib = gdstk.read_gds(gds)
    tops = lib.top_level()
    if len(tops) != 1:
        raise SystemExit(f"layout_plot: {gds} has {len(tops)} top cells, not one")
    top = tops[0]
    polys = top.get_polygons()
    (x0, y0), (x1, y1) = top.bounding_box()
    fig, ax = plt.subplots(figsize=(8, 8 * (y1 - y0) / (x1 - x0) + 0.6))
    for key, name, colour, alpha in LAYERS:
        pts = [p.points for p in polys if (p.layer, p.datatype) == key]
        if pts:
            ax.add_collection(PolyCollection(pts, facecolors=colour,
                                             edgecolors="none", alpha=alpha,
                                             label=name))
    for lab in top.get_labels(depth=0):
        if (lab.layer, lab.texttype) in PINS:
            x, y = lab.origin
            edge = y < y0 + 2 or y > y1 - 2     # pins of the north and south
            ax.annotate(lab.text, (x, y), fontsize=7, weight="bold",
                        rotation=90 if edge else 0, ha="center",
                        va=("bottom" if y > y1 - 2 else "top") if edge
                        else "center")
    ax.set_xlim(x0 - 2, x1 + 2)
    ax.set_ylim(y0 - 2, y1 + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title("%s, %.0f x %.0f um" % (top.name, x1 - x0, y1 - y0), fontsize=10,
                 pad=24)
    ax.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7)
    fig.text(0.01, 0.005, CAPTION % (top.name, gds), fontsize=6)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    print("layout_plot: wrote", png)


if __name__ == "__main__":
    main()
