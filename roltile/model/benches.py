import math

from roltile import spice
from roltile.model import transfer
from roltile.model.transfer import ModelError

BITS = 8
VREF = 3.0
HEADROOM = 0.3

# reset until RELEASE, then one code a HOLD, each read just before the next edge (ns)
RELEASE = 8.0
START = 10.0
HOLD = 20.0
READ = 0.1
EDGE = 0.1

LINEARITY = (0, 1, 2, 4, 8, 16, 32, 64, 128, 255, 63, 64, 127, 128)
TRANSFER = (0, 255)
SETTLING = (0, 128, 0)
SETTLE_HOLD = 30.0
# the settling deck caps its step at 20 ps; a coarser waveform would place the last exit late or early
SETTLE_STEP = 50e-12
PAIRS = ((63, 64), (127, 128))


def schedule(codes, hold=HOLD):
    """(code, start, read) of every step, in ns."""
    return [(code, START + hold * index, START + hold * (index + 1) - READ) for index, code in enumerate(codes)]


def stop(codes, hold=HOLD):
    return START + hold * len(codes)


def names(codes):
    return [f"top_{index}" for index in range(len(codes))]


def read(text, codes):
    """The settled top-plate voltage of every step, and the run's own vdd and vref, from an ngspice log."""
    found = spice.figures(text, names(codes) + ["top_max", "vdd_v", "vref_v"])
    return [found[name] for name in names(codes)], found


def _step(low, high, lsb):
    return (high - low) / lsb - 1


def linearity(text, codes=LINEARITY, bits=BITS):
    """Figures of the linearity bench from its log."""
    values, found = read(text, codes)
    if codes[:bits + 1] != (0,) + tuple(2 ** k for k in range(bits)):
        raise ModelError("codes: the run must start with code 0 and the one-hot codes from bit 0 up")

    weights = [value - values[0] for value in values[1:bits + 1]]
    codes_loop = transfer.loop(weights, values[0])
    dnl_loop = transfer.dnl(codes_loop)
    inl_loop = transfer.inl(codes_loop)

    # transistor-level steps, in the LSB of the measured end points
    measured = {}
    for code, value in zip(codes, values):
        measured.setdefault(code, []).append(value)
    full = 2 ** bits - 1
    for code in (0, full):
        if code not in measured:
            raise ModelError(f"codes: code {code} is not in the run, so no endpoint LSB exists")
    lsb = (measured[full][-1] - measured[0][0]) / full
    if not lsb > 0:
        raise ModelError(f"the full-scale step {lsb * full!r} V is not positive")

    figures = {}
    steps = []
    for low, high in PAIRS:
        if low not in measured or high not in measured:
            raise ModelError(f"codes: the pair {low}/{high} is not in the run")
        # the pair is read where it was stepped, so take the last reading of each
        step = _step(measured[low][-1], measured[high][-1], lsb)
        figures[f"dnl_{low}_{high}_lsb"] = step
        figures[f"loop_dnl_{low}_{high}_lsb"] = dnl_loop[low]
        steps.append(abs(step - dnl_loop[low]))

    figures["dnl_lsb"] = max(transfer.worst(dnl_loop, "dnl"), *(abs(figures[f"dnl_{low}_{high}_lsb"]) for low, high in PAIRS))
    figures["inl_lsb"] = transfer.worst(inl_loop, "inl")
    figures["loop_vs_transistor_lsb"] = max(steps)
    figures.update(headroom(text))
    return figures


def headroom(text):
    """The top plate's highest voltage over the run and its margin below the run's vdd + 0.3 V."""
    found = spice.figures(text, ["top_max", "vdd_v"])
    return {"top_max_v": found["top_max"], "top_headroom_v": found["vdd_v"] + HEADROOM - found["top_max"]}


def gain(text, codes=TRANSFER, bits=BITS):
    """Figures of the transfer bench from its log."""
    values, found = read(text, codes)
    if tuple(codes) != (0, 2 ** bits - 1):
        raise ModelError(f"codes: the transfer bench steps from 0 to {2 ** bits - 1}")
    full = values[1] - values[0]
    ideal = found["vref_v"] * (2 ** bits - 1) / 2 ** bits
    if not ideal > 0:
        raise ModelError(f"vref_v: {found['vref_v']!r} V is not positive")
    return {"gain_error_pct": (ideal - full) / ideal * 100, "lsb_mv": full / (2 ** bits - 1) * 1e3, **headroom(text)}


def waveform(text, columns=3):
    """Rows of numbers from a wrdata file: time, then value columns."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"line {number}: {line.strip()!r} is not a row of numbers") from None
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise ModelError(f"line {number}: {line.strip()!r} is not {columns} finite numbers")
        rows.append(row)
    if len(rows) < 2:
        raise ModelError("the waveform holds fewer than two points")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise ModelError("the waveform's time does not rise")
    return rows


def _crossing(rows, column, level, start, end, rising):
    """Time of the first crossing of level by a column in (start, end], interpolated."""
    for earlier, later in zip(rows, rows[1:]):
        if later[0] <= start or earlier[0] >= end:
            continue
        low, high = earlier[column], later[column]
        if (low < level <= high) if rising else (low > level >= high):
            return earlier[0] + (later[0] - earlier[0]) * (level - low) / (high - low)
    return None


def _last_outside(rows, final, band, start, end):
    """Last time in (start, end] that the top plate lies more than band from final, interpolated."""
    inside = [row for row in rows if start < row[0] <= end]
    outside = [index for index, row in enumerate(inside) if abs(row[1] - final) > band]
    if not outside:
        return None
    index = outside[-1]
    if index + 1 == len(inside):
        return inside[index][0]
    (t0, v0, _), (t1, v1, _) = inside[index], inside[index + 1]
    level = final + band if v0 > final else final - band
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0)


def value_at(rows, column, time):
    for earlier, later in zip(rows, rows[1:]):
        if earlier[0] <= time <= later[0]:
            return earlier[column] + (later[column] - earlier[column]) * (time - earlier[0]) / (later[0] - earlier[0])
    raise ModelError(f"{time * 1e9:g} ns is outside the waveform")


def settling(text, vdd, codes=SETTLING, bits=BITS, hold=SETTLE_HOLD):
    """settle_ns, the worse edge, from a wrdata file of time, v(top) and v(d7).

    Each edge is timed from the 50 % point of d7 to the last time the top plate lies more than half
    an LSB from its value at the end of the step, with the LSB taken from the step itself.
    """
    rows = waveform(text)
    steps = schedule(codes, hold)
    for earlier, later in zip(rows, rows[1:]):
        if later[0] - earlier[0] > SETTLE_STEP * (1 + 1e-9) and later[0] > steps[1][1] * 1e-9 - EDGE * 1e-9:
            raise ModelError(f"the waveform steps {(later[0] - earlier[0]) * 1e12:.0f} ps at {earlier[0] * 1e9:.3f} ns, "
                             f"more than {SETTLE_STEP * 1e12:.0f} ps")
    levels = [value_at(rows, 1, read * 1e-9) for _, _, read in steps]
    msb = 2 ** (bits - 1)
    for (code, _, _), (other, _, _) in zip(steps, steps[1:]):
        if abs(other - code) != msb:
            raise ModelError(f"codes: {code} to {other} is not an MSB step")
    edges = {}
    for index in range(1, len(steps)):
        code, begin, end = steps[index]
        rising = code > steps[index - 1][0]
        edge = _crossing(rows, 2, vdd / 2, (begin - EDGE) * 1e-9, end * 1e-9, rising)
        if edge is None:
            raise ModelError(f"d7 does not cross {vdd / 2:g} V at the step to code {code}")
        band = abs(levels[index] - levels[index - 1]) / msb / 2
        last = _last_outside(rows, levels[index], band, edge, end * 1e-9)
        if last is None:
            raise ModelError(f"the top plate never leaves half an LSB of its final value at the step to code {code}")
        edges["rise" if rising else "fall"] = (last - edge) * 1e9
    return {"settle_ns": max(edges.values()), "settle_rise_ns": edges.get("rise"), "settle_fall_ns": edges.get("fall")}


def elapsed(text):
    """ngspice's own wall time of a run, from the 'Total elapsed time' line that rusage prints."""
    for line in text.splitlines():
        if line.startswith("Total elapsed time (seconds) ="):
            try:
                value = float(line.split("=", 1)[1])
            except ValueError:
                raise ModelError(f"{line.strip()!r}: the time is not a number") from None
            if not math.isfinite(value) or value < 0:
                raise ModelError(f"{line.strip()!r}: the time is not a finite positive number")
            return value
    raise ModelError("the log holds no 'Total elapsed time' line")
