import pytest

from roltile import build, design, tech
from roltile.blocks import cdac, switch
from roltile.devices import mim, mos, tap
from roltile.layout import new_layout

STEP = tech.dbu(tech.GRID)
NMOS, PMOS = mos.MODELS
LEAST_STRIP = round(tech.rule("capm_space_via2") + tech.rule("via2_size") + tech.rule("met3_enclose_via2_end") - tech.rule("met3_enclose_capm"), 3)

# widths, lengths and finger counts of odd grid steps as well as even ones
MOS_SIZES = [(0.42, 0.5, 1), (0.425, 0.505, 3), (1.005, 0.55, 2), (5.0, 1.0, 4)]
TAP_LENGTHS = [0.41, 0.415, 1.0, 3.005]
MIM_SIZES = [{}, {"size": 1.0, "strip": LEAST_STRIP, "strap": 0.33}, {"size": 2.01, "strip": 0.3, "strap": 1.01, "bitline_x": 0.505}]
ODD_SWITCH = {"pre_nmos": (0.425, 0.505, 3), "pre_pmos": (0.42, 0.5, 1), "out_nmos": (2.0, 1.0, 5), "out_pmos": (1.005, 0.55, 2)}
ODD_RESET = {"nmos": (0.42, 0.5, 1), "pmos": (0.425, 0.505, 3)}


def off_grid(layout, cell, texts=True):
    """Shapes of the cell and all below it with a point off the grid, and the count of shapes seen."""
    found, count = [], 0
    for index in layout.layer_indexes():
        shapes = layout.begin_shapes(cell, index)
        while not shapes.at_end():
            shape, trans = shapes.shape(), shapes.trans()
            if shape.is_text():
                points = [trans * shape.text.trans.disp] if texts else []
            else:
                polygon = trans * shape.polygon
                points = list(polygon.each_point_hull())
                for hole in range(polygon.holes()):
                    points += list(polygon.each_point_hole(hole))
            count += 1
            if any(point.x % STEP or point.y % STEP for point in points):
                found.append(f"{layout.get_info(index)} {shape}")
            shapes.next()
    return found, count


def draw_mim(**sizes):
    layout = new_layout()
    return layout, mim.draw(layout, **sizes).cell


def draw_mos(kind, size):
    layout = new_layout()
    return layout, mos.draw(layout, kind, *size).cell


def draw_tap(kind, length):
    layout = new_layout()
    return layout, tap.draw(layout, kind, length).cell


def draw_block(function, table):
    layout = new_layout()
    return layout, function(layout, table)


@pytest.mark.parametrize("sizes", MIM_SIZES, ids=["default", "least", "odd"])
def test_mim_on_grid(sizes):
    assert off_grid(*draw_mim(**sizes))[0] == []


@pytest.mark.parametrize("kind", [NMOS, PMOS])
@pytest.mark.parametrize("size", MOS_SIZES, ids=str)
def test_mos_on_grid(kind, size):
    found, count = off_grid(*draw_mos(kind, size))
    assert count > 0
    assert found == []


@pytest.mark.parametrize("kind", tap.KINDS)
@pytest.mark.parametrize("length", TAP_LENGTHS)
def test_tap_on_grid(kind, length):
    assert off_grid(*draw_tap(kind, length))[0] == []


def test_mim_unit_on_grid(table):
    assert off_grid(*draw_block(cdac.mim_unit, table))[0] == []


def test_bp_switch_on_grid(table):
    assert off_grid(*draw_block(switch.bp_switch, table["bp_switch"]))[0] == []


def test_top_reset_on_grid(table):
    assert off_grid(*draw_block(switch.top_reset, table["top_reset"]))[0] == []


@pytest.mark.parametrize("name", list(build.CELLS))
def test_build_on_grid(name, table):
    found, count = off_grid(*build.build(name, table))
    assert count > 0
    assert found == []


@pytest.mark.parametrize("name", list(build.COMPARATOR_CELLS))
def test_comparator_cells_on_grid(root, name):
    found, count = off_grid(*build.build(name, design.comparator(root / "designs/comparator.toml")))
    assert count > 0
    assert found == []


@pytest.mark.parametrize("function, sizes", [(switch.bp_switch, ODD_SWITCH), (switch.top_reset, ODD_RESET)], ids=["bp_switch", "top_reset"])
def test_blocks_at_odd_sizes_draw_on_grid(function, sizes):
    assert off_grid(*draw_block(function, sizes), texts=False)[0] == []


@pytest.mark.parametrize("function, sizes", [(switch.bp_switch, ODD_SWITCH), (switch.top_reset, ODD_RESET)], ids=["bp_switch", "top_reset"])
def test_port_labels_at_odd_sizes_on_grid(function, sizes):
    assert off_grid(*draw_block(function, sizes))[0] == []
