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
        return self.layout

    # units

    def unit(self, unit):
        x, y = centre(unit)
        self.top.insert(db.CellInstArray(self.mim.cell_index(), db.Trans(x, y)))
        if unit.owner == "dummy":
            if (unit.row, unit.column) != self.case.untied_dummy:
                self.add("via3", square(x - 1250, y - 1700, CUT // 2))
                self.add("met4", db.Box(x - 1500, y + self.strip - 200, x - 1000, y - 1500))
                self.add("via3", square(x - 1250, y + self.strip, CUT // 2))
            return
        self.add("via3", square(x, y, CUT // 2))
        if unit.owner.startswith("b") and (unit.row, unit.column) != self.case.open_bit:
            bit = int(unit.owner[1:])
            self.add("via2", square(self.track_x(unit.column, bit) + unit.shift[0], y + self.strip, CUT // 2))
        if self.case.short_top_b0 and unit.owner == "b0":
            self.add("via3", square(x + 1500, y + self.strip, CUT // 2))
            self.add("met4", db.Box(x + 1300, y + self.strip - 200, x + 1700, y))

    def dummy_straps(self):
        grounded = {(unit.row, unit.column) for unit in self.case.units
                    if unit.owner in ("dummy", "term") and unit.shift == (0, 0)}
        for row, column in sorted(grounded):
            x, y = column * PITCH, row * PITCH
            neighbours = {(row + 1, column), (row - 1, column), (row, column + 1), (row, column - 1)}
            if not neighbours & grounded:
                # a dummy moved in among the bits has no plate to strap to, so it is named instead
                self.label("met3.label", "vss", x, y)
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
        upper = db.Box(self.right, edge, end, edge + width)
        lower = db.Box(self.right, 2 * track - edge - width, end, 2 * track - edge)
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
        self.shields = (upper.center().y, lower.center().y)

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

        inner = db.Box(self.right, track + half + space, bend - half - space, track + half + space + SHIELD)
        outer = db.Box(self.right, track - half - space - SHIELD, bend + half + space + SHIELD, track - half - space)
        self.add("met4", inner)
        self.add("met4", outer)
        if self.case.bend != "no_inner":
            self.add("met4", db.Box(inner.right - SHIELD, inner.bottom, inner.right, high))
        self.add("met4", db.Box(outer.right - SHIELD, outer.bottom, outer.right, high))
        self.shields = (inner.center().y, outer.center().y)

    # vss: a met3 rail right of the array, tied to the dummy plates and the shields

    def vss_rail(self):
        x = self.right + 3000
        self.add("met3", db.Box(x - 500, self.bottom, x + 500, self.high))
        self.add("met3", db.Box(self.right, -STRAP // 2, x, STRAP // 2))
        for y in self.shields:
            self.add("via3", square(x, y, CUT // 2))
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
