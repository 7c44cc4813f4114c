import math

import pytest

from conftest import ROOT, load_script
from roltile import kit
from roltile.model.transfer import ModelError

groups = load_script(ROOT / "studies/second_calculations/groups.py", "groups_study")

PAIR = """* input_pair, extracted by Magic
.subckt input_pair inp inn dp dn tail vss
X0 dp inp tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=4.8 as=0.6 ps=4.8 w={wa} l=1
X1 tail inp dp vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=4.8 as=0.6 ps=4.8 w=4.5 l=1
X2 dn inn tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=4.8 as=0.6 ps=4.8 w=4.5 l=1
X3 tail inn dn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=4.8 as=0.6 ps=4.8 w=4.5 l=1
X4 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=4.8 as=0.6 ps=4.8 w=4.5 l=1
C0 dp vss 1.2e-15
.ends input_pair
"""


def pair_run(tmp_path, values, netlist=PAIR.format(wa=4.5)):
    run = tmp_path / "run"
    for sample, value in enumerate(values, 1):
        folder = run / "spec/pair" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"some line\noffset_mv = {value}\n")
    path = tmp_path / "input_pair.spice"
    path.write_text(netlist)
    return run, path


def spread(sigma, count=40):
    """count values of exactly the given sample sigma, alternating about zero."""
    base = [(-1) ** index for index in range(count)]
    scale = sigma / math.sqrt(sum(value * value for value in base) / (count - 1))
    return [value * scale for value in base]


def test_pair_area_sums_both_sides_of_each_finger(tmp_path):
    _, path = pair_run(tmp_path, [])
    assert groups.pair_area(path) == pytest.approx(9.0)


def test_pair_area_refuses_unequal_devices(tmp_path):
    _, path = pair_run(tmp_path, [], PAIR.format(wa=4.0))
    with pytest.raises(ModelError, match="not two equal devices"):
        groups.pair_area(path)


def test_pair_area_refuses_a_garbled_size(tmp_path):
    _, path = pair_run(tmp_path, [], PAIR.format(wa="4.5x"))
    with pytest.raises(ModelError, match="no readable w and l"):
        groups.pair_area(path)


def test_pair_predicted_sigma_is_pelgrom(tmp_path):
    assert 8.2 * math.sqrt(2) / math.sqrt(9.0) == pytest.approx(3.8655, rel=1e-4)


@pytest.mark.parametrize("factor, inside", [(0.99, True), (1.01, False)])
def test_pair_estimate_low_against_the_prediction(tmp_path, factor, inside):
    # the prediction at the upper end of the estimate's interval
    predicted = 8.2 * math.sqrt(2) / 3.0
    _, high = groups.sampling.sigma_interval(1.0, 40)
    run, path = pair_run(tmp_path, spread(predicted / high / factor))
    assert groups.pair_offset(run, path) is inside


@pytest.mark.parametrize("factor, inside", [(0.99, True), (1.01, False)])
def test_pair_estimate_high_against_the_prediction(tmp_path, factor, inside):
    # the prediction at the lower end of the estimate's interval
    predicted = 8.2 * math.sqrt(2) / 3.0
    low, _ = groups.sampling.sigma_interval(1.0, 40)
    run, path = pair_run(tmp_path, spread(predicted / low * factor))
    assert groups.pair_offset(run, path) is inside


def test_pair_missing_sample_fails(tmp_path):
    run, path = pair_run(tmp_path, spread(2.0, 39))
    with pytest.raises(ModelError, match="tt_sample_40"):
        groups.pair_offset(run, path)


@pytest.mark.parametrize("text", ["offset_mv = nan\n", "offset_mv = 1.2.3\n", "nothing\n"])
def test_pair_garbled_sample_fails(tmp_path, text):
    run, path = pair_run(tmp_path, spread(2.0))
    (run / "spec/pair/tt_sample_7/run.log").write_text(text)
    with pytest.raises(groups.spice.SpiceError):
        groups.pair_offset(run, path)


@pytest.mark.parametrize("hand, bench, agrees", [
    (1.9401 * 1.0049, 1.9401, True),
    (1.9401 * 1.0051, 1.9401, False),
    (1.9401, 1.9401 * 1.0051, False),
    (1.9401, 1.9401 * 1.0049, True),
    (1.94, 0.97, False),
    (1.94, 1 / 1.94, False),
])
def test_ratio_bound_both_ways(hand, bench, agrees):
    assert groups.ratio_agrees(hand, bench) is agrees


@pytest.mark.parametrize("bench", [float("nan"), 0.0, -1.9, "1.94"])
def test_ratio_refuses_a_bad_figure(bench):
    with pytest.raises(ModelError):
        groups.ratio_agrees(1.94, bench)


MIRROR = """.subckt tail_mirror ibias tail vss
X0 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
X1 vss ibias ibias vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
X2 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
X3 vss ibias tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
X4 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
X5 vss ibias tail vss sky130_fd_pr__nfet_g5v0d10v5 w={w} l=2
X6 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
.ends tail_mirror
"""


@pytest.fixture
def mirror_files(tmp_path):
    def write(w=2):
        mirror, pair = tmp_path / "tail_mirror.spice", tmp_path / "input_pair.spice"
        mirror.write_text(MIRROR.format(w=w))
        pair.write_text(PAIR.format(wa=4.5))
        return mirror, pair
    return write


def test_mirror_hand_counts_both_orientations(tmp_path, mirror_files):
    mirror, pair = mirror_files()
    table = kit.corners(ROOT / "signoff/comparator.limits.toml")
    hand, drawn, reference, tail = groups.mirror_hand(mirror, pair, table, tmp_path / "work")
    # 4 output fingers over 2, less the output's lower drain voltage
    assert (drawn, reference) == (2.0, 2)
    assert 1.85 < hand < 2.0
    assert 0.2 < tail < 1.0


def test_mirror_hand_tail_falls_with_the_pair_current(tmp_path, mirror_files):
    mirror, pair = mirror_files()
    table = kit.corners(ROOT / "signoff/comparator.limits.toml")
    low = groups.mirror_hand(mirror, pair, table, tmp_path / "low", "tt", 1.0)[3]
    high = groups.mirror_hand(mirror, pair, table, tmp_path / "high", "tt", 4.0)[3]
    # four times the current in the pair device needs more gate voltage, so its source sits lower
    assert high < low


def test_mirror_hand_refuses_mixed_fingers(tmp_path, mirror_files):
    mirror, pair = mirror_files(w=3)
    with pytest.raises(ModelError, match="not one unit"):
        groups.mirror_hand(mirror, pair, {}, tmp_path / "work")


def test_mirror_netlist_missing(tmp_path, mirror_files):
    _, pair = mirror_files()
    with pytest.raises(ModelError, match="no such file"):
        groups.mirror_hand(tmp_path / "absent.spice", pair, {}, tmp_path / "work")


@pytest.mark.parametrize("line, words", [
    ("X9 dp inp tail sky130_fd_pr__nfet_g5v0d10v5 w=4.5 l=1", "no instance of four nodes"),
    ("X9 dp inp tail vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.5 l=1", "no instance of four nodes"),
    ("X9 dp inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4.5 l=1 m=2", "m on"),
    ("X9 dp inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4.5 l=1 nf=2", "nf on"),
    ("X9 dp inp tail vss sky130_fd_pr__nfet_g5v0d10v5 l=1", "no readable w and l"),
    ("M9 dp inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4.5 l=1", "no instance of four nodes"),
    ("X9 dp inp tail vss nfet_g5v0d10v5 w=4.5 l=1", "no instance of four nodes"),
])
def test_transistor_line_never_skipped(tmp_path, line, words):
    path = tmp_path / "input_pair.spice"
    path.write_text(PAIR.format(wa=4.5).replace(".ends", line + "\n.ends"))
    with pytest.raises(ModelError, match=words):
        groups.transistors(path)


def mirror_run(tmp_path, ratio, tails):
    run = tmp_path / "run"
    for corner, tail in tails.items():
        folder = run / "spec/mirror" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"ratio = {ratio}\ntail_v = {tail}\n")
    return run


@pytest.mark.parametrize("corner", groups.CORNERS)
@pytest.mark.parametrize("tail_apart, sizes, agrees", [
    (0.0, {"reference": 4, "ratio": 2}, True),
    (0.0019, {"reference": 4, "ratio": 2}, True),
    (-0.0019, {"reference": 4, "ratio": 2}, True),
    (0.0021, {"reference": 4, "ratio": 2}, False),
    (-0.0021, {"reference": 4, "ratio": 2}, False),
    (0.0, {"reference": 4, "ratio": 3}, False),
    (0.0, {"reference": 2, "ratio": 2}, False),
])
def test_mirror_ratio_holds_tail_and_table(tmp_path, monkeypatch, corner, tail_apart, sizes, agrees):
    monkeypatch.setattr(groups, "mirror_hand", lambda *arguments: (1.94, 2.0, 4, 0.5))
    tails = {name: 0.5 + (tail_apart if name == corner else 0.0) for name in groups.CORNERS}
    run = mirror_run(tmp_path, 1.94, tails)
    assert groups.mirror_ratio(run, tmp_path, {}, tmp_path / "work", sizes) is agrees


def test_mirror_ratio_needs_every_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(groups, "mirror_hand", lambda *arguments: (1.94, 2.0, 4, 0.5))
    run = mirror_run(tmp_path, 1.94, {"tt": 0.5, "ss_cold": 0.5})
    with pytest.raises(ModelError, match="ff_hot"):
        groups.mirror_ratio(run, tmp_path, {}, tmp_path / "work", {"reference": 4, "ratio": 2})


def test_pair_area_refuses_another_model(tmp_path):
    _, path = pair_run(tmp_path, [], PAIR.format(wa=4.5).replace("X0 dp inp tail vss sky130_fd_pr__nfet", "X0 dp inp tail vss sky130_fd_pr__pfet"))
    with pytest.raises(ModelError, match="where the pair's sigma is that of"):
        groups.pair_area(path)
