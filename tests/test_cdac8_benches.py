import math
import os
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

def waveform(rise_tau, fall_tau, step=1.5, vdd=VDD, ring=0.0, points=6000):
    """time, v(top), v(d7) of an exponential MSB step up at 40 ns and down at 70 ns (d7 edges of 0.1 ns)."""
    rows = []
    for index in range(points + 1):
        t = 100e-9 * index / points
        d7 = vdd * min(max((t - 40e-9) / 0.1e-9, 0), 1) - vdd * min(max((t - 70e-9) / 0.1e-9, 0), 1)
        if t < 40.05e-9:
            top = 0.0
        elif t < 70.05e-9:
            top = step * (1 - math.exp(-(t - 40.05e-9) / rise_tau) * (1 + ring))
        else:
            top = step * math.exp(-(t - 70.05e-9) / fall_tau)
        rows.append(f"{t:.9e} {top:.12e} {d7:.6e}")
    return "\n".join(rows) + "\n"


def test_settling_of_an_exponential_is_ln256_time_constants():
    found = benches.settling(waveform(1e-9, 0.5e-9), VDD)
    assert found["settle_rise_ns"] == pytest.approx(math.log(256), abs=0.02)
    assert found["settle_fall_ns"] == pytest.approx(0.5 * math.log(256), abs=0.02)
    assert found["settle_ns"] == found["settle_rise_ns"]


def test_the_slower_edge_is_picked_in_either_order():
    found = benches.settling(waveform(0.5e-9, 1e-9), VDD)
    assert found["settle_ns"] == pytest.approx(math.log(256), abs=0.02)
    assert found["settle_ns"] == found["settle_fall_ns"]


def slow_settle_ns(tau_ns, after_ns=29.85):
    # the final value is read 29.85 ns after the edge, short of the asymptote by e^(−T/τ), so the band
    # is (1 − e^(−T/τ))/256 of the step and the exit is where e^(−t/τ) − e^(−T/τ) equals it
    rest = math.exp(-after_ns / tau_ns)
    return -tau_ns * math.log(rest + (1 - rest) / 256)


@pytest.mark.parametrize("tau_ns, past", [(3.66, True), (3.65, False)])
def test_settling_just_past_and_under_20_ns(tau_ns, past):
    found = benches.settling(waveform(tau_ns * 1e-9, 0.5e-9, points=20000), VDD)
    assert found["settle_ns"] == pytest.approx(slow_settle_ns(tau_ns), abs=0.01)
    assert abs(found["settle_ns"] - 20) < 0.2
    assert (found["settle_ns"] > 20) is past


def test_an_overshoot_is_timed_to_its_last_exit():
    # the step starts 20 % above its end and decays into the band from above
    found = benches.settling(waveform(1e-9, 0.5e-9, ring=-1.2), VDD)
    assert found["settle_rise_ns"] == pytest.approx(math.log(0.2 * 256), abs=0.02)


@pytest.mark.parametrize("damage", ["word", "nan", "columns", "backwards", "short"])
def test_a_garbled_waveform_fails(damage):
    text = waveform(1e-9, 0.5e-9)
    lines = text.splitlines()
    if damage == "word":
        lines[10] = "0.1e-9 abc 0"
    elif damage == "nan":
        lines[10] = lines[10].split()[0] + " nan 0"
    elif damage == "columns":
        lines[10] = lines[10] + " 1.0"
    elif damage == "backwards":
        lines[10], lines[11] = lines[11], lines[10]
    else:
        lines = lines[:1]
    with pytest.raises(ModelError):
        benches.settling("\n".join(lines), VDD)


def test_a_waveform_that_stops_early_fails():
    text = "\n".join(waveform(1e-9, 0.5e-9).splitlines()[:3000])
    with pytest.raises(ModelError):
        benches.settling(text, VDD)


def test_a_missing_d7_edge_fails():
    rows = [line.rsplit(" ", 1)[0] + " 0" for line in waveform(1e-9, 0.5e-9).splitlines()]
    with pytest.raises(ModelError, match="d7"):
        benches.settling("\n".join(rows), VDD)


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


# decks and post script

def test_committed_cdac8_decks_are_current():
    result = subprocess.run([sys.executable, str(DECKS), "--check"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_every_deck_resets_at_code_0_and_states_vref():
    for name in ("linearity", "transfer", "settling"):
        head = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()[:3]
        assert "code 0 and vrst at 0 V" in head[1] and "vref at 3 V" in head[1]
        assert head[2] == ".param vref=3"


def test_the_linearity_deck_steps_every_bit_where_the_schedule_says():
    text = (ROOT / "benches" / "linearity.sp").read_text()
    # bit 6 is set in 64 (150 ns), 255 (190 ns), 64 and 127 (230 to 270 ns)
    line = next(line for line in text.splitlines() if line.startswith("Vd6 "))
    assert line == "Vd6 d6 0 PWL(0 0 150n 0 150.1n {vdd} 170n {vdd} 170.1n 0 190n 0 190.1n {vdd} 210n {vdd} 210.1n 0 " \
                   "230n 0 230.1n {vdd} 270n {vdd} 270.1n 0)"
    assert "meas tran top_13 find v(top) at=289.9n" in text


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


@pytest.mark.parametrize("bench, files", [("linearity", {}), ("transfer", {"run.log": "top_0 = 1\n"}),
                                          ("settling", {"run.log": "vdd_v = 3.3\nTotal elapsed time (seconds) = 1\n"}),
                                          ("nobench", {"run.log": ""})])
def test_the_post_script_fails_without_its_inputs(tmp_path, bench, files):
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    result = run_post(bench, tmp_path)
    assert result.returncode != 0
    assert "error:" in result.stderr


@pytest.mark.parametrize("top_max, margin", [(3.301, -0.001), (3.299, 0.001)])
def test_headroom_just_past_and_under_vdd_plus_0v3(top_max, margin):
    found = benches.headroom(f"vdd_v = 3.0\ntop_max = {top_max}\n")
    assert found["top_headroom_v"] == pytest.approx(margin, abs=1e-12)
    assert benches.gain(log([0.0, 2.9], top_max=top_max, vdd=3.0))["top_headroom_v"] == pytest.approx(margin, abs=1e-12)


@pytest.mark.parametrize("text", ["vdd_v = 3.0\n", "top_max = 3.0\n", "vdd_v = 3.0\ntop_max = nan\n"])
def test_headroom_without_its_measures_fails(text):
    with pytest.raises(spice.SpiceError):
        benches.headroom(text)


def test_the_settling_post_script_prints_its_edges_and_headroom(tmp_path):
    (tmp_path / "top.txt").write_text(waveform(1e-9, 0.5e-9))
    (tmp_path / "run.log").write_text("vdd_v = 3.3\ntop_max = 1.52\nTotal elapsed time (seconds) = 2.0\n")
    result = run_post("settling", tmp_path)
    assert result.returncode == 0, result.stderr
    found = spice.figures(result.stdout, ["settle_ns", "settle_rise_ns", "settle_fall_ns", "top_headroom_v", "run_s"])
    assert found["settle_ns"] == pytest.approx(math.log(256), abs=0.02)
    assert found["top_headroom_v"] == pytest.approx(2.08)


def test_a_coarse_waveform_fails():
    # every fourth point of a 16.7 ps grid leaves 67 ps steps
    lines = waveform(1e-9, 0.5e-9).splitlines()
    with pytest.raises(ModelError, match="ps"):
        benches.settling("\n".join(lines[::4]), VDD)


def test_the_settling_deck_caps_its_step():
    text = (ROOT / "benches" / "settling.sp").read_text()
    assert "tran 10p 100n 0 20p" in text
    assert benches.SETTLE_STEP >= 20e-12 * 2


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


def ramp_waveform(d7_ramp_ns, rise_tau=1e-9, points=20000):
    """A top plate that starts at the 50 % point of a slow d7 edge."""
    rows = []
    for index in range(points + 1):
        t = 100e-9 * index / points
        ramp = d7_ramp_ns * 1e-9
        d7 = VDD * min(max((t - 40e-9) / ramp, 0), 1) - VDD * min(max((t - 70e-9) / ramp, 0), 1)
        start_up, start_down = 40e-9 + ramp / 2, 70e-9 + ramp / 2
        if t < start_up:
            top = 0.0
        elif t < start_down:
            top = 1.5 * (1 - math.exp(-(t - start_up) / rise_tau))
        else:
            top = 1.5 * (1 - math.exp(-(start_down - start_up) / rise_tau)) * math.exp(-(t - start_down) / rise_tau)
        rows.append(f"{t:.9e} {top:.12e} {d7:.6e}")
    return "\n".join(rows) + "\n"


def test_the_edge_is_the_50_percent_point_of_d7():
    # with a 4 ns ramp, a 45 % point would sit 0.2 ns early and a 55 % point 0.2 ns late
    found = benches.settling(ramp_waveform(4.0), VDD)
    assert found["settle_rise_ns"] == pytest.approx(math.log(256), abs=0.01)


def test_a_d7_edge_the_wrong_way_fails():
    # d7 falls at 40 ns and rises at 70 ns, the reverse of the deck
    rows = []
    for line in waveform(1e-9, 0.5e-9).splitlines():
        t, top, d7 = line.split()
        rows.append(f"{t} {top} {VDD - float(d7) if float(t) >= 40e-9 else 0.0}")
    with pytest.raises(ModelError, match="d7"):
        benches.settling("\n".join(rows), VDD)


def test_the_last_exit_is_interpolated_between_points():
    # on a 20 ps grid the rise decays in a straight line from 1.48 V to 1.28 V over 10.01 ns after the
    # 50 % point of d7 at 40.05 ns; the band is 1.28/256 = 5 mV, so the last exit is 9.75975 ns later,
    # between two points
    rows = ["0 0 0"]
    for index in range(3006):
        t = 39.9e-9 + index * 20e-12
        d7 = 3.3 * (min(max((t - 40e-9) / 0.1e-9, 0), 1) - min(max((t - 70e-9) / 0.1e-9, 0), 1))
        if t < 40.05e-9:
            top = 0.0
        elif t < 70.05e-9:
            top = 1.28 + 0.2 * max(1 - (t - 40.05e-9) / 10.01e-9, 0)
        else:
            top = 1.28 * max(1 - (t - 70.05e-9) / 0.5e-9, 0)
        rows.append(f"{t:.9e} {top:.12e} {d7:.6e}")
    found = benches.settling("\n".join(rows), VDD)
    assert found["settle_rise_ns"] == pytest.approx(10.01 * 0.975, abs=1e-6)


def copied_decks(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "designs").mkdir()
    (tmp_path / "benches" / "cdac8_deck.py").write_text(DECKS.read_text())
    (tmp_path / "designs" / "cdac8.toml").write_text((ROOT / "designs" / "cdac8.toml").read_text())
    for name in ("linearity", "transfer", "settling"):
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
    (folder / "transfer.sp").unlink()
    assert "transfer.sp differs" in run_decks(folder, "--check").stderr
    assert run_decks(folder).returncode == 0
    assert run_decks(folder, "--check").returncode == 0


def test_decks_for_another_bit_count_fail(tmp_path):
    folder = copied_decks(tmp_path)
    table = tmp_path / "designs" / "cdac8.toml"
    table.write_text(table.read_text().replace("bits = 8", "bits = 6", 1))
    result = run_decks(folder, "--check")
    assert result.returncode == 1 and "written for 8 bits" in result.stderr
