import klayout.db as db
import pytest

from roltile import tech
from roltile.blocks import switch
from roltile.devices import mim, mos
from roltile.layout import Box, cut_row, new_layout

NMOS, PMOS = mos.MODELS
SIZE, SPACE = 0.17, 0.17


def margins(start, stop, cuts):
    return round(cuts[0] - start, 3), round(stop - cuts[-1] - SIZE, 3)


# cut_row

@pytest.mark.parametrize("start, stop", [(0.0, 0.645), (-0.645, 0.0), (1.0, 1.985), (-1.985, -1.0)])
def test_cut_row_centred(start, stop):
    cuts = cut_row(start, stop, SIZE, SPACE, 0.04)
    assert cuts
    left, right = margins(start, stop, cuts)
    assert left != right
    assert abs(left - right) <= tech.GRID + 1e-9
    assert min(left, right) >= 0.04 - 1e-9
    assert all(tech.on_grid(x) for x in cuts)


def test_cut_row_mirrored():
    forward = cut_row(0.0, 0.985, SIZE, SPACE, 0.04)
    backward = cut_row(-0.985, 0.0, SIZE, SPACE, 0.04)
    assert len(forward) == len(backward)
    assert sorted(margins(0.0, 0.985, forward)) == sorted(margins(-0.985, 0.0, backward))


@pytest.mark.parametrize("room, count", [(0.17, 1), (0.339, 1), (0.509, 1), (0.845, 2), (0.855, 3)])
def test_cut_row_count(room, count):
    assert len(cut_row(0.0, round(room + 0.08, 3), SIZE, SPACE, 0.04)) == count


def test_cut_row_no_room():
    assert cut_row(0.0, 0.245, SIZE, SPACE, 0.04) == []


@pytest.mark.parametrize("count", [2, 4])
def test_cut_row_exact_fit(count):
    stop = round(count * SIZE + (count - 1) * SPACE + 2 * 0.04, 3)
    assert cut_row(0.0, stop, SIZE, SPACE, 0.04) == [round(0.04 + index * (SIZE + SPACE), 3) for index in range(count)]


# Box.joined

def test_joined_both_orders():
    first = Box(-1.0, 0.5, 2.0, 1.0)
    second = Box(0.0, -0.5, 3.0, 0.8)
    for joined in (first.joined(second), second.joined(first)):
        assert (joined.left, joined.bottom, joined.right, joined.top) == (-1.0, -0.5, 3.0, 1.0)


# switch column width and gate join

@pytest.mark.parametrize("nmos_size, pmos_size", [((1.0, 0.5, 4), (2.0, 0.5, 2)), ((1.0, 0.5, 2), (2.0, 0.5, 4))], ids=["nmos_wider", "pmos_wider"])
def test_column_takes_the_wider_device(nmos_size, pmos_size):
    layout = new_layout()
    column = switch.column(layout, layout.create_cell("top"), 0.5, nmos_size, pmos_size, "c")
    widest = max(column.nmos.diff.width, column.pmos.diff.width)
    assert column.nmos.diff.width != column.pmos.diff.width
    assert abs(column.right - column.left - widest) < 1e-9
    tap_index = layout.find_layer(*tech.LAYERS["tap"])
    for name in ("c_ptap", "c_ntap"):
        assert layout.cell(name).bbox_per_layer(tap_index).width() == tech.dbu(widest)


@pytest.mark.parametrize("nmos_size, pmos_size", [((1.0, 0.5, 3), (2.0, 1.0, 2)), ((1.0, 1.0, 2), (2.0, 0.5, 3))], ids=["nmos_short", "pmos_short"])
def test_bp_switch_joins_gates_over_their_overlap(table, nmos_size, pmos_size):
    nmos_gate = mos.draw(new_layout(), NMOS, *nmos_size).gate
    pmos_gate = mos.draw(new_layout(), PMOS, *pmos_size).gate
    assert nmos_gate.left != pmos_gate.left and nmos_gate.right != pmos_gate.right
    sizes = dict(table["bp_switch"], pre_nmos=nmos_size, pre_pmos=pmos_size)
    layout = new_layout()
    cell = switch.bp_switch(layout, sizes)

    label_index = layout.find_layer(*tech.LAYERS["met1.label"])
    pin_index = layout.find_layer(*tech.LAYERS["met1.pin"])
    point = next(shape.text.trans.disp for shape in cell.shapes(label_index).each() if shape.text_string == "d")
    pin = next(shape.box for shape in cell.shapes(pin_index).each() if shape.box.contains(db.Point(point.x, point.y)))
    assert pin.left == tech.dbu(max(nmos_gate.left, pmos_gate.left))
    assert pin.right == tech.dbu(min(nmos_gate.right, pmos_gate.right))


# mim via3 inset

@pytest.mark.parametrize("capm_enclosure, met4_enclosure", [(0.2, 0.065), (0.065, 0.2)], ids=["capm_larger", "met4_larger"])
def test_via3_inset_takes_the_larger_enclosure(monkeypatch, capm_enclosure, met4_enclosure):
    for key, value in (("capm_enclose_via3", capm_enclosure), ("met4_enclose_via3", met4_enclosure)):
        monkeypatch.setitem(tech.RULES, key, tech.Rule(tech.RULES[key].name, value, tech.RULES[key].deck))
    layout = new_layout()
    unit = mim.draw(layout, size=4.0, strap=2.0)
    via3 = db.Region(unit.cell.shapes(layout.find_layer(*tech.LAYERS["via3"])))
    capm = unit.capm.dbox()
    box = via3.bbox()
    larger = tech.dbu(max(capm_enclosure, met4_enclosure))
    assert min(box.left - capm.left, capm.right - box.right) >= larger
    columns = {polygon.bbox().left for polygon in via3.each()}
    assert len(columns) == len(cut_row(-2.0, 2.0, tech.rule("via3_size"), tech.rule("via3_space"), max(capm_enclosure, met4_enclosure)))
