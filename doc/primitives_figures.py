"""Writes doc/input_pair.png, doc/tail_mirror.png, doc/load_pair.png and doc/comparator.png from build/gds; needs the studies extra."""
import argparse
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root))

import klayout.db as db  # noqa: E402
import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Patch, Polygon  # noqa: E402

from roltile import tech  # noqa: E402

CELLS = ("input_pair", "tail_mirror", "load_pair", "comparator")
# the block is routed on met4 and drawn larger
SIZES = {"comparator": (10.0, 7.6)}
# drawing order, bottom first: layer, face colour, opacity
LAYERS = (
    ("nwell", "#c8e6c9", 0.6),
    ("diff", "#2e7d32", 0.7),
    ("tap", "#8d6e63", 0.8),
    ("poly", "#d32f2f", 0.7),
    ("met1", "#1e88e5", 0.35),
    ("met2", "#8e24aa", 0.35),
    ("met3", "#f9a825", 0.45),
)
BLOCK_LAYERS = LAYERS + (("met4", "#546e7a", 0.3),)


def draw(gds, png, size=(9.0, 3.6), layers=LAYERS):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    figure, axes = plt.subplots(figsize=size)
    for name, colour, alpha in layers:
        region = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()
        for polygon in region.each():
            points = [(point.x * tech.DBU, point.y * tech.DBU) for point in polygon.to_simple_polygon().each_point()]
            axes.add_patch(Polygon(points, closed=True, facecolor=colour, edgecolor="none", alpha=alpha))
    for metal in tech.METALS:
        for shape in top.begin_shapes_rec(layout.layer(*tech.LAYERS[f"{metal}.label"])):
            if shape.shape().is_text():
                point = shape.trans() * shape.shape().text.trans.disp
                axes.text(point.x * tech.DBU, point.y * tech.DBU, shape.shape().text.string, fontsize=7, ha="center", va="center",
                          bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "edgecolor": "none", "alpha": 0.8})
    box = top.dbbox()
    axes.set_xlim(box.left - 0.5, box.right + 0.5)
    axes.set_ylim(box.bottom - 0.5, box.top + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, from {gds.relative_to(root) if gds.is_relative_to(root) else gds.name}", fontsize=9)
    axes.legend(handles=[Patch(facecolor=colour, alpha=alpha, label=name) for name, colour, alpha in layers],
                fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    figure.savefig(png, dpi=130, metadata={"Software": None})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/primitives_figures.py")
    parser.add_argument("--gds", default=str(root / "build/gds"))
    parser.add_argument("--out", default=str(root / "doc"))
    args = parser.parse_args(argv)
    for name in CELLS:
        gds = Path(args.gds) / f"{name}.gds"
        if not gds.is_file():
            print(f"error: {gds} is missing; run make gds", file=sys.stderr)
            return 1
        if name in SIZES:
            draw(gds.resolve(), Path(args.out) / f"{name}.png", SIZES[name], BLOCK_LAYERS)
        else:
            draw(gds.resolve(), Path(args.out) / f"{name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
