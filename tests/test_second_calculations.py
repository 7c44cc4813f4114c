import importlib.util
import math
import tempfile
from pathlib import Path

import pytest

from conftest import ROOT
from roltile import kit
from roltile.model import gradient
from roltile.model.transfer import ModelError

SCRIPT = ROOT / "studies" / "second_calculations" / "run.py"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def load():
    spec = importlib.util.spec_from_file_location("second_calculations", SCRIPT)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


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
        (folder / "post.log").write_text(f"settle_rise_ns = {rise[corner]}\nsettle_fall_ns = {fall[corner]}\n")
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
