import math
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT
from roltile import runtimes, spice
from roltile.model import benches
from roltile.model.transfer import ModelError

LSB = 0.0116
VDD = 3.3
DECKS = ROOT / "benches" / "cdac8_deck.py"
POST = ROOT / "benches" / "cdac8_post.py"
DECK_NAMES = ("linearity", "transfer", "settling", "reset", "switching")


def log(values, top_max=3.0, vdd=VDD, vref=3.0, seconds=1.5, drop=(), extra=""):
    lines = [f"top_{index}               =  {value:.9e}" for index, value in enumerate(values) if f"top_{index}" not in drop]
    lines += [f"vdd_v = {vdd}", f"vref_v = {vref}"]
    if "top_max" not in drop:
        lines.append(f"top_max = {top_max}")
    if "time" not in drop:
        lines.append(f"Total elapsed time (seconds) = {seconds} ")
    return "\n".join(lines) + "\n" + extra


def linear_run(weights, start=0.0, codes=benches.LINEARITY):
    """Top-plate readings of a linear array with the given bit weights."""
    return [start + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in codes]


def ideal_weights():
    return [LSB * 2 ** bit for bit in range(8)]


# linearity

def test_an_ideal_array_reads_zero():
    found = benches.linearity(log(linear_run(ideal_weights(), start=-0.001)))
    for name in ("dnl_lsb", "inl_lsb", "dnl_63_64_lsb", "dnl_127_128_lsb", "loop_vs_transistor_lsb"):
        assert found[name] == pytest.approx(0, abs=1e-9)
    assert found["top_headroom_v"] == pytest.approx(VDD + 0.3 - 3.0)


def msb_heavy(extra):
    """An MSB heavier by extra LSB: the step 127 to 128 is (1 + extra) LSB of a full scale of 255 + extra."""
    weights = ideal_weights()
    weights[7] += extra * LSB
    return weights


def hand_msb_dnl(extra):
    # endpoint LSB = (255 + extra)/255 LSB, so DNL = (1 + extra)·255/(255 + extra) − 1
    return (1 + extra) * 255 / (255 + extra) - 1


@pytest.mark.parametrize("extra, past", [(0.505, True), (0.4985, False)])
def test_msb_dnl_just_past_and_just_under_half_an_lsb(extra, past):
    found = benches.linearity(log(linear_run(msb_heavy(extra))))
    assert found["dnl_127_128_lsb"] == pytest.approx(hand_msb_dnl(extra), abs=1e-9)
    assert found["dnl_lsb"] == pytest.approx(hand_msb_dnl(extra), abs=1e-9)
    assert (found["dnl_lsb"] > 0.5) is past


def test_a_light_msb_reads_as_a_magnitude():
    found = benches.linearity(log(linear_run(msb_heavy(-0.6))))
    assert found["dnl_127_128_lsb"] == pytest.approx(hand_msb_dnl(-0.6), abs=1e-9)
    assert found["dnl_127_128_lsb"] < 0
    assert found["dnl_lsb"] == pytest.approx(-hand_msb_dnl(-0.6), abs=1e-9)


def with_steps(low_step, high_step):
    """A linear run whose transistor-level readings of 64 and 128 (the pairs) are moved by the given LSB."""
    values = linear_run(ideal_weights())
    values[11] += low_step * LSB
    values[13] += high_step * LSB
    return values


@pytest.mark.parametrize("low_step, high_step", [(-0.3, 0.2), (0.2, -0.3), (0.3, -0.2), (-0.2, 0.3)])
def test_the_worst_transistor_step_is_picked_in_either_order_and_sign(low_step, high_step):
    found = benches.linearity(log(with_steps(low_step, high_step)))
    assert found["dnl_63_64_lsb"] == pytest.approx(low_step, abs=1e-9)
    assert found["dnl_127_128_lsb"] == pytest.approx(high_step, abs=1e-9)
    assert found["dnl_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert found["loop_vs_transistor_lsb"] == pytest.approx(0.3, abs=1e-9)
    # the loop holds the one-hot steps only, so it stays ideal
    assert found["inl_lsb"] == pytest.approx(0, abs=1e-9)


def test_the_loop_wins_when_its_dnl_is_larger():
    weights = ideal_weights()
    weights[3] += 0.4 * LSB
    values = linear_run(weights)
    found = benches.linearity(log(values))
    # full scale 255.4 LSB, so the endpoint LSB is 255.4/255; 7 to 8 steps by 1.4 and 15 to 16 by 0.6:
    # DNL 1.4·255/255.4 − 1 = +0.39781 and 0.6·255/255.4 − 1 = −0.40094; INL at 8 and 247: ±0.4·247/255.4 = ±0.38685
    assert found["dnl_lsb"] == pytest.approx(0.40094, abs=1e-5)
    assert found["inl_lsb"] == pytest.approx(0.38685, abs=1e-5)
    assert found["dnl_63_64_lsb"] == pytest.approx(-0.40094, abs=1e-5)


def test_the_headroom_is_taken_from_the_run_s_own_vdd():
    found = benches.linearity(log(linear_run(ideal_weights()), top_max=3.35, vdd=3.0))
    assert found["top_headroom_v"] == pytest.approx(-0.05)
    found = benches.linearity(log(linear_run(ideal_weights()), top_max=3.25, vdd=3.0))
    assert found["top_headroom_v"] == pytest.approx(0.05)


@pytest.mark.parametrize("drop", ["top_5", "top_13", "top_max"])
def test_a_missing_measure_fails(drop):
    with pytest.raises(spice.SpiceError, match="not printed"):
        benches.linearity(log(linear_run(ideal_weights()), drop=(drop,)))


@pytest.mark.parametrize("garbled", ["nan", "1.2.3", "inf", "-"])
def test_a_garbled_measure_fails(garbled):
    text = log(linear_run(ideal_weights()), drop=("top_4",)) + f"top_4 = {garbled}\n"
    with pytest.raises(spice.SpiceError):
        benches.linearity(text)


def test_a_failed_meas_fails():
    text = log(linear_run(ideal_weights()), drop=("top_7",)) + "top_7 = failed\n"
    with pytest.raises(spice.SpiceError):
        benches.linearity(text)


def test_an_empty_log_fails():
    with pytest.raises(spice.SpiceError):
        benches.linearity("")


def test_a_flat_run_fails():
    with pytest.raises(ModelError):
        benches.linearity(log([0.0] * len(benches.LINEARITY)))


def test_the_loop_steps_are_read_at_their_own_transition():
    # bit 5 heavier by 0.3 LSB: 63 to 64 drops by it, 64 to 65 is ideal
    weights = ideal_weights()
    weights[5] += 0.3 * LSB
    found = benches.linearity(log(linear_run(weights)))
    lsb = 255.3 / 255
    assert found["loop_dnl_63_64_lsb"] == pytest.approx((64 - 63.3) / lsb - 1, abs=1e-6)
    assert found["dnl_63_64_lsb"] == pytest.approx((64 - 63.3) / lsb - 1, abs=1e-6)
    assert found["loop_vs_transistor_lsb"] == pytest.approx(0, abs=1e-6)


def test_a_negative_worst_inl_reads_as_a_magnitude():
    # bit 7 lighter by 0.4 LSB: codes below 128 stand high against the endpoint line, those above it low
    weights = ideal_weights()
    weights[7] -= 0.4 * LSB
    found = benches.linearity(log(linear_run(weights)))
    # INL at 128: 127.6·255/254.6 − 128 = −0.19921 and at 127: 127·255/254.6 − 127 = +0.19953
    assert found["inl_lsb"] == pytest.approx(0.19953, abs=1e-5)
    weights = ideal_weights()
    weights[0] -= 0.4 * LSB
    found = benches.linearity(log(linear_run(weights)))
    # bit 0 light: odd codes sit 0.4 LSB low, the worst at code 1, 0.6·255/254.6 − 1 = −0.39906
    assert found["inl_lsb"] == pytest.approx(0.39906, abs=1e-5)


# transfer

def test_gain_error_and_lsb_by_hand():
    # 1 % short of 3.0·255/256 = 2.98828125 V
    full = 2.98828125 * 0.99
    found = benches.gain(log([0.001, 0.001 + full]))
    assert found["gain_error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert found["lsb_mv"] == pytest.approx(full / 255 * 1e3, abs=1e-6)
    assert found["lsb_mv"] == pytest.approx(11.60156, abs=1e-5)


def test_gain_error_just_past_and_under_the_limit():
    for percent in (3.001, 2.999):
        found = benches.gain(log([0.0, 2.98828125 * (1 - percent / 100)]))
        assert found["gain_error_pct"] == pytest.approx(percent, abs=1e-6)


def test_a_long_full_scale_reads_negative():
    found = benches.gain(log([0.0, 3.0]))
    assert found["gain_error_pct"] < 0


def test_transfer_without_vref_fails():
    text = log([0.0, 2.9]).replace("vref_v = 3.0", "")
    with pytest.raises(spice.SpiceError, match="vref_v"):
        benches.gain(text)


# settling

LEVELS = {"step": (0.0, 1.5, 0.0), "high": (3.0, 2.25, 1.875), "low": (0.0, 0.75, 1.125)}
CHANGES = {"step": (128, 128), "high": (64, 32), "low": (64, 32)}
SEQUENCE_NAMES = [name for name, _, _ in benches.SEQUENCES]
STEP_EDGES = [(begin + benches.EDGE / 2) * 1e-9 for _, begin, _ in benches.schedule((0, 0, 0), benches.SETTLE_HOLD)[1:]]


def plate(levels, taus, rings=(0.0, 0.0), delay=0.0):
    """An exponential top plate; each step starts at its code edge (plus delay) from where the last one stands."""
    starts = [edge + delay for edge in STEP_EDGES]

    def step(index, t, stands):
        target = levels[index + 1]
        return target + (stands - target) * (1 + rings[index]) * math.exp(-(t - starts[index]) / taus[index])

    def value(t):
        if t < starts[0]:
            return levels[0]
        if t < starts[1]:
            return step(0, t, levels[0])
        return step(1, t, step(0, starts[1], levels[0]))
    return value


def waveform(taus=None, rings=None, delay=0.0, points=6000, order=None):
    """time and v(top) of every sequence, 1 ns then 0.5 ns unless taus says otherwise."""
    taus = {name: (1e-9, 0.5e-9) for name in SEQUENCE_NAMES} | (taus or {})
    rings = rings or {}
    plates = [plate(LEVELS[name], taus[name], rings.get(name, (0.0, 0.0)), delay) for name in order or SEQUENCE_NAMES]
    rows = []
    for index in range(points + 1):
        t = 100e-9 * index / points
        rows.append(f"{t:.9e} " + " ".join(f"{value(t):.12e}" for value in plates))
    return "\n".join(rows) + "\n"


def hand_settle_ns(tau_ns, change, after_ns=29.85):
    # the final value is read 29.85 ns after the edge, short of the asymptote by e^(-T/tau), so the band
    # is (1 - e^(-T/tau))/(2 change) of the step and the exit is where e^(-t/tau) - e^(-T/tau) equals it
    rest = math.exp(-after_ns / tau_ns)
    return -tau_ns * math.log(rest + (1 - rest) / (2 * change))


def test_an_exponential_settles_in_ln_of_twice_the_code_step_time_constants():
    found = benches.settling(waveform())
    for name in SEQUENCE_NAMES:
        for index, (tau, change) in enumerate(zip((1.0, 0.5), CHANGES[name]), 1):
            assert found[f"settle_{name}_{index}_ns"] == pytest.approx(tau * math.log(2 * change), abs=0.002)
    # an MSB step settles to half an LSB in ln(256) time constants
    assert found["settle_step_1_ns"] == pytest.approx(math.log(256), abs=0.002)
    assert found["settle_ns"] == found["settle_step_1_ns"]
    assert set(found) == {f"settle_{name}_{index}_ns" for name in SEQUENCE_NAMES for index in (1, 2)} | {"settle_ns"}


@pytest.mark.parametrize("slow", [(name, index) for name in SEQUENCE_NAMES for index in (1, 2)])
def test_the_slowest_step_is_picked_wherever_it_lies(slow):
    name, index = slow
    taus = {other: (0.6e-9, 0.4e-9) for other in SEQUENCE_NAMES}
    taus[name] = (1.2e-9, 0.4e-9) if index == 1 else (0.6e-9, 1.2e-9)
    found = benches.settling(waveform(taus))
    expected = 1.2 * math.log(2 * CHANGES[name][index - 1])
    assert found["settle_ns"] == pytest.approx(expected, abs=0.002)
    assert found["settle_ns"] == found[f"settle_{name}_{index}_ns"]


@pytest.mark.parametrize("first, second", [("high", "low"), ("low", "high")])
def test_the_worse_of_two_sequences_is_picked_in_either_order(first, second):
    taus = {"step": (0.3e-9, 0.3e-9), first: (1.5e-9, 0.3e-9), second: (1.4e-9, 0.3e-9)}
    found = benches.settling(waveform(taus))
    assert found[f"settle_{first}_1_ns"] == pytest.approx(1.5 * math.log(128), abs=0.002)
    assert found[f"settle_{second}_1_ns"] == pytest.approx(1.4 * math.log(128), abs=0.002)
    assert found["settle_ns"] == found[f"settle_{first}_1_ns"]


@pytest.mark.parametrize("name, tau_ns, past", [("step", 3.66, True), ("step", 3.65, False),
                                                ("high", 4.21, True), ("high", 4.20, False)])
def test_settling_just_past_and_under_20_ns(name, tau_ns, past):
    found = benches.settling(waveform({name: (tau_ns * 1e-9, 0.5e-9)}, points=20000))
    assert found["settle_ns"] == pytest.approx(hand_settle_ns(tau_ns, CHANGES[name][0]), abs=0.01)
    assert abs(found["settle_ns"] - 20) < 0.2
    assert (found["settle_ns"] > 20) is past


def test_an_overshoot_is_timed_to_its_last_exit():
    # the step starts 20 % above its end and decays into the band from above
    found = benches.settling(waveform(rings={"step": (-1.2, 0.0)}))
    assert found["settle_step_1_ns"] == pytest.approx(math.log(0.2 * 256), abs=0.002)


@pytest.mark.parametrize("delay_ns", [0.0, 0.2])
def test_each_step_is_timed_from_the_middle_of_its_code_edge(delay_ns):
    # the codes start at 40 ns with 0.1 ns edges, so a plate that starts 0.2 ns after 40.05 ns reads 0.2 ns more
    found = benches.settling(waveform(delay=delay_ns * 1e-9, points=20000))
    assert found["settle_step_1_ns"] == pytest.approx(math.log(256) + delay_ns, abs=0.002)
    assert found["settle_high_2_ns"] == pytest.approx(0.5 * math.log(64) + delay_ns, abs=0.002)


@pytest.mark.parametrize("damage", ["word", "nan", "more_columns", "fewer_columns", "old_columns", "backwards", "short"])
def test_a_garbled_waveform_fails(damage):
    lines = waveform().splitlines()
    if damage == "word":
        lines[10] = "0.1e-9 abc 0 0"
    elif damage == "nan":
        lines[10] = lines[10].split()[0] + " nan 0 0"
    elif damage == "more_columns":
        lines[10] = lines[10] + " 1.0"
    elif damage == "fewer_columns":
        lines[3000] = lines[3000].rsplit(" ", 1)[0]
    elif damage == "old_columns":
        # time, v(top) and v(d7), as the settling bench wrote it before the three sequences
        lines = [" ".join(line.split()[:2]) + " 0" for line in lines]
    elif damage == "backwards":
        lines[10], lines[11] = lines[11], lines[10]
    else:
        lines = lines[:1]
    with pytest.raises(ModelError):
        benches.settling("\n".join(lines))


def test_a_waveform_that_stops_early_fails():
    text = "\n".join(waveform().splitlines()[:3000])
    with pytest.raises(ModelError, match="outside the waveform"):
        benches.settling(text)


def test_a_plate_that_never_moves_fails():
    lines = [line.rsplit(" ", 1)[0] + " 0.5" for line in waveform().splitlines()]
    with pytest.raises(ModelError, match="low"):
        benches.settling("\n".join(lines))


def test_a_plate_that_steps_against_its_code_fails():
    # the high and low columns swapped: high rises while its code falls from 128 to 64
    with pytest.raises(ModelError, match="high"):
        benches.settling(waveform(order=["step", "low", "high"]))


def test_a_coarse_waveform_fails():
    # every fourth point of a 16.7 ps grid leaves 67 ps steps
    lines = waveform().splitlines()
    with pytest.raises(ModelError, match="ps"):
        benches.settling("\n".join(lines[::4]))


def test_a_coarse_stretch_before_the_first_step_passes():
    # the 20 ps ceiling holds from the first code edge on, so a 1 ns step before it is read as is
    lines = waveform().splitlines()
    kept = [line for number, line in enumerate(lines) if number % 60 == 0 or float(line.split()[0]) >= 39.8e-9]
    assert benches.settling("\n".join(kept))["settle_step_1_ns"] == pytest.approx(math.log(256), abs=0.002)


def test_the_last_exit_is_interpolated_between_points():
    # on a 20 ps grid the step sequence's rise decays in a straight line from 1.48 V to 1.28 V over 10.01 ns
    # after 40.05 ns; the band is 1.28/256 = 5 mV, so the last exit is 9.75975 ns later, between two points
    high, low = plate(LEVELS["high"], (0.5e-9, 0.5e-9)), plate(LEVELS["low"], (0.5e-9, 0.5e-9))
    rows = ["0 0 3 0"]
    for index in range(3006):
        t = 39.9e-9 + index * 20e-12
        if t < 40.05e-9:
            top = 0.0
        elif t < 70.05e-9:
            top = 1.28 + 0.2 * max(1 - (t - 40.05e-9) / 10.01e-9, 0)
        else:
            top = 1.28 * max(1 - (t - 70.05e-9) / 0.5e-9, 0)
        rows.append(f"{t:.9e} {top:.12e} {high(t):.12e} {low(t):.12e}")
    found = benches.settling("\n".join(rows))
    assert found["settle_step_1_ns"] == pytest.approx(10.01 * 0.975, abs=1e-6)


# charge from vref

def charge_log(charges=None, drop=(), extra=""):
    """q of every sequence and trial in C, as the settling deck echoes them."""
    charges = {f"q_{name}_{index}": -(index + 0.5) * 1e-12 for name in SEQUENCE_NAMES for index in (1, 2)} | (charges or {})
    lines = [f"{name} = {value:.9e}" for name, value in charges.items() if name not in drop]
    return "\n".join(lines) + "\n" + extra


def test_charge_drawn_is_the_negative_integral_and_sums_over_the_trials():
    found = benches.charge(charge_log({"q_high_1": -2.5e-12, "q_high_2": 0.75e-12}))
    assert found["vref_charge_high_1_pc"] == pytest.approx(2.5)
    assert found["vref_charge_high_2_pc"] == pytest.approx(-0.75)
    assert found["vref_charge_high_pc"] == pytest.approx(1.75)
    assert found["vref_charge_step_1_pc"] == pytest.approx(1.5)
    assert found["vref_charge_step_pc"] == pytest.approx(1.5 + 2.5)
    assert len(found) == 9


@pytest.mark.parametrize("name", ["q_step_1", "q_low_2"])
def test_a_missing_charge_fails(name):
    with pytest.raises(spice.SpiceError, match=name):
        benches.charge(charge_log(drop=(name,)))


@pytest.mark.parametrize("garbled", ["nan", "1.2.3e-12", "failed", "inf"])
def test_a_garbled_charge_fails(garbled):
    with pytest.raises(spice.SpiceError, match="q_high_1"):
        benches.charge(charge_log(drop=("q_high_1",), extra=f"q_high_1 = {garbled}\n"))


# switching

def switching_log(rise=None, fall=None, replace=None, drop=()):
    """rise_bK and fall_bK in s as the switching deck echoes them, given in ns."""
    rise = rise or [0.5 + 0.01 * bit for bit in range(8)]
    fall = fall or [0.6 + 0.02 * bit for bit in range(8)]
    values = {f"rise_b{bit}": f"{value * 1e-9:.9e}" for bit, value in enumerate(rise)}
    values |= {f"fall_b{bit}": f"{value * 1e-9:.9e}" for bit, value in enumerate(fall)}
    values |= replace or {}
    return "".join(f"{name} = {value}\n" for name, value in values.items() if name not in drop)


def test_the_skew_of_each_edge_by_hand():
    rise = [0.52, 0.47, 0.55, 0.49, 0.61, 0.50, 0.48, 0.53]
    fall = [0.70, 0.72, 0.66, 0.69, 0.71, 0.74, 0.68, 0.70]
    found = benches.switching(switching_log(rise, fall))
    assert found["skew_rise_ns"] == pytest.approx(0.61 - 0.47, abs=1e-9)
    assert found["skew_fall_ns"] == pytest.approx(0.74 - 0.66, abs=1e-9)
    assert found["switch_skew_ns"] == pytest.approx(0.14, abs=1e-9)
    assert found["delay_rise_b4_ns"] == pytest.approx(0.61, abs=1e-9)
    assert found["delay_fall_b2_ns"] == pytest.approx(0.66, abs=1e-9)


@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_the_worse_edge_is_picked_in_either_order(worse):
    wide = [0.5] * 7 + [0.65]
    narrow = [0.7] + [0.6] * 7
    rise, fall = (wide, narrow) if worse == "rise" else (narrow, wide)
    found = benches.switching(switching_log(rise, fall))
    assert found["switch_skew_ns"] == pytest.approx(0.15, abs=1e-9)
    assert found["switch_skew_ns"] == found[f"skew_{worse}_ns"]


@pytest.mark.parametrize("spread, past", [(0.2005, True), (0.1995, False)])
def test_a_skew_just_past_and_under_0_2_ns(spread, past):
    rise = [0.4] * 8
    rise[3] += spread
    found = benches.switching(switching_log(rise))
    assert found["switch_skew_ns"] == pytest.approx(spread, abs=1e-9)
    assert (found["switch_skew_ns"] > 0.2) is past


@pytest.mark.parametrize("name", ["rise_b0", "fall_b7"])
def test_a_missing_delay_fails(name):
    with pytest.raises(spice.SpiceError, match=name):
        benches.switching(switching_log(drop=(name,)))


@pytest.mark.parametrize("garbled", ["nan", "0.5e-9x", "failed", "-inf"])
def test_a_garbled_delay_fails(garbled):
    with pytest.raises(spice.SpiceError, match="fall_b3"):
        benches.switching(switching_log(replace={"fall_b3": garbled}))


@pytest.mark.parametrize("delay_ns, inside", [(-0.001, False), (0.0, False), (0.001, True), (19.999, True), (20.001, False)])
def test_a_delay_outside_the_step_fails(delay_ns, inside):
    text = switching_log(replace={"rise_b5": f"{delay_ns * 1e-9:.9e}"})
    if inside:
        assert benches.switching(text)["delay_rise_b5_ns"] == pytest.approx(delay_ns, abs=1e-9)
    else:
        with pytest.raises(ModelError, match="rise_b5"):
            benches.switching(text)


# reset

RUNS = benches.reset_runs()
CLOSE_NS = benches.RESET_CLOSE + benches.EDGE / 2
RESET_LSB = 3.0 / 256


def reset_log(last_ns=None, pedestal=lambda level: 0.0, held=None, replace=None, drop=(), top_max=3.0, vdd=VDD, band=None):
    """A reset log: every run's last exit (ns after 0, 20 ns after the gate closes unless given), its
    lowest and highest top plate after that exit (the near edge and the level unless given) and held plate."""
    last_ns = last_ns or {}
    held = held or {}
    band = band or {}
    values = {}
    for name, level, start in RUNS:
        near = level - RESET_LSB / 2 if start < level else level + RESET_LSB / 2
        low, high = band.get(name, (min(near, level), max(near, level)))
        values[f"{name}_last"] = f"{last_ns.get(name, CLOSE_NS + 20.0) * 1e-9:.9e}"
        values[f"{name}_high"] = f"{high:.12e}"
        values[f"{name}_low"] = f"{low:.12e}"
        values[f"{name}_held"] = f"{held.get(name, level + pedestal(level)):.12e}"
    values |= {"vdd_v": f"{vdd}", "top_max": f"{top_max}"} | (replace or {})
    lines = [f"{name:<20}=  {value}" for name, value in values.items() if name not in drop]
    return "\n".join(lines) + "\nTotal elapsed time (seconds) = 4.5\n"


def test_every_level_is_run_from_both_rails_and_a_rail_from_the_other_only():
    levels = benches.RESET_LEVELS
    assert [(name, level, start) for name, level, start in RUNS if level in (0.0, 3.0)] == [("down0", 0.0, 3.0), ("up20", 3.0, 0.0)]
    for index, level in enumerate(levels[1:-1], 1):
        assert (f"up{index}", level, 0.0) in RUNS and (f"down{index}", level, 3.0) in RUNS
    assert len(RUNS) == 2 * len(levels) - 2


@pytest.mark.parametrize("last_ns, past", [(CLOSE_NS + 70.01, True), (CLOSE_NS + 69.99, False)])
def test_reset_just_past_and_under_70_ns(tmp_path, last_ns, past):
    (tmp_path / "run.log").write_text(reset_log({"down9": last_ns}))
    result = run_post("reset", tmp_path)
    assert result.returncode == 0, result.stderr
    found = spice.figures(result.stdout, ["reset_ns", "reset_level_v"])
    assert found["reset_ns"] == pytest.approx(last_ns - CLOSE_NS, abs=1e-4)
    assert found["reset_level_v"] == pytest.approx(1.7)
    assert (found["reset_ns"] > 70) is past


@pytest.mark.parametrize("first, second", [(("up3", 1.1), ("down14", 2.2)), (("down14", 2.2), ("up3", 1.1))])
def test_the_slowest_level_is_picked_in_either_order(first, second):
    found = benches.reset(reset_log({first[0]: 60.0, second[0]: 50.0}))
    assert found["reset_ns"] == pytest.approx(60.0 - CLOSE_NS, abs=1e-6)
    assert found["reset_level_v"] == first[1]


@pytest.mark.parametrize("edge_run, level", [("up1", 0.5), ("down19", 2.9)])
def test_the_timed_levels_end_at_0v5_and_2v9(edge_run, level):
    found = benches.reset(reset_log({edge_run: 65.0}))
    assert found["reset_ns"] == pytest.approx(65.0 - CLOSE_NS, abs=1e-6)
    assert found["reset_level_v"] == level


def test_a_slower_level_outside_0v5_to_2v9_does_not_count():
    found = benches.reset(reset_log({"down0": 95.0, "up20": 97.0, "down2": 40.0}))
    assert found["reset_ns"] == pytest.approx(40.0 - CLOSE_NS, abs=1e-6)
    assert found["reset_level_v"] == 0.9


@pytest.mark.parametrize("run, low_mv, high_mv, inside", [
    ("up9", -5.85, 5.85, True), ("up9", -5.85, 5.88, False), ("down9", -5.88, 5.85, False), ("down9", -5.85, 5.85, True)])
def test_leaving_the_band_by_its_far_edge_after_the_last_exit_fails(run, low_mv, high_mv, inside):
    # 1.7 V with a band of 5.859 mV either side: an overshoot past the far edge would make the exit early
    text = reset_log(band={run: (1.7 + low_mv * 1e-3, 1.7 + high_mv * 1e-3)})
    if inside:
        assert benches.reset(text)["reset_ns"] == pytest.approx(20.0, abs=1e-6)
    else:
        with pytest.raises(ModelError, match=run):
            benches.reset(text)


@pytest.mark.parametrize("drop", ["up7_last", "down7_held", "up20_held", "down0_last", "up3_high", "down3_low", "top_max", "vdd_v"])
def test_a_reset_log_with_a_missing_figure_fails(drop):
    with pytest.raises(spice.SpiceError, match=drop):
        benches.reset(reset_log(drop=(drop,)))


@pytest.mark.parametrize("name, garbled", [("down12_last", "nan"), ("up5_held", "nan"), ("down12_last", "3.1.4e-8"),
                                           ("up5_held", "1.5V"), ("up9_last", "failed")])
def test_a_reset_log_with_a_garbled_figure_fails(name, garbled):
    with pytest.raises(spice.SpiceError, match=name):
        benches.reset(reset_log(replace={name: garbled}))


@pytest.mark.parametrize("last_ns, inside", [(CLOSE_NS - 0.001, False), (CLOSE_NS + 0.001, True), (99.999, True),
                                             (100.001, False), (-5.0, False)])
def test_a_last_exit_outside_the_closed_gate_fails(last_ns, inside):
    text = reset_log({"up11": last_ns})
    if inside:
        assert benches.reset(text)["reset_ns"] == pytest.approx(max(last_ns, CLOSE_NS + 20.0) - CLOSE_NS, abs=1e-6)
    else:
        with pytest.raises(ModelError, match="up11_last"):
            benches.reset(text)


def test_a_pedestal_on_a_line_has_no_bow():
    # 2 mV at 0 V rising by 1 mV a volt: 5 mV at 3 V, a span of 3 mV
    found = benches.reset(reset_log(pedestal=lambda level: 2e-3 + 1e-3 * level))
    assert found["pedestal_0v0_mv"] == pytest.approx(2.0, abs=1e-6)
    assert found["pedestal_1v5_mv"] == pytest.approx(3.5, abs=1e-6)
    assert found["pedestal_3v0_mv"] == pytest.approx(5.0, abs=1e-6)
    assert found["pedestal_span_lsb"] == pytest.approx(3e-3 / RESET_LSB, abs=1e-6)
    assert found["pedestal_bow_lsb"] == pytest.approx(0, abs=1e-6)
    assert {name for name in found if name.startswith("pedestal_") and name.endswith("_mv")} == \
        {f"pedestal_{benches.level_name(level)}_mv" for level in benches.RESET_LEVELS}


def test_a_parabolic_pedestal_bows_by_its_middle():
    # -4 mV x (3 - x)/2.25 V^2 on a 1 mV offset: the ends sit on 1 mV, 1.5 V bows 4 mV below the chord
    found = benches.reset(reset_log(pedestal=lambda level: 1e-3 - 4e-3 * level * (3 - level) / 2.25))
    assert found["pedestal_1v5_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert found["pedestal_bow_lsb"] == pytest.approx(4e-3 / RESET_LSB, abs=1e-6)
    assert found["pedestal_span_lsb"] == pytest.approx(4e-3 / RESET_LSB, abs=1e-6)


def test_a_level_s_pedestal_is_the_mean_of_its_runs():
    # 1.2 V held 3 mV high from below and 1 mV low from above
    found = benches.reset(reset_log(held={"up4": 1.203, "down4": 1.199}))
    assert found["pedestal_1v2_mv"] == pytest.approx(1.0, abs=1e-6)
    assert found["pedestal_span_lsb"] == pytest.approx(1e-3 / RESET_LSB, abs=1e-6)
    # the chord runs 0 to 0, so the bow is the one level's own pedestal
    assert found["pedestal_bow_lsb"] == pytest.approx(1e-3 / RESET_LSB, abs=1e-6)


def test_the_reset_bench_judges_its_headroom():
    found = benches.reset(reset_log(top_max=3.65, vdd=3.3))
    assert found["top_max_v"] == pytest.approx(3.65)
    assert found["top_headroom_v"] == pytest.approx(-0.05)


# run times

def test_elapsed_reads_the_rusage_line():
    assert benches.elapsed("x\nTotal elapsed time (seconds) = 1.732 \n") == pytest.approx(1.732)


@pytest.mark.parametrize("text", ["", "Total analysis time (seconds) = 1.2", "Total elapsed time (seconds) = abc",
                                  "Total elapsed time (seconds) = nan"])
def test_a_missing_or_garbled_time_fails(text):
    with pytest.raises(ModelError):
        benches.elapsed(text)


def write_runs(folder, times):
    for bench, runs in times.items():
        for run, seconds in runs.items():
            (folder / bench / run).mkdir(parents=True)
            (folder / bench / run / "run.log").write_text(f"Total elapsed time (seconds) = {seconds}\n")


@pytest.mark.parametrize("first, second", [(1.5, 2.5), (2.5, 1.5)])
def test_runtimes_picks_the_longest_run_in_either_order(tmp_path, first, second):
    write_runs(tmp_path, {"linearity": {"tt_sample_1": first, "tt_sample_2": second}, "settling": {"tt": 2.0}})
    found = runtimes.collect(tmp_path)
    text = runtimes.table(found)
    line = next(line for line in text.splitlines() if line.startswith("linearity"))
    longest = "tt_sample_1" if first > second else "tt_sample_2"
    assert "2.50" in line and longest in line and "2.00" in line
    assert text.splitlines()[-1].split()[-1] == "6.0"


def test_runtimes_fails_on_a_run_without_its_time(tmp_path):
    write_runs(tmp_path, {"linearity": {"tt": 1.0}})
    (tmp_path / "linearity" / "ss" ).mkdir()
    (tmp_path / "linearity" / "ss" / "run.log").write_text("no time here\n")
    with pytest.raises(ModelError, match="ss"):
        runtimes.collect(tmp_path)
    assert runtimes.main([str(tmp_path)]) == 1


def test_runtimes_fails_on_an_empty_or_missing_folder(tmp_path):
    with pytest.raises(ModelError):
        runtimes.collect(tmp_path)
    with pytest.raises(ModelError):
        runtimes.collect(tmp_path / "none")


# decks

def test_committed_cdac8_decks_are_current():
    result = subprocess.run([sys.executable, str(DECKS), "--check"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_every_stepped_deck_resets_at_code_0_and_states_vref():
    for name in ("linearity", "transfer"):
        head = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()[:3]
        assert "code 0 and vrst at 0 V" in head[1] and "vref at 3 V" in head[1]
        assert head[2] == ".param vref=3"
    text = (ROOT / "benches" / "settling.sp").read_text()
    head = text.split("\n\n")[0].splitlines()
    assert "vref at 3 V" in head[1] and head[2] == "* step resets with code 0 and vrst at 0 V, then codes 0 to 128 to 0"
    assert head[5] == ".param vref=3"
    assert "Vvrst_step vrst_step 0 0" in text


def test_the_linearity_deck_steps_every_bit_where_the_schedule_says():
    text = (ROOT / "benches" / "linearity.sp").read_text()
    # bit 6 is set in 64 (150 ns), 255 (190 ns), 64 and 127 (230 to 270 ns)
    line = next(line for line in text.splitlines() if line.startswith("Vd6 "))
    assert line == "Vd6 d6 0 PWL(0 0 150n 0 150.1n {vdd} 170n {vdd} 170.1n 0 190n 0 190.1n {vdd} 210n {vdd} 210.1n 0 " \
                   "230n 0 230.1n {vdd} 270n {vdd} 270.1n 0)"
    assert "meas tran top_13 find v(top) at=289.9n" in text


def deck_lines(name):
    return (ROOT / "benches" / f"{name}.sp").read_text().splitlines()


def source_at(line, time_ns):
    """The level (0 or 1 for {vdd}) of a constant or PWL bit source at a time."""
    value = line.split(None, 3)[3]

    def level(text):
        return 1.0 if text == "{vdd}" else float(text) / VDD

    if not value.startswith("PWL("):
        return level(value)
    fields = value[4:-1].split()
    points = [(float(fields[index].rstrip("n")), level(fields[index + 1])) for index in range(0, len(fields), 2)]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time_ns <= t1:
            return v0 + (v1 - v0) * (time_ns - t0) / (t1 - t0)
    return points[-1][1]


def test_the_settling_deck_runs_each_sequence_on_its_own_array_and_vref():
    lines = deck_lines("settling")
    for name, vrst, codes in benches.SEQUENCES:
        assert f"Vref_{name} vref_{name} 0 {{vref}}" in lines
        assert f"Vvrst_{name} vrst_{name} 0 {vrst or 0:g}" in lines
        inputs = " ".join(f"d{bit}_{name}" for bit in range(8))
        assert f"X{name} {inputs} rst rst_n vrst_{name} top_{name} vref_{name} vdd 0 cdac8" in lines
        sources = {bit: next(line for line in lines if line.startswith(f"Vd{bit}_{name} d{bit}_{name} 0 ")) for bit in range(8)}
        # the code during the reset, and each code at the middle and the end of its step
        assert sum(round(source_at(sources[bit], 0.0)) << bit for bit in range(8)) == codes[0]
        for code, start, read in benches.schedule(codes, benches.SETTLE_HOLD):
            for time in (start + benches.SETTLE_HOLD / 2, read):
                assert sum(round(source_at(sources[bit], time)) << bit for bit in range(8)) == code, (name, time)
        for index, (begin, end) in enumerate(((39.9, 69.9), (69.9, 99.9)), 1):
            assert f"meas tran q_{name}_{index} integ i(vref_{name}) from={begin:g}n to={end:g}n" in lines
            assert f'echo "q_{name}_{index} = $&q_{name}_{index}"' in lines
    assert sum(1 for line in lines if line.startswith("Vref")) == 3
    assert sum(1 for line in lines if line.startswith("X")) == 3
    assert "wrdata top.txt v(top_step) v(top_high) v(top_low)" in lines
    assert [name for name, _, _ in benches.SEQUENCES] == ["step", "high", "low"]


def test_the_settling_deck_caps_its_step():
    text = (ROOT / "benches" / "settling.sp").read_text()
    assert "tran 10p 100n 0 20p" in text
    assert benches.SETTLE_STEP >= 20e-12 * 2


def test_the_switching_deck_holds_top_and_times_every_bit_on_both_edges():
    lines = deck_lines("switching")
    assert "Vtop top 0 1.5" in lines
    assert "X1 d d d d d d d d rst rst_n vrst top vref vdd 0 cdac8" in lines
    assert "Vrst rst 0 0" in lines and "Vrst_n rst_n 0 {vdd}" in lines
    assert "Vd d 0 PWL(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)" in lines
    for edge, start in (("rise", 10), ("fall", 30)):
        for bit in range(8):
            assert f"meas tran {edge}_b{bit} trig at={start + 0.05:g}n targ v(x1.b{bit}) val=1.5 td={start}n {edge}=1" in lines
            assert f'echo "{edge}_b{bit} = $&{edge}_b{bit}"' in lines
    assert sum(1 for line in lines if line.startswith("meas tran ")) == 16
    # the last fall has the whole hold to finish before the run stops
    assert "tran 10p 60n 0 10p" in lines


def copied_decks(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "designs").mkdir()
    (tmp_path / "benches" / "cdac8_deck.py").write_text(DECKS.read_text())
    (tmp_path / "designs" / "cdac8.toml").write_text((ROOT / "designs" / "cdac8.toml").read_text())
    for name in DECK_NAMES:
        (tmp_path / "benches" / f"{name}.sp").write_text((ROOT / "benches" / f"{name}.sp").read_text())
    return tmp_path / "benches"


def run_decks(folder, *args):
    return subprocess.run([sys.executable, str(folder / "cdac8_deck.py"), *args], capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})


def test_a_changed_or_missing_cdac8_deck_fails(tmp_path):
    folder = copied_decks(tmp_path)
    assert run_decks(folder, "--check").returncode == 0
    text = (folder / "settling.sp").read_text()
    (folder / "settling.sp").write_text(text.replace("0 20p", "0 2n"))
    result = run_decks(folder, "--check")
    assert result.returncode == 1 and "settling.sp differs" in result.stderr
    text = (folder / "switching.sp").read_text()
    (folder / "switching.sp").write_text(text.replace("val=1.5", "val=1.6", 1))
    assert "switching.sp differs" in run_decks(folder, "--check").stderr
    (folder / "transfer.sp").unlink()
    assert "transfer.sp differs" in run_decks(folder, "--check").stderr
    assert run_decks(folder).returncode == 0
    assert run_decks(folder, "--check").returncode == 0


def test_decks_for_another_bit_count_fail(tmp_path):
    folder = copied_decks(tmp_path)
    table = tmp_path / "designs" / "cdac8.toml"
    text = table.read_text().replace("bits = 8", "bits = 6", 1)
    text, count = re.subn(r"^wiring_ff = .*$", "wiring_ff = [11.75, 17.95, 32.55, 61.05, 99.3, 167.95]", text, flags=re.M)
    assert count == 1
    table.write_text(text)
    result = run_decks(folder, "--check")
    assert result.returncode == 1 and "written for 8 bits" in result.stderr


# post script

def run_post(bench, folder):
    return subprocess.run([sys.executable, str(POST), bench], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_the_post_script_prints_the_figures(tmp_path):
    (tmp_path / "run.log").write_text(log(linear_run(msb_heavy(0.2))))
    result = run_post("linearity", tmp_path)
    assert result.returncode == 0, result.stderr
    found = spice.figures(result.stdout, ["dnl_lsb", "inl_lsb", "run_s", "top_headroom_v"])
    assert found["dnl_lsb"] == pytest.approx(hand_msb_dnl(0.2), abs=1e-5)
    assert found["run_s"] == pytest.approx(1.5)


def settling_log(top_max=1.52, vdd=VDD):
    return charge_log() + f"vdd_v = {vdd}\ntop_max = {top_max}\nTotal elapsed time (seconds) = 2.0\n"


@pytest.mark.parametrize("bench, files", [
    ("linearity", {}), ("transfer", {"run.log": "top_0 = 1\n"}),
    ("settling", {"run.log": "vdd_v = 3.3\nTotal elapsed time (seconds) = 1\n"}),
    ("settling", {"run.log": settling_log}),
    ("settling", {"top.txt": waveform, "run.log": "vdd_v = 3.3\ntop_max = 1.5\nTotal elapsed time (seconds) = 1\n"}),
    ("reset", {}), ("reset", {"run.log": lambda: reset_log(drop=("up7_last",))}), ("switching", {}),
    ("switching", {"run.log": lambda: switching_log(drop=("fall_b2",)) + "Total elapsed time (seconds) = 1\n"}),
    ("nobench", {"run.log": ""})])
def test_the_post_script_fails_without_its_inputs(tmp_path, bench, files):
    for name, text in files.items():
        (tmp_path / name).write_text(text() if callable(text) else text)
    result = run_post(bench, tmp_path)
    assert result.returncode != 0
    assert "error:" in result.stderr


def test_the_settling_post_script_prints_its_steps_charge_and_headroom(tmp_path):
    (tmp_path / "top.txt").write_text(waveform())
    (tmp_path / "run.log").write_text(settling_log())
    result = run_post("settling", tmp_path)
    assert result.returncode == 0, result.stderr
    found = spice.figures(result.stdout, ["settle_ns", "settle_high_2_ns", "vref_charge_low_pc", "top_headroom_v", "run_s"])
    assert found["settle_ns"] == pytest.approx(math.log(256), abs=0.002)
    assert found["settle_high_2_ns"] == pytest.approx(0.5 * math.log(64), abs=0.002)
    assert found["vref_charge_low_pc"] == pytest.approx(4.0)
    assert found["top_headroom_v"] == pytest.approx(2.08)
    assert found["run_s"] == pytest.approx(2.0)


def test_the_reset_post_script_prints_its_figures(tmp_path):
    (tmp_path / "run.log").write_text(reset_log({"up13": 45.0}, pedestal=lambda level: 1e-3 * level, top_max=3.1))
    result = run_post("reset", tmp_path)
    assert result.returncode == 0, result.stderr
    names = ["reset_ns", "reset_level_v", "pedestal_2v1_mv", "pedestal_span_lsb", "pedestal_bow_lsb", "top_max_v",
             "top_headroom_v", "run_s"]
    found = spice.figures(result.stdout, names)
    assert found["reset_ns"] == pytest.approx(45.0 - CLOSE_NS, abs=1e-4)
    assert found["reset_level_v"] == pytest.approx(2.1)
    assert found["pedestal_2v1_mv"] == pytest.approx(2.1, abs=1e-4)
    assert found["pedestal_span_lsb"] == pytest.approx(3e-3 / RESET_LSB, abs=1e-4)
    assert found["pedestal_bow_lsb"] == pytest.approx(0, abs=1e-4)
    assert found["top_headroom_v"] == pytest.approx(0.5, abs=1e-6)
    assert found["run_s"] == pytest.approx(4.5)


def test_the_switching_post_script_prints_its_figures(tmp_path):
    fall = [0.6, 0.62, 0.65, 0.6, 0.7, 0.63, 0.61, 0.66]
    (tmp_path / "run.log").write_text(switching_log(fall=fall) + "Total elapsed time (seconds) = 3.25\n")
    result = run_post("switching", tmp_path)
    assert result.returncode == 0, result.stderr
    found = spice.figures(result.stdout, ["delay_rise_b7_ns", "skew_rise_ns", "skew_fall_ns", "switch_skew_ns", "run_s"])
    assert found["delay_rise_b7_ns"] == pytest.approx(0.57, abs=1e-6)
    assert found["skew_rise_ns"] == pytest.approx(0.07, abs=1e-6)
    assert found["skew_fall_ns"] == pytest.approx(0.1, abs=1e-6)
    assert found["switch_skew_ns"] == pytest.approx(0.1, abs=1e-6)
    assert found["run_s"] == pytest.approx(3.25)


# headroom

@pytest.mark.parametrize("top_max, margin", [(3.301, -0.001), (3.299, 0.001)])
def test_headroom_just_past_and_under_vdd_plus_0v3(top_max, margin):
    found = benches.headroom(f"vdd_v = 3.0\ntop_max = {top_max}\n")
    assert found["top_headroom_v"] == pytest.approx(margin, abs=1e-12)
    assert benches.gain(log([0.0, 2.9], top_max=top_max, vdd=3.0))["top_headroom_v"] == pytest.approx(margin, abs=1e-12)


@pytest.mark.parametrize("text", ["vdd_v = 3.0\n", "top_max = 3.0\n", "vdd_v = 3.0\ntop_max = nan\n"])
def test_headroom_without_its_measures_fails(text):
    with pytest.raises(spice.SpiceError):
        benches.headroom(text)


def test_the_charge_sums_every_step_of_a_longer_sequence():
    sequences = (("long", 0.0, (128, 64, 32, 16)),)
    text = "q_long_1 = -1e-12\nq_long_2 = -2e-12\nq_long_3 = -4e-12\n"
    found = benches.charge(text, sequences)
    assert found["vref_charge_long_pc"] == pytest.approx(7.0)
    assert found["vref_charge_long_3_pc"] == pytest.approx(4.0)
    with pytest.raises(spice.SpiceError, match="q_long_3"):
        benches.charge("q_long_1 = -1e-12\nq_long_2 = -2e-12\n", sequences)


def test_sequences_of_unequal_length_fail_the_charge():
    with pytest.raises(ModelError, match="sequences"):
        benches.charge("", (("a", 0.0, (128, 64)), ("b", 0.0, (128, 64, 32))))
