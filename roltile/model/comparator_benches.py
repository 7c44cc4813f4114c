import math

from roltile import spice
from roltile.model.benches import value_at, waveform
from roltile.model.transfer import ModelError

VCM = 1.5
VREF = 3.0
BITS = 8
# the offset ramp must resolve 0.1 mV; the decision is read this long before the clock falls (s)
RAMP_STEP_MV = 0.1
READ_BEFORE = 0.2e-9
LEAST_CYCLES = 20


def crossings(rows, column, level, rising):
    """Times at which a column passes level in one sense, interpolated between points."""
    times = []
    for earlier, later in zip(rows, rows[1:]):
        below, above = (earlier, later) if rising else (later, earlier)
        if below[column] < level <= above[column]:
            v0, v1 = earlier[column], later[column]
            times.append(earlier[0] + (later[0] - earlier[0]) * (level - v0) / (v1 - v0))
    return times


def _decided(rows, plus, minus, time, vdd, where):
    high_plus = value_at(rows, plus, time) > vdd / 2
    high_minus = value_at(rows, minus, time) > vdd / 2
    if high_plus == high_minus:
        state = "high" if high_plus else "low"
        raise ModelError(f"{where}: both outputs are {state} at {time * 1e9:.3f} ns, so the comparator did not decide")
    return 1 if high_plus else 0


def _vdd(vdd):
    if not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or not vdd > 0:
        raise ModelError(f"vdd: {vdd!r} is not a positive supply")
    return float(vdd)


def offset(text, vdd, vcm=VCM):
    """offset_mv where the decisions change sign under a rising ramp of inp, signed, and the band of the changes.

    Columns: time, clk, outp, outn, inp. The input of a decision is read at the clock's rising
    50 % point, the decision just before the clock falls. Where the decisions change sign more
    than once, the offset is the centre of the band that holds every change.
    """
    vdd = _vdd(vdd)
    rows = waveform(text, 5)
    rises = crossings(rows, 1, vdd / 2, True)
    falls = crossings(rows, 1, vdd / 2, False)
    cycles = []
    for rise in rises:
        fall = next((time for time in falls if time > rise), None)
        if fall is None:
            break
        cycles.append((value_at(rows, 4, rise), _decided(rows, 2, 3, fall - READ_BEFORE, vdd, "offset")))
    if len(cycles) < LEAST_CYCLES:
        raise ModelError(f"the waveform holds {len(cycles)} whole clock cycles, fewer than {LEAST_CYCLES}")
    inputs = [level for level, _ in cycles]
    steps = [later - earlier for earlier, later in zip(inputs, inputs[1:])]
    if min(steps) <= 0:
        raise ModelError("the ramp of inp does not rise from one decision to the next")
    step_mv = max(steps) * 1e3
    if step_mv > RAMP_STEP_MV * (1 + 1e-3):
        raise ModelError(f"the ramp moves {step_mv:.4g} mV between decisions, more than {RAMP_STEP_MV} mV")
    decisions = [decision for _, decision in cycles]
    if decisions[0] != 0 or decisions[-1] != 1:
        raise ModelError(f"the decisions go from {decisions[0]} to {decisions[-1]} over inp from "
                         f"{(inputs[0] - vcm) * 1e3:+.2f} to {(inputs[-1] - vcm) * 1e3:+.2f} mV, not from 0 to 1, "
                         "so the offset lies outside the ramp or the outputs are crossed")
    changes = [(inputs[index] + inputs[index + 1]) / 2 for index in range(len(decisions) - 1)
               if decisions[index] != decisions[index + 1]]
    return {"offset_mv": ((min(changes) + max(changes)) / 2 - vcm) * 1e3, "band_mv": (max(changes) - min(changes)) * 1e3,
            "step_mv": step_mv, "decisions": len(cycles)}


def _case(rows, columns, rise, vdd, vcm):
    """One case of the decision bench: the wait from the input's step to the clock, and the time to decide."""
    inp, outp, outn = columns
    new = value_at(rows, inp, rise)
    steps = [time for time in crossings(rows, inp, vcm, new > vcm) if time < rise]
    if not steps:
        raise ModelError(f"column {inp}: inp does not cross vcm before the clock, so the input does not change sign")
    step = steps[-1]
    old = rows[0][inp]
    if (old - vcm) * (new - vcm) >= 0:
        raise ModelError(f"column {inp}: inp starts at {(old - vcm) * 1e3:+.1f} mV and ends at {(new - vcm) * 1e3:+.1f} mV, "
                         "on the same side of vcm")
    right, wrong = (outp, outn) if new > vcm else (outn, outp)
    late = [row for row in rows if row[0] > rise]
    if any(row[wrong] > vdd / 2 for row in late):
        raise ModelError(f"column {inp}: the wrong output rises for inp at {(new - vcm) * 1e3:+.2f} mV")
    decided = [time for time in crossings(rows, right, vdd / 2, True) if time > rise]
    if not decided:
        raise ModelError(f"column {inp}: no output reaches vdd/2 after the clock, so the comparator did not decide")
    return (rise - step) * 1e9, (decided[0] - rise) * 1e9


def decision(text, vdd, vcm=VCM):
    """decision_ns, the slower of the two cases, and wait_ns, the time from the input's step to the clock.

    Columns: time, clk, then inp, outp and outn of each case. The last rising 50 % point of the
    clock is the decision; each case's input must cross vcm before it, so that the preamplifier
    recovers from the other sign, and only the output of the new sign may rise.
    """
    vdd = _vdd(vdd)
    rows = waveform(text, 8)
    rises = crossings(rows, 1, vdd / 2, True)
    if not rises:
        raise ModelError("the clock never rises")
    cases = [_case(rows, columns, rises[-1], vdd, vcm) for columns in ((2, 3, 4), (5, 6, 7))]
    signs = {value_at(rows, columns[0], rises[-1]) > vcm for columns in ((2, 3, 4), (5, 6, 7))}
    if len(signs) != 2:
        raise ModelError("both cases step inp to the same sign")
    return {"decision_ns": max(time for _, time in cases), "wait_ns": max(wait for wait, _ in cases)}


# inp levels of the input-capacitance bench, as its figures name them
LEVELS = {"0v": 0.0, "0p75v": 0.75, "1p5v": 1.5, "2p25v": 2.25, "3v": 3.0}


def input_capacitance(text):
    """cin_max_ff, the largest input capacitance of the five levels, and the level it lies at."""
    names = [f"cin_{level}_ff" for level in LEVELS]
    found = spice.figures(text, names)
    for name in names:
        if not found[name] > 0:
            raise ModelError(f"{name}: {found[name]} fF is not a positive capacitance")
    largest = max(LEVELS, key=lambda level: found[f"cin_{level}_ff"])
    return {"cin_max_ff": found[f"cin_{largest}_ff"], "cin_max_at_v": LEVELS[largest]}


def kickback(text, vdd, vref=VREF, bits=BITS):
    """kickback_lsb, the largest excursion of inp from its first value over a whole clock, in LSB of vref / 2^bits.

    Columns: time, inp, clk. The waveform must hold the clock's rise and its fall after it, so
    that a run that stopped early cannot pass on the part it holds.
    """
    vdd = _vdd(vdd)
    rows = waveform(text, 3)
    rises = crossings(rows, 2, vdd / 2, True)
    if not rises:
        raise ModelError("the clock never rises, so the waveform holds no decision")
    if not [time for time in crossings(rows, 2, vdd / 2, False) if time > rises[0]]:
        raise ModelError(f"the waveform ends at {rows[-1][0] * 1e9:.3f} ns, before the clock falls")
    start = rows[0][1]
    up = max(row[1] for row in rows) - start
    down = start - min(row[1] for row in rows)
    largest = max(up, down)
    return {"kickback_lsb": largest / (vref / 2 ** bits), "kickback_mv": largest * 1e3}
