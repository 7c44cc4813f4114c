import copy
import re

import klayout.db as db
import pytest

from roltile import build, design, tech
from roltile.blocks import comparator
from roltile.layout import Box, DrawError, add, extent, new_layout
from roltile.netlist import cells as schematics

NEW_CELLS = ["latch_pair", "cross_pmos", "cross_nmos", "latch_pmos", "latch_nmos", "reset_nmos", "reset_pmos"]
# the budget that the tile leaves the comparator
AREA_UM2 = 6000.0


@pytest.fixture(scope="module")
def groups(root):
    return design.comparator(root / "designs" / "comparator.toml")


@pytest.fixture(scope="module")
def block(groups):
    return build.build("comparator", groups)


def labels(cell, recursive=True):
    layout = cell.layout()
    found = []
    for metal in tech.METALS:
        index = layout.layer(*tech.LAYERS[f"{metal}.label"])
        shapes = cell.begin_shapes_rec(index) if recursive else cell.shapes(index).each()
        for shape in shapes:
            shape = shape.shape() if recursive else shape
            if shape.is_text():
                found.append((metal, shape.text.string))
    return found


def schematic_ports(groups, name):
    return schematics.COMPARATOR_WRITERS[name](groups).splitlines()[0].split()[2:]


@pytest.mark.parametrize("name", NEW_CELLS)
def test_new_cells_label_the_schematic_ports_once(groups, name):
    layout, cell = build.build(name, groups)
    assert sorted(net for _, net in labels(cell)) == sorted(schematic_ports(groups, name))


def test_block_labels_every_port_once_on_its_top_cell(block):
    layout, cell = block
    own = labels(cell, recursive=False)
    assert sorted(net for _, net in own) == sorted(comparator.PORTS)
    assert {metal for metal, _ in own} == {"met4"}
    # no label of a placed cell is left to name a net of the block
    assert len(labels(cell)) == len(own)


def test_block_places_each_cell_once_as_an_instance(block):
    layout, cell = block
    names = [layout.cell(instance.cell_index).name for instance in cell.each_inst()]
    assert sorted(names) == sorted(comparator.CELLS)
    assert all(instance.size() == 1 for instance in cell.each_inst())


def test_block_ports_match_the_schematic(groups):
    assert schematic_ports(groups, "comparator") == comparator.PORTS


def test_block_fits_its_area(block):
    box = extent(block[1])
    assert box.width * box.height <= AREA_UM2


def test_block_lanes_hold_every_net_between_cells(groups):
    text = schematics.COMPARATOR_WRITERS["comparator"](groups)
    nets = {net for line in text.splitlines()[1:-1] for net in line.split()[1:-1]}
    assert nets - set(comparator.SUPPLIES) == {net for net in comparator.LANES if net}


@pytest.mark.parametrize("changes", [
    {"latch_pair": {"l": 1.0}, "cross_pmos": {"w": 1.0, "l": 0.5}, "cross_nmos": {"w": 1.0, "l": 0.5}},
    {"latch_nmos": {"w": 3.0, "order": ["reset_b", "reset_a", "prst_inv", "clk_inv", "tail", "out_b", "out_a"]},
     "reset_nmos": {"fingers": 8}, "reset_pmos": {"w": 0.5}, "cross_nmos": {"fingers": 8}},
])
def test_block_draws_other_sizes(groups, changes):
    table = copy.deepcopy(groups)
    for group, values in changes.items():
        table[group].update(values)
    layout = new_layout()
    cell = comparator.comparator(layout, table)
    assert sorted(net for _, net in labels(cell, recursive=False)) == sorted(comparator.PORTS)


@pytest.mark.parametrize("group, key, value, words", [
    ("latch_pair", "fingers", 6, "latch_pair: fingers: 6 "),
    ("latch_nmos", "w", 0.3, "latch_nmos: w: 0.3 "),
    ("cross_pmos", "l", 0.45, "cross_pmos: l: 0.45 "),
    ("reset_pmos", "fingers", 6, "reset_pmos: fingers: 6 "),
    ("latch_pmos", "order", ["tail", "nokit"], "latch_pmos: order: 'nokit' "),
    ("latch_nmos", "order", ["prst_inv", "out_b", "tail", "clk_inv", "reset_a", "out_a", "reset_b"],
     "latch_nmos: order: prst_inv, out_b, tail, clk_inv, reset_a, out_a, reset_b does not bring "),
])
def test_block_names_a_size_it_cannot_draw(groups, group, key, value, words):
    table = copy.deepcopy(groups)
    table[group][key] = value
    with pytest.raises(DrawError, match=f"^{re.escape(words)}"):
        comparator.comparator(new_layout(), table)


def test_table_names_a_size_of_a_new_cell(root, tmp_path):
    text = (root / "designs" / "comparator.toml").read_text()
    text, count = re.subn(r"(\[reset_nmos\].*?)^fingers = [^\n]*", r"\1fingers = 1.5", text, flags=re.M | re.S)
    assert count == 1
    path = tmp_path / "comparator.toml"
    path.write_text(text)
    with pytest.raises(design.DesignError, match=re.escape("reset_nmos.fingers: ")):
        design.comparator(path)


def test_block_refuses_another_kit(groups):
    with pytest.raises(tech.TechError, match="nokit"):
        comparator.comparator(new_layout(), groups, kit="nokit")


class Obstacles:
    def __init__(self):
        self.found = []

    def obstacle(self, net, metal, box):
        self.found.append((net, metal, box))


def test_met1_out_to_the_cell_edge_is_the_supply_without_its_ring():
    layout = new_layout()
    cell = layout.create_cell("strapped")
    band = Box(0.0, 0.0, 10.0, 0.5)
    for box in (band, Box(0.0, 3.0, 10.0, 3.5), Box(8.0, 1.5, 10.0, 1.8), Box(4.0, 1.5, 6.0, 1.8)):
        add(cell, "met1", box)
    router = Obstacles()
    comparator._obstacles(router, cell, [("vdd", "met1", band)], prefix="strapped")
    nets = sorted(net for net, metal, _ in router.found if metal == "met1")
    assert nets == ["strapped:inside", "vdd", "vdd", "vdd"]
