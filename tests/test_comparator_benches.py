import os
import subprocess
import sys

import pytest

from conftest import ROOT
from roltile import spice
from roltile.model import comparator_benches
from roltile.model.benches import waveform
from roltile.model.comparator_benches import LEAST_CYCLES, decision, input_capacitance, kickback, offset
from roltile.model.transfer import ModelError

VDD = 3.3
VCM = 1.5
LSB = 3.0 / 256
POST = ROOT / "benches" / "comparator_post.py"

# offset cycles: the clock rises at 8 ns and falls at 14 ns of every 15 ns (50 % points)
PERIOD = 15.0
RISE = 8.0
FALL = 14.0

# decision bench: a saturated trial at 20 ns, inp steps at 24 ns, the decision at 34 ns
STEP = 24.0
CLOCK = 34.0
SMALL = 5.9e-3
OVER = 0.75


# waveforms

def level(points, time):
    """A piecewise-linear source at a time (ns), held flat outside its breakpoints."""
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def wrdata(columns, end):
    """The columns sampled at every breakpoint up to end (ns), one time column first, as wrdata writes them."""
    times = sorted({time for points in columns for time, _ in points if time <= end} | {0.0, end})
    lines = []
    for time in times:
        row = [time * 1e-9] + [level(points, time) for points in columns]
        lines.append("".join(f"{value: .8e} " for value in row))
    return "\n".join(lines) + "\n"


def pulse(spans, vdd=VDD, edge=0.1):
    """Low at first, then high over each (rise, fall) span of 50 % points; a fall of None holds it high."""
    points = [(0.0, 0.0)]
    for rise, fall in spans:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd)]
        if fall is not None:
            points += [(fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return points


def offset_wave(decisions, start=-1.0, step=0.1, vdd=VDD, decided=None, open_rise=False):
    """The offset bench with one clock cycle a decision (1, 0, "both" or "neither" high).

    inp stands at vcm + start mV at the first rise and step mV higher at each later one. decided
    moves a cycle's output edge to that many ns before its clock falls; open_rise adds a last
    rise that has no fall.
    """
    decided = decided or {}
    clock, plus, minus = [], [], []
    for index, choice in enumerate(decisions):
        base = PERIOD * index
        clock.append((base + RISE, base + FALL))
        span = (base + FALL - decided.get(index, 5.0), base + FALL + 0.4)
        if choice in (1, "both"):
            plus.append(span)
        if choice in (0, "both"):
            minus.append(span)
    end = PERIOD * len(decisions)
    if open_rise:
        clock.append((end + RISE, None))
        end += RISE + 2.0

    def ramp(time):
        return VCM + (start + step * (time - RISE) / PERIOD) * 1e-3

    inp = [(0.0, ramp(0.0)), (end, ramp(end))]
    return wrdata([pulse(clock, vdd, edge=0.5), pulse(plus, vdd), pulse(minus, vdd), inp], end)


def by_threshold(threshold, count=40, start=-1.0, step=0.1):
    """Decisions of a comparator that switches at vcm + threshold mV."""
    return [1 if start + step * index > threshold else 0 for index in range(count)]


def case(old, new, decide=0.8, wrong=False, stale=False, step=STEP, kick=None):
    """inp, outp and outn of one decision case: inp at vcm + old V, then vcm + new V.

    The saturated trial raises the output of old's sign at 20.4 ns and resets it at 24.2 ns
    (never, if stale). The output of new's sign (the other one, if wrong) rises decide ns after
    the clock, and kick bumps the other output to that fraction of vdd.
    """
    outputs = {True: [], False: []}
    outputs[old > 0].append((20.4, None if stale else 24.2))
    if decide is not None:
        outputs[(new > 0) != wrong].append((CLOCK + decide, None))
    columns = {sign: pulse(spans) for sign, spans in outputs.items()}
    if kick is not None:
        columns[new <= 0] += [(CLOCK + 0.3, 0.0), (CLOCK + 0.5, kick * VDD), (CLOCK + 0.9, 0.0)]
    inp = [(0.0, VCM + old), (step - 0.1, VCM + old), (step + 0.1, VCM + new)]
    return [inp, columns[True], columns[False]]


def decision_wave(first=None, second=None):
    first = first or case(OVER, -SMALL)
    second = second or case(-OVER, SMALL)
    clock = pulse([(20.0, 24.0), (CLOCK, None)], edge=0.2)
    return wrdata([clock, *first, *second], 40.0)


def hand_wait(old, new, step=STEP):
    """The clock's 50 % point less the time that inp's 0.2 ns step crosses vcm."""
    return CLOCK - (step - 0.1 + 0.2 * old / (old - new))


def kickback_wave(*kicks, clock=((7.0, 13.0),)):
    """inp at vcm + 5.9 mV, kicked by each mV in turn at 7 ns and 10 ns and back within 2 ns, and the clock."""
    base = VCM + SMALL
    points = [(0.0, base)]
    for time, kick in zip((7.0, 10.0), kicks):
        points += [(time - 0.1, base), (time + 0.1, base + kick * 1e-3), (time + 2.0, base)]
    return wrdata([points, pulse(clock)], 15.0)


def cap_log(values, extra=""):
    """An inputcap log with one figure a level; None leaves the level out."""
    lines = [f"cin_{name}_ff = {value}" for name, value in zip(comparator_benches.LEVELS, values) if value is not None]
    return "\n".join(lines) + "\n" + extra


def test_the_synthetic_waveforms_read_back_as_drawn():
    rows = waveform(offset_wave(by_threshold(0.45)), 5)
    assert rows[0][0] == 0.0 and rows[-1][0] == pytest.approx(PERIOD * 40 * 1e-9)
    assert comparator_benches.crossings(rows, 1, VDD / 2, True)[3] == pytest.approx((3 * PERIOD + RISE) * 1e-9)
    assert comparator_benches.value_at(rows, 4, (3 * PERIOD + RISE) * 1e-9) == pytest.approx(VCM - 0.7e-3, abs=1e-9)
    assert len(waveform(decision_wave(), 8)) > 10


# offset

@pytest.mark.parametrize("threshold, start, centre", [(2.35, -1.03, 2.32), (-1.62, -3.03, -1.58)])
def test_offset_finds_a_signed_threshold(threshold, start, centre):
    found = offset(offset_wave(by_threshold(threshold, start=start), start=start), VDD)
    # the change lies midway between the two decisions around the threshold
    assert found["offset_mv"] == pytest.approx(centre, abs=1e-4)
    assert abs(found["offset_mv"] - threshold) <= 0.05
    assert found["band_mv"] == pytest.approx(0, abs=1e-9)
    assert found["step_mv"] == pytest.approx(0.1, abs=1e-4)
    assert found["decisions"] == 40


def test_offset_at_another_supply():
    text = offset_wave(by_threshold(0.45, start=-0.5), start=-0.5, vdd=3.6)
    assert offset(text, 3.6)["offset_mv"] == pytest.approx(0.45, abs=1e-4)


def test_offset_takes_the_centre_and_width_of_a_band_of_changes():
    decisions = [0] * 12 + [1, 0] + [1] * 16
    found = offset(offset_wave(decisions, start=-2.0), VDD)
    # inputs at -2.0 + 0.1 k mV, changes at -0.85, -0.75 and -0.65 mV
    assert found["offset_mv"] == pytest.approx(-0.75, abs=1e-4)
    assert found["band_mv"] == pytest.approx(0.2, abs=1e-4)


@pytest.mark.parametrize("step, passes", [(0.1, True), (0.1002, False)])
def test_offset_ramp_step_at_and_just_past_0p1_mv(step, passes):
    text = offset_wave(by_threshold(0.43, start=-1.0, step=step), start=-1.0, step=step)
    if passes:
        assert offset(text, VDD)["step_mv"] == pytest.approx(step, abs=1e-4)
    else:
        with pytest.raises(ModelError, match="more than 0.1 mV"):
            offset(text, VDD)


@pytest.mark.parametrize("open_rise", [False, True])
@pytest.mark.parametrize("count, passes", [(LEAST_CYCLES - 1, False), (LEAST_CYCLES, True)])
def test_offset_needs_the_least_number_of_whole_cycles(count, passes, open_rise):
    text = offset_wave(by_threshold(0.45, count=count, start=-0.5), start=-0.5, open_rise=open_rise)
    if passes:
        assert offset(text, VDD)["decisions"] == LEAST_CYCLES
    else:
        with pytest.raises(ModelError, match="fewer than"):
            offset(text, VDD)


@pytest.mark.parametrize("threshold", [10.0, -10.0])
def test_offset_fails_when_the_decisions_never_change(threshold):
    with pytest.raises(ModelError, match="not from 0 to 1"):
        offset(offset_wave(by_threshold(threshold)), VDD)


def test_offset_fails_on_crossed_outputs():
    decisions = [1 - choice for choice in by_threshold(1.05)]
    with pytest.raises(ModelError, match="crossed"):
        offset(offset_wave(decisions), VDD)


@pytest.mark.parametrize("choice, state", [("both", "high"), ("neither", "low")])
def test_offset_fails_on_an_undecided_cycle(choice, state):
    decisions = by_threshold(1.05)
    decisions[25] = choice
    with pytest.raises(ModelError, match=f"both outputs are {state}"):
        offset(offset_wave(decisions), VDD)


@pytest.mark.parametrize("before, passes", [(0.21, True), (0.19, False)])
def test_offset_reads_the_decision_0p2_ns_before_the_clock_falls(before, passes):
    text = offset_wave(by_threshold(1.05), decided={25: before})
    if passes:
        assert offset(text, VDD)["offset_mv"] == pytest.approx(1.05, abs=1e-4)
    else:
        with pytest.raises(ModelError, match="both outputs are low"):
            offset(text, VDD)


def test_offset_fails_on_a_falling_ramp():
    decisions = [0] * 20 + [1] * 20
    with pytest.raises(ModelError, match="does not rise"):
        offset(offset_wave(decisions, start=1.0, step=-0.1), VDD)


@pytest.mark.parametrize("vdd", [0, -3.3, float("nan"), float("inf"), "3.3"])
def test_offset_and_decision_need_a_positive_supply(vdd):
    with pytest.raises(ModelError, match="positive supply"):
        offset(offset_wave(by_threshold(1.05)), vdd)
    with pytest.raises(ModelError, match="positive supply"):
        decision(decision_wave(), vdd)


# decision

@pytest.mark.parametrize("first, second", [(0.9, 0.6), (0.6, 0.9)])
def test_decision_is_the_slower_case_in_either_order(first, second):
    found = decision(decision_wave(case(OVER, -SMALL, first), case(-OVER, SMALL, second)), VDD)
    assert found["decision_ns"] == pytest.approx(0.9, abs=1e-6)
    assert found["wait_ns"] == pytest.approx(hand_wait(OVER, -SMALL), abs=1e-6)
    assert found["wait_ns"] == pytest.approx(9.901561, abs=1e-6)


@pytest.mark.parametrize("first, second", [(STEP, STEP + 1.0), (STEP + 1.0, STEP)])
def test_wait_is_the_longer_case_in_either_order(first, second):
    found = decision(decision_wave(case(OVER, -SMALL, step=first), case(-OVER, SMALL, step=second)), VDD)
    assert found["wait_ns"] == pytest.approx(hand_wait(OVER, -SMALL), abs=1e-6)
    assert found["decision_ns"] == pytest.approx(0.8, abs=1e-6)


def test_wait_is_timed_from_the_last_crossing_of_vcm():
    inp, plus, minus = case(OVER, -SMALL)
    inp += [(25.9, VCM - SMALL), (26.1, VCM + OVER), (27.9, VCM + OVER), (28.1, VCM - SMALL)]
    found = decision(decision_wave([inp, plus, minus], case(-OVER, SMALL, step=28.0)), VDD)
    assert found["wait_ns"] == pytest.approx(hand_wait(OVER, -SMALL, step=28.0), abs=1e-6)


@pytest.mark.parametrize("kick, passes", [(0.49, True), (0.51, False)])
def test_the_other_output_may_rise_to_just_under_half_vdd(kick, passes):
    text = decision_wave(second=case(-OVER, SMALL, kick=kick))
    if passes:
        assert decision(text, VDD)["decision_ns"] == pytest.approx(0.8, abs=1e-6)
    else:
        with pytest.raises(ModelError, match="wrong output"):
            decision(text, VDD)


@pytest.mark.parametrize("first, second, words", [
    (case(OVER, -SMALL, wrong=True), None, "wrong output"),
    (None, case(-OVER, SMALL, wrong=True), "wrong output"),
    (case(OVER, -SMALL, stale=True), None, "wrong output"),
    (None, case(-OVER, SMALL, decide=None), "did not decide"),
    (case(OVER, SMALL), None, "does not change sign"),
    (None, case(-OVER, -SMALL), "does not change sign"),
    (None, case(OVER, -SMALL), "same sign")])
def test_a_bad_decision_case_fails(first, second, words):
    with pytest.raises(ModelError, match=words):
        decision(decision_wave(first, second), VDD)


def test_an_input_that_returns_to_its_own_side_fails():
    inp, plus, minus = case(OVER, -SMALL)
    inp.append((30.0, VCM - SMALL))
    inp.append((30.2, VCM + OVER))
    with pytest.raises(ModelError, match="same side of vcm"):
        decision(decision_wave([inp, plus, minus]), VDD)


def test_a_decision_without_a_clock_fails():
    text = decision_wave()
    lines = [line.split() for line in text.splitlines()]
    flat = "\n".join(" ".join([fields[0], "0"] + fields[2:]) for fields in lines)
    with pytest.raises(ModelError, match="never rises"):
        decision(flat, VDD)


# kickback

@pytest.mark.parametrize("kicks", [(1.5, -0.9), (-0.9, 1.5), (-1.5, 0.9), (0.9, -1.5)])
def test_kickback_is_the_larger_excursion_in_either_sense_and_order(kicks):
    found = kickback(kickback_wave(*kicks), VDD)
    assert found["kickback_mv"] == pytest.approx(1.5, abs=1e-6)
    assert found["kickback_lsb"] == pytest.approx(1.5e-3 / LSB, abs=1e-6)


def test_kickback_by_hand():
    # 1.0 mV over 3.0 V / 256 = 11.71875 mV
    found = kickback(kickback_wave(1.0), VDD)
    assert found["kickback_lsb"] == pytest.approx(0.085333, abs=1e-6)
    assert found["kickback_mv"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("clock, words", [(((7.0, None),), "before the clock falls"), (((20.0, None),), "never rises")])
def test_a_kickback_run_that_stops_before_the_clock_fails(clock, words):
    with pytest.raises(ModelError, match=words):
        kickback(kickback_wave(1.0, clock=clock), VDD)


def test_kickback_wants_three_columns():
    text = wrdata([[(0.0, VCM + SMALL), (3.0, VCM + SMALL), (3.2, VCM + SMALL + 0.2e-3)]], 5.0)
    with pytest.raises(ModelError, match="not 3 finite numbers"):
        kickback(text, VDD)


# input capacitance

@pytest.mark.parametrize("position, at", [(0, 0.0), (1, 0.75), (2, 1.5), (3, 2.25), (4, 3.0)])
def test_the_largest_input_capacitance_is_picked_at_any_level(position, at):
    values = [150.0, 160.0, 170.0, 180.0]
    values.insert(position, 190.5)
    found = input_capacitance(cap_log(values))
    assert found["cin_max_ff"] == pytest.approx(190.5)
    assert found["cin_max_at_v"] == pytest.approx(at)


@pytest.mark.parametrize("value", [None, "nan", "1.2.3"])
def test_a_missing_or_garbled_capacitance_fails(value):
    with pytest.raises(spice.SpiceError, match="cin_1p5v_ff"):
        input_capacitance(cap_log([150.0, 160.0, value, 170.0, 180.0]))


@pytest.mark.parametrize("value", [0.0, -12.5])
def test_a_non_positive_capacitance_fails(value):
    with pytest.raises(ModelError, match="cin_2p25v_ff"):
        input_capacitance(cap_log([150.0, 160.0, 170.0, value, 180.0]))


# post script

ELAPSED = "Total elapsed time (seconds) = 12.3\n"
CAPS = [150.0, 160.0, 190.5, 170.0, 180.0]


def waveforms():
    return {"offset": offset_wave(by_threshold(2.35, start=-1.03), start=-1.03),
            "decision": decision_wave(case(OVER, -SMALL, 0.6), case(-OVER, SMALL, 0.9)),
            "kickback": kickback_wave(1.0)}


def write_run(folder, bench, log=ELAPSED, text=None):
    """A run's folder as the bench leaves it: run.log and, but for inputcap, its waveform."""
    if bench == "inputcap":
        (folder / "run.log").write_text(cap_log(CAPS, log))
        return
    (folder / "run.log").write_text(log)
    (folder / f"{bench}.txt").write_text(waveforms()[bench] if text is None else text)


def run_post(folder, *args, vdd="3.3"):
    env = {**os.environ, "SIGNOFF_DIR": str(folder)}
    env.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(POST), *args], capture_output=True, text=True, env=env, cwd=folder,
                          timeout=120)


def assert_error(result):
    assert result.returncode != 0, result.stdout
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")


@pytest.mark.parametrize("bench, figures", [
    ("offset", {"offset_mv": 2.32, "band_mv": 0.0, "step_mv": 0.1, "decisions": 40}),
    ("decision", {"decision_ns": 0.9, "wait_ns": 9.901561}),
    ("kickback", {"kickback_lsb": 0.0853333, "kickback_mv": 1.0}),
    ("inputcap", {"cin_max_ff": 190.5, "cin_max_at_v": 1.5})])
def test_the_post_script_prints_the_figures(tmp_path, bench, figures):
    write_run(tmp_path, bench)
    result = run_post(tmp_path, bench)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    found = spice.figures(result.stdout, [*figures, "run_s"])
    for name, value in figures.items():
        assert found[name] == pytest.approx(value, abs=1e-4), name
    assert found["run_s"] == pytest.approx(12.3)
    assert len(result.stdout.splitlines()) == len(figures) + 1


def spoil(text, token, line=2):
    """A waveform with the last field of one line replaced by token, or dropped if token is None."""
    lines = text.splitlines()
    fields = lines[line].split()[:-1] + ([] if token is None else [token])
    lines[line] = " ".join(fields)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("bench", ["offset", "decision", "kickback"])
@pytest.mark.parametrize("spoiled, words", [("missing", "No such file"), ("nan", "line 3"), ("garbled", "line 3"),
                                            ("short", "line 3"), ("empty", "fewer than two points")])
def test_the_post_script_fails_on_a_bad_waveform(tmp_path, bench, spoiled, words):
    text = waveforms()[bench]
    write_run(tmp_path, bench, text={"missing": text, "nan": spoil(text, "nan"), "garbled": spoil(text, "1.2.3e-3"),
                                     "short": spoil(text, None), "empty": ""}[spoiled])
    if spoiled == "missing":
        (tmp_path / f"{bench}.txt").unlink()
    result = run_post(tmp_path, bench)
    assert_error(result)
    assert words in result.stderr


@pytest.mark.parametrize("bench", ["offset", "decision", "kickback", "inputcap"])
def test_the_post_script_fails_without_the_elapsed_line(tmp_path, bench):
    write_run(tmp_path, bench, log="Total analysis time (seconds) = 12.3\n")
    assert_error(run_post(tmp_path, bench))
    (tmp_path / "run.log").unlink()
    assert_error(run_post(tmp_path, bench))


@pytest.mark.parametrize("value", [None, "nan", "1.2.3"])
def test_the_inputcap_post_script_fails_on_a_bad_level(tmp_path, value):
    (tmp_path / "run.log").write_text(cap_log([150.0, 160.0, value, 170.0, 180.0], ELAPSED))
    result = run_post(tmp_path, "inputcap")
    assert_error(result)
    assert "cin_1p5v_ff" in result.stderr


@pytest.mark.parametrize("bench", ["offset", "decision", "kickback", "inputcap"])
@pytest.mark.parametrize("vdd", [None, "", "3.3V", "abc"])
def test_the_post_script_fails_without_a_numeric_supply(tmp_path, bench, vdd):
    write_run(tmp_path, bench)
    result = run_post(tmp_path, bench, vdd=vdd)
    assert_error(result)
    if vdd is None:
        assert "SIGNOFF_VDD is not set" in result.stderr


@pytest.mark.parametrize("bench", ["offset", "decision", "kickback", "inputcap"])
@pytest.mark.parametrize("vdd", ["nan", "inf", "0", "-3.3"])
def test_the_post_script_fails_on_a_supply_that_is_no_supply(tmp_path, bench, vdd):
    write_run(tmp_path, bench)
    result = run_post(tmp_path, bench, vdd=vdd)
    assert_error(result)
    assert "SIGNOFF_VDD" in result.stderr


@pytest.mark.parametrize("bench", ["preamp", "nobench", "Offset", "offset.txt"])
def test_the_post_script_fails_on_an_unknown_bench(tmp_path, bench):
    write_run(tmp_path, "offset")
    result = run_post(tmp_path, bench)
    assert_error(result)
    assert "no such bench" in result.stderr


@pytest.mark.parametrize("args", [(), ("offset", "decision")])
def test_the_post_script_takes_exactly_one_bench(tmp_path, args):
    write_run(tmp_path, "offset")
    result = run_post(tmp_path, *args)
    assert result.returncode == 2
    assert result.stdout == "" and result.stderr.startswith("usage: ")
