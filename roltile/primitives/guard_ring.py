import math
from dataclasses import dataclass

from roltile import tech
from roltile.devices import tap
from roltile.layout import Box, DrawError, add, add_port, check_size, cut_row

KINDS = {"ptap": "psdm", "ntap": "nsdm"}


@dataclass
class Ring:
    cell: object
    kind: str
    net: str
    hole: Box
    outer: Box
    bands: list


def _bands(outer, hole):
    """Bottom, top, left and right of a ring; the horizontal ones run the whole width."""
    return [
        Box(outer.left, outer.bottom, outer.right, hole.bottom),
        Box(outer.left, hole.top, outer.right, outer.top),
        Box(outer.left, hole.bottom, hole.left, hole.top),
        Box(hole.right, hole.bottom, outer.right, hole.top),
    ]


def guard_ring(layout, kind, hole, net, name="guard_ring", width=tap.HEIGHT, kit=tech.KIT):
    """A closed ring of tap round `hole`, contacted up to a met1 ring all the way round, labelled `net`.

    A ptap ring (psdm) ties the substrate; an ntap ring (nsdm) sits in an n-well that covers the
    ring and everything inside it.
    """
    tech.check_kit(kit)
    if kind not in KINDS:
        raise DrawError(f"kind: {kind!r} is neither ptap nor ntap")
    if not isinstance(hole, Box):
        raise DrawError(f"hole: {hole!r} is not a Box")
    if not isinstance(net, str) or not net:
        raise DrawError(f"net: {net!r} is not a net name")
    check_size("width", width)
    contact = tech.rule("licon_size")
    end = tech.rule("tap_enclose_licon_end")
    if width < contact + 2 * end - 1e-9:
        raise DrawError(f"width: {width} um is under the {contact + 2 * end:g} um that a contact needs ({tech.RULES['tap_enclose_licon_end'].name})")

    cell = layout.create_cell(name)
    outer = hole.grown(width)
    bands = _bands(outer, hole)
    for band in bands:
        add(cell, "tap", band)
        add(cell, "met1", band)
    implant = tech.rule("implant_enclose_diff")
    for band in _bands(outer.grown(implant), hole.grown(-implant)):
        add(cell, KINDS[kind], band)
    if kind == "ntap":
        add(cell, "nwell", outer.grown(tech.rule("nwell_enclose_mv_ntap")))

    # contacts along the middle of each band
    # on the grid, so an odd width leaves one grid step more on one side of the contacts than the other
    inset = round(math.floor((width - contact) / 2 / tech.GRID + 1e-6) * tech.GRID, 3)
    li_end = tech.rule("li_enclose_licon_end")
    mcon = tech.rule("mcon_size")
    for band in bands[:2]:
        y = round(band.bottom + inset, 3)
        xs = cut_row(outer.left, outer.right, contact, tech.rule("licon_space"), end)
        for x in xs:
            add(cell, "licon", Box(x, y, round(x + contact, 3), round(y + contact, 3)))
        li = add(cell, "li", Box(round(xs[0] - li_end, 3), y, round(xs[-1] + contact + li_end, 3), round(y + contact, 3)))
        for x in cut_row(li.left, li.right, mcon, tech.rule("mcon_space"), 0.0):
            add(cell, "mcon", Box(x, y, round(x + mcon, 3), round(y + mcon, 3)))
    for band in bands[2:]:
        x = round(band.left + inset, 3)
        ys = cut_row(hole.bottom, hole.top, contact, tech.rule("licon_space"), end)
        for y in ys:
            add(cell, "licon", Box(x, y, round(x + contact, 3), round(y + contact, 3)))
        add(cell, "li", Box(x, round(outer.bottom + inset, 3), round(x + contact, 3), round(outer.top - inset, 3)))
        for y in cut_row(hole.bottom, hole.top, mcon, tech.rule("mcon_space"), end):
            add(cell, "mcon", Box(x, y, round(x + mcon, 3), round(y + mcon, 3)))

    add_port(cell, "met1", net, bands[0])
    return Ring(cell, kind, net, hole, outer, bands)
