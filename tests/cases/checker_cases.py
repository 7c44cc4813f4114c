#!/usr/bin/env python3
"""Writes the layout checker's test arrays: python3 tests/cases/checker_cases.py OUTDIR.

The drawing is only as exact as the connectivity needs and is not DRC clean.
"""
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

BITS = 4
CORE = 5
SIZE = CORE + 2
CENTRE = SIZE // 2

# dbu (1 nm)
PITCH = 6200
CAP = 4000
ENCLOSE = 140
STRIP = 450
CUT = 200
STRAP = 1000
LINE = 280
TRACK_PITCH = 420
TRACK = 500
SHIELD = 500
SPACE = 300
OUTSIDE = 12000
RAIL = 500
PLANE = 1000
CAPM_SPACE = 1340
ISLAND_SPACE = 400

LAYERS = {
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.pin": (70, 16), "met3.label": (70, 5), "met4.pin": (71, 16), "met4.label": (71, 5),
}


@dataclass
class Unit:
    row: int
    column: int
    owner: str
    shift: tuple = (0, 0)


@dataclass
class Case:
    """An array drawing and the faults planted in it."""

    units: list
    labels: bool = True
    capm: bool = True
    reverse: bool = False
    shield_space: int = SPACE
    shield_cut: bool = False
    shield_width: int = SHIELD
    neighbour: str = None
    bend: str = None
    loose_track: bool = False
    split_line: tuple = None
    stray_line: str = None
    short_top_b0: bool = False
    untied_dummy: tuple = None
    open_bit: tuple = None
    extra_top: bool = False
    # ground
    floating: tuple = None
    floating_top: tuple = None
    shield_ties: bool = True
    # track end
    end_bar: bool = True
    end_space: int = None
    end_stray: bool = False
    end_neighbour: bool = False
    # vss plane, with distances past the nominal keep-outs
    plane_slot: bool = False
    plane_capm_extra: int = 0
    plane_island_extra: int = 0
    # track down out of the bottom row, shields starting this much below the array
    down: bool = False
    shield_extra: int = 0
    # site and height of a cut bottom plate
    plate_top: tuple = None
    merge: bool = False


def placement():
    """Bit 0 on the centre, bits 1 to 3 on point-symmetric pairs of the middle rows, termination at (1, 5)."""
    owners = {(row, column): "dummy" for row in range(SIZE) for column in range(SIZE)}
    owners[(CENTRE, CENTRE)] = "b0"
    owners[(1, SIZE - 2)] = "term"
    pairs = [(row, column) for row in range(2, SIZE - 2) for column in range(1, SIZE - 1) if (row, column) > (CENTRE, CENTRE)]
    deal = [f"b{bit}" for bit in range(1, BITS) for _ in range(2 ** (bit - 1))]
    for (row, column), owner in zip(pairs, deal):
        owners[(row, column)] = owners[(SIZE - 1 - row, SIZE - 1 - column)] = owner
    return [Unit(row, column, owner) for (row, column), owner in sorted(owners.items())]


def centre(unit):
    return unit.column * PITCH + unit.shift[0], unit.row * PITCH + unit.shift[1]


def square(x, y, half):
    return db.Box(x - half, y - half, x + half, y + half)


class Drawing:
    def __init__(self, case):
        self.case = case
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("array4")
        self.mim = self.layout.create_cell("mim_unit")
        self.plate_top = CAP // 2 + ENCLOSE
        self.plate_bottom = -CAP // 2 - ENCLOSE - STRIP
        self.strip = (self.plate_bottom + (-CAP // 2)) // 2
        if case.capm:
            self.add("capm", square(0, 0, CAP // 2), self.mim)
        self.add("met3", db.Box(-self.plate_top, self.plate_bottom, self.plate_top, self.plate_top), self.mim)
        self.left = -self.plate_top
        self.right = (SIZE - 1) * PITCH + self.plate_top
        self.bottom = self.plate_bottom
        self.high = (SIZE - 1) * PITCH + self.plate_top

    def add(self, layer, box, cell=None):
        (cell or self.top).shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def label(self, layer, text, x, y):
        if self.case.labels:
            self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Text(text, db.Trans(x, y)))

    def track_x(self, column, bit):
        return column * PITCH + (2 * bit - (BITS - 1)) * TRACK_PITCH // 2

    def draw(self):
        units = list(reversed(self.case.units)) if self.case.reverse else self.case.units
        for unit in units:
            self.unit(unit)
        self.dummy_straps()
        self.bit_lines()
        self.top_plates()
        self.vss_rail()
        self.bystanders()
        if self.case.extra_top:
            self.layout.create_cell("loose").shapes(self.layout.layer(*LAYERS["met1"])).insert(db.Box(0, 0, 1000, 1000))
        if self.case.merge:
            self.top.flatten(True)
            shapes = self.top.shapes(self.layout.layer(*LAYERS["met3"]))
            merged = db.Region(shapes).merged()
            shapes.clear()
            shapes.insert(merged)
        return self.layout

    # units

    def unit(self, unit):
        x, y = centre(unit)
        site = (unit.row, unit.column)
        self.top.insert(db.CellInstArray(self.cell_at(site).cell_index(), db.Trans(x, y)))
        if unit.owner == "dummy":
            if site != self.case.untied_dummy:
                self.add("via3", square(x - 1250, y - 1700, CUT // 2))
                self.add("met4", db.Box(x - 1500, y + self.strip - 200, x - 1000, y - 1500))
                if site == self.case.floating_top:
                    self.label("met4.label", "vss", x - 1250, y - 1600)
                else:
                    self.add("via3", square(x - 1250, y + self.strip, CUT // 2))
            return
        self.add("via3", square(x, y, CUT // 2))
        if unit.owner.startswith("b") and (unit.row, unit.column) != self.case.open_bit:
            bit = int(unit.owner[1:])
            self.add("via2", square(self.track_x(unit.column, bit) + unit.shift[0], y + self.strip, CUT // 2))
        if self.case.short_top_b0 and unit.owner == "b0":
            self.add("via3", square(x + 1500, y + self.strip, CUT // 2))
            self.add("met4", db.Box(x + 1300, y + self.strip - 200, x + 1700, y))

    def cell_at(self, site):
        """The unit cell, or for the site with a cut plate a cell of its own."""
        if not self.case.plate_top or site != self.case.plate_top[0]:
            return self.mim
        cell = self.layout.create_cell("mim_cut")
        if self.case.capm:
            self.add("capm", square(0, 0, CAP // 2), cell)
        self.add("met3", db.Box(-self.plate_top, self.plate_bottom, self.plate_top, self.case.plate_top[1]), cell)
        return cell

    def dummy_straps(self):
        grounded = {(unit.row, unit.column) for unit in self.case.units
                    if unit.owner in ("dummy", "term") and unit.shift == (0, 0)}
        if self.case.floating:
            grounded.discard(self.case.floating)
            row, column = self.case.floating
            self.label("met3.label", "vss", column * PITCH, row * PITCH)
        ring_top = (SIZE - 1) * PITCH
        for row, column in sorted(grounded):
            x, y = column * PITCH, row * PITCH
            neighbours = {(row + 1, column), (row - 1, column), (row, column + 1), (row, column - 1)}
            if not neighbours & grounded:
                # a dummy moved in among the bits has no plate to strap to, so a met2 line
                # right of the bit lines ties it to the ring dummy at the top of its column
                tie = x + 1050
                self.add("via2", square(tie, y + self.strip, CUT // 2))
                self.add("met2", db.Box(tie - LINE // 2, y + self.strip - CUT, tie + LINE // 2, ring_top + self.strip + CUT))
                self.add("via2", square(tie, ring_top + self.strip, CUT // 2))
            if (row, column + 1) in grounded:
                self.add("met3", db.Box(x + self.plate_top, y - STRAP // 2, x + PITCH - self.plate_top, y + STRAP // 2))
            if (row + 1, column) in grounded:
                self.add("met3", db.Box(x - STRAP // 2, y + self.plate_top, x + STRAP // 2, y + PITCH + self.plate_bottom))

    # bit lines down to one met1 rail per bit

    def rail_y(self, bit):
        return self.bottom - 2000 - bit * 1000

    def bit_lines(self):
        lines = {}
        for unit in self.case.units:
            if unit.owner.startswith("b"):
                bit = int(unit.owner[1:])
                x, y = centre(unit)
                key = (bit, unit.column)
                lines[key] = max(lines.get(key, y), y)
        if self.case.stray_line:
            bit = int(self.case.stray_line[1:])
            lines[(bit, CENTRE)] = (SIZE - 1) * PITCH
        for bit in range(BITS):
            columns = sorted(column for line_bit, column in lines if line_bit == bit)
            if not columns:
                continue
            rail = self.rail_y(bit)
            for column in columns:
                x = self.track_x(column, bit)
                stop = lines[(bit, column)] + self.strip + CUT
                if (bit, column) == self.case.split_line:
                    self.add("met2", db.Box(x - LINE // 2, self.bottom - 1000, x + LINE // 2, stop))
                    self.label("met2.label", f"b{bit}", x, self.bottom - 500)
                    continue
                self.add("met2", db.Box(x - LINE // 2, rail - LINE // 2, x + LINE // 2, stop))
                self.add("via", square(x, rail, 75))
            low = self.track_x(columns[0], bit) - 300
            high = self.track_x(columns[-1], bit) + 300
            self.add("met1", db.Box(low - 1000, rail - RAIL // 2, high, rail + RAIL // 2))
            self.label("met1.label", f"b{bit}", low - 500, rail)

    # top plates: row straps, a spine and the track out of the array

    def top_plates(self):
        rows = {}
        for unit in self.case.units:
            if unit.owner.startswith("b") or unit.owner == "term":
                x, y = centre(unit)
                rows[y] = min(rows.get(y, x), x)
        spine = (SIZE - 2) * PITCH + PITCH // 2
        for y, x in rows.items():
            self.add("met4", db.Box(x - STRAP // 2, y - STRAP // 2, spine + 300, y + STRAP // 2))
        self.add("met4", db.Box(spine - 300, min(rows) - STRAP // 2, spine + 300, max(rows) + STRAP // 2))

        self.ties = []
        if self.case.down:
            self.down_track(spine, min(rows))
            return
        track = CENTRE * PITCH + (PITCH + self.plate_top + self.plate_bottom) // 2
        if self.case.bend:
            self.bent_track(spine, track)
            return
        end = self.right + OUTSIDE
        start = self.right + 1000 if self.case.loose_track else spine - 300
        if self.case.loose_track:
            self.label("met4.label", "top", spine, track)
        self.add("met4", db.Box(start, track - TRACK // 2, end, track + TRACK // 2))
        pin = db.Box(end - 1000, track - TRACK // 2, end, track + TRACK // 2)
        self.add("met4", pin)
        self.add("met4.pin", pin)
        self.label("met4.label", "top", end - 500, track)

        edge = track + TRACK // 2 + self.case.shield_space
        width = self.case.shield_width
        cap = end + self.end_space() + width
        upper = db.Box(self.right, edge, cap, edge + width)
        lower = db.Box(self.right, 2 * track - edge - width, cap, 2 * track - edge)
        if self.case.neighbour:
            # a d0 wire at minimum spacing, behind the upper shield or between it and the track
            low = upper.top + SPACE if self.case.neighbour == "behind" else track + TRACK // 2 + SPACE
            wire = db.Box(self.right + 2000, low, end - 2000, low + 300)
            self.add("met4", wire)
            self.label("met4.label", "d0", wire.center().x, wire.center().y)
        if self.case.shield_cut:
            middle = (self.right + end) // 2
            self.add("met4", db.Box(upper.left, upper.bottom, middle - 250, upper.top))
            self.add("met4", db.Box(middle + 250, upper.bottom, upper.right, upper.top))
        else:
            self.add("met4", upper)
        self.add("met4", lower)
        if not self.case.shield_ties:
            self.label("met4.label", "vss", upper.center().x, upper.center().y)
        if self.case.end_bar:
            self.add("met4", db.Box(cap - width, lower.bottom, cap, upper.top))
        self.end_extras(db.Trans(db.Trans.R90, end, track))

        tie = self.right + 3000
        self.ties = [(tie, upper.center().y), (tie, lower.center().y)]
        start = self.capm_right() + CAPM_SPACE + self.case.plane_capm_extra
        if self.case.plane_slot:
            self.add("met3", db.Box(start, track - PLANE, end, track - TRACK // 2 - 100))
            self.add("met3", db.Box(start, track + TRACK // 2 + 100, end, track + PLANE))
        else:
            self.add("met3", db.Box(start, track - PLANE, end, track + PLANE))

    def end_space(self):
        return self.case.shield_space if self.case.end_space is None else self.case.end_space

    def capm_right(self):
        return (SIZE - 1) * PITCH + CAP // 2

    def end_extras(self, place):
        """Metal beyond the track's end, drawn for an end at the origin facing down and then placed."""
        if self.case.end_stray:
            self.add("met4", db.Box(-TRACK // 2, -310 - 500, TRACK // 2, -310).transformed(place))
        if self.case.end_neighbour:
            beyond = self.end_space() + self.case.shield_width + SPACE
            wire = db.Box(-TRACK, -beyond - 300, TRACK, -beyond).transformed(place)
            self.add("met4", wire)
            self.label("met4.label", "d0", wire.center().x, wire.center().y)

    def bent_track(self, spine, track):
        """Track right out of the array, then up to the pin, with both shields turning the corner."""
        half = TRACK // 2
        space = self.case.shield_space
        bend = self.right + OUTSIDE // 2
        high = track + OUTSIDE // 2
        self.add("met4", db.Box(spine - 300, track - half, bend + half, track + half))
        self.add("met4", db.Box(bend - half, track - half, bend + half, high))
        pin = db.Box(bend - half, high - 1000, bend + half, high)
        self.add("met4.pin", pin)
        self.label("met4.label", "top", bend, high - 500)

        cap = high + space + SHIELD
        inner = db.Box(self.right, track + half + space, bend - half - space, track + half + space + SHIELD)
        outer = db.Box(self.right, track - half - space - SHIELD, bend + half + space + SHIELD, track - half - space)
        self.add("met4", inner)
        self.add("met4", outer)
        if self.case.bend != "no_inner":
            self.add("met4", db.Box(inner.right - SHIELD, inner.bottom, inner.right, cap))
        self.add("met4", db.Box(outer.right - SHIELD, outer.bottom, outer.right, cap))
        self.add("met4", db.Box(inner.right - SHIELD, cap - SHIELD, outer.right, cap))

        tie = self.right + 3000
        self.ties = [(tie, inner.center().y), (tie, outer.center().y)]
        start = self.capm_right() + CAPM_SPACE
        self.add("met3", db.Box(start, track - PLANE, bend + PLANE, track + PLANE))
        self.add("met3", db.Box(bend - PLANE, track - PLANE, bend + PLANE, high))

    def down_track(self, spine, lowest):
        """Track down out of the bottom row between columns 5 and 6, ending on a met3 island of its own net."""
        half = TRACK // 2
        space = self.case.shield_space
        width = self.case.shield_width
        end = self.bottom - OUTSIDE // 2
        self.add("met4", db.Box(spine - half, end, spine + half, lowest))
        pin = db.Box(spine - half, end, spine + half, end + 1000)
        self.add("met4.pin", pin)
        self.label("met4.label", "top", spine, end + 500)
        island = db.Box(spine - 190, end - 190, spine + 190, end + 690)
        self.add("met3", island)
        self.add("via3", square(spine, end + 500, CUT // 2))

        # shields start on the array's lower edge, the plate bottom of row 0
        cap = end - self.end_space() - width
        start = self.bottom - self.case.shield_extra
        left = db.Box(spine - half - space - width, cap, spine - half - space, start)
        right = db.Box(spine + half + space, cap, spine + half + space + width, start)
        self.add("met4", left)
        self.add("met4", right)
        if self.case.end_bar:
            self.add("met4", db.Box(left.left, cap, right.right, cap + width))
        self.end_extras(db.Trans(db.Trans.R0, spine, end))

        # the plane sits 1.34 um below the lowest capm and joins the plate of ring dummy (0, 6)
        top = -CAP // 2 - CAPM_SPACE - self.case.plane_capm_extra
        bottom = island.top + ISLAND_SPACE + self.case.plane_island_extra
        self.add("met3", db.Box(spine - 1800, bottom, spine + 1800, top))
        self.add("met3", db.Box((SIZE - 1) * PITCH - self.plate_top, top, spine + 1800, self.bottom))
        self.ties = [(left.center().x, top - 400), (right.center().x, top - 400),
                     (left.center().x, top - 2400), (right.center().x, top - 2400)]

    # vss: a met3 rail right of the array, tied to the dummy plates and the shields

    def vss_rail(self):
        x = self.right + 3000
        self.add("met3", db.Box(x - 500, self.bottom, x + 500, self.high))
        self.add("met3", db.Box(self.right, -STRAP // 2, x, STRAP // 2))
        if self.case.shield_ties:
            for tie in self.ties:
                self.add("via3", square(*tie, CUT // 2))
        pin = db.Box(x - 500, self.high - 1000, x + 500, self.high)
        self.add("met3.pin", pin)
        self.label("met3.label", "vss", x, self.high - 500)

    def bystanders(self):
        y = self.rail_y(BITS) - 1000
        self.add("met1", db.Box(self.left, y - RAIL // 2, self.left + 3000, y + RAIL // 2))
        self.label("met1.label", "vdd", self.left + 1500, y)


# faults

def swap(units, first, second):
    owners = {(unit.row, unit.column): unit.owner for unit in units}
    owners[first], owners[second] = owners[second], owners[first]
    return [replace(unit, owner=owners[(unit.row, unit.column)]) for unit in units]


def moved_up(units, *sites):
    """Bit units of the top middle row traded with the spare dummies above them."""
    for row, column in sites:
        units = swap(units, (row, column), (row + 1, column))
    return units


def owner_of(units, row, column):
    return next(unit.owner for unit in units if (unit.row, unit.column) == (row, column))


def cases():
    good = placement()
    top_row = SIZE - 3
    b3_site = next((top_row, column) for column in range(1, SIZE - 1) if owner_of(good, top_row, column) == "b3")
    b2_site = next((top_row, column) for column in range(1, SIZE - 1) if owner_of(good, top_row, column) == "b2")
    b3_sites = [(top_row, column) for column in range(1, SIZE - 1) if owner_of(good, top_row, column) == "b3"]

    stacked = [replace(unit, shift=(0, PITCH)) if (unit.row, unit.column) == b3_site else unit for unit in good]
    one_short = [replace(unit, owner="dummy") if (unit.row, unit.column) == b3_site else unit for unit in good]
    missing = [unit for unit in good if (unit.row, unit.column) != (SIZE - 2, 2)]
    nudged = [replace(unit, shift=(1, 0)) if (unit.row, unit.column) == b3_site else unit for unit in good]

    return {
        "clean": Case(good),
        "clean_reversed": Case(good, reverse=True),
        "moved": Case(moved_up(good, b3_site)),
        "stacked": Case(stacked),
        "bit_short": Case(one_short),
        "dummy_missing": Case(missing),
        "nudged": Case(nudged),
        # b2 is worse, one pitch over 4 units against one pitch over 8
        "b2_worse": Case(moved_up(good, b2_site, b3_sites[0])),
        "b2_worse_reversed": Case(moved_up(good, b3_sites[0], b2_site), reverse=True),
        # b3 is worse, three pitches over 8 units against one pitch over 4
        "b3_worse": Case(moved_up(good, b2_site, *b3_sites[:3])),
        "b3_worse_reversed": Case(moved_up(good, *b3_sites[:3], b2_site), reverse=True),
        "ring_term": Case([replace(unit, owner="term") if (unit.row, unit.column) == (0, CENTRE) else unit for unit in good]),
        "stray_line": Case(good, stray_line="b1"),
        "shield_cut": Case(good, shield_cut=True),
        "neighbour_behind": Case(good, shield_width=300, neighbour="behind"),
        "neighbour_between": Case(good, shield_space=1000, neighbour="between"),
        "bent": Case(good, bend="good"),
        "bent_far": Case(good, bend="good", shield_space=1000),
        "bent_no_inner": Case(good, bend="no_inner"),
        "loose_track": Case(good, loose_track=True),
        "split_line": Case(good, split_line=(3, b3_site[1])),
        "shield_far": Case(good, shield_space=1000),
        "shield_too_far": Case(good, shield_space=1001),
        "shield_near": Case(good, shield_space=299),
        "top_short_b0": Case(good, short_top_b0=True),
        "untied_dummy": Case(good, untied_dummy=(SIZE - 1, SIZE - 1)),
        "open_bit": Case(good, open_bit=b3_site),
        "no_labels": Case(good, labels=False),
        "no_capm": Case(good, capm=False),
        "two_tops": Case(good, extra_top=True),
        # ground must be one net: labels do not join cut plates or shields
        "dummy_floating": Case(good, floating=(SIZE - 2, CENTRE)),
        "dummy_top_floating": Case(good, floating_top=(SIZE - 2, 1)),
        "term_floating": Case(good, floating=(1, SIZE - 2)),
        "shield_floating": Case(good, shield_ties=False),
        # the same geometry with met3 merged into one layer of polygons
        "clean_merged": Case(good, merge=True),
        "down": Case(good, down=True),
        "down_merged": Case(good, down=True, merge=True),
        "down_short": Case(good, down=True, shield_extra=1),
        "down_short_merged": Case(good, down=True, shield_extra=1, merge=True),
        # the free end of the track
        "end_open": Case(good, end_bar=False),
        "end_stray": Case(good, end_bar=False, end_stray=True),
        "end_far": Case(good, end_space=1000),
        "end_too_far": Case(good, end_space=1001),
        "end_near": Case(good, end_space=299),
        "end_neighbour_behind": Case(good, shield_width=300, end_neighbour=True),
        "down_open": Case(good, down=True, end_bar=False),
        "down_stray": Case(good, down=True, end_bar=False, end_stray=True),
        # bottom plate over the whole capm of the centre unit, flush, one nm short and cut to 60 %
        "plate_flush": Case(good, plate_top=((CENTRE, CENTRE), CAP // 2)),
        "plate_short": Case(good, plate_top=((CENTRE, CENTRE), CAP // 2 - 1)),
        "plate_cut": Case(good, plate_top=((CENTRE, CENTRE), -CAP // 2 + CAP * 6 // 10)),
        # vss plane under the track
        "plane_slot": Case(good, plane_slot=True),
        "plane_late": Case(good, plane_capm_extra=1),
        "down_plane_low": Case(good, down=True, plane_capm_extra=1),
        "down_plane_margin": Case(good, down=True, plane_island_extra=50),
        "down_plane_high": Case(good, down=True, plane_island_extra=51),
    }


def write(name, path):
    """Writes one case, including the unreadable ones, to path."""
    path = Path(path)
    if name == "empty":
        path.write_bytes(b"")
    elif name == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(7, 250)) * 4)
    elif name == "not_gds":
        path.write_bytes(b"this is a text file and no stream\n" * 20)
    elif name == "corrupt":
        write("clean", path)
        data = bytearray(path.read_bytes())
        middle = len(data) // 2
        data[middle:middle + 64] = b"\xff" * 64
        path.write_bytes(bytes(data))
    elif name == "truncated":
        write("clean", path)
        data = path.read_bytes()
        path.write_bytes(data[: len(data) // 2])
    elif name == "no_cells":
        db.Layout().write(str(path))
    else:
        Drawing(cases()[name]).draw().write(str(path))
    return path


NAMES = [*cases(), "empty", "garbled", "corrupt", "not_gds", "truncated", "no_cells"]


def main(argv):
    if len(argv) != 2:
        print("usage: checker_cases.py OUTDIR", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name in NAMES:
        write(name, folder / f"{name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
