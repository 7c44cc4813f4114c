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
SETTLE_HOLD = 30.0
# three arrays side by side: (name, vrst during the reset or None for code 0 at 0 V, codes); the two
# sampled ones take the SAR's first two trials from code 128, down after 3 V and up after 0 V
SEQUENCES = (("step", None, (0, 128, 0)), ("high", 3.0, (128, 64, 32)), ("low", 0.0, (128, 192, 224)))
# the settling deck caps its step at 20 ps; a coarser waveform would place the last exit late or early
SETTLE_STEP = 50e-12
PAIRS = ((63, 64), (127, 128))

# every bit at once into its own plates, with the top plate held by the bench (ns)
SWITCH_TOP = 1.5
SWITCH_RISE = 10.0
SWITCH_FALL = 30.0

# sampling onto the array at mid-code: the gate closes at RESET_CLOSE, opens at RESET_OPEN, and the
# held top plate is read at RESET_READ (ns); levels at a rail are sampled from the other rail only
RESET_CODE = 128
RESET_CLOSE = 1.0
RESET_OPEN = 100.0
RESET_READ = 110.0
RESET_LEVELS = (0.0, 0.5, 0.9, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 2.0, 2.1, 2.2, 2.3, 2.4, 2.5, 2.7, 2.9, 3.0)
RESET_TIMED = (0.5, 2.9)
# the measures interpolate, so the band's own edge may be read a few uV outside it
BAND_SLACK = 1e-5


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


def _last_outside(rows, column, final, band, start, end):
    """Last time in (start, end] that a column lies more than band from final, interpolated."""
    inside = [row for row in rows if start < row[0] <= end]
    outside = [index for index, row in enumerate(inside) if abs(row[column] - final) > band]
    if not outside:
        return None
    index = outside[-1]
    if index + 1 == len(inside):
        return inside[index][0]
    t0, v0 = inside[index][0], inside[index][column]
    t1, v1 = inside[index + 1][0], inside[index + 1][column]
    level = final + band if v0 > final else final - band
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0)


def value_at(rows, column, time):
    for earlier, later in zip(rows, rows[1:]):
        if earlier[0] <= time <= later[0]:
            return earlier[column] + (later[column] - earlier[column]) * (time - earlier[0]) / (later[0] - earlier[0])
    raise ModelError(f"{time * 1e9:g} ns is outside the waveform")


def settling(text, sequences=SEQUENCES, bits=BITS, hold=SETTLE_HOLD):
    """settle_ns, the worst step of every sequence, from a wrdata file of time and each sequence's v(top).

    Each step is timed from the 50 % point of its code edge to the last time the top plate lies more
    than half an LSB from its value at the end of the step, with the LSB taken from the step itself.
    """
    rows = waveform(text, 1 + len(sequences))
    lengths = {len(codes) for _, _, codes in sequences}
    if len(lengths) != 1:
        raise ModelError("sequences: every sequence must hold the same number of codes")
    steps = schedule(sequences[0][2], hold)
    for earlier, later in zip(rows, rows[1:]):
        if later[0] - earlier[0] > SETTLE_STEP * (1 + 1e-9) and later[0] > steps[1][1] * 1e-9 - EDGE * 1e-9:
            raise ModelError(f"the waveform steps {(later[0] - earlier[0]) * 1e12:.0f} ps at {earlier[0] * 1e9:.3f} ns, "
                             f"more than {SETTLE_STEP * 1e12:.0f} ps")
    figures = {}
    for column, (name, _, codes) in enumerate(sequences, 1):
        levels = [value_at(rows, column, read * 1e-9) for _, _, read in schedule(codes, hold)]
        for index in range(1, len(steps)):
            change = abs(codes[index] - codes[index - 1])
            if not 0 < change < 2 ** bits:
                raise ModelError(f"codes: {codes[index - 1]} to {codes[index]} is no step of the array")
            # a plate that steps against its code is another sequence's column or a dead array
            moved = levels[index] - levels[index - 1]
            if moved * (codes[index] - codes[index - 1]) <= 0:
                raise ModelError(f"{name}: the top plate moves {moved * 1e3:+.3g} mV at the step from code "
                                 f"{codes[index - 1]} to {codes[index]}, against its code")
            _, begin, end = steps[index]
            edge = (begin + EDGE / 2) * 1e-9
            band = abs(levels[index] - levels[index - 1]) / change / 2
            last = _last_outside(rows, column, levels[index], band, edge, end * 1e-9)
            if last is None:
                raise ModelError(f"{name}: the top plate never leaves half an LSB of its final value at the step to code {codes[index]}")
            figures[f"settle_{name}_{index}_ns"] = (last - edge) * 1e9
    figures["settle_ns"] = max(figures.values())
    return figures


def charge(text, sequences=SEQUENCES):
    """Charge drawn from each sequence's vref over each trial and over the whole sequence, in pC."""
    lengths = {len(codes) for _, _, codes in sequences}
    if len(lengths) != 1:
        raise ModelError("sequences: every sequence must hold the same number of codes")
    steps = lengths.pop() - 1
    names = [f"q_{name}_{index}" for name, _, _ in sequences for index in range(1, steps + 1)]
    found = spice.figures(text, names)
    figures = {}
    for name, _, _ in sequences:
        drawn = [-found[f"q_{name}_{index}"] * 1e12 for index in range(1, steps + 1)]
        figures.update({f"vref_charge_{name}_{index}_pc": value for index, value in enumerate(drawn, 1)})
        figures[f"vref_charge_{name}_pc"] = sum(drawn)
    return figures


def switching(text, bits=BITS):
    """Each bit's delay from its d edge to its output's mid-rail crossing, and the spread of each edge."""
    names = [f"{edge}_b{bit}" for edge in ("rise", "fall") for bit in range(bits)]
    found = spice.figures(text, names)
    figures = {}
    for edge in ("rise", "fall"):
        delays = []
        for bit in range(bits):
            delay = found[f"{edge}_b{bit}"] * 1e9
            if not 0 < delay < SWITCH_FALL - SWITCH_RISE:
                raise ModelError(f"{edge}_b{bit}: {delay!r} ns is not a delay within the step")
            figures[f"delay_{edge}_b{bit}_ns"] = delay
            delays.append(delay)
        figures[f"skew_{edge}_ns"] = max(delays) - min(delays)
    figures["switch_skew_ns"] = max(figures["skew_rise_ns"], figures["skew_fall_ns"])
    return figures


def reset_runs(levels=RESET_LEVELS, vref=VREF):
    """(name, level, start) of every sampling run: from 0 V up and from vref down."""
    runs = []
    for index, level in enumerate(levels):
        if level > 0:
            runs.append((f"up{index}", level, 0.0))
        if level < vref:
            runs.append((f"down{index}", level, vref))
    return runs


def level_name(level):
    return f"{level:.1f}".replace(".", "v")


def sampling_times(text, runs, vref=VREF):
    """Each sampling run's time in ns, from the 50 % point of rst to its last exit from half an LSB of its level."""
    found = spice.figures(text, [f"{name}_{what}" for name, _, _ in runs for what in ("last", "high", "low")])
    close = (RESET_CLOSE + EDGE / 2) * 1e-9
    half = vref / 2 ** BITS / 2
    times = {}
    for name, level, _ in runs:
        last = found[f"{name}_last"]
        if not close < last <= RESET_OPEN * 1e-9:
            raise ModelError(f"{name}_last: {last!r} s lies outside the time that the gate is closed")
        # the last exit is measured at the band's near edge; leaving by the far edge later would make it early
        if found[f"{name}_high"] > level + half + BAND_SLACK or found[f"{name}_low"] < level - half - BAND_SLACK:
            raise ModelError(f"{name}: the top plate leaves half an LSB of {level:g} V after its last exit, "
                             f"from {found[f'{name}_low']:.6g} to {found[f'{name}_high']:.6g} V")
        times[name] = (last - close) * 1e9
    return times


def reset(text, levels=RESET_LEVELS, vref=VREF, timed=RESET_TIMED):
    """Figures of the sampling bench: the slowest level, and the pedestal that opening the gate leaves.

    A run's time is from the 50 % point of rst to the last time that the top plate lies more than
    half an LSB from its level, on either side; the pedestal is the held top plate less the level,
    the mean of its runs.
    """
    if list(levels) != sorted(set(levels)) or len(levels) < 3:
        raise ModelError(f"levels: {levels!r} are not three or more rising levels")
    runs = reset_runs(levels, vref)
    found = spice.figures(text, [f"{name}_held" for name, _, _ in runs] + ["top_max", "vdd_v"])
    times = sampling_times(text, runs, vref)
    slowest, slowest_level = None, None
    held = {}
    for name, level, _ in runs:
        held.setdefault(level, []).append(found[f"{name}_held"])
        if timed[0] - 1e-9 <= level <= timed[1] + 1e-9:
            time = times[name]
            if slowest is None or time > slowest:
                slowest, slowest_level = time, level
    if slowest is None:
        raise ModelError(f"levels: none lies between {timed[0]} and {timed[1]} V")

    lsb = vref / 2 ** BITS
    pedestals = [sum(values) / len(values) - level for level, values in sorted(held.items())]
    first, last = pedestals[0], pedestals[-1]
    span = levels[-1] - levels[0]
    bow = max(abs(value - (first + (last - first) * (level - levels[0]) / span)) for level, value in zip(levels, pedestals))
    figures = {"reset_ns": slowest, "reset_level_v": slowest_level}
    figures.update({f"pedestal_{level_name(level)}_mv": value * 1e3 for level, value in zip(levels, pedestals)})
    figures["pedestal_span_lsb"] = (max(pedestals) - min(pedestals)) / lsb
    figures["pedestal_bow_lsb"] = bow / lsb
    figures.update(headroom(text))
    return figures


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
