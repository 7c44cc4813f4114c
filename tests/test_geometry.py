import re

import klayout.db as db
import pytest

from roltile import tech

# deck values in um, typed here rather than read from tech.RULES
CAPM_3 = 0.14
CAPM_8 = 0.14
M3_4 = 0.065
VIA2_5 = 0.085
NWELL_8 = 2.0
CAPM_SIDE = 4.0


def um(value):
    return int(round(value * 1000))


def region(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell):
    """Texts of the top cell on the metal label layers, as name to (metal, point)."""
    found = {}
    for metal in tech.METALS:
        index = layout.find_layer(*tech.LAYERS[f"{metal}.label"])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((metal, shape.text.trans.disp))
    return found


def schematic_ports(root, name):
    text = (root / "cells" / f"{name}.spice").read_text()
    line = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    assert line, f"cells/{name}.spice has no .subckt {name}"
    return line[1].split()


def devices(layout, top, name):
    """Diffusion of the nmos and of the pmos instances of the top cell, told apart by cell name."""
    nmos, pmos = db.Region(), db.Region()
    index = layout.find_layer(*tech.LAYERS[name])
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index)
        shapes = db.Region(child.begin_shapes_rec(index)).transformed(instance.cplx_trans)
        if child.name.endswith("_n"):
            nmos += shapes
        elif child.name.endswith("_p"):
            pmos += shapes
    return nmos.merged(), pmos.merged()


# mim unit

def test_capm_size(gds, table):
    layout, top = gds["mim_unit"]
    capm = region(layout, top, "capm")
    assert capm.count() == 1
    assert capm.is_box()
    box = capm.bbox()
    assert (box.width(), box.height()) == (um(CAPM_SIDE), um(CAPM_SIDE))
    assert table["unit"]["size"] == CAPM_SIDE


def test_plate_encloses_capm(gds):
    layout, top = gds["mim_unit"]
    capm = region(layout, top, "capm")
    met3 = region(layout, top, "met3")
    assert (capm - met3).is_empty()
    assert met3.enclosing_check(capm, um(CAPM_3)).is_empty()


def test_via2_clear_of_capm(gds):
    layout, top = gds["mim_unit"]
    capm = region(layout, top, "capm")
    via2 = region(layout, top, "via2")
    assert via2.count() >= 1
    assert (via2 & capm).is_empty()
    assert via2.separation_check(capm, um(CAPM_8)).is_empty()


def test_via2_inside_plate(gds):
    layout, top = gds["mim_unit"]
    met3 = region(layout, top, "met3")
    via2 = region(layout, top, "via2")
    assert (via2 - met3).is_empty()
    assert met3.enclosing_check(via2, um(M3_4)).is_empty()

    # via2.5 holds on both sides of one axis
    for cut in via2.each():
        cut_box = cut.bbox()
        plate = met3.interacting(db.Region(cut_box)).bbox()
        across = min(cut_box.left - plate.left, plate.right - cut_box.right)
        along = min(cut_box.bottom - plate.bottom, plate.top - cut_box.top)
        assert max(across, along) >= um(VIA2_5)


def test_via2_landed_on_met2(gds):
    layout, top = gds["mim_unit"]
    via2 = region(layout, top, "via2")
    met2 = region(layout, top, "met2")
    assert (via2 - met2).is_empty()


# switches

def test_bp_switch_nwell_space(gds):
    layout, top = gds["bp_switch"]
    nwell = region(layout, top, "nwell")
    assert nwell.count() == 2
    assert nwell.space_check(um(NWELL_8)).is_empty()


@pytest.mark.parametrize("name", ["bp_switch", "top_reset"])
@pytest.mark.parametrize("kind, markers, absent", [
    (0, ("nsdm", "hvntm", "hvi"), "nwell"),
    (1, ("psdm", "nwell", "hvi"), "hvntm"),
])
def test_device_markers(gds, name, kind, markers, absent):
    layout, top = gds[name]
    diffusion = devices(layout, top, "diff")[kind]
    assert not diffusion.is_empty()
    for marker in markers:
        assert (diffusion - region(layout, top, marker)).is_empty(), marker
    assert (diffusion & region(layout, top, absent)).is_empty()


@pytest.mark.parametrize("name", ["bp_switch", "top_reset"])
def test_every_diffusion_is_a_device(gds, name):
    layout, top = gds[name]
    nmos, pmos = devices(layout, top, "diff")
    assert (region(layout, top, "diff") ^ (nmos + pmos).merged()).is_empty()


# ports

@pytest.mark.parametrize("name", ["mim_unit", "bp_switch", "top_reset"])
def test_port_labels(gds, root, name):
    layout, top = gds[name]
    found = labels(layout, top)
    missing = [port for port in schematic_ports(root, name) if port not in found]
    assert missing == []


@pytest.mark.parametrize("name", ["mim_unit", "bp_switch", "top_reset"])
def test_port_labels_on_their_metal(gds, root, name):
    layout, top = gds[name]
    found = labels(layout, top)
    for port in schematic_ports(root, name):
        for metal, point in found.get(port, []):
            shapes = region(layout, top, metal)
            pins = region(layout, top, f"{metal}.pin")
            assert any(polygon.inside(db.Point(point.x, point.y)) for polygon in shapes.each()), (port, metal)
            assert any(polygon.inside(db.Point(point.x, point.y)) for polygon in pins.each()), (port, metal)


@pytest.mark.parametrize("name", ["bp_switch", "top_reset"])
def test_hvi_encloses_every_shape_by_a_micron(gds, name):
    layout, top = gds[name]
    drawn = db.Region()
    for layer in tech.LAYERS:
        if layer != "hvi":
            drawn += region(layout, top, layer)
    hvi = region(layout, top, "hvi")
    assert (drawn.sized(um(1.0)) - hvi).is_empty()
    assert not (drawn.sized(um(1.0) + 5) - hvi).is_empty()
