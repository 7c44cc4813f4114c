"""Test layouts and tables of the group checker.

Every layout is one of the built comparator cells, edited with klayout.db after it is drawn.
"""
import tomllib
from pathlib import Path

import klayout.db as db

from roltile import build, design, tech
from roltile.blocks import comparator
from roltile.layout import add_port, new_layout
from roltile.place.centroid import abba
from roltile.primitives import mos_row

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "designs" / "comparator.toml"
# 1 um in database units
GAP = 1000


def built(name):
    layout, cell = build.build(name, design.comparator(TABLE))
    return layout, cell


def shapes(layout, cell, name):
    return cell.shapes(layout.layer(*tech.LAYERS[name]))


def region(layout, cell, name):
    """A copy of a layer, so that it outlives edits to the shapes it came from."""
    found = db.Region()
    found.insert(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name])))
    return found


def replace(layout, cell, name, shape):
    held = shapes(layout, cell, name)
    held.clear()
    held.insert(shape)


# fingers of the dummy unit at each end of a row
DUMMY = 2


def gates(layout, cell):
    """Gate boxes of a flattened cell, left to right; the first two and the last two are the dummies."""
    found = (region(layout, cell, "diff") & region(layout, cell, "poly")).merged()
    return sorted((polygon.bbox() for polygon in found.each()), key=lambda box: (box.left, box.bottom))


def owners(name):
    """Owner of each non-dummy finger of a drawn pair, left to right."""
    fingers = design.comparator(TABLE)[name]["fingers"]
    return [owner for owner in abba(fingers // 2) for _ in range(2)]


def label(layout, cell, metal, text):
    for shape in shapes(layout, cell, f"{metal}.label").each():
        if shape.is_text() and shape.text_string == text:
            return shape
    raise LookupError(f"no {text} label on {metal}")


def pin(layout, cell, metal, text):
    point = label(layout, cell, metal, text).text.trans.disp
    boxes = [shape.box for shape in shapes(layout, cell, f"{metal}.pin").each() if shape.box.contains(point)]
    assert len(boxes) == 1
    return boxes[0]


# ring edits

def ring_gap(width, layers=("tap", "licon", "li", "mcon", "met1")):
    """A slot of the given width across the middle of the ring's upper side."""
    def edit(layout, cell):
        cell.flatten(True)
        outer = region(layout, cell, "tap").bbox()
        middle = (outer.left + outer.right) // 2
        window = db.Region(db.Box(middle, outer.top - 1000, middle + width, outer.top))
        for name in layers:
            replace(layout, cell, name, region(layout, cell, name) - window)
    return edit


def swap_implant(layout, cell):
    cell.flatten(True)
    moved = region(layout, cell, "psdm")
    shapes(layout, cell, "psdm").clear()
    shapes(layout, cell, "nsdm").insert(moved)


def rename_supply(layout, cell):
    cell.flatten(True)
    label(layout, cell, "met1", "vss").text_string = "tail"


def join_supply(layout, cell):
    """The source bar joined on met1 to the ring, so that the ring's net is vss and tail at once."""
    cell.flatten(True)
    supply, source = pin(layout, cell, "met1", "vss"), pin(layout, cell, "met1", "tail")
    x = source.center().x
    shapes(layout, cell, "met1").insert(db.Box(x - 200, supply.center().y, x + 200, source.center().y))


def remove_ring(layout, cell):
    """Every shape of the ring cell, and the supply port drawn over its lower side."""
    ring = layout.cell(f"{cell.name}_ring")
    ring.clear()
    port = pin(layout, cell, "met1", "vss")
    for name in ("met1", "met1.pin"):
        held = shapes(layout, cell, name)
        for shape in list(held.each()):
            if shape.is_box() and shape.box == port:
                held.erase(shape)
    held = shapes(layout, cell, "met1.label")
    held.erase(label(layout, cell, "met1", "vss"))


def side_band(layout, cell, side):
    """One side of the ring, from its outer edge to the hole and as long as the hole's edge."""
    ring = next(region(layout, cell, "tap").merged().each())
    outer = ring.bbox()
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    return {
        "bottom": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
        "top": db.Box(hole.left, hole.top, hole.right, outer.top),
        "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
        "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
    }[side]


def side_cuts(layout, cell, cut, side):
    """The cuts of one kind on one side of the ring, in order along it."""
    band = db.Region(side_band(layout, cell, side))
    found = region(layout, cell, cut).overlapping(band)
    return sorted((polygon.bbox() for polygon in found.each()), key=lambda box: (box.left, box.bottom))


def bare_side(side):
    """Every licon and mcon of one side of the ring removed."""
    def edit(layout, cell):
        cell.flatten(True)
        for cut in ("licon", "mcon"):
            removed = db.Region()
            removed.insert(side_cuts(layout, cell, cut, side))
            replace(layout, cell, cut, region(layout, cell, cut) - removed)
    return edit


def shift_cut(cut, side, step):
    """The middle cut of one kind on one side of the ring moved along the side, or removed when step is None."""
    def edit(layout, cell):
        cell.flatten(True)
        held = side_cuts(layout, cell, cut, side)
        middle = held[len(held) // 2]
        kept = region(layout, cell, cut) - db.Region(middle)
        if step is not None:
            kept.insert(middle.moved(step, 0) if side in ("bottom", "top") else middle.moved(0, step))
        replace(layout, cell, cut, kept)
    return edit


def bump_ring(layout, cell):
    """A tap bump on the outer edge of the ring's upper side, inside its implant, so that the ring is no rectangle."""
    cell.flatten(True)
    outer = region(layout, cell, "tap").bbox()
    middle = (outer.left + outer.right) // 2
    shapes(layout, cell, "tap").insert(db.Box(middle, outer.top - 10, middle + GAP, outer.top + 100))


def dummies(layout, cell):
    """The row cell and its two dummy units, the outermost instances of its unit cell."""
    row = layout.cell(f"{cell.name}_row")
    found = sorted(row.each_inst(), key=lambda instance: instance.trans.disp.x)
    return row, [found[0], found[-1]]


def move_dummy_out(layout, cell):
    """The right dummy moved past the ring's right side, one gap clear of it."""
    row, found = dummies(layout, cell)
    ring = layout.cell(f"{cell.name}_ring").bbox_per_layer(layout.layer(*tech.LAYERS["tap"]))
    right = found[-1]
    left_edge = right.bbox().left
    right.transform(db.Trans(ring.right - left_edge + GAP, 0))


def remove_dummy(layout, cell):
    row, found = dummies(layout, cell)
    found[-1].delete()


# wiring edits

def short_drains(layout, cell):
    """A met3 bar across both drain tracks at their right ends."""
    cell.flatten(True)
    first, second = pin(layout, cell, "met3", "dp"), pin(layout, cell, "met3", "dn")
    shapes(layout, cell, "met3").insert(db.Box(first.right - 400, min(first.bottom, second.bottom), first.right, max(first.top, second.top)))


def same_gate_names(layout, cell):
    cell.flatten(True)
    label(layout, cell, "met2", "inn").text_string = "inp"


def relabel(metal, old, new):
    """One port label renamed, or removed when new is None."""
    def edit(layout, cell):
        cell.flatten(True)
        found = label(layout, cell, metal, old)
        if new is None:
            shapes(layout, cell, f"{metal}.label").erase(found)
        else:
            found.text_string = new
    return edit


def split_diffusion(layout, cell):
    """The diffusion cut through the source columns beside both dummy units, so that they stand apart."""
    cell.flatten(True)
    found = gates(layout, cell)
    diff = region(layout, cell, "diff")
    cuts = db.Region()
    for left, right in ((found[DUMMY - 1], found[DUMMY]), (found[-DUMMY - 1], found[-DUMMY])):
        middle = (left.right + right.left) // 2
        cuts.insert(db.Box(middle - 25, left.bottom, middle + 25, left.top))
    replace(layout, cell, "diff", diff - cuts)


# finger edits

def narrow_finger(depth):
    """The first finger of A made narrower by cutting its diffusion back from the top."""
    def edit(layout, cell):
        cell.flatten(True)
        finger = gates(layout, cell)[DUMMY]
        notch = db.Region(db.Box(finger.left, finger.top - depth, finger.right, finger.top))
        replace(layout, cell, "diff", region(layout, cell, "diff") - notch)
    return edit


def longer_finger(step):
    """The first finger of A made longer by widening its poly to the right."""
    def edit(layout, cell):
        cell.flatten(True)
        finger = gates(layout, cell)[DUMMY]
        poly = region(layout, cell, "poly")
        extent = poly.interacting(db.Region(finger)).bbox()
        shapes(layout, cell, "poly").insert(db.Box(finger.right, extent.bottom, finger.right + step, finger.top + 1000))
    return edit


def shift_fingers(owned, dx):
    """The poly fingers of the given owners moved along the row, their gate bars left in place."""
    def edit(layout, cell):
        cell.flatten(True)
        fingers = gates(layout, cell)[DUMMY:-DUMMY]
        marked = [finger for finger, owner in zip(fingers, owners(cell.name)) if owner in owned]
        held = shapes(layout, cell, "poly")
        for shape in list(held.each()):
            box = shape.box
            if any(box.left == finger.left and box.right == finger.right and box.overlaps(finger) for finger in marked):
                shape.box = box.moved(dx, 0)
    return edit


# comparator edits

def placed(layout, cell, name):
    """Outline of the instance of a cell in the block."""
    return next(instance for instance in cell.each_inst() if instance.cell.name == name).bbox()


def clear_ring(name):
    def edit(layout, cell):
        layout.cell(f"{name}_ring").clear()
    return edit


def narrow_placed_finger(name, depth):
    """The first finger of A of one placed pair made narrower, as narrow_finger does in the pair's own cell."""
    def edit(layout, cell):
        outline = placed(layout, cell, name)
        cell.flatten(True)
        found = [box for box in gates(layout, cell) if outline.contains(box.center())]
        finger = found[DUMMY]
        notch = db.Region(db.Box(finger.left, finger.top - depth, finger.right, finger.top))
        replace(layout, cell, "diff", region(layout, cell, "diff") - notch)
    return edit


# whole-cell moves

def transformed(trans):
    def edit(layout, cell):
        cell.flatten(True)
        cell.transform(trans)
    return edit


def renamed(name):
    def edit(layout, cell):
        cell.name = name
    return edit


def strip(names):
    def edit(layout, cell):
        cell.flatten(True)
        for name in names:
            shapes(layout, cell, name).clear()
    return edit


def drawn(order, name="input_pair"):
    """The input pair's row drawn in the given order of units and put in its ring by the block's own code."""
    sizes = design.comparator(TABLE)["input_pair"]
    layout = new_layout()
    row = mos_row.draw(layout, sizes["device"], sizes["w"], sizes["l"], order, {"A": "ga", "B": "gb"}, f"{name}_row")
    add_port(row.cell, "met2", "ga", row.gates["ga"])
    add_port(row.cell, "met2", "gb", row.gates["gb"])
    add_port(row.cell, "met3", "da", row.drains["A"])
    add_port(row.cell, "met3", "db", row.drains["B"])
    add_port(row.cell, "met1", "s", row.source)
    ports = {"ga": "inp", "gb": "inn", "da": "dp", "db": "dn", "s": "tail"}
    comparator._ringed(layout, row, name, ports, False, tech.KIT)
    return layout


# rows drawn in their own order of units
ORDERS = {
    "aabb": ["A", "A", "B", "B"] * 2,
    # blocks all A B B A, so that A holds both ends
    "abba_repeated": ["A", "B", "B", "A"] * 2,
    # one more unit of A at the right end
    "pair_uneven": ["A", "B", "B", "A"] * 2 + ["A"],
}

# name: (cell, edit)
EDITS = {
    "input_pair": ("input_pair", None),
    "tail_mirror": ("tail_mirror", None),
    "load_pair": ("load_pair", None),
    "shifted": ("input_pair", transformed(db.Trans(5, 5))),
    "mirrored": ("input_pair", transformed(db.Trans(db.Trans.M90))),
    "rotated": ("input_pair", transformed(db.Trans(db.Trans.R180))),
    "turned": ("input_pair", transformed(db.Trans(db.Trans.R90))),
    "mirror_mirrored": ("tail_mirror", transformed(db.Trans(db.Trans.M0))),
    "ring_gap": ("input_pair", ring_gap(GAP)),
    "ring_slit": ("input_pair", ring_gap(1, ("tap",))),
    "ring_implant": ("input_pair", swap_implant),
    "ring_renamed": ("input_pair", rename_supply),
    "ring_joined": ("input_pair", join_supply),
    "ring_missing": ("input_pair", remove_ring),
    "dummy_outside": ("input_pair", move_dummy_out),
    "dummy_missing": ("input_pair", remove_dummy),
    "drains_shorted": ("input_pair", short_drains),
    "diffusion_split": ("input_pair", split_diffusion),
    "tail_named_inp": ("input_pair", relabel("met1", "tail", "inp")),
    "tail_unlabelled": ("input_pair", relabel("met1", "tail", None)),
    "mirror_output_vss": ("tail_mirror", relabel("met3", "tail", "vss")),
    "gates_one_name": ("input_pair", same_gate_names),
    "finger_narrow": ("input_pair", narrow_finger(500)),
    "finger_narrow_1nm": ("input_pair", narrow_finger(1)),
    "finger_long_1nm": ("input_pair", longer_finger(1)),
    "mirror_narrow": ("tail_mirror", narrow_finger(500)),
    "load_narrow": ("load_pair", narrow_finger(500)),
    "a_off_1nm": ("input_pair", shift_fingers({"A"}, 1)),
    "all_off_1nm": ("input_pair", shift_fingers({"A", "B"}, 1)),
    "input_pair_top_bare": ("input_pair", bare_side("top")),
    "input_pair_right_bare": ("input_pair", bare_side("right")),
    "tail_mirror_left_bare": ("tail_mirror", bare_side("left")),
    "load_pair_bottom_bare": ("load_pair", bare_side("bottom")),
    "ring_bumped": ("input_pair", bump_ring),
    "input_pair_top_licon_missing": ("input_pair", shift_cut("licon", "top", None)),
    "input_pair_left_mcon_missing": ("input_pair", shift_cut("mcon", "left", None)),
    "tail_mirror_bottom_licon_missing": ("tail_mirror", shift_cut("licon", "bottom", None)),
    "tail_mirror_right_mcon_missing": ("tail_mirror", shift_cut("mcon", "right", None)),
    "load_pair_left_licon_missing": ("load_pair", shift_cut("licon", "left", None)),
    "load_pair_top_mcon_missing": ("load_pair", shift_cut("mcon", "top", None)),
    # moved by its own size, the middle cut leaves a gap of exactly one pitch behind it, and moved 1 nm further a gap just past it
    "licon_at_pitch": ("input_pair", shift_cut("licon", "left", tech.dbu(tech.rule("licon_size")))),
    "licon_past_pitch": ("input_pair", shift_cut("licon", "left", tech.dbu(tech.rule("licon_size")) + 1)),
    "mcon_at_pitch": ("input_pair", shift_cut("mcon", "bottom", tech.dbu(tech.rule("mcon_size")))),
    "mcon_past_pitch": ("input_pair", shift_cut("mcon", "bottom", tech.dbu(tech.rule("mcon_size")) + 1)),
    "block_of_one_pair": ("input_pair", renamed("preamp")),
    "latch_pair": ("latch_pair", None),
    "cross_pmos": ("cross_pmos", None),
    "cross_nmos": ("cross_nmos", None),
    "latch_pmos": ("latch_pmos", None),
    "latch_nmos": ("latch_nmos", None),
    "reset_nmos": ("reset_nmos", None),
    "reset_pmos": ("reset_pmos", None),
    "comparator": ("comparator", None),
    "comparator_ring_deleted": ("comparator", clear_ring("input_pair")),
    "comparator_finger_resized": ("comparator", narrow_placed_finger("input_pair", 500)),
    "no_gates": ("input_pair", strip(["poly"])),
    "no_labels": ("input_pair", strip([f"{metal}.{purpose}" for metal in tech.METALS for purpose in ("label", "pin")])),
}


def write(name, path):
    """Writes one case, including the unreadable ones, to path."""
    path = Path(path)
    if name == "empty":
        path.write_bytes(b"")
    elif name == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(7, 250)) * 4)
    elif name == "comparator_truncated":
        layout, _ = built("comparator")
        layout.write(str(path))
        whole = path.read_bytes()
        path.write_bytes(whole[:len(whole) // 2])
    elif name in ORDERS:
        drawn(ORDERS[name]).write(str(path))
    else:
        cell_name, edit = EDITS[name]
        layout, cell = built(cell_name)
        if edit:
            edit(layout, cell)
        layout.write(str(path))
    return path


NAMES = [*EDITS, *ORDERS, "empty", "garbled", "comparator_truncated"]


# tables

def toml(table):
    lines = []
    for key, value in table.items():
        if not isinstance(value, dict):
            lines.append(f"{key} = {literal(value)}")
    for key, value in table.items():
        if isinstance(value, dict):
            lines.append(f"\n[{key}]")
            lines.extend(f"{name} = {literal(entry)}" for name, entry in value.items())
    return "\n".join(lines) + "\n"


def literal(value):
    return f'"{value}"' if isinstance(value, str) else repr(value)


def changed(section, key, value):
    with TABLE.open("rb") as handle:
        table = tomllib.load(handle)
    table[section][key] = value
    return toml(table)


# name: text of the table
TABLES = {
    "comparator": TABLE.read_text(),
    "input_w_over": changed("input_pair", "w", 4.501),
    "input_l_under": changed("input_pair", "l", 0.999),
    "input_fingers": changed("input_pair", "fingers", 9),
    "input_device": changed("input_pair", "device", "pfet_g5v0d10v5"),
    "mirror_ratio": changed("tail_mirror", "ratio", 3),
    "mirror_reference": changed("tail_mirror", "reference", 5),
    "load_w_under": changed("load_pair", "w", 2.499),
    "garbled": "[input_pair\ndevice = nfet\n",
    "no_groups": "bits = 8\n\n[unit]\nsize = 4.0\n",
    "input_only": "\n".join(TABLE.read_text().split("[tail_mirror]")[:1]),
}


def write_table(name, path):
    path = Path(path)
    path.write_text(TABLES[name])
    return path

