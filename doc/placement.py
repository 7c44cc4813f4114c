"""Writes doc/cdac8_placement.png, the site map of the 8-bit array; needs the studies extra."""
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.colors import ListedColormap  # noqa: E402

from roltile import design  # noqa: E402
from roltile.place import centroid  # noqa: E402
from roltile.place.grid import DUMMY, TERMINATION, label_bit  # noqa: E402


def main(path):
    table = design.cdac8(root / "designs/cdac8.toml")
    bits = table["bits"]
    placement = centroid.place(bits, table["array"]["core"], table["array"]["max_nets"])
    codes = {DUMMY: 0, TERMINATION: 1}
    grid = [[0] * placement.size for _ in range(placement.size)]
    for (row, column), owner in placement.sites.items():
        bit = label_bit(owner)
        grid[row][column] = codes[owner] if bit is None else bit + 2
    colours = ["#d9d9d9", "#000000"] + [plt.cm.viridis(bit / (bits - 1)) for bit in range(bits)]
    figure, axes = plt.subplots(figsize=(6.4, 6.0))
    axes.imshow(grid, origin="lower", cmap=ListedColormap(colours), vmin=0, vmax=bits + 1)
    for (row, column), owner in placement.sites.items():
        bit = label_bit(owner)
        if bit is not None:
            axes.text(column, row, str(bit), ha="center", va="center", fontsize=6, color="white" if bit < 5 else "black")
    axes.set_xticks(range(placement.size))
    axes.set_yticks(range(placement.size))
    axes.tick_params(labelsize=6)
    axes.set_xlabel("column")
    axes.set_ylabel("row")
    axes.set_title("cdac8 sites: bit number, termination (black), dummies (grey)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=120, metadata={"Software": None})
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else root / "doc/cdac8_placement.png"))
