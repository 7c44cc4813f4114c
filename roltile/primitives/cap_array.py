import math
from dataclasses import dataclass, field

import klayout.db as db

from roltile import tech
from roltile.devices import mim
from roltile.layout import Box, DrawError, add
from roltile.place.grid import DUMMY, TERMINATION, label_bit

SPINE_WIDTH = 1.0
BRIDGE = 1.0


@dataclass
class CapArray:
    """What the block needs to finish the array: each column's bit lines, the spine and the room below the ring.

    columns maps a column to its lines as (net, x, top), top being where the net's highest via2 ends.
    """

    cell: object
    size: int
    bottom: float
    plate_bottom: float
    spine_x: float
    spine_top: float
    spine_width: float
    shield_top: float
    plane_top: float
    ring_plate: Box
    columns: dict = field(default_factory=dict)


def _tracks(centre, reach, pitch):
    """Positions on the global bit-line grid that a plate's via2 can reach from a column centre."""
    first = math.ceil((centre - reach) / pitch - 1e-9)
    last = math.floor((centre + reach) / pitch + 1e-9)
    return [round(index * pitch, 3) for index in range(first, last + 1)]


def _spread(count, slots):
    if count > len(slots):
        return None
    if count == 1:
        return [slots[len(slots) // 2]]
    return [slots[round(index * (len(slots) - 1) / (count - 1))] for index in range(count)]


def draw(layout, router, placement, unit, array, name="cap_array", kit=tech.KIT):
    """Units on their sites, dummies tied to vss, and the bit rows strapped on met4 to the spine.

    Site (row, column) is centred on (column·pitch, row·pitch). The spine runs in the gap
    beside the last core column. Bit lines are assigned but drawn by the block, from each
    net's topmost via2 down to its rail below `bottom`.
    """
    cell = router.cell
    pitch = array["pitch"]
    size = placement.size
    line_pitch = array["bitline_pitch"]
    half = unit["size"] / 2
    enclosure = tech.rule("met3_enclose_capm")
    plate_half = half + enclosure
    plate_bottom = round(-half - enclosure - unit["strip"], 3)
    reach = round(plate_half - tech.rule("met3_enclose_via2_end") - tech.rule("via2_size") / 2, 3)

    # bit-line tracks, one a net in each column
    lines = {}
    for column in range(size):
        nets = placement.column_nets(column)
        if not nets:
            continue
        slots = _spread(len(nets), _tracks(column * pitch, reach, line_pitch))
        if slots is None:
            raise DrawError(f"column {column}: {len(nets)} bit lines do not fit under the plates")
        for net, x in zip(sorted(nets, key=label_bit), slots):
            lines[(column, net)] = x

    # unit cells, one for each via2 offset
    cells = {}

    def unit_cell(offset):
        if offset not in cells:
            suffix = "tied" if offset == "tied" else ("bare" if offset is None else f"x{tech.dbu(offset)}")
            drawn = mim.draw(layout, name=f"{name}_unit_{suffix}", size=unit["size"], strip=unit["strip"],
                             strap=unit["strap"], bitline_x=None if offset in (None, "tied") else offset, kit=kit)
            if offset == "tied":
                _tie(drawn)
            cells[offset] = drawn
        return cells[offset]

    for (row, column), owner in sorted(placement.sites.items()):
        x, y = round(column * pitch, 3), round(row * pitch, 3)
        if owner == DUMMY:
            drawn = unit_cell("tied")
            net_top = "vss"
        elif owner == TERMINATION:
            drawn = unit_cell(None)
            net_top = "top"
        else:
            offset = round(lines[(column, owner)] - x, 3)
            drawn = unit_cell(offset)
            net_top = "top"
        cell.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(tech.dbu(x), tech.dbu(y))))
        router.obstacle(net_top, "met4", drawn.strap.moved(x, y))
        if owner == DUMMY:
            router.obstacle("vss", "met4", drawn.tie.moved(x, y))

    # met3 plates of dummies and the termination unit joined into one vss mesh
    tied = {site for site, owner in placement.sites.items() if owner in (DUMMY, TERMINATION)}
    for (row, column) in sorted(tied):
        x, y = column * pitch, row * pitch
        if (row, column + 1) in tied:
            add(cell, "met3", Box(round(x + plate_half, 3), round(y - BRIDGE / 2, 3), round(x + pitch - plate_half, 3), round(y + BRIDGE / 2, 3)))
        if (row + 1, column) in tied and column in (0, size - 1):
            add(cell, "met3", Box(round(x - BRIDGE / 2, 3), round(y + plate_half, 3), round(x + BRIDGE / 2, 3), round(y + pitch + plate_bottom, 3)))

    # top straps of the bit rows to the spine in the gap right of the last core column
    # the spine sits in the gap on a bit-line track, because the top track drops to met2 below the ring
    spine_x = tech.snap((size - 1.5) * pitch, line_pitch)
    strap = unit["strap"]
    core_rows = sorted({row for (row, _), owner in placement.sites.items() if label_bit(owner) is not None})
    for row in core_rows:
        y = round(row * pitch, 3)
        router.path("top", "met4", [(round(pitch - half + strap / 2, 3), y), (round(spine_x - strap / 2, 3), y)], strap)
    (term_row, term_column), = [site for site, owner in placement.sites.items() if owner == TERMINATION]
    if term_column != size - 2:
        raise DrawError(f"termination unit at column {term_column}: it must sit beside the spine")
    y = round(term_row * pitch, 3)
    router.path("top", "met4", [(round(term_column * pitch - half + strap / 2, 3), y), (round(spine_x - strap / 2, 3), y)], strap)

    # bit lines from each unit down below the array
    bottom = round(plate_bottom - 1.2, 3)
    via_top = round(plate_bottom + tech.rule("met3_enclose_via2_end") + tech.rule("via2_size") + tech.rule("met2_enclose_via2_end"), 3)
    ends = {}
    for (row, column), owner in placement.sites.items():
        if label_bit(owner) is None:
            continue
        ends[(column, owner)] = max(ends.get((column, owner), -1e9), round(row * pitch + via_top, 3))
    corner = (size - 1) * pitch
    result = CapArray(
        cell, size, bottom, plate_bottom, spine_x,
        spine_top=round(core_rows[-1] * pitch + strap / 2 - SPINE_WIDTH / 2, 3),
        spine_width=SPINE_WIDTH,
        shield_top=round(-strap / 2 - tech.rule("met4_space") - 0.2, 3),
        plane_top=round(-half - tech.rule("capm_space_met3"), 3),
        ring_plate=Box(round(corner - plate_half, 3), plate_bottom, round(corner + plate_half, 3), plate_half),
    )
    for (column, net), x in sorted(lines.items(), key=lambda item: item[1]):
        result.columns.setdefault(column, []).append((net, x, ends[(column, net)]))
    return result


def _tie(drawn):
    """A dummy's top plate tied to its own bottom plate by one via3 on the strip, clear of the capm."""
    size = tech.rule("via3_size")
    bottom = round(drawn.plate.bottom + tech.rule("met3_enclose_via3_end"), 3)
    if drawn.capm.bottom - (bottom + size) < tech.rule("capm_space_via3") - 1e-9:
        raise DrawError(f"tie: the strip leaves the via3 within {tech.RULES['capm_space_via3'].name} of the capm")
    cut = add(drawn.cell, "via3", Box(-size / 2, bottom, size / 2, round(bottom + size, 3)))
    landing = cut.grown(tech.rule("met4_enclose_via3"))
    drawn.tie = add(drawn.cell, "met4", Box(landing.left, landing.bottom, landing.right, drawn.strap.bottom))
    return drawn
