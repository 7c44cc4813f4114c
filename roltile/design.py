import math
import tomllib
from pathlib import Path

from roltile.tech import GRID, MV_LEAST_WIDTH


class DesignError(ValueError):
    pass


def load(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DesignError(f"{path}: cannot be read ({error.strerror})") from error
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not a valid design table ({error})") from error


def section(table, name):
    if name not in table or not isinstance(table[name], dict):
        raise DesignError(f"{name}: missing from the design table")
    return table[name]


def number(table, key, where):
    if key not in table:
        raise DesignError(f"{where}.{key}: missing from the design table")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{where}.{key}: {value!r} is not a number")
    return float(value)


def whole(table, key, where):
    value = number(table, key, where)
    if value != int(value):
        raise DesignError(f"{where}.{key}: {table[key]!r} is not a whole number")
    return int(value)


def device(table, key, where):
    """(w, l, fingers) of one transistor entry."""
    if key not in table or not isinstance(table[key], dict):
        raise DesignError(f"{where}.{key}: missing from the design table")
    entry = table[key]
    fingers = entry.get("fingers")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise DesignError(f"{where}.{key}.fingers: {fingers!r} is not a whole number of at least 1")
    sizes = (number(entry, "w", f"{where}.{key}"), number(entry, "l", f"{where}.{key}"), fingers)
    for name, value in zip(("w", "l"), sizes):
        if value <= 0:
            raise DesignError(f"{where}.{key}.{name}: {value!r} is not a positive size")
    return sizes


def cdac8(path="designs/cdac8.toml"):
    table = load(path)
    unit = section(table, "unit")
    switch = section(table, "bp_switch")
    reset = section(table, "top_reset")
    array = section(table, "array")
    bits = whole(table, "bits", "cdac8")
    return {
        "bits": bits,
        "unit": {key: number(unit, key, "unit") for key in ("size", "strip", "strap")},
        "array": {
            "core": whole(array, "core", "array"),
            "max_nets": whole(array, "max_nets", "array"),
            **{key: number(array, key, "array") for key in ("pitch", "bitline_width", "bitline_pitch")},
        },
        "bp_switch": {
            **{key: device(switch, key, "bp_switch") for key in ("pre_nmos", "pre_pmos", "out_nmos", "out_pmos")},
            **{key: number(switch, key, "bp_switch") for key in ("tau_ns", "unit_cap_high_ff", "ohm_um_nmos", "ohm_um_pmos")},
            "bits": bits,
        },
        "top_reset": {key: device(reset, key, "top_reset") for key in ("nmos", "pmos")},
    }


def switch_sizes(table, bit):
    """Bit k's switch: the MSB's output stage scaled by 2^(k - N + 1), one finger of the least width below that."""
    sizes = dict(table["bp_switch"])
    share = 2.0 ** (bit - (table["bits"] - 1))
    for key in ("out_nmos", "out_pmos"):
        width, length, fingers = sizes[key]
        if fingers < 1 or width <= 0:
            raise DesignError(f"bp_switch.{key}: {fingers} fingers of {width} um is no output stage")
        scaled = fingers * share
        if scaled >= 1:
            if scaled != int(scaled):
                raise DesignError(f"bp_switch.{key}: {fingers} fingers do not halve evenly down to bit {bit}")
            sizes[key] = (width, length, int(scaled))
        else:
            steps = round(width * scaled / GRID)
            sizes[key] = (max(round(steps * GRID, 3), MV_LEAST_WIDTH), length, 1)
    return sizes
