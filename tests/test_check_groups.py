import klayout.db as db
import pytest

from conftest import assert_cannot_run
from conftest import checker_lines as lines
from conftest import load_script
from conftest import run_checker as check
from roltile.check import pair, ports, ring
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
        "ring      pass  1 closed ring (ptap on vss) round 20 gates, 4/4 ring sides contacted, widest gap 0.270 um of "
        "licon and 0.230 um of mcon (pitch 0.340 and 0.360 um)",
        "centroids pass  worst 0.000 um (dn against dp in the row at (-2.290, 0.000) um)",
        "dummies   pass  2/2 row ends on a dummy turned off by vss",
        "sizes     pass  input_pair: nfet_g5v0d10v5 W/L 4.500/1.000 um, dn 8 and dp 8 fingers",
        "ends      pass  1/1 rows on one diffusion, 1/1 pairs alike at the ends",
        "ports     pass  6 labels on 6 nets, every terminal of input_pair labelled apart",
        "input_pair layout check: PASS",
    ],
    "tail_mirror": [
        "ring      pass  1 closed ring (ptap on vss) round 16 gates, 4/4 ring sides contacted, widest gap 0.170 um of "
        "licon and 0.205 um of mcon (pitch 0.340 and 0.360 um)",
        "centroids pass  worst 0.000 um (ibias against tail in the row at (-4.290, 0.000) um)",
        "dummies   pass  2/2 row ends on a dummy turned off by vss",
        "sizes     pass  tail_mirror: nfet_g5v0d10v5 W/L 2.000/2.000 um, ibias 4 and tail 8 fingers",
        "ends      pass  1/1 rows on one diffusion, 0/0 pairs alike at the ends",
        "ports     pass  3 labels on 3 nets, every terminal of tail_mirror labelled apart",
        "tail_mirror layout check: PASS",
    ],
    "load_pair": [
        "ring      pass  1 closed ring (ntap on vdd) round 12 gates, 4/4 ring sides contacted, widest gap 0.170 um of "
        "licon and 0.190 um of mcon (pitch 0.340 and 0.360 um)",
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


# contacts along the sides of the rings

BARE = {
    "input_pair_top_bare": ("input_pair", "the top side of the ptap ring at (-3.975, -1.485) um has a 28.060 um gap in its "
                                          "{cut} from (-3.565, 7.315) um to (24.495, 7.315) um"),
    "input_pair_right_bare": ("input_pair", "the right side of the ptap ring at (-3.975, -1.485) um has a 8.185 um gap in "
                                            "its {cut} from (24.700, -1.075) um to (24.700, 7.110) um"),
    "tail_mirror_left_bare": ("tail_mirror", "the left side of the ptap ring at (-5.975, -1.655) um has a 5.255 um gap in "
                                             "its {cut} from (-5.770, -1.245) um to (-5.770, 4.010) um"),
    "load_pair_bottom_bare": ("load_pair", "the bottom side of the ntap ring at (-11.915, -1.585) um has a 65.620 um gap "
                                           "in its {cut} from (-11.505, -1.380) um to (54.115, -1.380) um"),
}


@pytest.mark.parametrize("name", sorted(BARE))
def test_side_without_contacts_named(run, name):
    cell, fault = BARE[name]
    figures = failed(run(name), cell)
    assert list(figures) == ["ring"]
    assert "3/4 ring sides contacted" in figures["ring"]
    assert fault.format(cut="licon") + ", wider than the 0.340 um pitch" in figures["ring"]
    assert fault.format(cut="mcon") + ", wider than the 0.360 um pitch" in figures["ring"]


def test_ring_of_no_rectangle_cannot_be_read_and_fails(run):
    figures = failed(run("ring_bumped"))
    assert list(figures) == ["ring"]
    assert figures["ring"].endswith("ptap ring at (-3.975, -1.485) um is not a rectangle, so its sides cannot be read "
                                    "for contacts")


@pytest.mark.parametrize("name, cell, fault", [
    ("input_pair_top_licon_missing", "input_pair", "the top side of the ptap ring at (-3.975, -1.485) um has a 0.510 um gap "
     "in its licon from (10.380, 7.315) um to (10.890, 7.315) um, wider than the 0.340 um pitch"),
    ("input_pair_left_mcon_missing", "input_pair", "the left side of the ptap ring at (-3.975, -1.485) um has a 0.550 um "
     "gap in its mcon from (-3.770, 2.920) um to (-3.770, 3.470) um, wider than the 0.360 um pitch"),
    ("tail_mirror_bottom_licon_missing", "tail_mirror", "the bottom side of the ptap ring at (-5.975, -1.655) um has a "
     "0.510 um gap in its licon from (13.800, -1.450) um to (14.310, -1.450) um, wider than the 0.340 um pitch"),
    ("tail_mirror_right_mcon_missing", "tail_mirror", "the right side of the ptap ring at (-5.975, -1.655) um has a "
     "0.550 um gap in its mcon from (33.540, 1.285) um to (33.540, 1.835) um, wider than the 0.360 um pitch"),
    ("load_pair_left_licon_missing", "load_pair", "the left side of the ntap ring at (-11.915, -1.585) um has a 0.510 um "
     "gap in its licon from (-11.710, 1.880) um to (-11.710, 2.390) um, wider than the 0.340 um pitch"),
    ("load_pair_top_mcon_missing", "load_pair", "the top side of the ntap ring at (-11.915, -1.585) um has a 0.550 um gap "
     "in its mcon from (21.210, 5.315) um to (21.760, 5.315) um, wider than the 0.360 um pitch"),
])
def test_one_missing_contact_named(run, name, cell, fault):
    figures = failed(run(name), cell)
    assert list(figures) == ["ring"]
    # the one gap is the only fault
    assert figures["ring"].endswith(f"um), {fault}")


@pytest.mark.parametrize("name, widest", [("licon_at_pitch", "0.340 um of licon"), ("mcon_at_pitch", "0.360 um of mcon")])
def test_gap_of_one_pitch_passes(run, name, widest):
    result = run(name)
    assert result.returncode == 0, result.stdout + result.stderr
    verdict, figure = lines(result)["ring"]
    assert verdict == "pass"
    assert "4/4 ring sides contacted" in figure and widest in figure


@pytest.mark.parametrize("name, fault", [
    ("licon_past_pitch", "the left side of the ptap ring at (-3.975, -1.485) um has a 0.341 um gap in its licon from "
                         "(-3.770, 2.760) um to (-3.770, 3.101) um, wider than the 0.340 um pitch"),
    ("mcon_past_pitch", "the bottom side of the ptap ring at (-3.975, -1.485) um has a 0.361 um gap in its mcon from "
                        "(10.190, -1.280) um to (10.551, -1.280) um, wider than the 0.360 um pitch"),
])
def test_gap_of_one_pitch_and_1nm_fails(run, name, fault):
    figures = failed(run(name))
    assert list(figures) == ["ring"]
    assert figures["ring"].endswith(fault)


def test_pitch_from_the_kit_rules():
    # licon.3 and licon.2, ct.1_a and ct.2
    assert (ring.pitch("licon"), ring.pitch("mcon")) == (340, 360)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("pieces, start, stop, gap", [
    ([(100, 270), (440, 610), (1120, 1290)], 0, 1400, (510, 610, 1120)),
    ([(100, 270), (610, 780), (950, 1120)], 0, 1400, (340, 270, 610)),
    ([(200, 370), (540, 710)], 0, 1500, (790, 710, 1500)),
    ([(500, 670), (840, 1010)], 0, 1100, (500, 0, 500)),
    # overlapping pieces leave no gap between them
    ([(0, 300), (200, 500), (100, 250)], 0, 500, (0, 0, 0)),
    ([], 0, 28060, (28060, 0, 28060)),
])
def test_widest_gap_whatever_the_order(order, pieces, start, stop, gap):
    assert ring.widest_gap(pieces[::order], start, stop) == gap


@pytest.mark.parametrize("order", [1, -1])
def test_widest_side_whatever_the_order(order):
    gaps = [ring.Gap("ptap ring at (0, 0) um", side, cut, width, (0, 0), (width, 0))
            for side, cut, width in [("bottom", "licon", 170), ("top", "licon", 341), ("left", "licon", 290),
                                     ("bottom", "mcon", 190), ("right", "mcon", 245), ("top", "mcon", 230)]]
    found = ring.widest(gaps[::order])
    assert (found["licon"].side, found["licon"].width) == ("top", 341)
    assert (found["mcon"].side, found["mcon"].width) == ("right", 245)
    assert found["licon"].over and not found["mcon"].over


# the comparator's other cells and the whole block

@pytest.mark.parametrize("name, centroids, ports_figure", [
    ("latch_pair", "worst 0.000 um (dia against dib", "6 labels on 6 nets, every terminal of latch_pair labelled apart"),
    ("cross_pmos", "worst 0.000 um (xa against xb", "3 labels on 3 nets, every terminal of cross_pmos labelled apart"),
    ("cross_nmos", "worst 0.000 um (xa against xb", "4 labels on 4 nets, every terminal of cross_nmos labelled apart"),
    ("latch_pmos", "no matched row, 1 row of single devices not matched", "12 labels on 12 nets"),
    ("latch_nmos", "no matched row, 1 row of single devices not matched", "12 labels on 12 nets"),
    ("reset_nmos", "worst 0.000 um (dn against dp", "4 labels on 4 nets, every terminal of reset_nmos labelled apart"),
    ("reset_pmos", "worst 0.000 um (dn against dp", "4 labels on 4 nets, every terminal of reset_pmos labelled apart"),
])
def test_latch_cells_pass(run, name, centroids, ports_figure):
    result = run(name)
    assert result.returncode == 0, result.stdout + result.stderr
    found = lines(result)
    assert list(found) == RULES
    assert all(verdict == "pass" for verdict, _ in found.values())
    assert "4/4 ring sides contacted" in found["ring"][1]
    assert found["centroids"][1].startswith(centroids)
    assert found["sizes"][1].startswith(f"{name}: ")
    assert found["ports"][1].startswith(ports_figure)
    assert result.stdout.splitlines()[-1] == f"{name} layout check: PASS"


def test_comparator_passes(run, root):
    result = run("comparator")
    assert result.returncode == 0, result.stdout + result.stderr
    found = lines(result)
    assert list(found) == RULES
    assert all(verdict == "pass" for verdict, _ in found.values())
    assert found["ring"][1].startswith("10 closed rings (ntap on vdd, ptap on vss) round 164 gates, 40/40 ring sides "
                                       "contacted")
    assert found["centroids"][1].startswith("worst 0.000 um")
    assert found["centroids"][1].endswith(", 2 rows of single devices not matched")
    assert found["dummies"][1] == "20/20 row ends on a dummy turned off by vdd/vss"
    groups = [part.split(":")[0] for part in found["sizes"][1].split("; ")]
    assert sorted(groups) == sorted(["input_pair", "tail_mirror", "load_pair", "latch_pair", "cross_pmos", "cross_nmos",
                                     "latch_pmos", "latch_nmos", "reset_nmos", "reset_pmos"])
    assert "input_pair: nfet_g5v0d10v5 W/L 4.500/1.000 um, gate inn 8 and gate inp 8 fingers" in found["sizes"][1]
    assert found["ends"][1].startswith("10/10 rows on one diffusion, 1/5 pairs alike at the ends")
    assert result.stdout.splitlines()[-1] == "comparator layout check: PASS"


def test_comparator_without_the_input_pair_ring_fails(run):
    result = run("comparator_ring_deleted")
    figures = failed(result, "comparator")
    assert "ring" in figures
    assert any("in no closed ptap ring" in line for line in result.stdout.splitlines())
    assert "20 gates in no closed ptap ring at (-27.820, 13.185) um" in figures["ring"]
    assert figures["ring"].startswith("9 closed rings")


def test_comparator_with_a_resized_input_finger_fails(run):
    figures = failed(run("comparator_finger_resized"), "comparator")
    assert "sizes" in figures
    assert ("1 finger of W/L 4.000/1.000 um at (-25.240, 12.935) um where the rest of the row is 4.500/1.000 um"
            in figures["sizes"])


def test_truncated_comparator_cannot_run(run):
    assert_cannot_run(run("comparator_truncated"), "unreadable GDS")


def test_block_draws_every_group(run):
    figures = failed(run("block_of_one_pair"), "preamp")
    assert list(figures) == ["sizes"]
    assert figures["sizes"].endswith("no row of the block preamp draws tail_mirror, load_pair, latch_pair and 6 more")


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
    assert lines(run("dummy_missing"))["ring"] == ("pass", "1 closed ring (ptap on vss) round 18 gates, 4/4 ring sides "
                                                           "contacted, widest gap 0.270 um of licon and 0.230 um of mcon "
                                                           "(pitch 0.340 and 0.360 um)")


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
SINGLES = {
    "reset_nmos": {"device": "nfet_g5v0d10v5", "w": 2.0, "l": 0.5, "units": 1},
    "latch_nmos": {"device": "nfet_g5v0d10v5", "w": 2.0, "l": 0.5, "order": ["tail", "out", "tail", "inv"]},
}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("reference, output, group", [(4, 8, "tail_mirror"), (4, 6, None), (8, 4, None)])
def test_mirror_matched_by_its_diode(order, reference, output, group):
    diode = pair.Device("ibias", frozenset({"vss", "ibias"}), [None] * reference)
    out = pair.Device("ibias", frozenset({"vss", "tail"}), [None] * output)
    assert pair.match([diode, out][::order], "nfet_g5v0d10v5", (2000, 2000), MIRROR) == group


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("counts, group", [([2], "reset_nmos"), ([4], None), ([4, 2, 2], "latch_nmos"),
                                           ([2, 2, 2, 2], None), ([4, 2], None)])
def test_single_devices_matched_by_their_counts(order, counts, group):
    devices = [pair.Device(f"g{index}", frozenset({"vss", f"d{index}"}), [None] * count)
               for index, count in enumerate(counts)]
    assert pair.match(devices[::order], "nfet_g5v0d10v5", (2000, 500), SINGLES) == group


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("gates, crossed", [(("xb", "xa"), True), (("inp", "inn"), False), (("xa", "xb"), False),
                                            (("xb", "inn"), False)])
def test_cross_coupled_pair(order, gates, crossed):
    devices = [pair.Device(gates[0], frozenset({"vdd", "xa"}), []), pair.Device(gates[1], frozenset({"vdd", "xb"}), [])]
    assert ports.crossed(devices[::order]) is crossed


def test_cell_named_after_another_group_fails(root, layouts, tmp_path):
    layout = db.Layout()
    layout.read(str(layouts["load_pair"]))
    layout.top_cell().name = "input_pair"
    renamed = tmp_path / "input_pair.gds"
    layout.write(str(renamed))
    figures = failed(check(root, root / "designs" / "comparator.toml", renamed))
    assert list(figures) == ["sizes"]
    assert "draws load_pair in the cell input_pair" in figures["sizes"]


SWITCH = {"reset_nmos": {"device": "nfet_g5v0d10v5", "w": 2.0, "l": 0.5, "fingers": 4}}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sides, counts, group", [
    (({"mid", "dp"}, {"mid", "dn"}), (4, 4), "reset_nmos"),
    (({"mid", "dp"}, {"mid", "dn"}), (4, 2), None),
    (({"mid", "dp"}, {"mid", "dp"}), (4, 4), None),
    (({"mid", "dp"}, {"vss", "dn"}), (4, 4), None),
])
def test_switch_in_series_matched_as_a_pair(order, sides, counts, group):
    devices = [pair.Device("prst", frozenset(side), [None] * count) for side, count in zip(sides, counts)]
    assert pair.match(devices[::order], "nfet_g5v0d10v5", (2000, 500), SWITCH) == group


@pytest.mark.parametrize("order", [1, -1])
def test_diode_and_output_on_one_gate_are_no_switch(order):
    diode = pair.Device("ibias", frozenset({"vss", "ibias"}), [None] * 4)
    out = pair.Device("ibias", frozenset({"vss", "tail"}), [None] * 4)
    assert not pair.series([diode, out][::order])
