import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn bottom to top
LAYERS = [
    ("nwell", (64, 20), "#d8c8a8"),
    ("diff", (65, 20), "#6aa84f"),
    ("tap", (65, 44), "#38761d"),
    ("poly", (66, 20), "#cc0000"),
    ("rpm", (86, 20), "#f4b6c2"),
    ("met1", (68, 20), "#3d85c6"),
    ("met2", (69, 20), "#e69138"),
    ("met3", (70, 20), "#8e7cc3"),
    ("capm", (89, 44), "#999999"),
    ("met4", (71, 20), "#45818e"),
]
PORTS = {"VDD", "VSS", "EN", "BAND0", "BAND1", "BAND2", "VCTRL", "CKV", "IBCP"}


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ladclk_vco.gds")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/layout_vco.png")
    if not source.is_file():
        sys.exit(f"no layout at {source}; run layout/ladclk_vco.py first")
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    scale = layout.dbu

    figure, axes = plt.subplots(figsize=(7.5, 7.8), dpi=110)
    for name, (number, datatype), colour in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index))
        polygons = [[(p.x * scale, p.y * scale) for p in polygon.each_point_hull()]
                    for polygon in region.each()]
        opacity = 0.25 if name in ("nwell", "met3", "met4", "capm") else 0.55
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                           alpha=opacity, label=name))

    # port and probe labels
    for number in (68, 69):
        index = layout.find_layer(number, 5)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            text = shape.text
            weight = "bold" if text.string in PORTS else "normal"
            axes.annotate(text.string, (text.x * scale, text.y * scale), fontsize=6,
                          weight=weight, ha="center", va="bottom")

    box = top.dbbox()
    axes.set_xlim(box.left - 2, box.right + 2)
    axes.set_ylim(box.bottom - 2, box.top + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"ladclk_vco, {box.width():.1f} um x {box.height():.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
