import shutil
import subprocess
import sys

import pytest

from conftest import load_script
from roltile import build, design
from roltile.check.array import DUMMY, TERMINATION
from roltile.model import gradient, transfer
from roltile.model.gradient import Figure, GradientError, Unit, Worst

FEMTO = 1e-15


# hand calculation on a 3 x 3 array at 10 um pitch, centre (10, 10) um, 10 fF units and
# G = 0.01 per um, so that one pitch off the centre is exactly 10 %

def hand_units():
    units = [
        Unit(10, 0, "b0", 10 * FEMTO),
        Unit(20, 10, "b1", 10 * FEMTO),
        Unit(20, 20, "b1", 10 * FEMTO),
        Unit(0, 20, TERMINATION, 10 * FEMTO),
    ]
    dummies = [(0, 0), (20, 0), (0, 10), (10, 10), (10, 20)]
    return units + [Unit(x, y, DUMMY, 10 * FEMTO) for x, y in dummies]


CENTRE = (10.0, 10.0)
HAND_G = 0.01


def test_hand_weights_along_x():
    # b1 at dx = +10 twice: 2 x 11 fF; b0 at dx = 0: 10 fF; termination at dx = -10: 9 fF
    weights, termination = gradient.weights(hand_units(), CENTRE, [0.0, 0.0], HAND_G, 0)
    assert weights == pytest.approx([10 * FEMTO, 22 * FEMTO], rel=1e-12)
    assert termination == pytest.approx(9 * FEMTO, rel=1e-12)


def test_hand_weights_along_y():
    # b1 at dy = 0 and +10: 10 + 11 fF; b0 at dy = -10: 9 fF; termination at dy = +10: 11 fF
    weights, termination = gradient.weights(hand_units(), CENTRE, [0.0, 0.0], HAND_G, 90)
    assert weights == pytest.approx([9 * FEMTO, 21 * FEMTO], rel=1e-12)
    assert termination == pytest.approx(11 * FEMTO, rel=1e-12)


def test_hand_codes_dnl_and_inl_along_x():
    # 10 + 22 + 9 + 9 fF = 50 fF; steps of 10, 12 and 10 fF against an endpoint LSB of 32/3 fF
    codes = gradient.codes(hand_units(), CENTRE, [0.0, 0.0], 9 * FEMTO, HAND_G, 0)
    assert codes == pytest.approx([0.0, 0.6, 1.32, 1.92], abs=1e-12)
    assert transfer.dnl(codes) == pytest.approx([-0.0625, 0.125, -0.0625], abs=1e-12)
    assert transfer.inl(codes) == pytest.approx([0.0, -0.0625, 0.0625, 0.0], abs=1e-12)
    found = gradient.figure(hand_units(), CENTRE, [0.0, 0.0], 9 * FEMTO, HAND_G, 0)
    assert (found.dnl, found.inl) == pytest.approx((0.125, 0.0625), abs=1e-12)


def test_hand_codes_dnl_and_inl_along_y():
    # 9 + 21 + 11 + 9 fF = 50 fF; steps of 9, 12 and 9 fF against an endpoint LSB of 10 fF
    codes = gradient.codes(hand_units(), CENTRE, [0.0, 0.0], 9 * FEMTO, HAND_G, 90)
    assert codes == pytest.approx([0.0, 0.54, 1.26, 1.8], abs=1e-12)
    assert transfer.dnl(codes) == pytest.approx([-0.1, 0.2, -0.1], abs=1e-12)
    assert transfer.inl(codes) == pytest.approx([0.0, -0.1, 0.1, 0.0], abs=1e-12)


def test_hand_wiring_adds_unscaled():
    # 2 fF on each bit: b0 12 fF, b1 22 + 2 = 24 fF, so every step is 12 fF; 12 + 24 + 9 + 5 fF = 50 fF
    codes = gradient.codes(hand_units(), CENTRE, [2 * FEMTO, 2 * FEMTO], 5 * FEMTO, HAND_G, 0)
    assert codes == pytest.approx([0.0, 0.72, 1.44, 2.16], abs=1e-12)
    assert transfer.dnl(codes) == pytest.approx([0.0, 0.0, 0.0], abs=1e-12)


def test_hand_sweep_picks_the_worst_angle():
    found = gradient.worst(gradient.sweep(hand_units(), CENTRE, [0.0, 0.0], 9 * FEMTO, HAND_G, (0, 90)))
    assert found == Worst(pytest.approx(0.2, abs=1e-12), 90, pytest.approx(0.1, abs=1e-12), 90)


def test_no_gradient_leaves_ideal_units_exact():
    found = gradient.figure(hand_units(), CENTRE, [0.0, 0.0], 9 * FEMTO, 0.0, 45)
    assert (found.dnl, found.inl) == pytest.approx((0.0, 0.0), abs=1e-12)


def test_default_angles():
    assert gradient.ANGLES == (0, 15, 30, 45, 60, 75, 90, 105, 120, 135, 150, 165)
    assert gradient.GRADIENT == 2e-4


@pytest.mark.parametrize("units, couplings", [
    ([Unit(10, 0, "b2", 10 * FEMTO)], [0.0, 0.0]),
    ([Unit(10, 0, "b0", -10 * FEMTO)], [0.0, 0.0]),
    ([Unit(10, 0, "b0", float("nan"))], [0.0, 0.0]),
    ([Unit(10, 0, "b0", 10 * FEMTO)], [0.0, -FEMTO]),
    ([Unit(10, 0, "b0", 10 * FEMTO)], [0.0, float("inf")]),
    ([Unit(10, 0, "b0", 10 * FEMTO)], ["1e-15", 0.0]),
    ([Unit(float("nan"), 0, "b0", 10 * FEMTO)], [0.0, 0.0]),
])
def test_bad_model_input_fails(units, couplings):
    with pytest.raises(GradientError):
        gradient.weights(units, CENTRE, couplings, HAND_G, 0)


def test_factor_below_zero_fails():
    # 200 um off the centre at 1 % per um
    with pytest.raises(GradientError):
        gradient.weights([Unit(-190, 10, "b0", 10 * FEMTO)], CENTRE, [0.0], HAND_G, 0)


# the worst over angles

@pytest.mark.parametrize("values, expected", [
    ([(0, 0.3), (15, -0.4)], (0.4, 15)),
    ([(0, -0.4), (15, 0.3)], (0.4, 0)),
    ([(0, -0.3), (15, 0.4)], (0.4, 15)),
    ([(0, 0.4), (15, -0.3)], (0.4, 0)),
])
def test_worst_angle_in_both_orders_and_signs(values, expected):
    assert gradient.worst_angle(values) == pytest.approx(expected)


def test_worst_dnl_and_inl_at_their_own_angles():
    figures = [Figure(0, 0.2, 0.7), Figure(45, 0.9, 0.1), Figure(90, 0.3, 0.6)]
    assert gradient.worst(figures) == Worst(0.9, 45, 0.7, 0)
    assert gradient.worst(list(reversed(figures))) == Worst(0.9, 45, 0.7, 0)


def test_flat_sweep_reports_the_smaller_angle():
    assert gradient.worst_angle([(30, 0.2), (0, 0.2 - 1e-13)]) == (0.2, 0)
    assert gradient.worst_angle([(30, 0.2), (0, 0.2 - 1e-6)]) == (0.2, 30)


def test_worst_of_nothing_fails():
    with pytest.raises(transfer.ModelError):
        gradient.worst_angle([])


# gate limits

ROW_ORDER = Worst(1.18, 90, 0.59, 90)


@pytest.mark.parametrize("dnl, passed", [(0.499, True), (0.5, True), (0.501, False)])
def test_dnl_limit(dnl, passed):
    failed = gradient.verdict(Worst(dnl, 0, 0.1, 0), ROW_ORDER)
    assert (failed == []) is passed
    if not passed:
        assert failed == [f"fail: library worst DNL {dnl:.3f} LSB is past 0.5 LSB"]


@pytest.mark.parametrize("inl, passed", [(0.499, True), (0.5, True), (0.501, False)])
def test_inl_limit(inl, passed):
    failed = gradient.verdict(Worst(0.1, 0, inl, 0), Worst(1.18, 90, 0.9, 90))
    assert (failed == []) is passed
    if not passed:
        assert failed == [f"fail: library worst INL {inl:.3f} LSB is past 0.5 LSB"]


def test_just_past_the_limit_shows_its_digits():
    failed = gradient.verdict(Worst(0.5000004, 0, 0.1, 0), ROW_ORDER)
    assert failed == ["fail: library worst DNL 0.5000004 LSB is past 0.5 LSB"]


def test_equal_to_row_order_fails():
    failed = gradient.verdict(Worst(0.3, 0, 0.2, 0), Worst(0.3, 90, 0.2, 90))
    assert failed == ["fail: library worst DNL 0.300 LSB is not below row order 0.300 LSB",
                      "fail: library worst INL 0.200 LSB is not below row order 0.200 LSB"]


def test_just_below_row_order_passes():
    assert gradient.verdict(Worst(0.2999, 0, 0.1999, 0), Worst(0.3, 90, 0.2, 90)) == []


def test_above_row_order_and_past_the_limit():
    failed = gradient.verdict(ROW_ORDER, Worst(0.1, 0, 0.07, 0))
    assert failed == ["fail: library worst DNL 1.180 LSB is past 0.5 LSB",
                      "fail: library worst DNL 1.180 LSB is not below row order 0.100 LSB",
                      "fail: library worst INL 0.590 LSB is past 0.5 LSB",
                      "fail: library worst INL 0.590 LSB is not below row order 0.070 LSB"]


def test_close_figures_keep_their_difference():
    failed = gradient.verdict(Worst(0.30004, 0, 0.1, 0), Worst(0.3, 90, 0.2, 90))
    assert failed == ["fail: library worst DNL 0.30004 LSB is not below row order 0.30000 LSB"]


def test_nan_figure_fails():
    assert len(gradient.verdict(Worst(float("nan"), 0, 0.1, 0), ROW_ORDER)) == 2


# extracted netlist

@pytest.fixture(scope="session")
def netlist_text(cases):
    return (cases / "gradient_array4.spice").read_text()


def test_committed_netlist_is_generated(cases, netlist_text):
    assert load_script(cases / "gradient_array4.py", "gradient_array4").text() == netlist_text


def test_netlist_devices_and_capacitors(cases):
    netlist = gradient.read_netlist(cases / "gradient_array4.spice")
    counts = {pair: len(sizes) for pair, sizes in netlist.devices.items()}
    assert counts == {("top", "b3"): 8, ("top", "b2"): 4, ("top", "b1"): 2, ("top", "b0"): 1,
                      ("top", "vss"): 1, ("vss", "vss"): 33}
    assert all(sizes == [(4.0, 4.0)] * len(sizes) for sizes in netlist.devices.values())
    assert netlist.couplings == pytest.approx({"b0": 1.5e-15, "b1": 3e-15, "b2": 6e-15, "b3": 12e-15,
                                               "vdd": 0.4e-15, "vss": 5e-15}, rel=1e-12)


@pytest.mark.parametrize("text, value", [("1.7564e-13", 1.7564e-13), ("175.64f", 1.7564e-13), ("0.17564p", 1.7564e-13),
                                         ("2", 2.0), ("1meg", 1e6), ("3.5fF", 3.5e-15)])
def test_spice_numbers(text, value):
    assert gradient.spice_number(text) == pytest.approx(value, rel=1e-12)


def write(tmp_path, text, name="netlist.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("old, new", [
    ("Cw4 b3 top 8e-15", "Cw4 b3 top 8e-1x5"),
    ("Cw4 b3 top 8e-15", "Cw4 b3 top nan"),
    ("Cw4 b3 top 8e-15", "Cw4 b3 top inf"),
    ("Cw4 b3 top 8e-15", "Cw4 b3 top -8e-15"),
    ("Cw4 b3 top 8e-15", "Cw4 b3 top"),
    ("Cw6 b3 vss 1e-14", "Cw6 b3 vss 1e-14 extra"),
    ("Cw6 b3 vss 1e-14", "Cw6 b3 vss 1e999"),
    ("X0 top b3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4", "X0 top b3 sky130_fd_pr__cap_mim_m3_1 l=4 w=four"),
    ("X0 top b3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4", "X0 top b3 sky130_fd_pr__cap_mim_m3_1 l=4 w=nan"),
    ("X0 top b3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4", "X0 top b3 sky130_fd_pr__cap_mim_m3_1 l=4"),
    ("X0 top b3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4", "X0 top b3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4 m=2"),
    ("X0 top b3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4", "X0 top b3 vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4"),
    ("X0 top b3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4", "X0 top b3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4 stray"),
    ("X0 top b3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4", "X0 sky130_fd_pr__cap_mim_m3_1"),
    ("Cw6 b3 vss 1e-14", "R0 b3 b3.1 12.5"),
    ("Cw6 b3 vss 1e-14", ".include other.spice"),
    (".subckt array4", "+ l=4\n.subckt array4"),
])
def test_garbled_netlist_fails(tmp_path, netlist_text, old, new):
    assert old in netlist_text
    with pytest.raises(GradientError):
        gradient.read_netlist(write(tmp_path, netlist_text.replace(old, new, 1)))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(GradientError, match="no such file"):
        gradient.read_netlist(tmp_path / "absent.spice")


def test_netlist_without_mim_fails(tmp_path, netlist_text):
    text = "\n".join(line for line in netlist_text.splitlines() if "cap_mim" not in line and not line.startswith("+"))
    with pytest.raises(GradientError, match="no sky130_fd_pr__cap_mim_m3_1"):
        gradient.read_netlist(write(tmp_path, text))


def test_nested_netlist_fails(tmp_path, netlist_text):
    text = netlist_text + ".subckt unit a b\nX0 a b sky130_fd_pr__cap_mim_m3_1 l=4 w=4\n.ends unit\nXu top b0 unit\n"
    with pytest.raises(GradientError, match="flat netlist"):
        gradient.read_netlist(write(tmp_path, text))


# GDS and netlist together, on the layout checker's 4-bit array

@pytest.fixture(scope="session")
def arrays(cases, tmp_path_factory):
    drawings = load_script(cases / "checker_cases.py", "checker_cases")
    folder = tmp_path_factory.mktemp("gradient")
    return {name: drawings.write(name, folder / f"{name}.gds")
            for name in ("clean", "b3_worse", "bit_short", "top_short_b0", "open_bit")}


@pytest.fixture(scope="session")
def gate(root, cases):
    def gate(library, baseline, library_netlist=None, baseline_netlist=None):
        netlist = cases / "gradient_array4.spice"
        command = [sys.executable, "-m", "roltile.model.gradient", str(cases / "array4.toml"),
                   "--library", str(library), str(library_netlist or netlist),
                   "--baseline", str(baseline), str(baseline_netlist or netlist)]
        return subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=120)
    return gate


def test_clean_array_loads(cases, arrays):
    placement = gradient.load(cases / "array4.toml", arrays["clean"], cases / "gradient_array4.spice")
    assert placement.name == "array4"
    assert placement.centre == pytest.approx((18.6, 18.6), abs=1e-9)
    owners = sorted(unit.owner for unit in placement.units)
    assert owners == ["b0"] + ["b1"] * 2 + ["b2"] * 4 + ["b3"] * 8 + ["term"]
    # kit tt area model: 2 fF/um2 on 4.15 um squared
    assert all(unit.capacitance == pytest.approx(34.445e-15, rel=1e-3) for unit in placement.units)
    assert {(round(unit.x, 3), round(unit.y, 3)) for unit in placement.units if unit.owner == "b0"} == {(18.6, 18.6)}
    assert {(round(unit.x, 3), round(unit.y, 3)) for unit in placement.units if unit.owner == "term"} == {(31.0, 6.2)}
    assert placement.couplings == pytest.approx([1.5e-15, 3e-15, 6e-15, 12e-15], rel=1e-12)
    assert placement.c_par == pytest.approx(5.4e-15, rel=1e-12)


def assert_passes(result, library, baseline):
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith(library)
    assert lines[1].startswith(baseline)
    assert lines[-1] == "gradient gate: PASS"


def test_gate_passes_against_a_worse_placement(gate, arrays):
    assert_passes(gate(arrays["clean"], arrays["b3_worse"]), "library array4: worst DNL 0.000 LSB at ", "row order array4: worst DNL ")


def test_gate_fails_against_itself(gate, arrays):
    result = gate(arrays["clean"], arrays["clean"])
    assert result.returncode == 1, result.stdout + result.stderr
    assert "not below row order" in result.stdout
    assert result.stdout.splitlines()[-1] == "gradient gate: FAIL"


def test_gate_fails_when_the_placements_swap(gate, arrays):
    result = gate(arrays["b3_worse"], arrays["clean"])
    assert result.returncode == 1, result.stdout + result.stderr
    assert "fail: library worst DNL" in result.stdout
    assert result.stdout.splitlines()[-1] == "gradient gate: FAIL"


def cannot_run(result):
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr.startswith("error:")
    assert "gradient gate" not in result.stdout
    return result.stderr


def test_more_units_than_devices(gate, arrays, tmp_path, netlist_text):
    netlist = write(tmp_path, netlist_text.replace("X0 top b3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4\n", ""))
    message = cannot_run(gate(arrays["clean"], arrays["b3_worse"], library_netlist=netlist))
    assert "b3: 8 units" in message and "against 7 " in message


def test_more_devices_than_units(gate, arrays):
    message = cannot_run(gate(arrays["bit_short"], arrays["b3_worse"]))
    assert "b3: 7 units" in message and "against 8 " in message


def test_termination_count(gate, arrays, tmp_path, netlist_text):
    netlist = write(tmp_path, netlist_text.replace("X15 top vss", "X15 top vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4\nX50 top vss", 1))
    message = cannot_run(gate(arrays["clean"], arrays["b3_worse"], baseline_netlist=netlist))
    assert "term: 1 units" in message and "against 2 " in message


def test_device_of_another_size(gate, arrays, tmp_path, netlist_text):
    netlist = write(tmp_path, netlist_text.replace("X8 top b2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4", "X8 top b2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4.002"))
    message = cannot_run(gate(arrays["clean"], arrays["b3_worse"], library_netlist=netlist))
    assert "b2: capm sizes" in message


def test_device_within_one_dbu(cases, arrays, tmp_path, netlist_text):
    netlist = write(tmp_path, netlist_text.replace("X8 top b2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4", "X8 top b2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4.001"))
    placement = gradient.load(cases / "array4.toml", arrays["clean"], netlist)
    assert len(placement.units) == 16


def test_device_on_other_nets(gate, arrays, tmp_path, netlist_text):
    netlist = write(tmp_path, netlist_text.replace("X48 vss vss", "X48 top vdd"))
    assert "(top, vdd)" in cannot_run(gate(arrays["clean"], arrays["b3_worse"], library_netlist=netlist))


@pytest.mark.parametrize("name", ["top_short_b0", "open_bit"])
def test_faulty_unit_cannot_run(gate, arrays, name):
    cannot_run(gate(arrays[name], arrays["b3_worse"]))


def test_missing_netlist_cannot_run(gate, arrays, tmp_path):
    assert "no such file" in cannot_run(gate(arrays["clean"], arrays["b3_worse"], library_netlist=tmp_path / "absent.spice"))


def test_missing_gds_cannot_run(gate, arrays, tmp_path):
    assert "no such file" in cannot_run(gate(tmp_path / "absent.gds", arrays["b3_worse"]))


@pytest.mark.parametrize("old, new", [("Cw4 b3 top 8e-15", "Cw4 b3 top 8e-1x5"), ("Cw4 b3 top 8e-15", "Cw4 b3 top nan")])
def test_garbled_netlist_cannot_run(gate, arrays, tmp_path, netlist_text, old, new):
    netlist = write(tmp_path, netlist_text.replace(old, new))
    cannot_run(gate(arrays["clean"], arrays["b3_worse"], baseline_netlist=netlist))


@pytest.mark.parametrize("side", ["library_netlist", "baseline_netlist"])
def test_bit_without_wiring_cannot_run(gate, arrays, tmp_path, netlist_text, side):
    netlist = write(tmp_path, netlist_text.replace("Cw1 b0 top 1.5e-15\n", ""))
    message = cannot_run(gate(arrays["clean"], arrays["b3_worse"], **{side: netlist}))
    assert "no capacitor between top and b0;" in message


def test_wiring_in_either_net_order_counts(cases, arrays, tmp_path, netlist_text):
    # b3 has 8 fF as "b3 top" and 4 fF as "top b3"; either line alone still gives b3 its wiring
    for line, left in (("Cw4 b3 top 8e-15\n", 4e-15), ("Cw5 top b3 4e-15\n", 8e-15)):
        netlist = write(tmp_path, netlist_text.replace(line, ""))
        placement = gradient.load(cases / "array4.toml", arrays["clean"], netlist)
        assert placement.couplings[3] == pytest.approx(left, rel=1e-12)


def test_bit_without_either_line_cannot_run(cases, arrays, tmp_path, netlist_text):
    netlist = write(tmp_path, netlist_text.replace("Cw4 b3 top 8e-15\n", "").replace("Cw5 top b3 4e-15\n", ""))
    with pytest.raises(GradientError, match="no capacitor between top and b3;"):
        gradient.load(cases / "array4.toml", arrays["clean"], netlist)


@pytest.mark.parametrize("value, message", [
    ("0", "no capacitor between top and b3;"),
    ("-1e-15", "not a finite, non-negative value"),
])
def test_bit_with_no_positive_wiring_cannot_run(cases, arrays, tmp_path, netlist_text, value, message):
    netlist = write(tmp_path, netlist_text.replace("Cw4 b3 top 8e-15\n", "").replace("Cw5 top b3 4e-15\n", f"Cw5 top b3 {value}\n"))
    with pytest.raises(GradientError, match=message):
        gradient.load(cases / "array4.toml", arrays["clean"], netlist)


def test_subcircuit_name_in_upper_case_is_the_top_cell(cases, arrays, tmp_path, netlist_text):
    netlist = write(tmp_path, netlist_text.replace(".subckt array4", ".SUBCKT ARRAY4"))
    assert gradient.load(cases / "array4.toml", arrays["clean"], netlist).name == "array4"


def test_netlist_of_another_cell_cannot_run(gate, arrays, tmp_path, netlist_text):
    netlist = write(tmp_path, netlist_text.replace(".subckt array4", ".subckt array5").replace(".ends array4", ".ends array5"))
    message = cannot_run(gate(arrays["clean"], arrays["b3_worse"], library_netlist=netlist))
    assert "subcircuit array5 is not the top cell array4" in message


def test_netlist_without_subcircuit_cannot_run(cases, arrays, tmp_path, netlist_text):
    text = "\n".join(line for line in netlist_text.splitlines() if not line.startswith((".subckt", ".ends")))
    with pytest.raises(GradientError, match="no .subckt line"):
        gradient.load(cases / "array4.toml", arrays["clean"], write(tmp_path, text))


def test_netlist_without_wiring_cannot_run(cases, arrays, tmp_path, netlist_text):
    text = "\n".join(line for line in netlist_text.splitlines() if not line.startswith("Cw"))
    with pytest.raises(GradientError, match="no capacitor on top"):
        gradient.load(cases / "array4.toml", arrays["clean"], write(tmp_path, text))


def test_study_runs_on_the_small_array(root, cases, arrays):
    netlist = str(cases / "gradient_array4.spice")
    command = [sys.executable, str(root / "studies/gradient/run.py"), "--design", str(cases / "array4.toml"),
               "--library", str(arrays["clean"]), netlist, "--baseline", str(arrays["b3_worse"]), netlist]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count("| 165 |") == 2
    assert "library, wiring: worst DNL 0.000 LSB" in result.stdout
    assert "row order, ideal units: worst DNL 0.00" in result.stdout


def test_study_without_its_inputs_fails(root, tmp_path):
    command = [sys.executable, str(root / "studies/gradient/run.py"), "--library", str(tmp_path / "absent.gds"),
               str(tmp_path / "absent.spice"), "--baseline", str(tmp_path / "absent.gds"), str(tmp_path / "absent.spice")]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=120)
    assert result.returncode == 2
    assert result.stderr.startswith("error:")


def test_two_subcircuits_fail(tmp_path, netlist_text):
    text = netlist_text + ".subckt spare a b\n.ends spare\n"
    with pytest.raises(GradientError, match="2 subcircuits"):
        gradient.read_netlist(write(tmp_path, text))


# the built arrays with their netlists, extracted by signoff

@pytest.fixture(scope="session")
def built(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    (folder / "build" / "gds").mkdir(parents=True)
    table = design.cdac8(root / "designs" / "cdac8.toml")
    found = {}
    for name in ("cdac8", "cdac8_rows"):
        layout, _ = build.build(name, table)
        found[name] = folder / "build" / "gds" / f"{name}.gds"
        layout.write(str(found[name]))
    return found


@pytest.fixture(scope="session")
def extracted(root, built):
    """The built arrays' netlists, extracted by signoff in a copy of the project's configuration."""
    folder = built["cdac8"].parents[2]
    for name in ("signoff", "cells"):
        shutil.copytree(root / name, folder / name)
    result = subprocess.run(["signoff", "extract", "signoff/cdac8.toml", "cdac8", "cdac8_rows"],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "build" / "extracted"


@pytest.fixture(scope="session")
def cdac8_gate(root, built):
    def gate(library_netlist, baseline_netlist):
        command = [sys.executable, "-m", "roltile.model.gradient", str(root / "designs" / "cdac8.toml"),
                   "--library", str(built["cdac8"]), str(library_netlist),
                   "--baseline", str(built["cdac8_rows"]), str(baseline_netlist)]
        return subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=120)
    return gate


def test_extracted_netlists_pass(cdac8_gate, extracted):
    assert_passes(cdac8_gate(extracted / "cdac8.spice", extracted / "cdac8_rows.spice"),
                  "library cdac8: worst DNL ", "row order cdac8_rows: worst DNL ")


def test_library_gds_with_row_order_netlist_cannot_run(cdac8_gate, extracted):
    message = cannot_run(cdac8_gate(extracted / "cdac8_rows.spice", extracted / "cdac8.spice"))
    assert "subcircuit cdac8_rows is not the top cell cdac8 of " in message


def test_row_order_gds_with_library_netlist_cannot_run(cdac8_gate, extracted):
    message = cannot_run(cdac8_gate(extracted / "cdac8.spice", extracted / "cdac8.spice"))
    assert "subcircuit cdac8 is not the top cell cdac8_rows of " in message


def on_top(line, nets):
    words = line.split()
    return line.startswith("C") and "top" in words[1:3] and bool(nets & set(words[1:3]))


def test_extracted_netlist_without_bit_wiring_cannot_run(cdac8_gate, extracted, tmp_path):
    # every capacitor between top and a bit gone, the rest of top's wiring kept
    lines = (extracted / "cdac8.spice").read_text().splitlines()
    kept = [line for line in lines if not on_top(line, {f"b{bit}" for bit in range(8)})]
    assert len(lines) - len(kept) == 8
    assert any(on_top(line, {"vss"}) for line in kept)
    message = cannot_run(cdac8_gate(write(tmp_path, "\n".join(kept) + "\n"), extracted / "cdac8_rows.spice"))
    assert "no capacitor between top and b0, b1, b2, b3, b4, b5, b6, b7;" in message
