import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

STYLE = [
    ((64, 20), "n-well", "#e8e0b0"),
    ((65, 20), "diffusion", "#5fb35f"),
    ((65, 44), "tap", "#2e7d32"),
    ((66, 20), "poly", "#d32f2f"),
    ((67, 20), "li", "#8e6bbf"),
    ((68, 20), "met1", "#1e88e5"),
    ((69, 20), "met2", "#f57c00"),
    ((70, 20), "met3", "#00897b"),
    ((71, 20), "met4", "#7b1fa2"),
    ((89, 44), "MIM", "#6d4c41"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    lib = gdstk.read_gds(args.gds)
    top = lib.top_level()[0]
    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    figure, axes = plt.subplots(figsize=(6.4, 8.0), dpi=110)
    handles = []
    for key, name, colour in STYLE:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none", alpha=0.55))
            handles.append(Patch(color=colour, alpha=0.55, label=name))

    # group names from the hierarchy and the labels
    (x0, y0), (x1, y1) = top.bounding_box()
    column = top.references[0].cell
    height = column.bounding_box()[1][1]
    wells = sorted((p.bounding_box()[0][1], p.bounding_box()[1][1]) for p in column.polygons
                   if (p.layer, p.datatype) == (64, 20))
    resistors = max(p.bounding_box()[1][1] for p in column.polygons if (p.layer, p.datatype) == (86, 20)) + 1.0
    rows = [((0, wells[0][0]), "gain, cascode, clamp"), (wells[0], "bleed, load"),
            ((wells[0][1], resistors), "RF bank, Rg string"), ((resistors, wells[1][0]), "shunt, n switches"),
            ((wells[1][0], height), "p switches")]
    for (low, high), name in rows:
        axes.text(x0 - 1.5, (low + high) / 2, name, rotation=90, ha="center", va="center", fontsize=7)
    for ref in top.references:
        (left, _), (right, _) = ref.bounding_box()
        name = "signal" if "signal" in ref.cell.name else "replica"
        axes.text((left + right) / 2, y1 + 1.5, name, ha="center", fontsize=8)
    for label in top.labels:
        x, y = label.origin
        if label.text in ("ref_in", "ref_out"):
            text = "600 fF\ninput dummy" if label.text == "ref_in" else "filter,\nvss part"
            axes.text(x, y, text, ha="center", va="center", fontsize=8, color="white")
        if label.text == "range_hi":
            high = max(p.bounding_box()[1][1] for p in top.polygons if p.bounding_box()[0][0] > x - 3)
            axes.text(x, high + 1, "range\ndecode", ha="center", fontsize=8)
    mims = sorted((p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == (89, 44)), key=lambda b: b[0][1])
    if len(mims) > 2:
        (left, low), (right, high) = mims[-1]
        axes.text((left + right) / 2, (low + high) / 2, "filter,\nsupply part", ha="center", va="center", fontsize=7,
                  color="white")
    bodies = [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == (66, 13)]
    if bodies:
        middle = (min(b[0][0] for b in bodies) + max(b[1][0] for b in bodies)) / 2
        axes.text(middle, max(b[1][1] for b in bodies) + 4, "replica\nfilter", ha="center", fontsize=8)

    axes.set_xlim(x0 - 3, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"clevo_front, {x1 - x0:.1f} um by {y1 - y0:.1f} um", fontsize=10)
    axes.legend(handles=handles, loc="upper right", fontsize=7, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
