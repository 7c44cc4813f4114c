import argparse
import sys
from pathlib import Path

from roltile import design, tech
from roltile.blocks import cdac, comparator, switch
from roltile.place import rows
from roltile.layout import DrawError, new_layout
from roltile.place.grid import PlaceError
from roltile.route.router import RouteError

CELLS = {
    "mim_unit": lambda layout, table, kit: cdac.mim_unit(layout, table, kit),
    "bp_switch": lambda layout, table, kit: switch.bp_switch(layout, table["bp_switch"], kit=kit),
    "top_reset": lambda layout, table, kit: switch.top_reset(layout, table["top_reset"], kit=kit),
    "cdac8": lambda layout, table, kit: cdac.cdac8(layout, table, kit=kit),
    # the row-order baseline of the gradient gate, from the same generator
    "cdac8_rows": lambda layout, table, kit: cdac.cdac8(layout, table, name="cdac8_rows", kit=kit, placer=rows.place),
}

# the comparator's cells, each in its guard ring
COMPARATOR_CELLS = {
    "input_pair": lambda layout, table, kit: comparator.input_pair(layout, table, kit=kit),
    "tail_mirror": lambda layout, table, kit: comparator.tail_mirror(layout, table, kit=kit),
    "load_pair": lambda layout, table, kit: comparator.load_pair(layout, table, kit=kit),
    "latch_pair": lambda layout, table, kit: comparator.latch_pair(layout, table, kit=kit),
    "cross_pmos": lambda layout, table, kit: comparator.cross_pmos(layout, table, kit=kit),
    "cross_nmos": lambda layout, table, kit: comparator.cross_nmos(layout, table, kit=kit),
    "latch_pmos": lambda layout, table, kit: comparator.latch_pmos(layout, table, kit=kit),
    "latch_nmos": lambda layout, table, kit: comparator.latch_nmos(layout, table, kit=kit),
    "reset_nmos": lambda layout, table, kit: comparator.reset_nmos(layout, table, kit=kit),
    "reset_pmos": lambda layout, table, kit: comparator.reset_pmos(layout, table, kit=kit),
    "comparator": lambda layout, table, kit: comparator.comparator(layout, table, kit=kit),
}


def build(name, table, kit=tech.KIT):
    layout = new_layout()
    cell = {**CELLS, **COMPARATOR_CELLS}[name](layout, table, kit)
    return layout, cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m roltile.build")
    parser.add_argument("--design", default="designs/cdac8.toml")
    parser.add_argument("--comparator", default="designs/comparator.toml")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--kit", default=tech.KIT)
    parser.add_argument("cells", nargs="*", default=[*CELLS, *COMPARATOR_CELLS])
    args = parser.parse_args(argv)
    try:
        for name in args.cells:
            if name not in CELLS and name not in COMPARATOR_CELLS:
                raise DrawError(f"cell: unknown cell {name!r}")
        tables = {}
        if any(name in CELLS for name in args.cells):
            tables["cdac8"] = design.cdac8(args.design)
        if any(name in COMPARATOR_CELLS for name in args.cells):
            tables["comparator"] = design.comparator(args.comparator)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for name in args.cells:
            table = tables["cdac8" if name in CELLS else "comparator"]
            layout, cell = build(name, table, args.kit)
            layout.write(str(out / f"{name}.gds"))
    except (design.DesignError, DrawError, tech.TechError, PlaceError, RouteError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
