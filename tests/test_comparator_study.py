import math
import subprocess
import sys

import pytest

from conftest import ROOT, load_script
from roltile.model.transfer import ModelError

SCRIPT = ROOT / "studies/second_calculations/comparator.py"
study = load_script(SCRIPT, "comparator_study")
NFET, PFET = study.NFET, study.PFET
VDD = 3.3

NETLIST = f"""* comparator, extracted by Magic
.subckt comparator inp inn clk prst outp outn ibias vdd vss
X0 dp inp tail vss {NFET} ad=0.6 pd=4.8 as=0.6 ps=4.8 w={{pair_w}} l=1
X1 tail inp dp vss {NFET} ad=0.6 pd=4.8 as=0.6 ps=4.8 w=4.5 l=1
X2 dn inn tail vss {NFET} w=4.5 l=1
X3 tail inn dn vss {NFET} w=4.5 l=1
X4 dp dp vdd vdd {PFET} w=2.5 l=5
X5 vdd dn dn vdd {PFET} w=2.5 l=5
X6 dia dp fs vdd {PFET} w=4 l=2
X7 fs dn dib vdd {PFET} w=4 l=2
X8 dia clkb vss vss {NFET} w=1 l=0.5
X9 vss clkb dib vss {NFET} w=1 l=0.5
X10 xa dia vdd vdd {PFET} w=2 l=0.5
X11 vdd dib xb vdd {PFET} w=2 l=0.5
X12 xa xb vdd vdd {PFET} w=2 l=1
X13 xb xa vdd vdd {PFET} w=2 l=1
X14 xa xb ls vss {NFET} w=2 l=1
X15 ls xa xb vss {NFET} w=2 l=1
X16 outp xa vdd vdd {PFET} w=2 l=0.5
X17 outn xb vdd vdd {PFET} w=2 l=0.5
X18 outp xa vss vss {NFET} w=1 l=0.5
X19 vss xb outn vss {NFET} w=1 l=0.5
C0 xa xb 10f
C1 xa vss 4f
C2 dia dib 12f
C3 dia vdd 3f
C4 inp dp 2f
C5 inp tail 2.5f
C6 inp vss 3f
.ends comparator
"""


def netlist(tmp_path, text=None):
    path = tmp_path / "comparator.spice"
    path.write_text(NETLIST.format(pair_w=4.5) if text is None else text)
    return study.read_netlist(path)


# extracted netlist

def test_groups_are_found_in_either_orientation(tmp_path):
    found = netlist(tmp_path)
    assert [len(side) for side in found.groups["pair"]] == [2, 2]
    assert study.area(found.groups["pair"][0]) == pytest.approx(9.0)
    assert {device.name for device in found.groups["cross_nmos"][0]} == {"x14"}
    assert study.wiring(found.capacitors, "xa") == pytest.approx(14e-15)
    assert study.wiring(found.capacitors, "xa", "xb") == pytest.approx(10e-15)


@pytest.mark.parametrize("text, error", [
    (NETLIST.format(pair_w=4.5).replace("X0 dp inp tail", "X0 dp inx tail"), "the two sides of pair differ"),
    (NETLIST.format(pair_w=4.5).replace("X2 dn inn", "X2 dn inx").replace("X3 tail inn", "X3 tail inx"), "no pair"),
    (NETLIST.format(pair_w=4.0), "the two sides of pair differ"),
    (NETLIST.format(pair_w="4.5x"), "no readable w and l"),
    (NETLIST.format(pair_w=4.5).replace("C4 inp dp 2f", "C4 inp dp"), "no capacitor"),
    (NETLIST.format(pair_w=4.5).replace("ibias vdd vss", "vdd vss"), "no port ibias"),
])
def test_a_netlist_without_a_group_or_garbled_fails(tmp_path, text, error):
    with pytest.raises(ModelError, match=error):
        netlist(tmp_path, text)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        study.read_netlist(tmp_path / "none.spice")


def test_device_capacitance_doubles_what_joins_the_two_sides():
    values = {"capbd": 1e-15, "capbs": 2e-15, "cgdo": 0.5e-15, "cgso": 0.6e-15, "cgg": 4e-15}
    # drain on xa, gate on xb: junction and twice the overlap
    drain = study.Device("x14", "xa", "xb", "ls", NFET, 2, 1)
    assert study.device_capacitance(drain, values, "xa", "xb") == pytest.approx(1e-15 + 2 * 0.5e-15)
    # gate on xa, drain on xb: the whole gate and the drain overlap once more
    gate = study.Device("x15", "ls", "xa", "xb", NFET, 2, 1)
    assert study.device_capacitance(gate, values, "xa", "xb") == pytest.approx(4e-15 + 0.5e-15 + 0.6e-15 + 0.6e-15)
    # both ends rising together: nothing doubles
    assert study.device_capacitance(drain, values, "xa") == pytest.approx(1.5e-15)


def test_couplings_take_the_overlap_at_each_end_and_the_intrinsic_part_from_the_tail(tmp_path):
    found = netlist(tmp_path)
    values = {device: {"cgdo": 1e-15, "cgso": 1.2e-15, "cgs": -7e-15, "cgd": -0.01e-15} for device in found.groups["pair"][0]}
    coupled = study.couplings(found, values)
    # x0 has dp as drain, x1 as source
    assert coupled["dp"] == pytest.approx(2e-15 + 1e-15 + 1.2e-15 + 2 * 0.01e-15)
    assert coupled["tail"] == pytest.approx(2.5e-15 + 1.2e-15 + 1e-15 + 2 * 7e-15)
    assert coupled["dn"] == 0


# offset

def test_pelgrom_of_the_drawn_pair(tmp_path):
    found = netlist(tmp_path)
    # two fingers of 4.5 by 1 um a side
    assert study.pelgrom(8.2e-3, found.groups["pair"][0]) == pytest.approx(8.2 * math.sqrt(2) / 3)


def test_offset_shares_by_hand():
    shares, total = study.offset_shares(1.933, 2.4, 3.0, 0.2, 5.0)
    assert shares == {"pair": 1.933, "loads": pytest.approx(0.48), "latch": pytest.approx(0.6)}
    assert total == pytest.approx(math.sqrt(1.933 ** 2 + 0.48 ** 2 + 0.6 ** 2))


@pytest.mark.parametrize("ratio, gain", [(0.0, 5.0), (0.2, 0.0), (0.2, float("nan")), (-0.2, 5.0)])
def test_offset_shares_refuse_no_gain_or_ratio(ratio, gain):
    with pytest.raises(ModelError):
        study.offset_shares(1.9, 2.4, 3.0, ratio, gain)


def spread(sigma, count=40):
    """count values of exactly the given sample sigma, alternating about -4 mV."""
    base = [(-1) ** index for index in range(count)]
    scale = sigma / math.sqrt(sum(value * value for value in base) / (count - 1))
    return [-4 + value * scale for value in base]


def offset_run(tmp_path, values, span="10m"):
    run = tmp_path / "run"
    for sample, value in enumerate(values, 1):
        folder = run / "spec/offset" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"offset_mv = {value}\nband_mv = 0\nstep_mv = 0.1\ndecisions = 200\n")
        (folder / "run.sp").write_text(f"* run at tt\n.param vcm=1.5 span={span} cycles=201\n.end\n")
    return run


@pytest.fixture
def offset_case(tmp_path):
    found = netlist(tmp_path)
    values = {device: {"gm": 88e-6} for device in found.groups["pair"][0]}
    values |= {device: {"gm": 32e-6} for device in found.groups["loads"][0]}
    coefficients = {NFET: 8.2e-3, PFET: 12e-3}
    _, predicted = study.offset_shares(study.pelgrom(8.2e-3, found.groups["pair"][0]),
                                       study.pelgrom(12e-3, found.groups["loads"][0]),
                                       study.pelgrom(12e-3, found.groups["latch_pair"][0]), 32 / 176, 5.0)
    return found, values, coefficients, predicted


@pytest.mark.parametrize("factor, inside", [(0.99, True), (1.01, False)])
def test_offset_estimate_low_against_the_prediction(tmp_path, offset_case, factor, inside):
    found, values, coefficients, predicted = offset_case
    _, high = study.sampling.sigma_interval(1.0, 40)
    run = offset_run(tmp_path, spread(predicted / high / factor))
    assert study.offset(run, found, values, coefficients, 5.0, 8.0) is inside


@pytest.mark.parametrize("factor, inside", [(0.99, True), (1.01, False)])
def test_offset_estimate_high_against_the_prediction(tmp_path, offset_case, factor, inside):
    found, values, coefficients, predicted = offset_case
    low, _ = study.sampling.sigma_interval(1.0, 40)
    run = offset_run(tmp_path, spread(predicted / low * factor))
    assert study.offset(run, found, values, coefficients, 5.0, 8.0) is inside


def test_offset_with_a_missing_draw_fails(tmp_path):
    run = offset_run(tmp_path, spread(2.0, 39))
    with pytest.raises(ModelError, match="tt_sample_40"):
        study.offset_draws(run)


@pytest.mark.parametrize("text, error", [
    ("error: offset in tt_sample_7: the decisions go from 1 to 1\n", "the decisions go from 1 to 1"),
    ("offset_mv = nan\nstep_mv = 0.1\n", "not a finite number"),
    ("offset_mv = -3.1\n", "step_mv: not printed"),
])
def test_offset_with_a_garbled_draw_fails(tmp_path, text, error):
    run = offset_run(tmp_path, spread(2.0))
    (run / "spec/offset/tt_sample_7/post.log").write_text(text)
    with pytest.raises(ModelError, match=error):
        study.offset_draws(run)


@pytest.mark.parametrize("value, refused", [(-9.81, True), (-9.79, False), (9.81, True), (9.79, False)])
def test_an_offset_at_either_end_of_the_ramp_is_refused(tmp_path, value, refused):
    values = spread(2.0)
    values[4] = value
    run = offset_run(tmp_path, values)
    if refused:
        with pytest.raises(ModelError, match="ramp's end"):
            study.offset_draws(run)
    else:
        assert study.offset_draws(run)[4] == value


def test_an_offset_deck_without_its_ramp_fails(tmp_path):
    run = offset_run(tmp_path, spread(2.0))
    (run / "spec/offset/tt_sample_3/run.sp").write_text("* run at tt\n.end\n")
    with pytest.raises(ModelError, match="no span"):
        study.offset_draws(run)


# decision time

def test_decision_model_by_hand():
    predicted, terms = study.decision_model(36e-15, -0.3, 1.5, 20e-6, 100e-6, 120e-15, 600e-6, 5.0, 5.9e-3, 1.65)
    # 36 fF over 1.8 V at 20 uA; gain 100 uS x 1.8 V / 20 uA = 9; tau 120 fF / 600 uS
    assert terms["integration"] == pytest.approx(3.24e-9)
    assert terms["first_gain"] == pytest.approx(9.0)
    assert terms["handed"] == pytest.approx(9 * 5 * 5.9e-3)
    assert terms["tau"] == pytest.approx(0.2e-9)
    assert predicted == pytest.approx(3.24e-9 + 0.2e-9 * math.log(1.65 / 0.2655))


def test_decision_model_without_regeneration_past_the_swing():
    _, terms = study.decision_model(36e-15, 0.0, 1.5, 20e-6, 100e-6, 120e-15, 600e-6, 5.0, 0.1, 1.65)
    assert terms["regeneration"] == 0


@pytest.mark.parametrize("index, value", [(0, 0.0), (3, -20e-6), (2, -0.3), (6, float("nan"))])
def test_decision_model_refuses_a_term_that_is_not_positive(index, value):
    arguments = [36e-15, -0.3, 1.5, 20e-6, 100e-6, 120e-15, 600e-6, 5.0, 5.9e-3, 1.65]
    arguments[index] = value
    with pytest.raises(ModelError):
        study.decision_model(*arguments)


def test_handover_interpolates_halfway_to_the_metastable_point():
    # xa falls from 3.0 V at dia = 0 to 1.5 V, so the target is 2.25 V
    sweep = [(0.0, 3.0, 30e-6, {}), (1.0, 2.5, 29e-6, {}), (1.5, 2.0, 28e-6, {}), (2.0, 1.5, 27e-6, {})]
    assert study.handover(sweep, 1.5) == pytest.approx(1.25)
    with pytest.raises(ModelError, match="never falls"):
        study.handover(sweep[:2], 1.5)


def decision_run(tmp_path, text):
    folder = tmp_path / "run/spec/decision/tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)
    return tmp_path / "run"


@pytest.mark.parametrize("ratio, agrees", [(0.599, False), (0.601, True), (1.599, True), (1.601, False), (2.0, False),
                                           (0.5, False)])
def test_decision_just_inside_and_past_its_bounds(tmp_path, ratio, agrees):
    run = decision_run(tmp_path, f"decision_ns = {3.5 * ratio}\nwait_ns = 10\n")
    assert study.decision(run, 3.5e-9) is agrees


@pytest.mark.parametrize("text", ["error: decision: column 2: the wrong output rises\n", "decision_ns = inf\n"])
def test_decision_without_its_figure_fails(tmp_path, text):
    run = decision_run(tmp_path, text)
    with pytest.raises(ModelError, match="decision_ns"):
        study.decision(run, 3.5e-9)


# kickback

def test_charge_over_the_load_by_hand():
    coupled = {"dp": 10e-15, "dn": 1e-15, "tail": 50e-15}
    charge, change = study.passed(coupled, 7.5e-12, {"dp": 0.1, "dn": -0.05, "tail": 0.002})
    assert charge == pytest.approx(1.05e-15)
    assert change == pytest.approx(1.05e-15 / 7.5e-12)
    with pytest.raises(ModelError):
        study.passed(coupled, 0.0, {"dp": 0.1, "dn": 0.0, "tail": 0.0})


@pytest.mark.parametrize("values, expected", [([0.3, -0.5, 0.1], -0.5), ([-0.3, 0.5, -0.1], 0.5)])
def test_largest_keeps_the_sign_in_both_orders(values, expected):
    assert study.largest(values) == expected


def probe_rows(step=0.1):
    """time, inp, dp, dn, tail, dia, dib, clk, prst: prst falls at 1 ns, clk is high from 4 to 8 ns, dp and dn step with it."""
    rows = []
    for index in range(1001):
        high = 400 <= index < 800
        dia = -0.3 + 0.005 * (index - 400) if high else 0.0
        rows.append([index * 1e-11, 1.5059, 1.76 + step * high, 1.78 + step * high, 0.5, dia, dia - 0.01, VDD * high,
                     VDD * (index < 100)])
    return rows


def test_edges_and_steps_follow_the_probes():
    rows = probe_rows()
    times = study.edges(rows, VDD)
    assert list(times) == ["prst falls", "clk rises", "clk falls"]
    assert times["clk rises"] == pytest.approx(4e-9, abs=1e-11)
    moved = study.steps(rows, "dp", times)
    assert moved["clk rises"] == pytest.approx(0.1)
    assert moved["clk falls"] == pytest.approx(-0.1)
    preamplifier, start = study.clocked_levels(rows, times)
    assert preamplifier == pytest.approx(1.87)
    assert start == pytest.approx(-0.305)


@pytest.mark.parametrize("first, second, expected", [(0.1, -0.35, -0.25), (-0.35, 0.1, -0.25), (0.2, -0.35, 0.3),
                                                     (-0.35, 0.2, 0.3)])
def test_a_step_is_the_larger_excursion_in_both_orders(first, second, expected):
    rows = probe_rows()
    for row in rows:
        if 500 * 1e-11 <= row[0] < 600 * 1e-11:
            row[2] += first
        elif 600 * 1e-11 <= row[0] < 700 * 1e-11:
            row[2] += second
    moved = study.steps(rows, "dp", study.edges(rows, VDD))
    assert moved["clk rises"] == pytest.approx(expected)


def test_edges_without_the_clock_falling_fail():
    rows = [row for row in probe_rows() if row[0] < 7e-9]
    with pytest.raises(ModelError, match="clk falls"):
        study.edges(rows, VDD)


@pytest.fixture
def kickback_case(tmp_path):
    """A netlist, pair values, probes and a run whose bench waveform shows ratio times the hand figure."""
    found = netlist(tmp_path)
    values = {device: {"cgdo": 1e-15, "cgso": 1e-15, "cgs": -7e-15, "cgd": 0.0} for device in found.groups["pair"][0]}
    rows = probe_rows()
    times = study.edges(rows, VDD)
    load = (study.UNITS * study.UNIT_FF + study.WIRING_FF + 100) * 1e-15
    # dp steps 0.1 V through 2 fF of wiring and one overlap at each of the two fingers
    hand = 0.1 * (2e-15 + 2e-15) / load

    def write(ratio, printed=None):
        folder = tmp_path / "run/spec/kickback/tt"
        folder.mkdir(parents=True, exist_ok=True)
        (tmp_path / "run/spec/inputcap/tt").mkdir(parents=True, exist_ok=True)
        (tmp_path / "run/spec/inputcap/tt/run.log").write_text("cin_1p5v_ff = 100\n")
        lines = [f"{row[0]:.6e} {1.5059 + ratio * hand * (row[7] > 0):.9e} {row[7]:.3f}" for row in rows]
        (folder / "kickback.txt").write_text("\n".join(lines) + "\n")
        shown = abs(ratio * hand) * 1e3 if printed is None else printed
        (folder / "post.log").write_text(f"kickback_lsb = {shown / 11.71875}\nkickback_mv = {shown:.6g}\n")
        return tmp_path / "run"
    return found, values, rows, times, write


@pytest.mark.parametrize("ratio, agrees", [(0.599, False), (0.601, True), (1.0, True), (1.599, True), (1.601, False),
                                           (2.0, False), (0.5, False), (-1.0, False)])
def test_kickback_just_inside_and_past_its_bounds_a_factor_of_2_and_a_wrong_sign(kickback_case, ratio, agrees):
    found, values, rows, times, write = kickback_case
    assert study.kickback(write(ratio), found, values, rows, times) is agrees


def test_kickback_whose_figure_is_not_its_waveform_fails(kickback_case):
    found, values, rows, times, write = kickback_case
    with pytest.raises(ModelError, match="is not kickback_mv"):
        study.kickback(write(1.0, printed=1.0), found, values, rows, times)


def test_kickback_without_its_waveform_or_input_capacitance_fails(kickback_case):
    found, values, rows, times, write = kickback_case
    run = write(1.0)
    (run / "spec/kickback/tt/kickback.txt").unlink()
    with pytest.raises(ModelError, match="kickback.txt: no such file"):
        study.kickback(run, found, values, rows, times)
    (run / "spec/inputcap/tt/run.log").write_text("cin_0v_ff = 70\n")
    with pytest.raises(ModelError, match="cin_1p5v_ff"):
        study.kickback(run, found, values, rows, times)


@pytest.mark.parametrize("up, down, expected", [(0.4e-3, 0.3e-3, 0.4), (0.3e-3, 0.4e-3, -0.4)])
def test_signed_kickback_takes_the_larger_excursion_in_both_orders(tmp_path, up, down, expected):
    (tmp_path / "kickback.txt").write_text(f"0 1.5 0\n1e-9 {1.5 + up} 3.3\n2e-9 {1.5 - down} 0\n")
    assert study.signed_kickback(tmp_path) == pytest.approx(expected)


def test_the_probe_deck_writes_the_inner_nets_beside_the_bench(tmp_path):
    (tmp_path / "run.sp").write_text("* kickback\nXdut inp inn clk prst outp outn ibias vdd 0 comparator\n.control\n"
                                     "wrdata kickback.txt v(inp) v(clk)\n.endc\n.end\n")
    deck = study.probe_deck(tmp_path).splitlines()
    assert deck[4] == ("wrdata probes.txt v(inp) v(xdut.dp) v(xdut.dn) v(xdut.tail) v(xdut.dia) v(xdut.dib) "
                       "v(clk) v(prst)")
    (tmp_path / "run.sp").write_text("* kickback\nXdut inp inn clk prst outp outn ibias vdd 0 comparator\n.end\n")
    with pytest.raises(ModelError, match="0 wrdata lines"):
        study.probe_deck(tmp_path)


# operating point log

def test_the_operating_point_is_read_by_device(tmp_path):
    found = netlist(tmp_path)
    names = ["meta_xa", "meta_xb", "meta_dp", "meta_dn"]
    names += [f"meta_{device.name}_{parameter}" for device in study.meta_devices(found) for parameter in study.PARAMETERS]
    log = "\n".join(f"{name} = {index + 1}e-6" for index, name in enumerate(names)) + "\n"
    held = study.held_devices(found)
    width = 3 + len(held) * len(study.PARAMETERS)
    text = "\n".join(" ".join(str(level + index) for index in range(width)) for level in (0.0, 0.01)) + "\n"
    meta, sweep = study.read_point(log, text, found)
    assert meta["meta_xa"] == 1e-6
    level, xa, current, values = sweep[1]
    assert (level, xa, current) == (0.01, 1.01, -2.01)
    assert values[held[0]]["gm"] == 3.01
    with pytest.raises(study.spice.SpiceError, match="meta_dn"):
        study.read_point(log.replace("meta_dn", "meta_dq"), text, found)
    with pytest.raises(ModelError, match="finite numbers"):
        study.read_point(log, text.replace("1.01", "nan", 1), found)


def test_the_script_exits_2_on_a_missing_run(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--run", str(tmp_path / "none"), "--work", str(tmp_path / "work")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "no such file" in result.stderr


@pytest.mark.parametrize("results, status", [
    ({"decision": False, "offset": True, "kickback": True}, 0),
    ({"decision": True, "offset": True, "kickback": False}, 1),
    ({"kickback": False, "decision": False}, 1),
    ({"kickback": True, "decision": True, "offset": True}, 0),
])
def test_only_a_listed_miss_may_disagree(results, status):
    assert study.verdict(results, {"decision": "a reason", "offset": "another"}) == status


def test_a_decision_time_outside_its_bound_fails_the_script():
    assert "decision" not in study.MISSES
    assert study.verdict({"decision": False, "offset": True, "kickback": True}) == 1
