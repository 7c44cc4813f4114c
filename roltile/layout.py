import math

import klayout.db as db

from roltile import tech


class DrawError(ValueError):
    pass


def check_size(name, value):
    """A drawn size in um: a finite number on the grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DrawError(f"{name}: {value!r} is not a number")
    if not tech.on_grid(value):
        raise DrawError(f"{name}: {value} um is off the {tech.GRID} um grid")
    return value


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def layer(layout, name):
    if name not in tech.LAYERS:
        raise DrawError(f"layer: unknown layer {name!r}")
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


class Box:
    """A rectangle in um, kept on the 5 nm grid."""

    def __init__(self, left, bottom, right, top):
        for name, value in (("left", left), ("bottom", bottom), ("right", right), ("top", top)):
            if not tech.on_grid(value):
                raise DrawError(f"{name}: {value} um is off the {tech.GRID} um grid")
        if right <= left or top <= bottom:
            raise DrawError(f"box: empty rectangle ({left}, {bottom}, {right}, {top})")
        self.left, self.bottom, self.right, self.top = left, bottom, right, top

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(round(self.left - dx, 3), round(self.bottom - dy, 3), round(self.right + dx, 3), round(self.top + dy, 3))

    def moved(self, dx, dy):
        return Box(round(self.left + dx, 3), round(self.bottom + dy, 3), round(self.right + dx, 3), round(self.top + dy, 3))

    def joined(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom), max(self.right, other.right), max(self.top, other.top))

    def dbox(self):
        return db.Box(tech.dbu(self.left), tech.dbu(self.bottom), tech.dbu(self.right), tech.dbu(self.top))

    def __repr__(self):
        return f"Box({self.left}, {self.bottom}, {self.right}, {self.top})"


def extent(cell):
    """The cell's outline, rounded outwards to the grid."""
    box = cell.bbox()
    step = tech.dbu(tech.GRID)
    left, bottom = box.left // step * step, box.bottom // step * step
    right, top = -(-box.right // step) * step, -(-box.top // step) * step
    return Box(*(round(value * tech.DBU, 3) for value in (left, bottom, right, top)))


def add(cell, name, box):
    cell.shapes(layer(cell.layout(), name)).insert(box.dbox())
    return box


def add_port(cell, metal, name, box):
    """Pin shape and label on a metal, as Magic and the kit's deck read them."""
    if metal not in tech.METALS:
        raise DrawError(f"port {name}: {metal!r} is no routing layer")
    add(cell, metal, box)
    add(cell, f"{metal}.pin", box)
    step = tech.dbu(tech.GRID)
    x = (tech.dbu(box.left) + tech.dbu(box.right)) // 2 // step * step
    y = (tech.dbu(box.bottom) + tech.dbu(box.top)) // 2 // step * step
    text = db.Text(name, db.Trans(x, y))
    cell.shapes(layer(cell.layout(), f"{metal}.label")).insert(text)
    return box


def cut_row(start, stop, size, space, enclosure):
    """Positions of the cuts that fit between start and stop, centred."""
    room = stop - start - 2 * enclosure
    if room < size - 1e-9:
        return []
    count = math.floor((room - size) / (size + space) + 1e-9) + 1
    span = count * size + (count - 1) * space
    margin = int((stop - start - span) / 2 / tech.GRID + 1e-6) * tech.GRID
    first = round(start + margin, 3)
    return [round(first + index * (size + space), 3) for index in range(count)]


def cut_array(cell, name, area, size, space, enclosure_x, enclosure_y=None):
    enclosure_y = enclosure_x if enclosure_y is None else enclosure_y
    xs = cut_row(area.left, area.right, size, space, enclosure_x)
    ys = cut_row(area.bottom, area.top, size, space, enclosure_y)
    if not xs or not ys:
        raise DrawError(f"{name}: no cut fits in {area}")
    cuts = []
    for x in xs:
        for y in ys:
            cuts.append(add(cell, name, Box(x, y, round(x + size, 3), round(y + size, 3))))
    return cuts


def take_ports(cell):
    """The ports of a cell as {name: (metal, Box)}, its pins and labels then removed.

    A cell placed inside a block keeps no labels of its own, because its flattened
    copies would give several nets one name.
    """
    layout = cell.layout()
    found = {}
    for metal in tech.METALS:
        pins = layer(layout, f"{metal}.pin")
        labels = layer(layout, f"{metal}.label")
        boxes = [shape.box for shape in cell.shapes(pins).each() if shape.is_box()]
        for shape in cell.shapes(labels).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            owner = [box for box in boxes if box.contains(point)]
            if len(owner) != 1:
                raise DrawError(f"port {shape.text.string}: no single pin under its label")
            box = owner[0]
            found[shape.text.string] = (metal, Box(*(round(value * tech.DBU, 3) for value in (box.left, box.bottom, box.right, box.top))))
        cell.shapes(pins).clear()
        cell.shapes(labels).clear()
    return found
