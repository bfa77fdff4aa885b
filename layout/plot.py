"""Picture of the drawn core from build/gds/lna_core.gds, with its port names."""
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layers in drawing order; cuts are left out
STYLE = [
    ((64, 18), "#c8c0e8", "deep n-well"),
    ((64, 20), "#a8d8a0", "n-well"),
    ((65, 20), "#30a030", "diffusion"),
    ((65, 44), "#70b070", "tap"),
    ((66, 20), "#d03030", "poly"),
    ((68, 20), "#3060d0", "met1"),
    ((69, 20), "#c040c0", "met2"),
    ((70, 20), "#20a0a0", "met3"),
    ((89, 44), "#e0a020", "MIM (capm)"),
    ((71, 20), "#707070", "met4"),
]


def main():
    gds, png = sys.argv[1:3]
    core = next(cell for cell in gdstk.read_gds(gds).top_level() if cell.name == "lna_core")
    figure, axes = plt.subplots(figsize=(7.5, 7.5), dpi=110)
    for (layer, datatype), colour, name in STYLE:
        polygons = core.get_polygons(layer=layer, datatype=datatype)
        axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour,
                                           edgecolors="none", alpha=0.45, label=name))
    for text in core.labels:
        axes.annotate(text.text, text.origin, fontsize=6, ha="center", va="center",
                      bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.8})
    (x0, y0), (x1, y1) = core.bounding_box()
    axes.set_xlim(x0 - 4, x1 + 4)
    axes.set_ylim(y0 - 4, y1 + 4)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"lna_core, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.savefig(png, bbox_inches="tight")


if __name__ == "__main__":
    main()
