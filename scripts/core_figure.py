"""Generates doc/figures/core.png, the five drawn blocks, from the GDS that `make gds` writes."""
import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

CELLS = ["atril_bias", "atril_pass", "atril_ea", "atril_ff", "atril_tbuf"]
LAYERS = [  # drawn from the bottom up
    ((64, 20), "nwell", "#d8d8a0"),
    ((65, 20), "diff", "#6aa84f"),
    ((66, 20), "poly", "#cc4125"),
    ((68, 20), "met1", "#3d85c6"),
    ((69, 20), "met2", "#9b59b6"),
    ((70, 20), "met3", "#e69138"),
]
GAP = 40.0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc/figures/core.png")
    args = parser.parse_args()

    fig, ax = plt.subplots(figsize=(9, 5), dpi=100)
    x = 0.0
    for name in CELLS:
        cell = gdstk.read_gds(f"{args.gds}/{name}.gds").top_level()[0]
        (x0, y0), (x1, y1) = cell.bounding_box()
        for (layer, datatype), _, colour in LAYERS:
            shapes = [p.points - (x0 - x, y0) for p in cell.get_polygons(layer=layer, datatype=datatype)]
            ax.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55))
        ax.text(x + (x1 - x0) / 2, -6, f"{name}\n{x1 - x0:.0f} x {y1 - y0:.0f} um",
                ha="center", va="top", fontsize=7)
        x += x1 - x0 + GAP
    ax.autoscale_view()
    ax.set_ylim(bottom=-30)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_ylabel("um")
    handles = [plt.Rectangle((0, 0), 1, 1, color=c, alpha=0.55) for _, _, c in LAYERS]
    ax.legend(handles, [n for _, n, _ in LAYERS], fontsize=7, loc="upper center",
              bbox_to_anchor=(0.5, -0.12), ncol=6)
    ax.set_title("Atril blocks as drawn (layout/, one file a block)", fontsize=9)
    fig.tight_layout()
    fig.savefig(args.out)


if __name__ == "__main__":
    main()
