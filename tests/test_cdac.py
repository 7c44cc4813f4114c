import re

import klayout.db as db
import pytest

from roltile import build, design, tech
from roltile.blocks import cdac, switch
from roltile.layout import new_layout, take_ports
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


OUTPUTS = ("out_nmos", "out_pmos")
PRE_DRIVERS = ("pre_nmos", "pre_pmos")


def load(table, bit):
    """A bit's units and wiring over the MSB's."""
    unit, wiring = table["bp_switch"]["unit_cap_high_ff"], table["bp_switch"]["wiring_ff"]
    return (2 ** bit * unit + wiring[bit]) / (2 ** 7 * unit + wiring[7])


def with_switch(table, **entries):
    return {**table, "bp_switch": {**table["bp_switch"], **entries}}


def devices(table, bit):
    sizes = design.switch_sizes(table, bit)
    return {key: sizes[key] for key in OUTPUTS + PRE_DRIVERS}


def area(sizes):
    return sum(width * length * fingers for width, length, fingers in sizes)


def test_the_msb_switch_is_the_table_s(table):
    sizes = design.switch_sizes(table, 7)
    for key in OUTPUTS + PRE_DRIVERS:
        assert sizes[key] == table["bp_switch"][key]


def test_switch_sizes_of_the_committed_table_by_hand(table):
    # the MSB drives 128 x 40.2 + 303.7 = 5449.3 fF; bit 6 drives 64 x 40.2 + 233.25 = 2806.05 fF, a load of
    # 0.51494 on half the fingers, so each finger is 2 x 0.51494 / 0.5 = 2.0598 um wide (nmos) and 5.1494 um (pmos)
    assert design.switch_sizes(table, 6)["out_nmos"] == (2.06, 0.5, 4)
    assert design.switch_sizes(table, 6)["out_pmos"] == (5.15, 0.5, 4)
    # bit 3: 8 x 40.2 + 61.05 = 382.65 fF, 0.070220 of the MSB's, below one finger: 16 x 0.070220 = 1.1235 um
    assert design.switch_sizes(table, 3)["out_nmos"] == (1.125, 0.5, 1)
    # bit 0: 51.95 fF, 0.0095333; the nmos scales to 0.15253 um, so it takes 0.42 um and 0.5 x 0.42/0.15253 um
    assert design.switch_sizes(table, 0)["out_nmos"] == (0.42, 1.375, 1)
    assert design.switch_sizes(table, 0)["out_pmos"] == (0.42, 0.55, 1)


@pytest.mark.parametrize("bit", range(8))
def test_output_widths_follow_each_bit_s_load(table, bit):
    sizes = design.switch_sizes(table, bit)
    share = 2.0 ** (bit - 7)
    for key in OUTPUTS:
        width, length, fingers = table["bp_switch"][key]
        scaled = width * load(table, bit) / share
        if fingers * share >= 1:
            assert sizes[key] == (pytest.approx(scaled, abs=0.0025), length, fingers * share)
        else:
            # one finger carries the whole device, its W/L kept
            new_width, new_length, new_fingers = sizes[key]
            assert new_fingers == 1
            assert new_width / new_length == pytest.approx(scaled * fingers * share / length, rel=0.01)


@pytest.mark.parametrize("bit", [5, 3, 1])
def test_output_widths_grow_with_the_wiring_share(table, bit):
    wiring = list(table["bp_switch"]["wiring_ff"])
    wiring[bit] *= 2
    heavier = with_switch(table, wiring_ff=wiring)
    for key in OUTPUTS:
        before, after = design.switch_sizes(table, bit)[key], design.switch_sizes(heavier, bit)[key]
        assert after[0] / after[1] * after[2] > before[0] / before[1] * before[2]
        if before[0] > 0.42 and before[1] == after[1]:
            assert after[0] == pytest.approx(before[0] * load(heavier, bit) / load(table, bit), abs=0.005)
    # no other bit's load changes, so no other bit's switch does
    for other in range(8):
        if other != bit:
            assert devices(heavier, other) == devices(table, other)


def test_a_heavier_msb_wiring_narrows_every_other_bit(table):
    wiring = list(table["bp_switch"]["wiring_ff"])
    wiring[7] *= 1.5
    heavier = with_switch(table, wiring_ff=wiring)
    assert devices(heavier, 7) == devices(table, 7)
    for bit in (6, 5, 4):
        assert design.switch_sizes(heavier, bit)["out_pmos"][0] < design.switch_sizes(table, bit)["out_pmos"][0]


@pytest.mark.parametrize("bit", [0, 1])
def test_an_output_under_the_least_width_takes_it_and_a_longer_length(table, bit):
    for key in OUTPUTS:
        width, length, fingers = table["bp_switch"][key]
        scaled = width * fingers * load(table, bit)
        sizes = design.switch_sizes(table, bit)[key]
        if scaled < 0.42:
            assert sizes[0] == 0.42 and sizes[2] == 1
            assert sizes[1] > length
            assert sizes[1] == pytest.approx(length * 0.42 / scaled, abs=0.0025)
        else:
            assert sizes == (pytest.approx(scaled, abs=0.0025), length, 1)


@pytest.mark.parametrize("scaled, under", [(0.415, True), (0.425, False)])
def test_an_output_just_under_and_over_the_least_width(table, scaled, under):
    # the pmos's MSB width set so that bit 0 scales to the given width on one finger
    width = scaled / (8 * load(table, 0))
    sizes = design.switch_sizes(with_switch(table, out_pmos=(width, 0.5, 8)), 0)["out_pmos"]
    if under:
        # 0.5 x 0.42/0.415 = 0.50602 um on the 5 nm grid
        assert sizes == (0.42, 0.505, 1)
    else:
        assert sizes == (0.425, 0.5, 1)


def test_no_fingered_output_falls_under_the_least_width(table):
    # an msb at the least width whose wiring outweighs its units: bits 6 to 4 scale their fingers to about 0.3 um
    wiring = list(table["bp_switch"]["wiring_ff"])
    wiring[7] = 3000.0
    narrow = with_switch(table, out_nmos=(0.42, 0.5, 8), wiring_ff=wiring)
    for bit in (6, 5, 4):
        try:
            width, _, _ = design.switch_sizes(narrow, bit)["out_nmos"]
        except design.DesignError:
            continue
        assert width >= 0.42, bit


@pytest.mark.parametrize("bit", range(8))
def test_every_pre_driver_has_the_msb_s_fanout(table, bit):
    msb = table["bp_switch"]
    sizes = design.switch_sizes(table, bit)
    fanout = area(sizes[key] for key in OUTPUTS) / area(msb[key] for key in OUTPUTS)
    for key in PRE_DRIVERS:
        width, length, fingers = sizes[key]
        ideal = msb[key][0] * msb[key][2] * fanout
        assert length == msb[key][1]
        if width > 0.42:
            # its gate over the outputs' gate is the MSB's, to the 5 nm grid on each finger
            assert width * fingers == pytest.approx(ideal, abs=0.0025 * fingers)
            assert width <= msb[key][0]
        else:
            assert (width, fingers) == (0.42, 1) and ideal <= 0.42 + 0.0025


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
    odd = with_switch(table, out_nmos=(2.0, 0.5, 6))
    # six fingers halve once, each widened by bit 6's load over its share as before
    assert design.switch_sizes(odd, 6)["out_nmos"] == (2.06, 0.5, 3)
    with pytest.raises(design.DesignError, match="bp_switch.out_nmos: 6 fingers do not halve evenly down to bit 5"):
        design.switch_sizes(odd, 5)


@pytest.mark.parametrize("length", [0.5, 1.0, 1.5])
def test_a_switch_with_two_pre_driver_lengths_keeps_its_d_pin(table, length):
    # a longer pmos puts its gate contact apart from the nmos's, so the pin must span both
    sizes = design.switch_sizes(with_switch(table, pre_pmos=(0.42, length, 1)), 0)
    layout = new_layout()
    cell = switch.bp_switch(layout, sizes, name=f"two_lengths_{length:g}".replace(".", "p"))
    metal, pin = take_ports(cell)["d"]
    assert metal == "met1"
    assert pin.width >= tech.rule("met1_width") and pin.height > 0
