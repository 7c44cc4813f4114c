import klayout.db as db
import pytest

from conftest import assert_cannot_run
from conftest import checker_lines as lines
from conftest import load_script
from conftest import run_checker as check
from roltile.check import pair
from roltile.check.devices import Finger

RULES = ["ring", "centroids", "dummies", "sizes", "ends", "ports"]


@pytest.fixture(scope="session")
def drawings(cases):
    return load_script(cases / "group_cases.py", "group_cases")


@pytest.fixture(scope="session")
def layouts(drawings, tmp_path_factory):
    folder = tmp_path_factory.mktemp("groups")
    return {name: drawings.write(name, folder / f"{name}.gds") for name in drawings.NAMES}


@pytest.fixture(scope="session")
def tables(root, drawings, tmp_path_factory):
    folder = tmp_path_factory.mktemp("group_tables")
    found = {name: drawings.write_table(name, folder / f"{name}.toml") for name in drawings.TABLES}
    found["comparator"] = root / "designs" / "comparator.toml"
    return found


@pytest.fixture(scope="session")
def run(root, layouts, tables):
    done = {}

    def run(name, table="comparator"):
        if (name, table) not in done:
            done[name, table] = check(root, tables[table], layouts[name])
        return done[name, table]
    return run


def failed(result, cell="input_pair"):
    """Figures of the failing rules."""
    assert result.returncode == 1, result.stdout + result.stderr
    found = lines(result)
    assert list(found) == RULES
    assert result.stdout.splitlines()[-1] == f"{cell} layout check: FAIL"
    return {name: figure for name, (verdict, figure) in found.items() if verdict == "fail"}


# clean cells, moved and turned

CLEAN = {
    "input_pair": [
        "ring      pass  1 closed ring (ptap on vss) round 20 gates",
        "centroids pass  worst 0.000 um (dn against dp in the row at (-2.290, 0.000) um)",
        "dummies   pass  2/2 row ends on a dummy turned off by vss",
        "sizes     pass  input_pair: nfet_g5v0d10v5 W/L 4.500/1.000 um, dn 8 and dp 8 fingers",
        "ends      pass  1/1 rows on one diffusion, 1/1 pairs alike at the ends",
        "ports     pass  6 labels on 6 nets, every terminal of input_pair labelled apart",
        "input_pair layout check: PASS",
    ],
    "tail_mirror": [
        "ring      pass  1 closed ring (ptap on vss) round 16 gates",
        "centroids pass  worst 0.000 um (ibias against tail in the row at (-4.290, 0.000) um)",
        "dummies   pass  2/2 row ends on a dummy turned off by vss",
        "sizes     pass  tail_mirror: nfet_g5v0d10v5 W/L 2.000/2.000 um, ibias 4 and tail 8 fingers",
        "ends      pass  1/1 rows on one diffusion, 0/0 pairs alike at the ends",
        "ports     pass  3 labels on 3 nets, every terminal of tail_mirror labelled apart",
        "tail_mirror layout check: PASS",
    ],
    "load_pair": [
        "ring      pass  1 closed ring (ntap on vdd) round 12 gates",
        "centroids pass  worst 0.000 um (dn against dp in the row at (-10.290, 0.000) um)",
        "dummies   pass  2/2 row ends on a dummy turned off by vdd",
        "sizes     pass  load_pair: pfet_g5v0d10v5 W/L 2.500/5.000 um, dn 4 and dp 4 fingers",
        "ends      pass  1/1 rows on one diffusion, 0/1 pairs alike at the ends, the pair at (-10.290, 0.000) um of 4 fingers "
        "a device cannot balance its ends",
        "ports     pass  5 labels on 5 nets, every terminal of load_pair labelled apart",
        "load_pair layout check: PASS",
    ],
}


@pytest.mark.parametrize("name", list(CLEAN))
def test_built_cell_passes(run, name):
    result = run(name)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == CLEAN[name]


@pytest.mark.parametrize("name, cell", [
    ("shifted", "input_pair"), ("mirrored", "input_pair"), ("rotated", "input_pair"), ("turned", "input_pair"),
    ("mirror_mirrored", "tail_mirror"),
])
def test_moved_cell_reads_the_same(run, name, cell):
    result = run(name)
    assert result.returncode == 0, result.stdout + result.stderr
    found, clean = lines(result), lines(run(cell))
    assert list(found) == RULES
    assert all(verdict == "pass" for verdict, _ in found.values())
    for rule in ("ring", "dummies", "sizes"):
        assert found[rule] == clean[rule]
    assert found["centroids"][1].startswith(clean["centroids"][1].split(" (")[0])


def test_shift_moves_the_named_row(run):
    assert "in the row at (-2.285, 0.005) um" in lines(run("shifted"))["centroids"][1]


# planted faults, each with the rules that must fail

FAULTS = {
    "ring_gap": {"ring"},
    "ring_slit": {"ring"},
    "ring_implant": {"ring"},
    # the dummies are tied to the ring, so they leave the supply with it
    "ring_renamed": {"ring", "dummies", "ports"},
    "ring_joined": {"ring", "dummies"},
    "ring_missing": {"ring", "dummies"},
    # the moved dummy leaves the row's right end to a real finger and forms a row of its own
    "dummy_outside": {"ring", "centroids", "dummies", "sizes", "ends", "ports"},
    "dummy_missing": {"dummies", "ends"},
    "drains_shorted": {"sizes", "ports"},
    "gates_one_name": {"sizes", "ports"},
    "diffusion_split": {"ends"},
    "tail_named_inp": {"ports"},
    "tail_unlabelled": {"ports"},
    # A A B B A A B B is alike at both ends, A B B A A B B A has centroids together
    "aabb": {"centroids"},
    "abba_repeated": {"ends"},
    "pair_uneven": {"centroids", "sizes", "ends"},
    # a narrower or longer finger also moves its own centre
    "finger_narrow": {"centroids", "sizes"},
    "finger_narrow_1nm": {"centroids", "sizes"},
    "finger_long_1nm": {"centroids", "sizes", "ends"},
    "a_off_1nm": {"centroids", "ends"},
}


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_fault_fails(run, name):
    assert set(failed(run(name))) == FAULTS[name]


@pytest.mark.parametrize("name, cell", [("mirror_narrow", "tail_mirror"), ("load_narrow", "load_pair")])
def test_narrow_finger_in_other_groups(run, name, cell):
    figures = failed(run(name), cell)
    assert set(figures) == {"centroids", "sizes"}
    assert "1 finger of W/L" in figures["sizes"]


@pytest.mark.parametrize("name, fault", [
    ("ring_gap", "tap at (-3.975, -1.485) um is not a closed loop, open at (10.965, 7.520) um, "
                 "20 gates in no closed ptap ring at (-1.790, 2.250) um"),
    ("ring_slit", "tap at (-3.975, -1.485) um is not a closed loop, open at (10.4655, 7.520) um"),
    ("ring_implant", "ring at (-3.975, -1.485) um is nsdm tap outside an n-well, 20 gates in a ring of nsdm tap "
                     "outside an n-well, not a ptap ring at (-1.790, 2.250) um"),
    ("ring_renamed", "ptap ring at (-3.975, -1.485) um on tail, not vss"),
    ("ring_joined", "ptap ring at (-3.975, -1.485) um on tail+vss, not vss"),
    ("ring_missing", "no tap in the block, 20 gates in no closed ptap ring at (-1.790, 2.250) um"),
    ("dummy_outside", "2 gates in no closed ptap ring at (26.880, 2.250) um, (28.170, 2.250) um"),
])
def test_ring_fault_named(run, name, fault):
    assert fault in failed(run(name))["ring"]


def test_ring_on_another_net_takes_its_dummies(run):
    figure = failed(run("ring_renamed"))["dummies"]
    assert figure.startswith("0/2 row ends on a dummy turned off by vss")
    assert ("left end of the row at (-2.290, 0.000) um has its dummy on tail rather than vss "
            "at (-1.790, 2.250) um") in figure


def test_missing_dummy_named(run):
    figure = failed(run("dummy_missing"))["dummies"]
    assert figure == ("1/2 row ends on a dummy turned off by vss, right end of the row at (-2.290, 0.000) um "
                      "has no dummy (a finger on dn, inn, tail) at (20.140, 2.250) um")


def test_missing_dummy_leaves_its_gate_count(run):
    assert lines(run("dummy_missing"))["ring"] == ("pass", "1 closed ring (ptap on vss) round 18 gates")


@pytest.mark.parametrize("name, worst", [
    ("aabb", "worst 5.160 um (dn against dp in the row at (-2.290, 0.000) um), dn off dp by (5.160, 0.000) um"),
    ("a_off_1nm", "worst 0.001 um (dn against dp in the row at (-2.290, 0.000) um), dn off dp by (-0.001, 0.000) um"),
])
def test_centroid_offset_named(run, name, worst):
    assert failed(run(name))["centroids"] == worst


def test_centroids_equal_after_a_common_shift(run):
    # every finger of both devices moved by the same 1 nm keeps the centroids together, but not the
    # distances to the ends of the diffusion, which did not move
    figures = failed(run("all_off_1nm"))
    assert list(figures) == ["ends"]
    assert lines(run("all_off_1nm"))["centroids"][1].startswith("worst 0.000 um")


@pytest.mark.parametrize("name, fault", [
    ("diffusion_split", "the row at (-2.290, 0.000) um lies on 3 diffusions"),
    ("abba_repeated", "the pair at (-2.290, 0.000) um sits unlike at the ends of its diffusion: dn has a finger "
                      "5.450 and 19.640 um from them where dp has 2.870 and 22.220 um"),
    ("dummy_missing", "the pair at (-2.290, 0.000) um sits unlike at the ends of its diffusion"),
])
def test_ends_fault_named(run, name, fault):
    assert fault in failed(run(name))["ends"]


def test_one_block_pair_named_but_passes(run):
    assert "of 4 fingers a device cannot balance its ends" in lines(run("load_pair"))["ends"][1]


@pytest.mark.parametrize("name, fault", [
    ("tail_named_inp", "label inp on 2 nets"),
    ("tail_unlabelled", "1 terminal net of the row at (-2.290, 0.000) um without a label"),
    ("gates_one_name", "has 4 labels on its gates, drains and source where it needs 5"),
])
def test_ports_fault_named(run, name, fault):
    assert fault in failed(run(name))["ports"]


def test_mirror_output_on_the_supply_fails(run):
    figures = failed(run("mirror_output_vss"), "tail_mirror")
    assert list(figures) == ["ports"]
    assert "label vss on 2 nets" in figures["ports"] and "has a drain labelled vss" in figures["ports"]


@pytest.mark.parametrize("name, fault", [
    ("finger_narrow", "1 finger of W/L 4.000/1.000 um at (0.790, 2.000) um"),
    ("finger_narrow_1nm", "1 finger of W/L 4.499/1.000 um at (0.790, 2.2495) um"),
    ("finger_long_1nm", "1 finger of W/L 4.500/1.001 um at (0.7905, 2.250) um"),
])
def test_resized_finger_named(run, name, fault):
    figure = failed(run(name))["sizes"]
    assert figure == (f"input_pair: nfet_g5v0d10v5 W/L 4.500/1.000 um, dn 8 and dp 8 fingers, {fault} "
                      "where the rest of the row is 4.500/1.000 um")


@pytest.mark.parametrize("name, fault", [
    ("drains_shorted", "has no common source and two drains of its own (sides on dn+dp, tail and dn+dp, tail)"),
    ("gates_one_name", "has both gates named inp"),
])
def test_pair_wiring_named(run, name, fault):
    assert f"the pair at (-2.290, 0.000) um {fault}" in failed(run(name))["sizes"]


def test_uneven_pair_named(run):
    figure = failed(run("pair_uneven"))["sizes"]
    assert figure.startswith("dn has 8 fingers and dp 10 in the pair at (-2.290, 0.000) um")
    assert "matches no group of the table" in figure


# table: each group against the row that draws it, one step past each size

@pytest.mark.parametrize("table, cell", [
    ("input_w_over", "input_pair"), ("input_l_under", "input_pair"), ("input_fingers", "input_pair"),
    ("input_device", "input_pair"), ("mirror_ratio", "tail_mirror"), ("mirror_reference", "tail_mirror"),
    ("load_w_under", "load_pair"),
])
def test_row_matching_no_group_fails(run, table, cell):
    figures = failed(run(cell, table), cell)
    assert set(figures) == {"sizes"}
    assert figures["sizes"].endswith("matches no group of the table")
    assert figures["sizes"].startswith("the row at (")


@pytest.mark.parametrize("table, cell", [
    ("input_w_over", "tail_mirror"), ("input_w_over", "load_pair"), ("mirror_ratio", "input_pair"),
    ("load_w_under", "tail_mirror"),
])
def test_other_groups_unaffected(run, table, cell):
    result = run(cell, table)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == CLEAN[cell]


# cannot run

@pytest.mark.parametrize("name, words", [
    ("empty", ["empty file"]),
    ("garbled", ["unreadable GDS"]),
    ("no_gates", ["no devices"]),
    ("no_labels", ["no labels"]),
])
def test_unreadable_layout(run, name, words):
    assert_cannot_run(run(name), *words)


def test_missing_layout(root, tmp_path):
    assert_cannot_run(check(root, root / "designs" / "comparator.toml", tmp_path / "absent.gds"), "no such file")


@pytest.mark.parametrize("table, words", [
    ("garbled", ["not a valid design table"]),
    ("no_groups", ["neither [array] nor any of the comparator's groups"]),
    ("input_only", ["tail_mirror", "missing"]),
])
def test_bad_table(run, table, words):
    assert_cannot_run(run("input_pair", table), *words)


def test_missing_table(root, layouts, tmp_path):
    assert_cannot_run(check(root, tmp_path / "absent.toml", layouts["input_pair"]), "cannot be read")


def test_array_table_keeps_the_array_checks(root, layouts):
    # a table with [array] goes to the capacitor-array checks, which find no capm here
    assert_cannot_run(check(root, root / "designs" / "cdac8.toml", layouts["input_pair"]), "no capm")


# rules on drawn-by-hand rows; nets are their own names

class Nets:
    def __init__(self, fingers=()):
        self.fingers = list(fingers)

    def name(self, net):
        return net

    def labels(self, net):
        return frozenset({net})


def finger(left, gate, sides, width=4500, length=1000, bottom=0):
    return Finger(db.Box(left, bottom, left + length, bottom + width), True, "n", "nfet_g5v0d10v5", gate, sides, 0,
                  width, length)


def pair_row(a, b, bottom=0):
    """A row with fingers of A at the lefts in a and of B at those in b, between two dummies."""
    fingers = [finger(-5000, "vss", ("vss", "vss"), bottom=bottom)]
    fingers += [finger(left, "inp", ("tail", "dp"), bottom=bottom) for left in a]
    fingers += [finger(left, "inn", ("tail", "dn"), bottom=bottom) for left in b]
    fingers.append(finger(90000, "vss", ("vss", "vss"), bottom=bottom))
    return pair.Row(sorted(fingers, key=lambda item: item.along()), 0, None)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_row_whatever_the_order(order):
    rows = [pair_row([0, 30000], [15000, 15001]), pair_row([0, 30000], [15000, 15003], bottom=20000)]
    result = pair.centroids(Nets(), rows[::order])
    assert not result.passed
    assert result.figure.startswith("worst 0.0015 um (dn against dp in the row at (-5.000, 20.000) um)")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_pair_whatever_the_order(order):
    fingers = [finger(0, "a", ("s", "da")), finger(10000, "a", ("s", "da")),
               finger(4000, "b", ("s", "db")), finger(6002, "b", ("s", "db")),
               finger(4000, "c", ("s", "dc")), finger(6006, "c", ("s", "dc"))]
    row = pair.Row(fingers[::order], 0, None)
    result = pair.centroids(Nets(), [row])
    assert result.figure.startswith("worst 0.003 um (da against dc")


@pytest.mark.parametrize("b, passed", [([15000, 15000], True), ([15000, 15001], False), ([14999, 15001], True)])
def test_centroid_exact(b, passed):
    # half a database unit apart still fails, because the sums are compared cross-multiplied
    assert pair.centroids(Nets(), [pair_row([0, 30000], b)]).passed is passed


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("widths, odd", [
    ([4500, 4500, 4500, 4499], "4.499/1.000"), ([4499, 4499, 4499, 4500], "4.500/1.000"),
])
def test_finger_apart_from_most_whatever_the_order(order, widths, odd):
    fingers = [finger(index * 2000, "inp" if index % 2 else "inn", ("tail", "dp" if index % 2 else "dn"), width=width)
               for index, width in enumerate(widths)]
    row = pair.Row(fingers[::order], 0, None)
    result = pair.sizes(Nets(fingers), [row], {})
    assert not result.passed
    assert f"1 finger of W/L {odd} um" in result.figure


def test_no_size_held_by_most():
    fingers = [finger(0, "inp", ("tail", "dp")), finger(2000, "inn", ("tail", "dn"), width=4499)]
    result = pair.sizes(Nets(fingers), [pair.Row(fingers, 0, None)], {})
    assert "no finger size held by most of the row at (0.000, 0.000) um" in result.figure


def test_rows_split_by_extent_across():
    fingers = [finger(0, "a", ("s", "d")), finger(2000, "a", ("s", "d"), width=4000, bottom=100),
               finger(0, "b", ("s", "d"), bottom=4500), finger(0, "c", ("s", "d"), bottom=9000)]
    found = pair.rows(Nets(fingers))
    # the second finger overlaps the first across the row, the third only touches it
    assert [len(row.fingers) for row in found] == [2, 1, 1]


@pytest.mark.parametrize("value, steps", [(4.5, 4500), (2.0, 2000), (4.501, 4501), (4.5005, None)])
def test_table_size_in_steps(value, steps):
    assert pair.steps(value) == steps


MIRROR = {"tail_mirror": {"device": "nfet_g5v0d10v5", "w": 2.0, "l": 2.0, "reference": 4, "ratio": 2}}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("reference, output, group", [(4, 8, "tail_mirror"), (4, 6, None), (8, 4, None)])
def test_mirror_matched_by_its_diode(order, reference, output, group):
    diode = pair.Device("ibias", frozenset({"vss", "ibias"}), [None] * reference)
    out = pair.Device("ibias", frozenset({"vss", "tail"}), [None] * output)
    assert pair.match([diode, out][::order], "nfet_g5v0d10v5", (2000, 2000), MIRROR) == group


def test_cell_named_after_another_group_fails(root, layouts, tmp_path):
    layout = db.Layout()
    layout.read(str(layouts["load_pair"]))
    layout.top_cell().name = "input_pair"
    renamed = tmp_path / "input_pair.gds"
    layout.write(str(renamed))
    figures = failed(check(root, root / "designs" / "comparator.toml", renamed))
    assert list(figures) == ["sizes"]
    assert "draws load_pair in the cell input_pair" in figures["sizes"]
