import math
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from conftest import ROOT, load_script
from roltile import kit
from roltile.model import gradient
from roltile.model.transfer import ModelError
from roltile.spice import SpiceError

SCRIPT = ROOT / "studies" / "second_calculations" / "run.py"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def load():
    return load_script(SCRIPT, "second_calculations")


study = load()
UNIT = kit.mim_capacitance(4, 4)
TABLE = kit.corners(ROOT / "signoff/cdac8.limits.toml")


def netlist_text(wiring=None, extra=""):
    lines = [".subckt cdac8 top vss"]
    count = 0
    for bit in range(8):
        for _ in range(2 ** bit):
            lines.append(f"X{count} top b{bit} {MIM} l=4 w=4")
            count += 1
    lines.append(f"X{count} top vss {MIM} l=4 w=4")
    lines.append(f"X{count + 1} vss vss {MIM} l=4 w=4")
    wiring = {"vss": 50e-15} if wiring is None else wiring
    lines += [f"Cw{index} top {net} {value}" for index, (net, value) in enumerate(wiring.items())]
    return "\n".join(lines) + "\n" + extra + ".ends cdac8\n"


def read(text):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "cdac8.spice"
        path.write_text(text)
        extracted = gradient.read_netlist(path)
    return extracted.devices, extracted.couplings


def parsed(**keywords):
    return read(netlist_text(**keywords))


def ideal_gain(parasitic, bit_wiring=0.0):
    # full scale vref·(255 C_u + wiring)/(256 C_u + wiring + C_par) against vref·255/256
    bits = 255 * UNIT + bit_wiring
    return (1 - bits / (bits + UNIT + parasitic) * 256 / 255) * 100


# gain error

@pytest.mark.parametrize("apart, agrees", [(0.099, True), (0.101, False), (-0.099, True), (-0.101, False)])
def test_gain_agreement_just_inside_and_past_a_tenth_of_a_point(apart, agrees):
    devices, wiring = parsed(wiring={"vss": 50e-15})
    # 50 fF of wiring and 20 fF of reset gate on 256 units
    figures = {("reset_c_off", "tt"): 20.0, ("gain_error", "tt"): ideal_gain(70e-15) + apart}
    assert study.gain(devices, wiring, figures) is agrees


def test_gain_counts_bottom_plate_wiring_in_the_total_and_names_moving_nets(capsys):
    devices, wiring = parsed(wiring={"vss": 40e-15, "b7": 100e-15, "d7": 2e-15})
    weights, termination, still, moving = study.array(devices, wiring, "tt", "nom")
    assert weights[7] == pytest.approx(128 * UNIT + 100e-15)
    assert termination == pytest.approx(UNIT)
    assert still == pytest.approx(40e-15)
    assert moving == {"d7": pytest.approx(2e-15)}
    figures = {("reset_c_off", "tt"): 10.0, ("gain_error", "tt"): ideal_gain(50e-15, 100e-15)}
    assert study.gain(devices, wiring, figures)
    assert "moving net d7 couples 2.000 fF" in capsys.readouterr().out


def test_an_unknown_net_on_top_fails():
    devices, wiring = parsed(wiring={"vss": 40e-15, "x1_n": 1e-15})
    with pytest.raises(ModelError, match="x1_n"):
        study.array(devices, wiring, "tt", "nom")


@pytest.mark.parametrize("extra", [f"X9 top b3 {MIM} l=4\n", "Cbad top vss 1.2.3\n", "Cbad top vss nan\n",
                                   "Cbad top vss\n", f"X9 top {MIM} l=4 w=4\n"])
def test_a_garbled_netlist_line_fails(extra):
    with pytest.raises(ModelError):
        parsed(extra=extra)


def test_a_netlist_without_mim_devices_fails():
    with pytest.raises(ModelError):
        read("Cw1 top vss 1e-15\n")


def test_a_missing_figure_fails():
    devices, wiring = parsed()
    with pytest.raises(ModelError, match="reset_c_off"):
        study.gain(devices, wiring, {("gain_error", "tt"): 0.7})


def test_a_garbled_values_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain_error,tt,abc,%,layout\n")
    with pytest.raises(ModelError):
        study.rows(path)
    path.write_text("row,where,value,unit,netlist\ngain_error,tt,nan,%,layout\n")
    with pytest.raises(ModelError):
        study.rows(path)


# settling

def settling_run(tmp_path, rise, fall):
    for corner in ("tt", "ss_hot"):
        folder = tmp_path / "spec/settling" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"settle_step_1_ns = {rise[corner]}\nsettle_step_2_ns = {fall[corner]}\n")
    return tmp_path


def hand_settle_ns(resistance, process, passives):
    # msb 128 units against the other 128 units and 50 fF of still wiring, plus 20 fF of reset gate
    unit = kit.mim_capacitance(4, 4, process, passives)
    msb, rest = 128 * unit, 128 * unit + 70e-15
    return math.log(256) * resistance * msb * rest / (msb + rest) * 1e9


def settling_figures():
    return {("reset_c_off", corner): 20.0 for corner in ("tt", "ss_hot")} | {
        ("switch_r_pmos", "tt"): 200.0, ("switch_r_nmos", "tt"): 150.0,
        ("switch_r_pmos", "ss_hot"): 300.0, ("switch_r_nmos", "ss_hot"): 250.0}


@pytest.mark.parametrize("ratio, agrees", [(1.59, True), (1.61, False), (1.01, True), (0.99, False)])
def test_settling_ratio_just_inside_and_past_its_bounds(tmp_path, ratio, agrees):
    devices, wiring = parsed()
    figures = settling_figures()
    rise = {"tt": ratio * hand_settle_ns(200, "tt", "nom"), "ss_hot": 1.2 * hand_settle_ns(300, "ss", "high")}
    fall = {"tt": 1.2 * hand_settle_ns(150, "tt", "nom"), "ss_hot": 1.2 * hand_settle_ns(250, "ss", "high")}
    run = settling_run(tmp_path, rise, fall)
    assert study.settling(devices, wiring, figures, TABLE, run) is agrees


def test_swapped_edges_disagree(tmp_path):
    devices, wiring = parsed()
    figures = settling_figures()
    # the fall timed with the pmos and the rise with the nmos, each at 1.2 of its own edge
    rise = {"tt": 1.2 * hand_settle_ns(150, "tt", "nom"), "ss_hot": 1.2 * hand_settle_ns(250, "ss", "high")}
    fall = {"tt": 1.2 * hand_settle_ns(200, "tt", "nom"), "ss_hot": 1.2 * hand_settle_ns(300, "ss", "high")}
    run = settling_run(tmp_path, rise, fall)
    assert study.settling(devices, wiring, figures, TABLE, run) is False


def test_a_missing_settling_log_fails(tmp_path):
    devices, wiring = parsed()
    with pytest.raises(ModelError, match="post.log"):
        study.settling(devices, wiring, settling_figures(), TABLE, tmp_path)


# mismatch and loop

def linearity_run(tmp_path, steps, loop_steps=None):
    for sample, step in enumerate(steps, 1):
        folder = tmp_path / f"spec/linearity/tt_sample_{sample}"
        folder.mkdir(parents=True)
        text = f"dnl_127_128_lsb = {step}\n"
        if sample == 1 and loop_steps:
            text += "".join(f"{name} = {value}\n" for name, value in loop_steps.items())
        (folder / "post.log").write_text(text)
    return tmp_path


def spread(sigma):
    """40 values whose sample sigma is exactly sigma."""
    values = [(-1) ** index * (1 + index % 3) for index in range(40)]
    mean = sum(values) / 40
    scale = math.sqrt(sum((value - mean) ** 2 for value in values) / 39)
    return [-0.03 + value / scale * sigma for value in values]


def test_mismatch_inside_and_outside_the_interval(tmp_path):
    devices, wiring = parsed(wiring={"vss": 50e-15})
    predicted = kit.mim_sigma(4, 4) * math.sqrt(255)
    # for 40 samples the interval is 0.819 to 1.284 times the sample sigma
    assert study.mismatch(devices, wiring, linearity_run(tmp_path / "inside", spread(predicted)))
    assert not study.mismatch(devices, wiring, linearity_run(tmp_path / "low", spread(predicted / 1.30)))
    assert not study.mismatch(devices, wiring, linearity_run(tmp_path / "high", spread(predicted / 0.80)))


def test_mismatch_with_a_missing_sample_fails(tmp_path):
    devices, wiring = parsed()
    with pytest.raises(ModelError):
        study.mismatch(devices, wiring, linearity_run(tmp_path, spread(0.01)[:39]))


@pytest.mark.parametrize("apart, agrees", [(0.0099, True), (0.0101, False), (-0.0101, False)])
def test_loop_agreement_just_inside_and_past(tmp_path, apart, agrees):
    figures = {"dnl_63_64_lsb": -0.08, "loop_dnl_63_64_lsb": -0.08 + apart,
               "loop_dnl_127_128_lsb": -0.05, "dnl_127_128_lsb": -0.05}
    run = linearity_run(tmp_path, [-0.05], figures)
    assert study.loop(run) is agrees


def test_gain_takes_the_bits_own_share_of_the_total():
    # 5 pF of bottom-plate wiring moves the exact figure 0.14 points from C_par/(C_total + C_par)
    devices, wiring = parsed(wiring={"vss": 50e-15, "b7": 5e-12})
    plain = 70e-15 / (256 * UNIT + 5e-12 + 70e-15) * 100
    exact = ideal_gain(70e-15, 5e-12)
    assert abs(plain - exact) > 0.12
    assert study.gain(devices, wiring, {("reset_c_off", "tt"): 20.0, ("gain_error", "tt"): exact + 0.05})
    assert not study.gain(devices, wiring, {("reset_c_off", "tt"): 20.0, ("gain_error", "tt"): plain + 0.05})


def test_settling_takes_the_corner_s_capacitance_and_the_msb_s_wiring(tmp_path):
    devices, wiring = parsed(wiring={"vss": 50e-15, "b7": 1e-12})
    figures = settling_figures()

    def hand(resistance, process, passives):
        unit = kit.mim_capacitance(4, 4, process, passives)
        msb, rest = 128 * unit + 1e-12, 128 * unit + 70e-15
        return math.log(256) * resistance * msb * rest / (msb + rest) * 1e9

    # at 1.55 of the right figure; tt capacitance at ss_hot or the msb without its wiring would pass 1.6
    rise = {"tt": 1.2 * hand(200, "tt", "nom"), "ss_hot": 1.55 * hand(300, "ss", "high")}
    fall = {"tt": 1.2 * hand(150, "tt", "nom"), "ss_hot": 1.2 * hand(250, "ss", "high")}
    assert study.settling(devices, wiring, figures, TABLE, settling_run(tmp_path, rise, fall))
    assert 1.55 * hand(300, "ss", "high") / hand(300, "tt", "nom") > 1.6


def test_mismatch_in_the_array_s_own_lsb(tmp_path):
    # 1 pF of bottom-plate wiring widens the LSB by 3.92 fF a unit, so the prediction shrinks by 10 %
    devices, wiring = parsed(wiring={"vss": 50e-15, "b3": 1e-12})
    plain = kit.mim_sigma(4, 4) * math.sqrt(255)
    scaled = plain * UNIT / (UNIT + 1e-12 / 255)
    # a sample sigma at which the scaled prediction lies inside (1.25 x) and the plain one outside (1.39 x)
    assert study.mismatch(devices, wiring, linearity_run(tmp_path / "scaled", spread(scaled / 1.25)))
    assert plain / (scaled / 1.25) > 1.284
    # and one at which only the plain prediction lies inside
    assert not study.mismatch(devices, wiring, linearity_run(tmp_path / "plain", spread(plain / 0.83)))
    assert scaled / (plain / 0.83) < 0.819


def test_the_old_settling_names_are_not_read(tmp_path):
    devices, wiring = parsed()
    folder = tmp_path / "spec/settling/tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("settle_rise_ns = 4.0\nsettle_fall_ns = 3.0\n")
    with pytest.raises(SpiceError, match="settle_step_1_ns"):
        study.settling(devices, wiring, settling_figures(), TABLE, tmp_path)


# vref charge of the first trial

VREF = 3.0
VDD = TABLE["tt"][2]
RESET = 20e-15
# wiring of the bottom plates besides top: b6 to vss and to b7, b7 to the vref line
PLATES = "Cp0 b6 vss 100f\nCp1 b6 b7 50f\nCp2 b7 vref 10f\n"
GATE = ("Xn0 top rst vrst vss sky130_fd_pr__nfet_g5v0d10v5 w=6.5 l=0.5\n"
        "Xn1 vrst rst top vss sky130_fd_pr__nfet_g5v0d10v5 w=6.5 l=0.5\n"
        + "".join(f"Xp{index} top rst_n vrst vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=0.5\n" for index in range(4))
        + "Cg0 top rst 0.5f\nCg1 top rst_n 1f\n")


def circuit(tmp_path, extra=PLATES + GATE, wiring=None):
    path = tmp_path / "cdac8.spice"
    path.write_text(netlist_text(wiring=wiring, extra=extra))
    return study.extracted(path)


def hand_charges():
    """High (128 to 64 after 3 V) and low (128 to 192 after 0 V) of the made-up array, in pC."""
    total = 256 * UNIT + 50e-15 + 1.5e-15 + RESET
    six, seven = 64 * UNIT, 128 * UNIT
    # high: b6 rises and b7 falls; b6's wiring to b7 sees both, and the vref line's wiring to b7 draws charge
    swing = VREF * (six - seven) / total
    high = six * (VREF - swing) + 100e-15 * VREF + 50e-15 * 2 * VREF + 10e-15 * VREF
    # low: b6 rises under b7, which holds at vref and gives charge back as top rises
    swing = VREF * six / total
    low = six * (VREF - swing) + 100e-15 * VREF - seven * swing
    return high * 1e12, low * 1e12


def charge_run(tmp_path, high, low):
    folder = tmp_path / "spec/settling/tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"vref_charge_high_1_pc = {high}\nvref_charge_low_1_pc = {low}\n")
    return tmp_path


def reset_row():
    return {("reset_c_off", "tt"): RESET * 1e15}


def test_vref_charge_agrees_on_a_consistent_array(tmp_path, capsys):
    array = circuit(tmp_path)
    high, low = hand_charges()
    assert high > 3 * low > 0
    assert study.vref_charge(array, reset_row(), TABLE, charge_run(tmp_path, high, low))
    out = capsys.readouterr().out
    assert f"hand {high:.4f} pC" in out and f"hand {low:.4f} pC" in out


@pytest.mark.parametrize("case", ["high", "low"])
@pytest.mark.parametrize("ratio, agrees", [(1.19, True), (1.21, False), (0.96, True), (0.94, False),
                                           (2.0, False), (0.5, False), (-1.0, False)])
def test_vref_charge_just_inside_and_past_its_bounds_a_factor_of_2_and_a_wrong_sign(tmp_path, case, ratio, agrees):
    high, low = hand_charges()
    figures = {"high": high, "low": low}
    figures[case] *= ratio
    run = charge_run(tmp_path, figures["high"], figures["low"])
    assert study.vref_charge(circuit(tmp_path), reset_row(), TABLE, run) is agrees


def test_vref_charge_of_swapped_cases_disagrees(tmp_path):
    high, low = hand_charges()
    assert study.vref_charge(circuit(tmp_path), reset_row(), TABLE, charge_run(tmp_path, low, high)) is False


def test_vref_charge_without_the_bottom_plate_wiring_disagrees(tmp_path):
    # 1 pF from b6 to b7 adds 6 pC to the high case, which the plain unit relation would leave out
    array = circuit(tmp_path, extra="Cp0 b6 b7 1p\n" + GATE)
    total = 256 * UNIT + 50e-15 + 1.5e-15 + RESET
    swing = VREF * (64 * UNIT - 128 * UNIT) / total
    plain = 64 * UNIT * (VREF - swing) * 1e12
    _, low = hand_charges()
    assert study.vref_charge(array, reset_row(), TABLE, charge_run(tmp_path, plain, low)) is False


def test_vref_charge_with_a_missing_log_or_figure_fails(tmp_path):
    array = circuit(tmp_path)
    with pytest.raises(ModelError, match="post.log"):
        study.vref_charge(array, reset_row(), TABLE, tmp_path)
    folder = tmp_path / "spec/settling/tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("vref_charge_high_1_pc = 10.2\n")
    with pytest.raises(SpiceError, match="vref_charge_low_1_pc"):
        study.vref_charge(array, reset_row(), TABLE, tmp_path)
    (folder / "post.log").write_text("vref_charge_high_1_pc = 10.2\nvref_charge_low_1_pc = 2.x\n")
    with pytest.raises(SpiceError, match="vref_charge_low_1_pc"):
        study.vref_charge(array, reset_row(), TABLE, tmp_path)
    with pytest.raises(ModelError, match="reset_c_off"):
        study.vref_charge(array, {}, TABLE, charge_run(tmp_path / "good", *hand_charges()))


def test_a_bottom_plate_wired_to_an_unknown_net_fails(tmp_path):
    array = circuit(tmp_path, extra=PLATES + GATE + "Cx b6 x1_n 1f\n")
    with pytest.raises(ModelError, match="x1_n"):
        study.vref_charge(array, reset_row(), TABLE, charge_run(tmp_path, *hand_charges()))


# reset pedestal

POINT = {("nmos", 6.5, 0.5): {"epsrox": 3.9, "toxe": 11.6e-9, "cgdo": 2.7e-10, "cgso": 2.7e-10, "cf": 0.0,
                              "dlc": 6e-8, "dwc": 0.0, "vth": 1.3},
         ("pmos", 6.5, 0.5): {"epsrox": 3.9, "toxe": 11.75e-9, "cgdo": 1.9e-10, "cgso": 1.9e-10, "cf": 1.2e-11,
                              "dlc": 4.5e-8, "dwc": 0.0, "vth": 1.05}}
EPSILON_OX = 3.9 * 8.8541878128e-12


def hand_pedestal(level):
    """mV on top of the made-up gate: 2 nmos and 4 pmos of 6.5/0.5 um, 0.5 fF of rst and 1 fF of rst_n wiring."""
    nmos, pmos = POINT[("nmos", 6.5, 0.5)], POINT[("pmos", 6.5, 0.5)]
    width = 6.5e-6
    electrons = 2 * width * (0.5e-6 - 2 * nmos["dlc"]) * EPSILON_OX / nmos["toxe"] * max(VDD - level - nmos["vth"], 0)
    holes = 4 * width * (0.5e-6 - 2 * pmos["dlc"]) * EPSILON_OX / pmos["toxe"] * max(level - pmos["vth"], 0)
    # rst falls and rst_n rises by vdd
    overlap = (4 * (pmos["cgdo"] + pmos["cf"]) - 2 * nmos["cgdo"]) * width * VDD
    charge = (holes - electrons) / 2 + overlap + (1e-15 - 0.5e-15) * VDD
    total = 256 * UNIT + 50e-15 + 1.5e-15 + RESET
    return charge / total * 1e3


def pedestal_run(tmp_path, values):
    folder = tmp_path / "spec/reset/tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"pedestal_{name}_mv = {value}\n" for name, value in values.items()))
    return tmp_path


def test_pedestal_agrees_on_a_consistent_gate(tmp_path):
    expected = hand_pedestal(2.9)
    assert expected > 0
    run = pedestal_run(tmp_path, {"2v9": expected})
    assert study.pedestal(circuit(tmp_path), POINT, reset_row(), TABLE, run)


@pytest.mark.parametrize("ratio, agrees", [(1.32, True), (1.34, False), (0.76, True), (0.74, False),
                                           (2.0, False), (0.5, False), (-1.0, False)])
def test_pedestal_just_inside_and_past_its_bounds_a_factor_of_2_and_a_wrong_sign(tmp_path, ratio, agrees):
    run = pedestal_run(tmp_path, {"2v9": ratio * hand_pedestal(2.9)})
    assert study.pedestal(circuit(tmp_path), POINT, reset_row(), TABLE, run) is agrees


def test_pedestal_where_the_nmos_conducts_is_negative(tmp_path):
    expected = hand_pedestal(0.5)
    assert expected < 0
    array = circuit(tmp_path)
    assert study.pedestal(array, POINT, reset_row(), TABLE, pedestal_run(tmp_path / "right", {"0v5": expected}), 0.5)
    assert not study.pedestal(array, POINT, reset_row(), TABLE, pedestal_run(tmp_path / "sign", {"0v5": -expected}), 0.5)


def test_pedestal_with_a_missing_log_or_figure_fails(tmp_path):
    array = circuit(tmp_path)
    with pytest.raises(ModelError, match="post.log"):
        study.pedestal(array, POINT, reset_row(), TABLE, tmp_path)
    run = pedestal_run(tmp_path, {"0v5": -1.0})
    with pytest.raises(SpiceError, match="pedestal_2v9_mv"):
        study.pedestal(array, POINT, reset_row(), TABLE, run)
    (run / "spec/reset/tt/post.log").write_text("pedestal_2v9_mv = 3..6\n")
    with pytest.raises(SpiceError, match="pedestal_2v9_mv"):
        study.pedestal(array, POINT, reset_row(), TABLE, run)


def test_a_reset_gate_without_its_pmos_or_on_the_wrong_line_fails(tmp_path):
    only_nmos = "Xn0 top rst vrst vss sky130_fd_pr__nfet_g5v0d10v5 w=6.5 l=0.5\n"
    with pytest.raises(ModelError, match="not an nmos and a pmos"):
        study.sizes(circuit(tmp_path, extra=only_nmos).gate)
    crossed = "Xp0 top rst vrst vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=0.5\n"
    with pytest.raises(ModelError, match="no pmos of the reset gate"):
        circuit(tmp_path, extra=crossed)
    sizeless = "Xp0 top rst_n vrst vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=abc\n"
    with pytest.raises(ModelError, match="no readable l"):
        circuit(tmp_path, extra=sizeless)


POINT_LOG = """vth_0 = 1.285
vth_1 = -1.047
model 0
      model       x0:nhv_model.28
     epsrox                   3.9
       toxe              1.16e-08
       cgdo           2.75468e-10
       cgso           2.75468e-10
         cf                     0
        dlc            6.5995e-08
        dwc                     0
model 1
      model       x1:phv_model.28
     epsrox                   3.9
       toxe             1.175e-08
       cgdo           1.94171e-10
       cgso           1.94171e-10
         cf               1.2e-11
        dlc            4.4983e-08
        dwc                     0
"""
KEYS = [("nmos", 6.5, 0.5), ("pmos", 6.5, 0.5)]


def test_the_operating_point_log_is_read_by_device():
    point = study.read_point(POINT_LOG, KEYS)
    assert point[KEYS[0]]["toxe"] == pytest.approx(1.16e-8) and point[KEYS[0]]["cf"] == 0
    assert point[KEYS[1]]["vth"] == pytest.approx(1.047) and point[KEYS[1]]["cf"] == pytest.approx(1.2e-11)


@pytest.mark.parametrize("log, error", [
    (POINT_LOG.replace("vth_1 = -1.047\n", ""), SpiceError),
    (POINT_LOG.replace("         cf               1.2e-11\n", ""), ModelError),
    (POINT_LOG.replace("1.175e-08", "1.1.75e-08"), ModelError),
    (POINT_LOG.replace("1.175e-08", "nan"), ModelError),
    (POINT_LOG.replace("1.175e-08", "0"), ModelError),
    (POINT_LOG.split("model 1")[0], ModelError),
])
def test_a_missing_or_garbled_operating_point_fails(log, error):
    with pytest.raises(error):
        study.read_point(log, KEYS)


def test_the_operating_point_runs_on_the_kit(tmp_path):
    gate = [study.Gate("nmos", "d", 6.5, 0.5), study.Gate("pmos", "s", 6.5, 0.5)]
    point = study.operating_point(gate, 2.9, TABLE, tmp_path)
    nmos, pmos = point[KEYS[0]], point[KEYS[1]]
    # at 2.9 V the nmos is off and the pmos on
    assert VDD - 2.9 < nmos["vth"] and 0 < pmos["vth"] < 2.9
    assert 5e-9 < nmos["toxe"] < 20e-9 and 5e-9 < pmos["toxe"] < 20e-9
    assert nmos["cgdo"] > 0 and pmos["cgso"] > 0


def test_the_script_exits_2_on_a_missing_values_file(tmp_path):
    path = tmp_path / "cdac8.spice"
    path.write_text(netlist_text(extra=PLATES + GATE))
    result = subprocess.run([sys.executable, str(SCRIPT), "--run", str(tmp_path / "run"), "--netlist", str(path),
                             "--work", str(tmp_path / "work")], capture_output=True, text=True)
    assert result.returncode == 2
    assert "values.csv" in result.stderr


def test_settling_with_another_step_sequence_fails(tmp_path, monkeypatch):
    devices, wiring = parsed()
    monkeypatch.setattr(study.benches, "SEQUENCES", (("step", None, (0, 64, 0)),) + study.benches.SEQUENCES[1:])
    with pytest.raises(ModelError, match="0, 128, 0"):
        study.settling(devices, wiring, settling_figures(), TABLE, tmp_path)
