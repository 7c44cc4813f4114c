from collections import Counter
from dataclasses import dataclass

import klayout.db as db

from roltile import tech
from roltile.check.extract import CheckError

TERMINATION = "term"
DUMMY = "dummy"
OPEN = "open"
SHORT = "short"
MISWIRED = "miswired"
# a plate whose net carries no port label at all, or only foreign ones
UNNAMED = "unnamed"


@dataclass
class Unit:
    """One capm shape and its plates; centre and offset are in half database units so that they stay whole."""

    box: db.Box
    rectangle: bool
    inside: db.Point
    site: tuple = None
    offset: tuple = (0, 0)
    plate: db.Box = None
    bottom: frozenset = None
    top: frozenset = None
    bottom_net: int = None
    top_net: int = None
    kind: str = None
    outline: db.Polygon = None
    covered: bool = True
    unnamed: tuple = ()

    @property
    def centre(self):
        return (self.box.left + self.box.right, self.box.bottom + self.box.top)

    def bit(self):
        if self.kind and self.kind.startswith("b") and self.kind[1:].isdigit():
            return int(self.kind[1:])
        return None


@dataclass
class Array:
    expect: object
    units: list
    width: int
    height: int
    origin: tuple
    box: db.Box
    ground: int = None

    def site_centre(self, row, column):
        """Doubled centre of a site."""
        pitch = 2 * self.expect.pitch
        return (self.origin[0] + column * pitch, self.origin[1] + row * pitch)

    @property
    def centre(self):
        return self.site_centre(self.expect.centre, self.expect.centre)

    def sites(self):
        found = {}
        for unit in self.units:
            found.setdefault(unit.site, []).append(unit)
        return found

    def column_span(self, column):
        plates = [unit.plate for unit in self.units if unit.site[1] == column]
        if plates:
            return min(plate.left for plate in plates), max(plate.right for plate in plates)
        centre = self.site_centre(0, column)[0] // 2
        return centre - self.width // 2, centre + self.width - self.width // 2


def inside(polygon):
    """A point inside a capm shape: its centre, or for an odd outline the centre of one of its trapezoids."""
    if polygon.is_box():
        return polygon.bbox().center()
    piece = polygon.decompose_trapezoids(0)[0]
    return piece.bbox().center()


def nearest(distance, pitch):
    """Index of the nearest grid step and the remainder, both whole; distance and pitch doubled."""
    index = (distance + pitch // 2) // pitch
    return index, distance - index * pitch


def find(extraction, expect):
    capm = extraction.raw("capm")
    if capm.is_empty():
        raise CheckError("no capm shapes: the block holds no MIM units")

    units = [Unit(polygon.bbox(), polygon.is_box(), inside(polygon), outline=polygon) for polygon in capm.each()]
    sizes = Counter((unit.box.width(), unit.box.height()) for unit in units)
    width, height = max(sizes, key=lambda size: (sizes[size], size))
    extent = capm.bbox()
    origin = (2 * extent.left + width, 2 * extent.bottom + height)

    pitch = 2 * expect.pitch
    for unit in units:
        column, dx = nearest(unit.centre[0] - origin[0], pitch)
        row, dy = nearest(unit.centre[1] - origin[1], pitch)
        unit.site = (row, column)
        unit.offset = (dx, dy)

    # plate outlines follow the capm and the strip below it, so that the box does not
    # depend on how the met3 is cut into shapes (a merged layer joins plates and bridges)
    for unit in units:
        unit.plate = plate_outline(unit.box, expect)
    box = plate_outline(extent, expect)

    array = Array(expect, units, width, height, origin, box)
    classify(extraction, array)
    cover(extraction, array)
    return array


def plate_outline(box, expect):
    enclose = tech.dbu(tech.rule("met3_enclose_capm"))
    return db.Box(box.left - enclose, box.bottom - enclose - expect.strip, box.right + enclose, box.top + enclose)


def classify(extraction, array):
    names = array.expect.plate_names()
    for unit in array.units:
        top = extraction.net_at("capm", unit.inside)
        bottom = extraction.net_at("met3", unit.inside)
        unit.top = extraction.labels(top) if top is not None else frozenset()
        unit.bottom = extraction.labels(bottom) if bottom is not None else None
        unit.top_net = top.cluster_id if top is not None else None
        unit.bottom_net = bottom.cluster_id if bottom is not None else None
        # a plate cut off from every port is a layout fault of its site, not an unreadable input
        unit.unnamed = tuple(plate for plate, labels in (("bottom", unit.bottom), ("top", unit.top))
                             if labels is not None and not labels & names)

    for unit in array.units:
        if unit.bottom is None:
            unit.kind = OPEN
        elif unit.unnamed:
            unit.kind = UNNAMED
        elif len(unit.top) > 1 or len(unit.bottom) > 1:
            unit.kind = SHORT
        else:
            (bottom,), (top,) = unit.bottom, unit.top
            if top == "top" and bottom == "vss":
                unit.kind = TERMINATION
            elif top == "top" and bottom.startswith("b"):
                unit.kind = bottom
            elif top == "vss" and bottom == "vss":
                unit.kind = DUMMY
            else:
                unit.kind = MISWIRED

    # ground is the net that holds most dummy plates, so a dummy cut off under a vss label stands out
    held = Counter()
    first = {}
    for order, unit in enumerate(sorted(array.units, key=lambda unit: unit.site)):
        if unit.kind == DUMMY:
            for net in (unit.bottom_net, unit.top_net):
                held[net] += 1
                first.setdefault(net, order)
    if held:
        array.ground = max(held, key=lambda net: (held[net], -first[net]))


def cover(extraction, array):
    """Marks the units whose capm is not wholly over met3 of their own bottom-plate net."""
    groups = {}
    for unit in array.units:
        if unit.bottom_net is not None:
            groups.setdefault(unit.bottom_net, []).append(unit)
    for net, members in groups.items():
        capm = db.Region()
        for unit in members:
            capm.insert(unit.outline)
        bare = capm - extraction.polygons(extraction.net(net), "met3")
        if bare.is_empty():
            continue
        for unit in members:
            if not bare.interacting(db.Region(unit.outline)).is_empty():
                unit.covered = False
