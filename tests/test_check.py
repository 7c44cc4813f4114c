import subprocess
import sys
from fractions import Fraction

import klayout.db as db
import pytest

from conftest import assert_cannot_run
from conftest import checker_lines as lines
from conftest import load_script
from conftest import run_checker as check
from roltile import build, design
from roltile.check import array as checked_array
from roltile.check import cuts
from roltile.check import expect as expected
from roltile.check import rules
from roltile.place import centroid
from roltile.place.grid import label_bit

CHECKS = ["units", "centroid", "dummies", "vias", "columns", "shield"]


@pytest.fixture(scope="session")
def drawings(cases):
    return load_script(cases / "checker_cases.py", "checker_cases")


@pytest.fixture(scope="session")
def layouts(drawings, tmp_path_factory):
    folder = tmp_path_factory.mktemp("checker")
    return {name: drawings.write(name, folder / f"{name}.gds") for name in drawings.NAMES}


@pytest.fixture(scope="session")
def run(root, cases, layouts):
    def run(name, table="array4"):
        return check(root, cases / f"{table}.toml", layouts[name])
    return run


# clean arrays

@pytest.mark.parametrize("name", ["clean", "clean_reversed", "clean_merged", "bent", "bent_far", "shield_far",
                                  "neighbour_behind", "down", "down_merged", "end_far", "end_neighbour_behind",
                                  "plate_flush", "down_plane_margin"])
def test_clean_passes(run, name):
    result = run(name)
    assert result.returncode == 0, result.stdout + result.stderr
    assert list(lines(result)) == CHECKS
    assert all(verdict == "pass" for verdict, _ in lines(result).values())
    assert result.stdout.splitlines()[-1] == "array4 layout check: PASS"


def test_clean_figures(run):
    found = lines(run("clean"))
    assert found["units"][1] == "b0 1/1 b1 2/2 b2 4/4 b3 8/8 term 1/1 units 49/49"
    assert found["centroid"][1].startswith("worst 0.000 um")
    assert found["dummies"][1] == "33/33 dummies on vss"
    assert found["vias"][1] == ("1 via3 on the capm of every unit, 1 via2 on the plate of every bit unit, "
                                "0 via3 beside the capm of every bit or term unit, 1 via3 beside the capm of every dummy, "
                                "0 cut joining nothing of every unit")
    assert found["columns"][1].startswith("worst 2 of 10 nets")
    assert found["shield"][1] == "12.000 um of track, shielded on both sides"


# planted faults, each with the checks it must fail

FAULTS = {
    "moved": {"centroid"},
    "stacked": {"units", "centroid", "dummies", "vias", "shield"},
    "bit_short": {"units", "centroid", "dummies"},
    "dummy_missing": {"units", "dummies"},
    "nudged": {"centroid", "dummies"},
    "top_short_b0": {"units", "centroid"},
    "split_line": {"units"},
    "ring_term": {"units", "dummies"},
    "shield_cut": {"shield"},
    "shield_too_far": {"shield"},
    "shield_near": {"shield"},
    "bent_no_inner": {"shield"},
    "loose_track": {"shield"},
    "neighbour_between": {"shield"},
    "dummy_floating": {"dummies"},
    "dummy_top_floating": {"dummies", "vias"},
    "term_floating": {"units"},
    "shield_floating": {"shield"},
    "down_short": {"shield"},
    "down_short_merged": {"shield"},
    "end_open": {"shield"},
    "end_stray": {"shield"},
    "end_too_far": {"shield"},
    "end_near": {"shield"},
    "down_open": {"shield"},
    "down_stray": {"shield"},
    "plate_short": {"units"},
    "plate_cut": {"units"},
    "plane_slot": {"shield"},
    "plane_late": {"shield"},
    "down_plane_low": {"shield"},
    "down_plane_high": {"shield"},
    # a plate on no port net is a fault of its site
    "open_bit": {"units", "centroid"},
    "untied_dummy": {"units", "centroid", "dummies", "vias"},
}


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_fault_fails(run, name):
    result = run(name)
    assert result.returncode == 1, result.stdout + result.stderr
    found = lines(result)
    assert list(found) == CHECKS
    assert {check for check, (verdict, _) in found.items() if verdict == "fail"} == FAULTS[name]
    assert result.stdout.splitlines()[-1] == "array4 layout check: FAIL"


def test_moved_unit_figure(run):
    assert lines(run("moved"))["centroid"][1].startswith("worst 0.775 um (b3)")


def test_short_bit_counted(run):
    found = lines(run("bit_short"))
    assert "b3 7/8" in found["units"][1]
    assert "10 dummies in the core for 9 spare sites" in found["dummies"][1]


def test_missing_dummy_named(run):
    found = lines(run("dummy_missing"))
    assert found["dummies"][1].startswith("32/33 dummies on vss")
    assert "(5, 2)" in found["dummies"][1]


def test_ring_termination_named(run):
    found = lines(run("ring_term"))
    assert "term 2/1" in found["units"][1]
    assert "ring sites not a dummy on vss at (0, 3)" in found["dummies"][1]


def test_top_short_named(run):
    assert "shorted nets (b0+top)" in lines(run("top_short_b0"))["units"][1]


def test_shield_gap_located(run):
    figure = lines(run("shield_cut"))["shield"][1]
    assert "1 gap, first at (45.090, 21.725) um on the upper side" in figure


# ground: one net for the dummy plates, the termination's bottom plate and the shields

@pytest.mark.parametrize("name, site", [("dummy_floating", "(5, 3)"), ("dummy_top_floating", "(5, 1)")])
def test_floating_dummy_named(run, name, site):
    figure = lines(run(name))["dummies"][1]
    assert figure.startswith("32/33 dummies on vss")
    assert f"dummy plates apart from the dummies' net at {site}" in figure


def test_dummy_without_its_tie_named(run):
    assert lines(run("dummy_top_floating"))["vias"][1].endswith("via3 beside the capm 0/1 at (5, 1)")


@pytest.mark.parametrize("name, fault", [
    ("open_bit", "bottom plate on no port net at (4, 2)"),
    ("untied_dummy", "top plate on no port net at (6, 6)"),
])
def test_plate_on_no_port_net_named(run, name, fault):
    assert lines(run(name))["units"][1].endswith(fault)


def test_floating_termination_named(run):
    assert "term bottom plate apart from the dummies' net at (1, 5)" in lines(run("term_floating"))["units"][1]


def test_floating_shield_named(run):
    figure = lines(run("shield_floating"))["shield"][1]
    assert "vss met4 apart from the dummies' net" in figure
    assert "gap" in figure


# array box: the same whether met3 is drawn as plates and bridges or merged

@pytest.mark.parametrize("name", ["clean", "down", "down_short"])
def test_merged_met3_reads_the_same(run, name):
    drawn, merged = run(name), run(f"{name}_merged")
    assert drawn.returncode == merged.returncode
    assert drawn.stdout == merged.stdout


def test_track_counted_from_strip(run):
    assert lines(run("down"))["shield"][1] == "6.000 um of track, shielded on both sides"


@pytest.mark.parametrize("table, verdict", [("array4_wide_strip", "pass"), ("array4_narrow_strip", "fail")])
def test_strip_from_table(run, table, verdict):
    # the drawn strip is 0.45 um and the shields start on the plates' lower edge
    assert lines(run("down", table))["shield"][0] == verdict


# free end of the track

@pytest.mark.parametrize("name, fault", [
    ("end_open", "1 gap, first at (51.340, 21.225) um on the end of the piece"),
    ("end_stray", "met4 of another net within 1.000 um at (51.340, 21.225) um on the end"),
    ("end_too_far", "1 gap, first at (51.340, 21.225) um on the end"),
    ("end_near", "vss closer than 0.300 um at (51.340, 21.225) um on the end"),
    ("down_open", "1 gap, first at (33.850, -8.590) um on the end of the piece"),
    ("down_stray", "met4 of another net within 1.000 um at (33.850, -8.590) um on the end"),
])
def test_end_fault_located(run, name, fault):
    assert fault in lines(run(name))["shield"][1]


@pytest.mark.parametrize("side, beyond", [("upper", (5, 5)), ("lower", (5, -1)), ("right", (11, 2)), ("left", (-1, 2))])
def test_end_turned_to_face_up(side, beyond):
    piece = db.Box(0, 0, 10, 4)
    turn = db.Trans(rules.TURNS[side])
    assert (turn * db.Point(*beyond)).y > piece.transformed(turn).top


# bottom plate under the whole capm

@pytest.mark.parametrize("name", ["plate_short", "plate_cut"])
def test_bare_capm_named(run, name):
    assert "capm not wholly over its bottom plate at (3, 3)" in lines(run(name))["units"][1]


# vss plane under the track

@pytest.mark.parametrize("name, spot", [
    ("plane_slot", "no vss met3 under the track at (40.540, 21.225) um and 1 more spot"),
    ("plane_late", "no vss met3 under the track at (40.540, 21.225) um"),
    ("down_plane_low", "no vss met3 under the track at (33.850, -3.341) um"),
    ("down_plane_high", "no vss met3 under the track at (33.850, -7.450) um"),
])
def test_plane_gap_located(run, name, spot):
    assert lines(run(name))["shield"][1].endswith(spot)


# centroid: exact, and the worst bit whatever the order

def test_centroid_one_dbu(run):
    assert lines(run("nudged"))["centroid"][1].startswith("worst 0.000125 um (b3)")


@pytest.mark.parametrize("name, worst", [
    ("b2_worse", "worst 1.550 um (b2)"),
    ("b2_worse_reversed", "worst 1.550 um (b2)"),
    ("b3_worse", "worst 2.325 um (b3)"),
    ("b3_worse_reversed", "worst 2.325 um (b3)"),
])
def test_worst_bit_reported(run, name, worst):
    result = run(name)
    assert result.returncode == 1
    verdict, figure = lines(result)["centroid"]
    assert verdict == "fail"
    assert figure.startswith(worst)


def synthetic(offsets):
    """An array of bit units at the given doubled offsets from the centre, in the order given."""
    expect = expected.Expect(bits=3, core=3, pitch=6200, max_nets=10, strip=450)
    units = []
    for kind, (dx, dy) in offsets:
        unit = checked_array.Unit(db.Box(dx // 2 - 2000, dy // 2 - 2000, dx // 2 + 2000, dy // 2 + 2000), True, db.Point())
        unit.kind = kind
        units.append(unit)
    return checked_array.Array(expect, units, 4000, 4000, (-4 * 6200, -4 * 6200), db.Box())


@pytest.mark.parametrize("order", [1, -1])
def test_worst_bit_independent_of_order(order):
    # b1 is worse (1.5 dbu against 1 dbu) although b2 has the larger sum
    offsets = [("b0", (0, 0)), ("b1", (6, 0)), ("b1", (0, 0)), ("b2", (8, 0)), ("b2", (0, 0)), ("b2", (0, 0)), ("b2", (0, 0))]
    result = rules.centroid(synthetic(offsets[::order]))
    assert not result.passed
    assert result.figure.startswith("worst 0.0015 um (b1)")


def test_centroid_exact_on_centre():
    offsets = [("b0", (0, 0)), ("b1", (12400, 0)), ("b1", (-12400, 0)),
               ("b2", (12400, 12400)), ("b2", (-12400, -12400)), ("b2", (12400, -12400)), ("b2", (-12400, 12400))]
    assert rules.centroid(synthetic(offsets)).passed


# columns: at the limit and one past it

def test_column_at_limit_passes(run):
    result = run("clean", "array4_two_nets")
    assert result.returncode == 0, result.stdout
    assert lines(result)["columns"] == ("pass", "worst 2 of 2 nets (column 1)")


def test_column_over_limit_fails(run):
    result = run("stray_line", "array4_two_nets")
    assert result.returncode == 1
    verdict, figure = lines(result)["columns"]
    assert verdict == "fail"
    assert figure.startswith("worst 3 of 2 nets (column 3)")
    assert "b0, b1, b3" in figure
    assert all(lines(result)[name][0] == "pass" for name in CHECKS if name != "columns")


def test_column_stray_within_limit(run):
    result = run("stray_line")
    assert result.returncode == 0
    assert lines(result)["columns"] == ("pass", "worst 3 of 10 nets (column 3)")


# cannot run

@pytest.mark.parametrize("name, words", [
    ("empty", ["empty file"]),
    ("garbled", ["unreadable GDS"]),
    ("corrupt", ["unreadable GDS"]),
    ("truncated", ["unreadable GDS"]),
    ("not_gds", ["not a GDS stream"]),
    ("no_cells", ["no cells"]),
    ("two_tops", ["2 top cells"]),
    ("no_capm", ["no capm"]),
    ("no_labels", ["no labels"]),
])
def test_unreadable_layout(run, name, words):
    assert_cannot_run(run(name), *words)


def test_missing_layout(root, cases, tmp_path):
    assert_cannot_run(check(root, cases / "array4.toml", tmp_path / "absent.gds"), "no such file")


@pytest.mark.parametrize("table, words", [
    ("array4_no_pitch", ["array.pitch", "missing"]),
    ("array4_even_core", ["array.core"]),
    ("array4_no_strip", ["unit.strip", "missing"]),
    ("array4_garbled_strip", ["unit.strip", "not a number"]),
])
def test_bad_table(run, table, words):
    assert_cannot_run(run("clean", table), *words)


def test_missing_table(root, cases, layouts, tmp_path):
    assert_cannot_run(check(root, tmp_path / "absent.toml", layouts["clean"]), "cannot be read")


def test_unknown_label_on_plate(layouts, tmp_path, root, cases):
    layout = db.Layout()
    layout.read(str(layouts["clean"]))
    top = layout.top_cell()
    texts = top.shapes(layout.layer(68, 5))
    for shape in list(texts.each()):
        if shape.is_text() and shape.text_string == "b2":
            shape.text_string = "d2"
    path = tmp_path / "renamed.gds"
    layout.write(str(path))
    result = check(root, cases / "array4.toml", path)
    assert result.returncode == 1, result.stdout + result.stderr
    figure = lines(result)["units"][1]
    assert figure.startswith("b0 1/1 b1 2/2 b2 0/4 b3 8/8")
    assert "bottom plate on no port net at (2, 5), (3, 1), (3, 5) and 1 more (labelled d2)" in figure


def test_foreign_database_unit(layouts, tmp_path, root, cases):
    layout = db.Layout()
    layout.read(str(layouts["clean"]))
    layout.dbu = 0.0005
    path = tmp_path / "half.gds"
    layout.write(str(path))
    assert_cannot_run(check(root, cases / "array4.toml", path), "database unit")


# helpers

@pytest.mark.parametrize("value, text", [
    (0, "0.000"), (6200, "6.200"), (12000, "12.000"), (-775, "-0.775"),
    (Fraction(1, 8), "0.000125"), (Fraction(1, 3), "0.000333"), (Fraction(1, 2 ** 17), "7.63e-09"),
])
def test_um(value, text):
    assert rules.um(value) == text


def test_gaps_along_bend():
    assert rules.gaps_along(0, 100, [(0, 40)], [(70, 100)], 30) == []
    assert rules.gaps_along(0, 100, [(0, 40)], [(71, 100)], 30) == [(40, 71)]
    assert rules.gaps_along(0, 100, [(0, 40), (60, 100)], [], 30) == [(40, 60)]
    assert rules.gaps_along(0, 100, [(0, 100)], [], 30) == []


def test_table_read(cases):
    expect = expected.read(cases / "array4.toml")
    assert (expect.bits, expect.core, expect.pitch, expect.max_nets, expect.strip) == (4, 5, 6200, 10, 450)
    assert (expect.ring, expect.spares) == (24, 9)


def test_product_table_read(root):
    expect = expected.read(root / "designs" / "cdac8.toml")
    assert (expect.bits, expect.core, expect.pitch, expect.max_nets, expect.strip) == (8, 17, 6200, 9, 450)
    assert expect.ring + expect.spares == 105


def test_no_generator_imports(root):
    code = ("import sys, roltile.check, roltile.check.__main__; "
            "print(' '.join(name for name in sys.modules if name.startswith(('roltile.place', 'roltile.route', "
            "'roltile.primitives', 'roltile.blocks', 'roltile.build'))))")
    result = subprocess.run([sys.executable, "-c", code], cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == ""


# vias: the count that most units of a kind hold

@pytest.mark.parametrize("values, expected", [
    ([45, 45, 44], 45), ([44, 45, 45], 45), ([45, 46, 45], 45),
    ([1, 2], None), ([2, 1], None), ([1, 1, 2, 2], None), ([], None),
])
def test_count_held_by_most(values, expected):
    assert cuts.held(values) == expected


def test_no_count_held_by_most_fails(monkeypatch):
    found = [cuts.Count("via3", "on the capm", "unit", 2, None, ())]
    monkeypatch.setattr(cuts, "compare", lambda extraction, array: found)
    result = rules.vias(None, None)
    assert not result.passed
    assert result.figure == "via3 on the capm: no count held by most of the 2 units, or none on most"


# damaged copies of the built cdac8 array; site (row, column) is centred on (column, row) times the pitch

PITCH = 6200
CAPM_HALF = 2000
ENCLOSE = 140
STRIP = 450
TRACK = 420


@pytest.fixture(scope="session")
def cdac8(root, tmp_path_factory):
    layout, _ = build.build("cdac8", design.cdac8(root / "designs" / "cdac8.toml"))
    path = tmp_path_factory.mktemp("cdac8") / "cdac8.gds"
    layout.write(str(path))
    return path


def capm_box(row, column):
    x, y = column * PITCH, row * PITCH
    return db.Box(x - CAPM_HALF, y - CAPM_HALF, x + CAPM_HALF, y + CAPM_HALF)


def plate_box(row, column):
    capm = capm_box(row, column)
    return db.Box(capm.left - ENCLOSE, capm.bottom - ENCLOSE - STRIP, capm.right + ENCLOSE, capm.top + ENCLOSE)


def damaged(source, folder, name, edit):
    """A flattened copy of the block with one edit."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)
    edit(layout, top)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


LAYERS = {"met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44)}


def shapes_in(layout, top, layer, box):
    shapes = top.shapes(layout.layer(*LAYERS[layer]))
    return shapes, [shape for shape in shapes.each() if box.contains(shape.bbox().center())]


def move_via2(site, dx, lands):
    def edit(layout, top):
        _, found = shapes_in(layout, top, "via2", plate_box(*site))
        assert len(found) == 1
        found[0].box = found[0].box.moved(dx, 0)
        met2 = db.Region(top.shapes(layout.layer(*LAYERS["met2"])))
        assert met2.interacting(db.Region(found[0].box)).is_empty() is not lands
    return edit


def cut_dummy(site):
    """Bridges and any via2 on the plate taken away, so that the dummy keeps only its own plates and tie."""
    def edit(layout, top):
        plate = plate_box(*site)
        met3 = top.shapes(layout.layer(*LAYERS["met3"]))
        bridges = [shape for shape in met3.each() if shape.bbox().touches(plate) and shape.bbox() != plate]
        assert bridges
        for shape in bridges + shapes_in(layout, top, "via2", plate)[1]:
            shape.delete()
    return edit


def remove_via3(site, count):
    def edit(layout, top):
        _, found = shapes_in(layout, top, "via3", capm_box(*site))
        assert len(found) == 45
        for shape in found[:count]:
            shape.delete()
    return edit


def add_cut(site, layer, dx, dy):
    """A copy of the unit's highest cut, moved to a spot where it joins nothing new."""
    def edit(layout, top):
        area = capm_box(*site) if layer == "via3" else plate_box(*site)
        shapes, found = shapes_in(layout, top, layer, area)
        extra = max(found, key=lambda shape: (shape.box.top, shape.box.left)).box.moved(dx, dy)
        assert area.contains(extra.center()) and not any(shape.box.overlaps(extra) for shape in found)
        shapes.insert(extra)
    return edit


@pytest.fixture(scope="session")
def cdac8_damaged(cdac8, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cdac8_damaged")

    def make(name, edit):
        return damaged(cdac8, folder, name, edit)
    return make


def test_built_array_passes(root, cdac8):
    result = check(root, root / "designs" / "cdac8.toml", cdac8)
    assert result.returncode == 0, result.stdout + result.stderr
    found = lines(result)
    assert list(found) == CHECKS
    assert found["vias"][1] == ("45 via3 on the capm of every unit, 1 via2 on the plate of every bit unit, "
                                "0 via3 beside the capm of every bit or term unit, 1 via3 beside the capm of every dummy, "
                                "0 cut joining nothing of every unit")


def failed(result):
    assert result.returncode == 1, result.stdout + result.stderr
    found = lines(result)
    assert list(found) == CHECKS
    assert result.stdout.splitlines()[-1] == "cdac8 layout check: FAIL"
    return {name: figure for name, (verdict, figure) in found.items() if verdict == "fail"}


def test_via2_past_the_end_of_the_next_line(root, cdac8_damaged):
    # b7's plate at (8, 4) moved onto b6's line, which stops below row 8
    path = cdac8_damaged("via2_past_line", move_via2((8, 4), -2 * TRACK, lands=False))
    figures = failed(check(root, root / "designs" / "cdac8.toml", path))
    assert set(figures) == {"units", "centroid", "vias"}
    assert "b7 127/128" in figures["units"]
    assert figures["units"].endswith("bottom plate on no port net at (8, 4)")
    assert "1 unit of unknown bit" in figures["centroid"]
    assert figures["vias"].endswith("cut joining nothing 1/0 at (8, 4)")


def test_via2_moved_onto_the_next_line(root, cdac8_damaged):
    # b6's plate at (5, 2) moved onto b7's line, which runs past it
    path = cdac8_damaged("via2_on_line", move_via2((5, 2), 2 * TRACK, lands=True))
    figures = failed(check(root, root / "designs" / "cdac8.toml", path))
    assert set(figures) == {"units", "centroid"}
    assert "b6 63/64" in figures["units"] and "b7 129/128" in figures["units"]


@pytest.mark.parametrize("site, dummies", [
    pytest.param((0, 9), "ring sites not a dummy on vss at (0, 9)", id="ring"),
    pytest.param((1, 6), "32 dummies in the core for 33 spare sites", id="core"),
])
def test_dummy_cut_from_the_mesh(root, cdac8_damaged, site, dummies):
    path = cdac8_damaged(f"cut_{site[0]}_{site[1]}", cut_dummy(site))
    figures = failed(check(root, root / "designs" / "cdac8.toml", path))
    assert set(figures) == {"units", "centroid", "dummies"}
    named = rules.site_name(site)
    assert figures["units"].endswith(f"bottom plate on no port net at {named}, top plate on no port net at {named}")
    assert figures["dummies"].startswith("104/105 dummies on vss")
    assert dummies in figures["dummies"]


def stack_via3(site, count):
    """count of the unit's via3 moved onto the spot of another, so that the shapes stay 45."""
    def edit(layout, top):
        _, found = shapes_in(layout, top, "via3", capm_box(*site))
        assert len(found) == 45
        for shape in found[1:count + 1]:
            shape.box = found[0].box
    return edit


def lift_via3(site, dy):
    """The unit's highest via3 moved up off the met4 strap, still on the capm."""
    def edit(layout, top):
        _, found = shapes_in(layout, top, "via3", capm_box(*site))
        highest = max(found, key=lambda shape: (shape.box.top, shape.box.left))
        highest.box = highest.box.moved(0, dy)
        assert highest.box.inside(capm_box(*site))
    return edit


CUT_EDITS = {
    "via3_one_short": (remove_via3((5, 2), 1), "via3 on the capm 44/45 at (5, 2)"),
    "via3_one_left": (remove_via3((5, 2), 44), "via3 on the capm 1/45 at (5, 2)"),
    "via3_one_stacked": (stack_via3((5, 2), 1), "via3 on the capm 44/45 at (5, 2)"),
    "via3_all_stacked": (stack_via3((5, 2), 44), "via3 on the capm 1/45 at (5, 2)"),
    # one cut pitch above the array under the met4 strap, and one bit-line track over on the strip, where no line runs
    "via3_one_extra": (add_cut((5, 2), "via3", 0, 400),
                       "via3 on the capm 46/45 at (5, 2), cut joining nothing 1/0 at (5, 2)"),
    "via2_one_extra": (add_cut((5, 2), "via2", TRACK, 0),
                       "via2 on the plate 2/1 at (5, 2), cut joining nothing 1/0 at (5, 2)"),
    "via3_off_the_strap": (lift_via3((5, 2), 800), "cut joining nothing 1/0 at (5, 2)"),
}


@pytest.mark.parametrize("name", list(CUT_EDITS))
def test_unit_cuts_against_the_array(root, cdac8_damaged, name):
    edit, fault = CUT_EDITS[name]
    figures = failed(check(root, root / "designs" / "cdac8.toml", cdac8_damaged(name, edit)))
    assert set(figures) == {"vias"}
    assert figures["vias"].endswith(fault)


def double_via2(bit_sites):
    """A second via2 on every plate of the given sites, on the same bit line one cut pitch up."""
    def edit(layout, top):
        shapes = top.shapes(layout.layer(*LAYERS["via2"]))
        for site in bit_sites:
            _, found = shapes_in(layout, top, "via2", plate_box(*site))
            assert len(found) == 1
            shapes.insert(found[0].box.moved(0, 400))
    return edit


def test_a_fault_on_most_bit_plates_names_those_plates(root, cdac8, cdac8_damaged):
    # b7 holds 128 of the 255 bit plates, so a vote among them would take its fault as the reference
    table = design.cdac8(root / "designs" / "cdac8.toml")
    placement = centroid.place(table["bits"], table["array"]["core"], table["array"]["max_nets"])
    sites = [site for site, owner in placement.sites.items() if label_bit(owner) == 7]
    assert len(sites) == 128 and (8, 4) in sites
    figures = failed(check(root, root / "designs" / "cdac8.toml", cdac8_damaged("b7_doubled", double_via2(sites))))
    assert "1 via2 on the plate of every bit unit" in figures["vias"]
    assert "via2 on the plate 2/1 at" in figures["vias"] and "and 125 more" in figures["vias"]


def test_a_mirrored_block_fails_rather_than_passes_unread(root, cdac8, tmp_path):
    # the checker places each plate's strip below its capm, as the table draws it
    layout = db.Layout()
    layout.read(str(cdac8))
    top = layout.top_cell()
    top.flatten(True)
    top.transform(db.Trans(db.Trans.M0))
    path = tmp_path / "mirrored.gds"
    layout.write(str(path))
    figures = failed(check(root, root / "designs" / "cdac8.toml", path))
    assert "via2 on the plate 0/1 at" in figures["vias"]
