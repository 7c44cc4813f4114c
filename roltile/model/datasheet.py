import csv
import io
import math
import re
from dataclasses import dataclass

from roltile.model import benches, transfer
from roltile.model.transfer import ModelError

COLUMNS = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^([a-z][a-z0-9_]*)(?: sample ([1-9][0-9]*))?$")


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    sample: int
    value: float
    unit: str


def values(text):
    """Rows of a sign-off run's spec/values.csv, each on the extracted layout."""
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != COLUMNS:
        raise ModelError(f"values: the header {header!r} is not {','.join(COLUMNS)}")
    found = []
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(COLUMNS):
            raise ModelError(f"values: line {number} holds {len(fields)} fields, not {len(COLUMNS)}")
        row, where, text_value, unit, netlist = fields
        match = WHERE.match(where)
        if not match:
            raise ModelError(f"values: line {number}: {where!r} is no corner or sample")
        try:
            value = float(text_value)
        except ValueError:
            raise ModelError(f"values: line {number}: {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"values: line {number}: {text_value!r} is not a finite number")
        if netlist != "layout":
            raise ModelError(f"values: line {number}: {row} was measured on the {netlist!r} netlist, not the layout's")
        found.append(Value(row, match[1], int(match[2]) if match[2] else None, value, unit))
    if not found:
        raise ModelError("values: no rows")
    return found


def folder(corner, sample):
    """A run's folder under spec/BENCH/."""
    return corner if sample is None else f"{corner}_sample_{sample}"


def held(found, row, corners, samples=None, unit=None):
    """{corner: [values]} of a row that must hold at exactly these corners, with every sample once."""
    table = {}
    for entry in found:
        if entry.row != row:
            continue
        if entry.corner not in corners:
            raise ModelError(f"values: row {row} has a value at {entry.corner}, where it is not held")
        if unit is not None and entry.unit != unit:
            raise ModelError(f"values: row {row} at {entry.corner} is in {entry.unit!r}, not {unit!r}")
        table.setdefault(entry.corner, []).append(entry)
    expected = list(range(1, samples + 1)) if samples else [None]
    for corner in corners:
        drawn = sorted((entry.sample for entry in table.get(corner, [])), key=lambda sample: sample or 0)
        if drawn != expected:
            what = f"samples 1 to {samples}" if samples else "one value without mismatch"
            raise ModelError(f"values: row {row} at {corner} holds {len(drawn)} values, not {what}")
    return {corner: [entry.value for entry in table[corner]] for corner in corners}


def worst(found, row, corners=None, least=False):
    """(corner, sample, value) of a row's greatest value, or least for a lower bound; the first of equals."""
    chosen = None
    for entry in found:
        if entry.row != row or (corners is not None and entry.corner not in corners):
            continue
        if chosen is None or (entry.value < chosen[2] if least else entry.value > chosen[2]):
            chosen = (entry.corner, entry.sample, entry.value)
    if chosen is None:
        raise ModelError(f"values: row {row} holds no value" + (f" at {', '.join(corners)}" if corners else ""))
    return chosen


def code_errors(log):
    """(DNL of each transition, INL of each code) of a linearity run, from the loop of its bit weights."""
    levels, _ = benches.read(log, benches.LINEARITY)
    bits = benches.BITS
    weights = [value - levels[0] for value in levels[1:bits + 1]]
    codes = transfer.loop(weights, levels[0])
    return transfer.dnl(codes), transfer.inl(codes)


def trials(text, sequences=benches.SEQUENCES, hold=benches.SETTLE_HOLD):
    """Each sequence's waveform and its settled levels with the half-LSB band of every step.

    Returns {name: (times in ns, volts, [(begin ns, end ns, level, band)])}, the band taken from
    the step itself as the settling figure takes it.
    """
    rows = benches.waveform(text, 1 + len(sequences))
    found = {}
    for column, (name, _, codes) in enumerate(sequences, 1):
        steps = benches.schedule(codes, hold)
        levels = [benches.value_at(rows, column, read * 1e-9) for _, _, read in steps]
        bands = []
        for index in range(1, len(steps)):
            change = abs(codes[index] - codes[index - 1])
            if not 0 < change < 2 ** benches.BITS:
                raise ModelError(f"codes: {codes[index - 1]} to {codes[index]} is no step of the array")
            band = abs(levels[index] - levels[index - 1]) / change / 2
            bands.append((steps[index][1], steps[index][2], levels[index], band))
        found[name] = ([row[0] * 1e9 for row in rows], [row[column] for row in rows], bands)
    return found
