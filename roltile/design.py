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


def wiring(switch, bits):
    """Bottom-plate wiring of every bit, bit 0 first, in fF."""
    values = switch.get("wiring_ff")
    if not isinstance(values, list) or len(values) != bits:
        raise DesignError(f"bp_switch.wiring_ff: {values!r} is not a list of {bits} capacitances")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise DesignError(f"bp_switch.wiring_ff[{index}]: {value!r} is not a capacitance of 0 fF or more")
    return [float(value) for value in values]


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
            "wiring_ff": wiring(switch, bits),
            "bits": bits,
        },
        "top_reset": {key: device(reset, key, "top_reset") for key in ("nmos", "pmos")},
    }


def _snap(value):
    return round(round(value / GRID) * GRID, 3)


def _check(key, size):
    width, _, fingers = size
    if fingers < 1 or width <= 0:
        raise DesignError(f"bp_switch.{key}: {fingers} fingers of {width} um is no stage")


def _area(devices):
    return sum(width * length * fingers for width, length, fingers in devices)


def switch_sizes(table, bit):
    """Bit k's switch, scaled from the MSB's by the capacitance that it drives.

    The output stage keeps the binary finger count, 2^(k - N + 1) of the MSB's, and each finger is
    widened by the bit's own load, its units and its wiring, over the MSB's. Below one finger an
    output device is one finger of the scaled width, and under the least width it takes the least
    width and a length that keeps its W/L. Every pre-driver has the MSB's fanout, down to one finger
    of the least width.
    """
    sizes = dict(table["bp_switch"])
    top = table["bits"] - 1
    unit, wiring = sizes["unit_cap_high_ff"], sizes["wiring_ff"]
    load = (2 ** bit * unit + wiring[bit]) / (2 ** top * unit + wiring[top])
    share = 2.0 ** (bit - top)

    outputs = {}
    for key in ("out_nmos", "out_pmos"):
        _check(key, sizes[key])
        width, length, fingers = sizes[key]
        count = fingers * share
        if count >= 1 - 1e-9:
            if abs(count - round(count)) > 1e-9:
                raise DesignError(f"bp_switch.{key}: {fingers} fingers do not halve evenly down to bit {bit}")
            widened = _snap(width * load / share)
            if widened < MV_LEAST_WIDTH:
                raise DesignError(f"bp_switch.{key}: bit {bit} scales its fingers to {widened} um, under the least width")
            outputs[key] = (widened, length, int(round(count)))
        else:
            narrow = width * fingers * load
            stretch = max(1.0, MV_LEAST_WIDTH / narrow)
            outputs[key] = (max(_snap(narrow * stretch), MV_LEAST_WIDTH), _snap(length * stretch), 1)
    sizes.update(outputs)

    fanout = _area(outputs.values()) / _area(table["bp_switch"][key] for key in ("out_nmos", "out_pmos"))
    for key in ("pre_nmos", "pre_pmos"):
        _check(key, sizes[key])
        width, length, fingers = sizes[key]
        count = fingers * fanout
        if count >= 1 and abs(count - round(count)) < 1e-6:
            sizes[key] = (width, length, int(round(count)))
        elif count >= 1:
            sizes[key] = (_snap(width * count / math.ceil(count)), length, math.ceil(count))
        else:
            sizes[key] = (max(_snap(width * count), MV_LEAST_WIDTH), length, 1)
    return sizes


def _group(table, name, counts):
    entry = section(table, name)
    device = entry.get("device")
    if device not in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        raise DesignError(f"{name}.device: {device!r} is neither nfet_g5v0d10v5 nor pfet_g5v0d10v5")
    sizes = {"device": device}
    for key in ("w", "l"):
        value = number(entry, key, name)
        if value <= 0:
            raise DesignError(f"{name}.{key}: {entry[key]!r} is not a positive size")
        sizes[key] = value
    for key in counts:
        value = whole(entry, key, name)
        if value < 1:
            raise DesignError(f"{name}.{key}: {entry[key]!r} is not a whole number of at least 1")
        sizes[key] = value
    return sizes


def _row(table, name, owners):
    """A row of single devices: its sizes and the order of its two-finger units, each a known owner."""
    sizes = _group(table, name, ())
    order = section(table, name).get("order")
    if not isinstance(order, list) or not order:
        raise DesignError(f"{name}.order: {order!r} is not a list of units")
    unknown = [owner for owner in order if owner not in owners]
    if unknown:
        raise DesignError(f"{name}.order: {unknown[0]!r} is none of {', '.join(owners)}")
    absent = [owner for owner in owners if owner not in order]
    if absent:
        raise DesignError(f"{name}.order: no unit for {absent[0]!r}")
    sizes["order"] = list(order)
    return sizes


# the owners of the latch's device rows, as the circuit in roltile.blocks.comparator names them
LATCH_OWNERS = ("tail", "reset_a", "reset_b", "out_a", "out_b", "clk_inv", "prst_inv")


def comparator(path="designs/comparator.toml"):
    table = load(path)
    return {
        "input_pair": _group(table, "input_pair", ("fingers",)),
        "tail_mirror": _group(table, "tail_mirror", ("reference", "ratio")),
        "load_pair": _group(table, "load_pair", ("fingers",)),
        "latch_pair": _group(table, "latch_pair", ("fingers",)),
        "cross_pmos": _group(table, "cross_pmos", ("fingers",)),
        "cross_nmos": _group(table, "cross_nmos", ("fingers",)),
        "latch_pmos": _row(table, "latch_pmos", LATCH_OWNERS),
        "latch_nmos": _row(table, "latch_nmos", LATCH_OWNERS),
        "reset_nmos": _group(table, "reset_nmos", ("fingers",)),
        "reset_pmos": _group(table, "reset_pmos", ("fingers",)),
    }
