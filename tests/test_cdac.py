import re

import klayout.db as db
import pytest

from roltile import build, design, tech
from roltile.blocks import cdac
from roltile.layout import new_layout
from roltile.netlist import cells
from roltile.place import rows

PORTS = [f"d{bit}" for bit in range(8)] + ["rst", "rst_n", "vrst", "top", "vref", "vdd", "vss"]


@pytest.fixture(scope="module")
def block(table):
    layout, cell = build.build("cdac8", table)
    return layout, cell


def _texts(layout, cell, recursive=False):
    found = {}
    for metal in tech.METALS:
        index = layout.layer(*tech.LAYERS[f"{metal}.label"])
        shapes = cell.begin_shapes_rec(index) if recursive else cell.shapes(index).each()
        for item in shapes:
            shape = item.shape() if recursive else item
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(metal)
    return found


def test_every_port_labelled_on_metal_in_the_top_cell(block):
    layout, cell = block
    texts = _texts(layout, cell)
    for port in PORTS:
        assert port in texts, port
    assert sorted(texts) == sorted(PORTS + [f"b{bit}" for bit in range(8)])
    pins = sum(cell.shapes(layout.layer(*tech.LAYERS[f"{metal}.pin"])).size() for metal in tech.METALS)
    assert pins == len(PORTS)


def test_no_label_below_the_top_cell(block):
    layout, cell = block
    for child in layout.each_cell():
        if child.cell_index() != cell.cell_index():
            assert not _texts(layout, child), child.name


def test_one_capm_a_site(block, table):
    layout, cell = block
    capm = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["capm"])))
    assert capm.count() == (table["array"]["core"] + 2) ** 2
    centres = {(box.center().x, box.center().y) for box in (polygon.bbox() for polygon in capm.each())}
    pitch = tech.dbu(table["array"]["pitch"])
    assert {(x % pitch, y % pitch) for x, y in centres} == {(0, 0)}


def test_row_order_baseline_builds(table):
    layout = new_layout()
    cell = cdac.cdac8(layout, table, name="cdac8_rows", placer=rows.place)
    capm = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["capm"])))
    assert capm.count() == 361


def test_switch_sizes_scale_with_the_bit(table):
    msb = table["bp_switch"]
    assert design.switch_sizes(table, 7)["out_nmos"] == msb["out_nmos"]
    assert design.switch_sizes(table, 6)["out_pmos"] == (5.0, 0.5, 4)
    assert design.switch_sizes(table, 4)["out_nmos"] == (2.0, 0.5, 1)
    assert design.switch_sizes(table, 3)["out_pmos"] == (2.5, 0.5, 1)
    assert design.switch_sizes(table, 1)["out_nmos"] == (0.42, 0.5, 1)
    assert design.switch_sizes(table, 0)["out_pmos"] == (0.42, 0.5, 1)
    assert design.switch_sizes(table, 0)["pre_nmos"] == msb["pre_nmos"]


def test_schematic_has_every_unit_its_own_instance(table):
    text = cells.cdac8(table)
    assert "m=" not in text
    header = text.splitlines()[0].split()
    assert header[:2] == [".subckt", "cdac8"] and header[2:] == PORTS
    caps = [line.split() for line in text.splitlines() if "cap_mim_m3_1" in line]
    assert len(caps) == 361
    for bit in range(8):
        assert sum(1 for fields in caps if fields[1:3] == ["top", f"b{bit}"]) == 2 ** bit
    assert sum(1 for fields in caps if fields[1:3] == ["top", "vss"]) == 1
    assert sum(1 for fields in caps if fields[1:3] == ["vss", "vss"]) == 105
    assert not re.search(r"^[RLVIEB]", text, re.MULTILINE)


def test_schematic_switches_follow_the_table(table):
    text = cells.cdac8(table)
    for bit in range(8):
        width, _, fingers = design.switch_sizes(table, bit)["out_pmos"]
        lines = [line for line in text.splitlines() if line.startswith(f"XMOP{bit}_")]
        assert len(lines) == fingers
        assert all(f"w={width:g} " in line for line in lines)


def test_switch_fingers_that_do_not_halve_refused(table):
    odd = {**table, "bp_switch": {**table["bp_switch"], "out_nmos": (2.0, 0.5, 6)}}
    assert design.switch_sizes(odd, 6)["out_nmos"] == (2.0, 0.5, 3)
    with pytest.raises(design.DesignError, match="bp_switch.out_nmos: 6 fingers do not halve evenly down to bit 5"):
        design.switch_sizes(odd, 5)
