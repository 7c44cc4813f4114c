from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from roltile import tech
from roltile.check import cuts
from roltile.check.array import DUMMY, MISWIRED, OPEN, SHORT, TERMINATION, UNNAMED

SHIELD_REACH = 1.0
# the vss plane may stop this much further from the track's own met3 than the wide spacing
ISLAND_MARGIN = 0.05
LISTED = 3


@dataclass
class Result:
    name: str
    passed: bool
    figure: str

    def line(self):
        return f"{self.name:<9} {'pass' if self.passed else 'fail'}  {self.figure}"


def um(value):
    """Database units (a whole number or a Fraction) in um, with at least three decimals."""
    microns = float(Fraction(value) * Fraction(str(tech.DBU)))
    text = f"{microns:.6f}".rstrip("0")
    whole, _, decimals = text.partition(".")
    if value and not (whole.strip("-0") or decimals.strip("0")):
        # never print a nonzero offset as zero
        return f"{microns:.3g}"
    return f"{whole}.{decimals.ljust(3, '0')}"


def listed(items):
    shown = ", ".join(items[:LISTED])
    return shown + (f" and {len(items) - LISTED} more" if len(items) > LISTED else "")


def plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


def site_name(site):
    return f"({site[0]}, {site[1]})"


# units

def units(array):
    expect = array.expect
    counts = {name: 0 for name in expect.bit_names()}
    terminations = 0
    for unit in array.units:
        if unit.kind in counts:
            counts[unit.kind] += 1
        elif unit.kind == TERMINATION:
            terminations += 1

    figures = [f"{name} {counts[name]}/{2 ** bit}" for bit, name in enumerate(expect.bit_names())]
    figures.append(f"term {terminations}/1")
    figures.append(f"units {len(array.units)}/{expect.size ** 2}")
    passed = (all(counts[name] == 2 ** bit for bit, name in enumerate(expect.bit_names()))
              and terminations == 1 and len(array.units) == expect.size ** 2)

    faults = []
    shorts = sorted({"+".join(sorted(labels)) for unit in array.units if unit.kind == SHORT
                     for labels in (unit.top, unit.bottom) if len(labels) > 1})
    if shorts:
        count = sum(unit.kind == SHORT for unit in array.units)
        faults.append(f"{plural(count, 'unit')} on shorted nets ({listed(shorts)})")
    for kind, text in ((MISWIRED, "plates on the wrong nets"), (OPEN, "no met3 under the capm centre")):
        sites = [site_name(unit.site) for unit in sorted(array.units, key=lambda unit: unit.site) if unit.kind == kind]
        if sites:
            faults.append(f"{text} at {listed(sites)}")
    faults.extend(unnamed(array))
    # a bit or the top plates spread over two nets means a broken line that labels hide
    for name in [*expect.bit_names(), "top"]:
        if name == "top":
            nets = {unit.top_net for unit in array.units if unit.kind == TERMINATION or unit.bit() is not None}
        else:
            nets = {unit.bottom_net for unit in array.units if unit.kind == name}
        if len(nets) > 1:
            faults.append(f"{name} plates on {len(nets)} separate nets")
    loose = [unit for unit in array.units if unit.kind == TERMINATION and unit.bottom_net != array.ground]
    if loose:
        faults.append(f"term bottom plate apart from the dummies' net at {listed([site_name(unit.site) for unit in loose])}")
    bare = [site_name(unit.site) for unit in sorted(array.units, key=lambda unit: unit.site) if not unit.covered]
    if bare:
        faults.append(f"capm not wholly over its bottom plate at {listed(bare)}")
    odd = [site_name(unit.site) for unit in sorted(array.units, key=lambda unit: unit.site)
           if not unit.rectangle or (unit.box.width(), unit.box.height()) != (array.width, array.height)]
    if odd:
        faults.append(f"capm not a {um(array.width)} x {um(array.height)} um rectangle at {listed(odd)}")

    return Result("units", passed and not faults, " ".join(figures) + "".join(f", {fault}" for fault in faults))


def unnamed(array):
    """One fault a plate side, naming the sites whose plate is on no port net."""
    faults = []
    for plate in ("bottom", "top"):
        found = [unit for unit in sorted(array.units, key=lambda unit: unit.site) if plate in unit.unnamed]
        if not found:
            continue
        foreign = sorted({label for unit in found for label in getattr(unit, plate)})
        named = f" (labelled {', '.join(foreign)})" if foreign else ""
        faults.append(f"{plate} plate on no port net at {listed([site_name(unit.site) for unit in found])}{named}")
    return faults


# centroid

def centroid(array):
    """Worst centroid offset over the bits, compared as exact fractions of a database unit."""
    expect = array.expect
    sums = {name: [0, 0, 0] for name in expect.bit_names()}
    centre = array.centre
    for unit in array.units:
        if unit.kind in sums:
            total = sums[unit.kind]
            total[0] += unit.centre[0] - centre[0]
            total[1] += unit.centre[1] - centre[1]
            total[2] += 1

    worst = None
    empty = []
    for name in expect.bit_names():
        dx, dy, count = sums[name]
        if count == 0:
            empty.append(name)
            continue
        # sums are of doubled coordinates, so the centroid is the sum over twice the count
        offset = Fraction(max(abs(dx), abs(dy)), 2 * count)
        if worst is None or offset >= worst[0]:
            worst = (offset, name, Fraction(dx, 2 * count), Fraction(dy, 2 * count))

    unassigned = sum(unit.kind in (SHORT, MISWIRED, OPEN, UNNAMED) for unit in array.units)
    faults = []
    if empty:
        faults.append(f"no units of {listed(empty)}")
    if unassigned:
        faults.append(f"{plural(unassigned, 'unit')} of unknown bit")
    if worst is None:
        return Result("centroid", False, ", ".join(faults))

    offset, name, dx, dy = worst
    figure = f"worst {um(offset)} um ({name})"
    if offset:
        figure += f", centroid at ({um(dx)}, {um(dy)}) um from the centre site"
    return Result("centroid", offset == 0 and not faults, figure + "".join(f", {fault}" for fault in faults))


# dummies

def dummies(array):
    expect = array.expect
    sites = array.sites()
    faults = []

    empty = [site_name((row, column)) for row in range(expect.size) for column in range(expect.size)
             if (row, column) not in sites]
    if empty:
        faults.append(f"{plural(len(empty), 'empty site')} ({listed(empty)})")
    stacked = [site_name(site) for site, held in sorted(sites.items()) if len(held) > 1 and on_grid(site, expect)]
    if stacked:
        faults.append(f"more than one unit on {listed(stacked)}")
    outside = [unit for unit in array.units if not on_grid(unit.site, expect)]
    if outside:
        faults.append(f"{plural(len(outside), 'unit')} outside the {expect.size} x {expect.size} grid")
    shifted = [f"{site_name(unit.site)} by ({um(Fraction(unit.offset[0], 2))}, {um(Fraction(unit.offset[1], 2))}) um"
               for unit in sorted(array.units, key=lambda unit: unit.site) if unit.offset != (0, 0)]
    if shifted:
        faults.append(f"off the site centre at {listed(shifted)}")

    def correct(site):
        held = sites.get(site, [])
        return len(held) == 1 and held[0].kind == DUMMY and held[0].offset == (0, 0)

    def grounded(site):
        unit = sites[site][0]
        return unit.bottom_net == array.ground and unit.top_net == array.ground

    ring = [(row, column) for row in range(expect.size) for column in range(expect.size) if expect.is_ring(row, column)]
    core = [(row, column) for row in range(1, expect.size - 1) for column in range(1, expect.size - 1)]
    ring_good = sum(correct(site) and grounded(site) for site in ring)
    core_good = sum(correct(site) for site in core)
    core_grounded = sum(correct(site) and grounded(site) for site in core)
    wrong = [site_name(site) for site in ring if site in sites and not correct(site)]
    if wrong:
        faults.append(f"ring sites not a dummy on vss at {listed(wrong)}")
    if core_good != expect.spares:
        faults.append(f"{core_good} dummies in the core for {expect.spares} spare sites")
    # a vss label on a cut-off plate names the right net but does not ground it
    apart = [site_name(site) for site in sorted(sites) if correct(site) and not grounded(site)]
    if apart:
        faults.append(f"dummy plates apart from the dummies' net at {listed(apart)}")

    present = ring_good + min(core_grounded, expect.spares)
    expected = expect.ring + expect.spares
    figure = f"{present}/{expected} dummies on vss"
    return Result("dummies", present == expected and not faults, figure + "".join(f", {fault}" for fault in faults))


def on_grid(site, expect):
    return 0 <= site[0] < expect.size and 0 <= site[1] < expect.size


# vias

def vias(extraction, array):
    """Every unit's via2 and via3 against the count that most units of its kind hold."""
    held = []
    faults = []
    for count in cuts.compare(extraction, array):
        where = f"{count.cut} {count.place}"
        if count.reference is None:
            faults.append(f"{where}: no count held by most of the {plural(count.size, count.group)}, or none on most")
            continue
        held.append(f"{count.reference} {where} of every {count.group}")
        ordered = sorted(count.apart, key=lambda entry: entry[0].site)
        if ordered:
            faults.append(f"{where} {listed([f'{value}/{count.reference} at {site_name(unit.site)}' for unit, value in ordered])}")
    return Result("vias", not faults, ", ".join(held + faults))


# columns

def columns(extraction, array):
    expect = array.expect
    nets = []
    for net in extraction.nets():
        metal = extraction.polygons(net, "met2")
        if not metal.is_empty():
            nets.append((net, metal))

    counted = []
    for column in range(expect.size):
        left, right = array.column_span(column)
        window = db.Region(db.Box(left, array.box.bottom, right, array.box.top))
        inside = [net for net, metal in nets if not (metal & window).is_empty()]
        counted.append((len(inside), column, inside))

    count, column, inside = max(counted, key=lambda entry: (entry[0], -entry[1]))
    over = [entry for entry in counted if entry[0] > expect.max_nets]
    figure = f"worst {count} of {expect.max_nets} nets (column {column})"
    if over:
        names = [net_name(extraction, net) for net in inside]
        columns_over = [str(entry[1]) for entry in over]
        figure += f", columns over the limit: {listed(columns_over)}; column {column} holds {listed(sorted(names))}"
    return Result("columns", not over, figure)


def net_name(extraction, net):
    labels = extraction.labels(net)
    return "+".join(sorted(labels)) if labels else "unlabelled"


# shield

def rectangles(polygon):
    """Boxes that make up a polygon, or None when it is not Manhattan."""
    if polygon.is_box():
        return [polygon.bbox()]
    pieces = polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)
    if not all(piece.is_box() for piece in pieces):
        return None
    return [piece.bbox() for piece in pieces]


def spans_outside(low, high, line, box, above):
    """Parts of the segment [low, high] on a side line whose band lies outside the array box."""
    if above:
        inside = box.bottom <= line < box.top
    else:
        inside = box.bottom < line <= box.top
    if not inside or high <= box.left or low >= box.right:
        return [(low, high)] if high > low else []
    parts = []
    if low < box.left:
        parts.append((low, box.left))
    if high > box.right:
        parts.append((box.right, high))
    return parts


def flipped(box):
    return db.Box(box.bottom, box.left, box.top, box.right)


def gaps_along(low, high, shields, track, reach):
    """Stretches of [low, high] that neither the shield nor the track's own metal covers.

    At the inside of a bend the side runs past the slot between the other leg and its shield,
    so a stretch of at most the reach that ends on the track's own metal is accepted there.
    """
    covered = sorted([(start, stop, False) for start, stop in shields] + [(start, stop, True) for start, stop in track])
    found = []
    position, own = low, False
    for start, stop, is_track in covered:
        if start > position:
            found.append((position, start, own or is_track))
        if stop > position:
            position, own = stop, is_track
        elif stop == position:
            own = own or is_track
    if position < high:
        found.append((position, high, own))
    return [(start, stop) for start, stop, bend in found if not (bend and stop - start <= reach)]


def check_side(piece, low, high, upper, top, vss, others, space, reach):
    """Gaps, too-close points and foreign metal along one long side of a horizontal piece."""
    if upper:
        band = db.Region(db.Box(low, piece.top, high, piece.top + reach + 1))
        near = db.Region(db.Box(low, piece.top, high, piece.top + space))
    else:
        band = db.Region(db.Box(low, piece.bottom - reach - 1, high, piece.bottom))
        near = db.Region(db.Box(low, piece.bottom - space, high, piece.bottom))

    def spans(region):
        return [(polygon.bbox().left, polygon.bbox().right) for polygon in (region & band).each()]

    gaps = gaps_along(low, high, spans(vss), spans(top), reach)
    close = sorted(polygon.bbox().left for polygon in (vss & near).each())

    # other metal counts only where no shield stands between it and the track
    foreign = []
    for polygon in (others & band).each():
        extent = polygon.bbox()
        if upper:
            between = db.Box(extent.left, piece.top, extent.right, extent.bottom)
        else:
            between = db.Box(extent.left, extent.top, extent.right, piece.bottom)
        screen = [(part.bbox().left, part.bbox().right) for part in (vss & db.Region(between)).each()]
        if between.height() == 0 or gaps_along(extent.left, extent.right, screen, [], 0):
            foreign.append(extent.left)
    return gaps, close, sorted(foreign)


def shield(extraction, array):
    space = tech.dbu(tech.rule("met4_space"))
    reach = tech.dbu(SHIELD_REACH)
    # the track is the met4 of the top plates' own net, so a loose piece labelled top is no track
    plates = {unit.top_net for unit in array.units if "top" in unit.top}
    top = db.Region()
    top_met3 = db.Region()
    vss = db.Region()
    vss_met3 = db.Region()
    loose = db.Region()
    for net in extraction.nets():
        if net.cluster_id in plates:
            top += extraction.polygons(net, "met4")
            top_met3 += extraction.polygons(net, "met3")
        # only met4 of the dummies' own net shields, whatever the labels say
        if net.cluster_id == array.ground:
            vss += extraction.polygons(net, "met4")
            vss_met3 += extraction.polygons(net, "met3")
        elif "vss" in extraction.labels(net):
            loose += extraction.polygons(net, "met4")
    top.merged_semantics = False
    track = top.merged()
    others = (extraction.raw("met4").merged() - track - vss).merged()
    outside = (track - db.Region(array.box)).merged()
    if outside.is_empty():
        return Result("shield", False, "no top track on met4 outside the array")

    pieces = []
    for polygon in top.each():
        boxes = rectangles(polygon)
        if boxes is None:
            if not (db.Region(polygon) - db.Region(array.box)).is_empty():
                return Result("shield", False, f"top met4 outside the array is not Manhattan near "
                                               f"({um(polygon.bbox().left)}, {um(polygon.bbox().bottom)}) um")
            continue
        pieces.extend(boxes)
    pieces = sorted(set((box.left, box.bottom, box.right, box.top) for box in pieces))
    pieces = [db.Box(*piece) for piece in pieces]
    # a piece inside another one (a pin box on the track) has no side of its own to shield
    pieces = [piece for piece in pieces if not any(other != piece and other.contains(piece.p1) and other.contains(piece.p2)
                                                   for other in pieces)]

    length = 0
    gaps = []
    close = []
    strays = []
    for piece in pieces:
        if (db.Region(piece) - db.Region(array.box)).is_empty():
            continue
        readings = directions(piece, outside)
        for horizontal in readings:
            if horizontal:
                shape, box, region_top, region_vss, region_others = piece, array.box, track, vss, others
            else:
                mirror = db.Trans(db.Trans.M45)
                shape, box = flipped(piece), flipped(array.box)
                region_top, region_vss = track.transformed(mirror), vss.transformed(mirror)
                region_others = others.transformed(mirror)
            along = spans_outside(shape.left, shape.right, shape.top, box, True)
            along_lower = spans_outside(shape.left, shape.right, shape.bottom, box, False)
            length += max(sum(high - low for low, high in along), sum(high - low for low, high in along_lower))
            for upper, spans in ((True, along), (False, along_lower)):
                for low, high in spans:
                    found, near, foreign = check_side(shape, low, high, upper, region_top, region_vss, region_others,
                                                      space, reach)
                    side = ("upper" if upper else "lower") if horizontal else ("right" if upper else "left")
                    line = shape.top if upper else shape.bottom
                    gaps.extend(describe(piece, side, start, line, horizontal) for start, _ in found)
                    close.extend(describe(piece, side, start, line, horizontal) for start in near[:1])
                    strays.extend(describe(piece, side, start, line, horizontal) for start in foreign[:1])

        if len(readings) == 2:
            continue
        for side in (("left", "right") if readings[0] else ("lower", "upper")):
            found, near, foreign = check_end(piece, side, array.box, track, vss, others, space, reach)
            gaps.extend(found)
            close.extend(near[:1])
            strays.extend(foreign[:1])

    figure = f"{um(length)} um of track"
    if length == 0:
        return Result("shield", False, "no stretch of the top track outside the array has a long side to check")

    faults = []
    if gaps:
        faults.append(f"{plural(len(gaps), 'gap')}, first {gaps[0]}")
    if close:
        faults.append(f"vss closer than {um(space)} um {close[0]}")
    if strays:
        faults.append(f"met4 of another net within {um(reach)} um {strays[0]}")
    apart = loose & outside.sized(reach)
    if not apart.is_empty():
        corner = min((polygon.bbox().left, polygon.bbox().bottom) for polygon in apart.each())
        faults.append(f"vss met4 apart from the dummies' net at ({um(corner[0])}, {um(corner[1])}) um")
    faults.extend(plane(extraction, outside, top_met3, vss_met3))
    if not faults:
        return Result("shield", True, figure + ", shielded on both sides")
    return Result("shield", False, figure + ", " + ", ".join(faults))


# each end is turned so that it faces up, and then checked as an upper side
TURNS = {"upper": db.Trans.R0, "lower": db.Trans.M0, "right": db.Trans.M45, "left": db.Trans.R270}


def check_end(piece, side, box, track, vss, others, space, reach):
    """Gaps, too-close points and foreign metal beyond the free parts of one short side of a piece."""
    turn = db.Trans(TURNS[side])
    back = turn.inverted()
    shape = piece.transformed(turn)
    line = shape.top
    regions = None
    found, near, foreign = [], [], []
    for low, high in spans_outside(shape.left, shape.right, line, box.transformed(turn), True):
        if regions is None:
            regions = [region.transformed(turn) for region in (track, vss, others)]
        region_top, region_vss, region_others = regions
        beyond = db.Region(db.Box(low, line, high, line + 1))
        onward = [(polygon.bbox().left, polygon.bbox().right) for polygon in (region_top & beyond).each()]
        for start, stop in gaps_along(low, high, onward, [], 0):
            gaps, close, strays = check_side(shape, start, stop, True, region_top, region_vss, region_others,
                                             space, reach)
            found.extend(describe_end(piece, back * db.Point(along, line)) for along, _ in gaps)
            near.extend(describe_end(piece, back * db.Point(along, line)) for along in close[:1])
            foreign.extend(describe_end(piece, back * db.Point(along, line)) for along in strays[:1])
    return found, near, foreign


def describe_end(piece, point):
    return (f"at ({um(point.x)}, {um(point.y)}) um on the end of the piece "
            f"({um(piece.left)}, {um(piece.bottom)}; {um(piece.right)}, {um(piece.top)}) um")


def plane(extraction, outside, top_met3, vss_met3):
    """The vss met3 under the track outside the array, apart from where capm or the track's own met3 keep it off."""
    # the keep-outs are grown as squares, as the plane is drawn
    capm = extraction.raw("capm").sized(tech.dbu(tech.rule("capm_space_met3")))
    island = top_met3.sized(tech.dbu(tech.rule("met3_space_wide") + ISLAND_MARGIN))
    bare = (outside - capm - island - vss_met3).merged()
    if bare.is_empty():
        return []
    spots = sorted((polygon.bbox().left, polygon.bbox().bottom) for polygon in bare.each())
    x, y = spots[0]
    more = f" and {plural(len(spots) - 1, 'more spot')}" if len(spots) > 1 else ""
    return [f"no vss met3 under the track at ({um(x)}, {um(y)}) um{more}"]


def directions(piece, outside):
    """True for the horizontal reading of a piece, False for the vertical one."""
    if piece.width() != piece.height():
        return [piece.width() > piece.height()]
    for polygon in outside.each():
        extent = polygon.bbox()
        if extent.overlaps(piece) and extent.width() != extent.height():
            return [extent.width() > extent.height()]
    return [True, False]


def describe(piece, side, along, line, horizontal):
    x, y = (along, line) if horizontal else (line, along)
    return (f"at ({um(x)}, {um(y)}) um on the {side} side of the piece "
            f"({um(piece.left)}, {um(piece.bottom)}; {um(piece.right)}, {um(piece.top)}) um")


def check_all(extraction, array):
    return [units(array), centroid(array), dummies(array), vias(extraction, array), columns(extraction, array),
            shield(extraction, array)]
