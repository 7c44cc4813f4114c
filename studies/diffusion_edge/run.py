import argparse
import re
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))

from roltile import kit, spice, tech  # noqa: E402
from roltile.check import devices  # noqa: E402
from roltile.check.extract import CheckError  # noqa: E402
from roltile.model.transfer import ModelError  # noqa: E402

# bench of each cell, the figure that it prints, and the cells that the bench instantiates
BENCHES = {
    "input_pair": ("pair", "offset_mv", ["input_pair"]),
    "tail_mirror": ("mirror", "ratio", ["input_pair", "tail_mirror"]),
    "load_pair": ("loads", "mismatch_pct", ["load_pair"]),
}
WORK = root / "build/studies/diffusion_edge"


def ports(name):
    text = (root / "cells" / f"{name}.spice").read_text()
    found = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    if not found:
        raise ModelError(f"cells/{name}.spice: no subcircuit {name}")
    return found[1].split()


def net_name(block, net):
    labels = block.labels(net)
    if len(labels) > 1:
        raise ModelError(f"net {net} carries the labels {', '.join(sorted(labels))}")
    return next(iter(labels)) if labels else f"n{net}"


def netlist(name, gds, edge):
    """The cell's transistors read from its GDS, with their distances to the diffusion's ends when edge is set."""
    block = devices.read(gds)
    diffusion = list(block.flat["diff"].each())
    lines = [f".subckt {name} {' '.join(ports(name))}"]
    for index, finger in enumerate(sorted(block.fingers, key=lambda finger: finger.centre)):
        if finger.axis is None or finger.model is None or finger.loop is None:
            raise ModelError(f"{gds}: a gate at {devices.centre(finger)} has no row direction, device kind or ring")
        owner = [polygon.bbox() for polygon in diffusion if polygon.bbox().contains(finger.box.center())]
        if len(owner) != 1:
            raise ModelError(f"{gds}: the gate at {devices.centre(finger)} lies in {len(owner)} diffusions")
        box, edges = finger.box, owner[0]
        low, high = ((box.left - edges.left, edges.right - box.right) if finger.axis == 0
                     else (box.bottom - edges.bottom, edges.top - box.top))
        first, second = (net_name(block, net) for net in finger.sides)
        line = (f"X{index} {first} {net_name(block, finger.gate)} {second} {net_name(block, finger.loop.net)} "
                f"sky130_fd_pr__{finger.model} w={finger.width * tech.DBU:g} l={finger.length * tech.DBU:g}")
        if edge:
            line += f" sa={low * tech.DBU:g} sb={high * tech.DBU:g}"
        lines.append(line)
    return "\n".join(lines + [f".ends {name}"]) + "\n"


def transistors(text):
    """Each transistor of a netlist as (source and drain, gate, body, model, w, l), sorted."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        first, gate, second, body, model = words[1:6]
        found.append((tuple(sorted((first, second))), gate, body, model, float(parameters["w"]), float(parameters["l"])))
    return sorted(found)


def compare(name, gds, extracted):
    """Whether the netlist read from the GDS holds the same transistors as the extraction in folder extracted."""
    path = extracted / f"{name}.spice"
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    mine, theirs = transistors(netlist(name, gds, False)), transistors(path.read_text())
    print(f"{name}: {len(mine)} transistors read from the GDS, {len(theirs)} in {path.name}: "
          f"{'the same' if mine == theirs else 'DIFFERENT'}")
    return mine == theirs


def run(gds_folder, work, table):
    """Each cell's figure at tt without and with the distances to the diffusion's ends."""
    found = {}
    for edge in (False, True):
        folder = work / ("edge" if edge else "plain")
        folder.mkdir(parents=True, exist_ok=True)
        for name in BENCHES:
            (folder / f"{name}.spice").write_text(netlist(name, gds_folder / f"{name}.gds", edge))
        for name, (bench, figure, cells) in BENCHES.items():
            title, body = (root / "benches" / f"{bench}.sp").read_text().split("\n", 1)
            includes = "".join(f".include {folder / cell}.spice\n" for cell in cells)
            deck = f"{title}\n{kit.header('tt', table)}{includes}{body}"
            log = spice.run(deck, folder / bench)
            found[name, edge] = spice.figures(log, [figure])[figure]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/diffusion_edge/run.py")
    parser.add_argument("--gds", type=Path, default=root / "build/gds")
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--extracted", type=Path, help="a folder of extracted netlists, such as build/signoff/comparator/netlists, "
                        "to hold the netlists read from the GDS against")
    args = parser.parse_args(argv)
    if args.extracted and not all([compare(name, args.gds / f"{name}.gds", args.extracted) for name in BENCHES]):
        return 1
    table = kit.corners(root / "signoff/comparator.limits.toml")
    found = run(args.gds, args.work, table)
    print(f"{'cell':<12} {'figure':<14} {'plain':>10} {'edge':>10} {'shift':>10}")
    for name, (bench, figure, _) in BENCHES.items():
        plain, edge = found[name, False], found[name, True]
        print(f"{name:<12} {figure:<14} {plain:>10.4f} {edge:>10.4f} {edge - plain:>+10.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, CheckError, spice.SpiceError, kit.KitError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
