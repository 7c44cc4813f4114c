import klayout.db as db

from roltile import tech
from roltile.devices import mim
from roltile.layout import Box, add, add_port


def mim_unit(layout, design, kit=tech.KIT):
    """The array's unit cell alone, with its bit-line stub as the port `bot`."""
    cell = layout.create_cell("mim_unit")
    unit = mim.draw(layout, name="mim_unit_device", kit=kit, **design["unit"])
    cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans()))

    width = unit.bitline_width
    via = unit.via2
    stub = Box(round(via.left - tech.rule("met2_enclose_via2"), 3), round(unit.plate.bottom - 1.0, 3),
               round(via.right + tech.rule("met2_enclose_via2"), 3), round(via.top + tech.rule("met2_enclose_via2_end"), 3))
    assert abs(stub.width - width) < 1e-9
    add(cell, "met2", stub)
    add_port(cell, "met2", "bot", Box(stub.left, stub.bottom, stub.right, round(stub.bottom + 0.5, 3)))
    add_port(cell, "met4", "top", unit.strap)
    return cell
