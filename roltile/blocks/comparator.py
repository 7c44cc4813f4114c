import klayout.db as db

from roltile import tech
from roltile.layout import Box, add, add_port, extent, take_ports
from roltile.primitives.diff_pair import diff_pair
from roltile.primitives.guard_ring import guard_ring
from roltile.primitives.mirror import mirror

# ring hole beyond everything that the row draws
MARGIN = 0.8
RINGS = {"n": ("ptap", "vss"), "p": ("ntap", "vdd")}


def _ringed(layout, row, name, ports, source_on_ring, kit):
    """The row in its guard ring, dummies and (for a supply source) the source bar joined to the ring, ports labelled."""
    cell = layout.create_cell(name)
    kind, supply = RINGS[row.kind[0]]
    terminals = take_ports(row.cell)
    hole = extent(row.cell).grown(MARGIN)
    ring = guard_ring(layout, kind, hole, supply, name=f"{name}_ring", kit=kit)
    take_ports(ring.cell)
    for child in (row.cell, ring.cell):
        cell.insert(db.CellInstArray(child.cell_index(), db.Trans()))

    # dummy gates to the ring, which turns them off
    left, right = row.ties
    add(cell, "met1", Box(ring.outer.left, left.bottom, left.left, left.top))
    add(cell, "met1", Box(right.right, right.bottom, ring.outer.right, right.top))
    if source_on_ring:
        add(cell, "met1", Box(row.source.left, ring.outer.bottom, row.source.right, row.source.top))

    for terminal, port in ports.items():
        metal, box = terminals[terminal]
        add_port(cell, metal, port, box)
    add_port(cell, "met1", supply, ring.bands[0])
    add(cell, "hvi", extent(cell).grown(1.0))
    return cell


def input_pair(layout, table, name="input_pair", kit=tech.KIT):
    sizes = table["input_pair"]
    row = diff_pair(layout, sizes["device"], sizes["w"], sizes["l"], sizes["fingers"], name=f"{name}_row", kit=kit)
    return _ringed(layout, row, name, {"ga": "inp", "gb": "inn", "da": "dp", "db": "dn", "s": "tail"}, False, kit)


def tail_mirror(layout, table, name="tail_mirror", kit=tech.KIT):
    sizes = table["tail_mirror"]
    row = mirror(layout, sizes["device"], sizes["w"], sizes["l"], sizes["reference"], [sizes["ratio"]], name=f"{name}_row", kit=kit)
    return _ringed(layout, row, name, {"ref": "ibias", "out": "tail"}, True, kit)


def load_pair(layout, table, name="load_pair", kit=tech.KIT):
    sizes = table["load_pair"]
    row = diff_pair(layout, sizes["device"], sizes["w"], sizes["l"], sizes["fingers"], name=f"{name}_row", kit=kit)
    return _ringed(layout, row, name, {"ga": "gp", "gb": "gn", "da": "dp", "db": "dn"}, True, kit)
