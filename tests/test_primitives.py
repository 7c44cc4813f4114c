import klayout.db as db
import pytest

from roltile import build, design, tech
from roltile.layout import Box, DrawError, new_layout
from roltile.place.centroid import abba, symmetric
from roltile.place.grid import PlaceError
from roltile.primitives import mos_row
from roltile.primitives.diff_pair import diff_pair
from roltile.primitives.guard_ring import guard_ring
from roltile.primitives.mirror import mirror

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"


def region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def centroids(row):
    """Sum of unit centres and unit count of each owner, in nm."""
    found = {}
    for owner, x in row.units:
        total, count = found.get(owner, (0, 0))
        found[owner] = (total + tech.dbu(x), count + 1)
    return found


def coincide(row):
    found = list(centroids(row).values())
    return all(total * other_count == other_total * count for total, count in found for other_total, other_count in found)


# placement

def test_abba_orders():
    assert abba(2) == ["A", "B", "B", "A"]
    assert abba(4) == ["A", "B", "B", "A", "B", "A", "A", "B"]
    assert abba(6) == list("BABAAABBBABA")


@pytest.mark.parametrize("units", [4, 6, 8, 10, 12, 14, 16])
def test_abba_antisymmetric_with_centroids_together(units):
    order = abba(units)
    assert order.count("A") == order.count("B") == units
    assert all((order[index] == "A") == (order[-1 - index] == "B") for index in range(len(order)))
    assert sum(index for index, owner in enumerate(order) if owner == "A") == sum(index for index, owner in enumerate(order) if owner == "B")


def test_abba_of_two_units_keeps_a_at_both_ends():
    order = abba(2)
    assert order[0] == order[-1] == "A"


@pytest.mark.parametrize("units", [0, 1, 3, 2.0, True, "2"])
def test_abba_refuses(units):
    with pytest.raises(PlaceError, match="^units: "):
        abba(units)


@pytest.mark.parametrize("counts", [{"ref": 2, "out": 4}, {"out": 4, "ref": 2}, {"ref": 1, "out": 2}, {"ref": 3, "out": 6}, {"a": 2, "b": 2, "c": 4}])
def test_symmetric_is_a_palindrome_with_every_count(counts):
    order = symmetric(counts)
    assert order == order[::-1]
    assert {owner: order.count(owner) for owner in counts} == counts


def test_symmetric_refuses_two_odd_counts():
    with pytest.raises(PlaceError, match="only one unit can sit on the centre"):
        symmetric({"ref": 1, "out": 3})


@pytest.mark.parametrize("counts", [{}, {"ref": 0}, {"ref": 1.5}])
def test_symmetric_refuses_bad_counts(counts):
    with pytest.raises(PlaceError):
        symmetric(counts)


# differential pair

@pytest.mark.parametrize("fingers", [4, 8, 12])
def test_pair_centroids_coincide(fingers):
    row = diff_pair(new_layout(), NFET, 4.5, 1.0, fingers)
    assert row.fingers == {"A": fingers, "B": fingers}
    assert coincide(row)


def test_pair_order_and_dummies():
    layout = new_layout()
    row = diff_pair(layout, NFET, 4.5, 1.0, 8)
    assert row.order == ["A", "B", "B", "A", "B", "A", "A", "B"]
    assert len(row.ties) == 2
    # a dummy unit of two fingers at each end, on the row's own diffusion
    assert region(row.cell, "diff").count() == 1
    assert row.ties[0].right < row.diff.left + row.unit_pitch and row.ties[1].left > row.diff.right - row.unit_pitch
    assert region(row.cell, "poly").count() == 8 + 2


def test_pair_drains_of_equal_length():
    row = diff_pair(new_layout(), NFET, 4.5, 1.0, 8)
    first, second = row.drains["A"], row.drains["B"]
    assert (first.left, first.right, first.width) == (second.left, second.right, second.width)
    middle = (first.bottom + first.top + second.bottom + second.top) / 4
    strips = [strip for _, strip in row.drain_strips]
    assert len({round((strip.bottom + strip.top) / 2, 3) for strip in strips}) == 1
    unit = mos_row.DRAIN_PITCH / 2
    assert abs((first.bottom + first.top) / 2 - middle - unit) < 1e-6
    assert abs((second.bottom + second.top) / 2 - middle + unit) < 1e-6


def test_row_in_aabb_order_has_centroids_apart():
    row = mos_row.draw(new_layout(), NFET, 4.5, 1.0, ["A", "A", "B", "B"], {"A": "ga", "B": "gb"}, "aabb")
    assert not coincide(row)


@pytest.mark.parametrize("fingers, words", [(2, "fingers: 2 "), (6, "fingers: 6 "), (0, "fingers: 0 "), (4.0, "fingers: 4.0 "), (True, "fingers: True ")])
def test_pair_fingers_refused(fingers, words):
    with pytest.raises(DrawError, match=f"^{words}"):
        diff_pair(new_layout(), NFET, 4.5, 1.0, fingers)


@pytest.mark.parametrize("device, w, l, words", [
    ("nokit_fet", 4.5, 1.0, "device: "),
    (NFET, 0.415, 1.0, "w: "),
    (NFET, 4.5, 0.45, "l: "),
    (NFET, 4.501, 1.0, "w: "),
    (NFET, "4.5", 1.0, "w: "),
])
def test_pair_sizes_refused(device, w, l, words):
    with pytest.raises(DrawError, match=f"^{words}"):
        diff_pair(new_layout(), device, w, l, 4)


def test_row_without_a_gate_net_refused():
    with pytest.raises(DrawError, match="gates: no gate net for B"):
        mos_row.draw(new_layout(), NFET, 4.5, 1.0, ["A", "B"], {"A": "ga"}, "row")


# mirror

@pytest.mark.parametrize("reference, ratios", [(4, [2]), (4, [1]), (4, [3]), (2, [2]), (4, [1, 3]), (6, [2])])
def test_mirror_centroids_on_centre(reference, ratios):
    row = mirror(new_layout(), NFET, 2.0, 2.0, reference, ratios)
    counts = row.fingers
    assert counts["ref"] == reference
    outputs = ["out"] if len(ratios) == 1 else [f"out{index + 1}" for index in range(len(ratios))]
    assert {owner: counts[owner] for owner in outputs} == {owner: reference * ratio for owner, ratio in zip(outputs, ratios)}
    assert coincide(row)


@pytest.mark.parametrize("w", [0.42, 0.45, 1.0])
def test_narrow_mirror_of_three_outputs_draws(w):
    # the gate track rises above the highest drain track when the row is too narrow to hold them
    layout = new_layout()
    row = mirror(layout, NFET, w, 0.5, 4, [1, 1, 2])
    assert coincide(row)
    lowest_gate = min(box.bottom for box in row.gates.values())
    highest_drain = max(box.top for box in row.drains.values())
    assert lowest_gate > highest_drain


def test_mirror_reference_is_a_diode():
    layout = new_layout()
    row = mirror(layout, NFET, 2.0, 2.0, 4, [2])
    metal = region(row.cell, "met1")
    for (owner, strip), (_, bar) in zip(row.drain_strips, row.gate_bars):
        joined = metal.interacting(db.Region(strip.dbox())).interacting(db.Region(bar.dbox()))
        assert joined.is_empty() == (owner != "ref")


@pytest.mark.parametrize("reference, ratios, words", [
    (3, [2], "reference: 3 "),
    (0, [2], "reference: 0 "),
    (4, [], "ratios: "),
    (4, [0], "ratios: 0 "),
    (4, [1.5], "ratios: 1.5 "),
    (2, [2, 3], "reference: 2 fingers give"),
    (2, [1], "reference: 2 fingers give"),
])
def test_mirror_parameters_refused(reference, ratios, words):
    with pytest.raises(DrawError, match=f"^{words}"):
        mirror(new_layout(), NFET, 2.0, 2.0, reference, ratios)


# guard ring

@pytest.mark.parametrize("kind, implant", [("ptap", "psdm"), ("ntap", "nsdm")])
def test_ring_is_one_closed_loop(kind, implant):
    hole = Box(0.0, 0.0, 10.0, 4.0)
    layout = new_layout()
    ring = guard_ring(layout, kind, hole, "vss" if kind == "ptap" else "vdd")
    for name in ("tap", "met1", "li", implant):
        merged = region(ring.cell, name)
        assert merged.count() == 1, name
        polygon = next(iter(merged.each()))
        assert polygon.holes() == 1, name
    assert not region(ring.cell, "licon").is_empty()
    assert region(ring.cell, "nwell").is_empty() == (kind == "ptap")
    if kind == "ntap":
        well = region(ring.cell, "nwell")
        assert well.count() == 1 and next(iter(well.each())).holes() == 0
        assert (region(ring.cell, "tap") - well).is_empty()


@pytest.mark.parametrize("kind, width, words", [("nokit", 0.41, "kind: "), ("ptap", 0.4, "width: "), ("ptap", 0.402, "width: ")])
def test_ring_parameters_refused(kind, width, words):
    with pytest.raises(DrawError, match=f"^{words}"):
        guard_ring(new_layout(), kind, Box(0.0, 0.0, 5.0, 5.0), "vss", width=width)


def test_ring_needs_a_net():
    with pytest.raises(DrawError, match="^net: "):
        guard_ring(new_layout(), "ptap", Box(0.0, 0.0, 5.0, 5.0), "")


# the comparator's cells

@pytest.fixture(scope="module")
def groups(root):
    return design.comparator(root / "designs/comparator.toml")


@pytest.mark.parametrize("name, ports", [
    ("input_pair", {"inp", "inn", "dp", "dn", "tail", "vss"}),
    ("tail_mirror", {"ibias", "tail", "vss"}),
    ("load_pair", {"gp", "gn", "dp", "dn", "vdd"}),
])
def test_cells_label_their_ports_once(groups, name, ports):
    layout, cell = build.build(name, groups)
    found = []
    for metal in tech.METALS:
        for shape in cell.begin_shapes_rec(layout.layer(*tech.LAYERS[f"{metal}.label"])):
            if shape.shape().is_text():
                found.append(shape.shape().text.string)
    assert sorted(found) == sorted(ports)


@pytest.mark.parametrize("name, kind", [("input_pair", "ptap"), ("tail_mirror", "ptap"), ("load_pair", "ntap")])
def test_cells_sit_in_one_ring(groups, name, kind):
    layout, cell = build.build(name, groups)
    taps = region(cell, "tap")
    assert taps.count() == 1 and next(iter(taps.each())).holes() == 1
    implant = region(cell, "psdm" if kind == "ptap" else "nsdm")
    assert (taps - implant).is_empty()
    hole = db.Region(db.Polygon(list(next(iter(taps.each())).each_point_hull()))) - taps
    assert (region(cell, "diff") - hole).is_empty()


@pytest.mark.parametrize("width", [0.41, 0.415, 0.425, 0.505, 1.0])
def test_ring_of_odd_width_draws_on_grid(width):
    layout = new_layout()
    ring = guard_ring(layout, "ptap", Box(0.0, 0.0, 5.0, 5.0), "vss", width=width)
    taps = region(ring.cell, "tap")
    contacts = region(ring.cell, "licon")
    # every contact at least the end enclosure inside the tap, all round
    assert (contacts.sized(tech.dbu(tech.rule("tap_enclose_licon_end")) - 1) - taps).is_empty()
