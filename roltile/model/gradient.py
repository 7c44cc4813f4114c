import argparse
import math
import re
import sys
from collections import Counter
from dataclasses import dataclass
from functools import cache
from numbers import Real
from pathlib import Path

from roltile import kit, tech
from roltile.check import CheckError, trace
from roltile.check.array import DUMMY, TERMINATION
from roltile.design import DesignError
from roltile.kit import KitError
from roltile.model import transfer
from roltile.model.transfer import ModelError

GRADIENT = 2e-4
ANGLES = tuple(range(0, 180, 15))
VREF = 3.0
LIMIT = 0.5
MIM = "sky130_fd_pr__cap_mim_m3_1"
TOP = "top"
GROUND = "vss"

# worst figures within this many LSB of each other count as equal, and the smaller angle is
# reported, so that rounding noise of a flat sweep does not choose the angle
TIE = 1e-9


class GradientError(ModelError):
    pass


@dataclass(frozen=True)
class Unit:
    """One MIM unit: capm centre in um, owner (a bit, term or dummy) and capacitance in F."""

    x: float
    y: float
    owner: str
    capacitance: float


@dataclass(frozen=True)
class Figure:
    angle: float
    dnl: float
    inl: float


@dataclass(frozen=True)
class Worst:
    dnl: float
    dnl_angle: float
    inl: float
    inl_angle: float


@dataclass
class Placement:
    name: str
    units: list
    centre: tuple
    couplings: list
    c_par: float


# pure model

def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise GradientError(f"{name}: {value!r} is not a finite number")
    return float(value)


def _bit(owner, bits):
    found = re.fullmatch(r"b(\d+)", owner) if isinstance(owner, str) else None
    if not found or int(found[1]) >= bits:
        raise GradientError(f"unit owner {owner!r} is neither {TERMINATION!r} nor a bit from b0 to b{bits - 1}")
    return int(found[1])


def factor(x, y, centre, gradient, angle):
    """1 + G·((x − x_c)·cos θ + (y − y_c)·sin θ), with θ in degrees."""
    theta = math.radians(angle)
    return 1 + gradient * ((x - centre[0]) * math.cos(theta) + (y - centre[1]) * math.sin(theta))


def weights(units, centre, couplings, gradient=GRADIENT, angle=0.0):
    """Bit weights and the termination in F at one angle; each bit's wiring to top is added unscaled."""
    centre = (_finite(centre[0], "x_c"), _finite(centre[1], "y_c"))
    gradient, angle = _finite(gradient, "gradient"), _finite(angle, "angle")
    bits = len(couplings)
    found = []
    for bit, value in enumerate(couplings):
        value = _finite(value, f"coupling of b{bit}")
        if value < 0:
            raise GradientError(f"coupling of b{bit}: {value!r} F is negative")
        found.append(value)

    termination = 0.0
    for unit in units:
        where = f"unit at ({unit.x}, {unit.y}) um"
        capacitance = _finite(unit.capacitance, f"{where}: capacitance")
        if capacitance <= 0:
            raise GradientError(f"{where}: {capacitance!r} F is not a positive capacitance")
        scale = factor(_finite(unit.x, f"{where}: x"), _finite(unit.y, f"{where}: y"), centre, gradient, angle)
        if scale <= 0:
            raise GradientError(f"{where}: gradient factor {scale!r} is not positive")
        if unit.owner == DUMMY:
            continue
        if unit.owner == TERMINATION:
            termination += capacitance * scale
        else:
            found[_bit(unit.owner, bits)] += capacitance * scale
    return found, termination


def codes(units, centre, couplings, c_par, gradient=GRADIENT, angle=0.0):
    """Every code's top-plate voltage at one angle, with C_par and the termination in the total."""
    bit_weights, termination = weights(units, centre, couplings, gradient, angle)
    return transfer.transfer(VREF, bit_weights, termination, c_par)


def figure(units, centre, couplings, c_par, gradient=GRADIENT, angle=0.0):
    """Endpoint worst DNL and INL in LSB of every code at one angle."""
    found = codes(units, centre, couplings, c_par, gradient, angle)
    return Figure(angle, transfer.worst(transfer.dnl(found), "dnl"), transfer.worst(transfer.inl(found), "inl"))


def sweep(units, centre, couplings, c_par, gradient=GRADIENT, angles=ANGLES):
    return [figure(units, centre, couplings, c_par, gradient, angle) for angle in angles]


def worst_angle(values):
    """Largest magnitude of (angle, value) pairs and the angle where it occurs."""
    values = list(values)
    magnitude = transfer.worst([value for _, value in values], "figures")
    return magnitude, min(angle for angle, value in values if abs(value) >= magnitude - TIE)


def worst(figures):
    dnl, dnl_angle = worst_angle((entry.angle, entry.dnl) for entry in figures)
    inl, inl_angle = worst_angle((entry.angle, entry.inl) for entry in figures)
    return Worst(dnl, dnl_angle, inl, inl_angle)


# gate

def _shown(value, other):
    """Both values at 3 decimals, or at as many more as it takes to tell them apart."""
    for places in range(3, 13):
        first, second = f"{value:.{places}f}", f"{other:.{places}f}"
        if first != second or value == other:
            return first, second
    return repr(value), repr(other)


def verdict(library, baseline, limit=LIMIT):
    """One line a failed condition; none is a pass."""
    failed = []
    for name in ("DNL", "INL"):
        value, other = getattr(library, name.lower()), getattr(baseline, name.lower())
        if not value <= limit:
            failed.append(f"fail: library worst {name} {_shown(value, limit)[0]} LSB is past {limit:g} LSB")
        if not value < other:
            shown, other_shown = _shown(value, other)
            failed.append(f"fail: library worst {name} {shown} LSB is not below row order {other_shown} LSB")
    return failed


def summary(label, placement, found):
    return (f"{label} {placement.name}: worst DNL {found.dnl:.3f} LSB at {found.dnl_angle:g} deg, "
            f"worst INL {found.inl:.3f} LSB at {found.inl_angle:g} deg")


# extracted netlist

_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?")
_SCALES = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    found = _NUMBER.fullmatch(text.lower())
    if not found:
        raise ValueError(f"{text!r} is not a number")
    return float(found[1]) * _SCALES[found[2]]


@dataclass
class Netlist:
    """MIM devices as {(top plate, bottom plate): [(w, l) in um]}, the capacitors on top by far net and the subcircuit."""

    devices: dict
    couplings: dict
    path: Path
    subcircuit: str = None


def logical_lines(text):
    """Logical lines with their first line numbers, continuations joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise GradientError(f"line {number}: continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        else:
            joined.append((number, stripped))
    return joined


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise GradientError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise GradientError(f"{path}: unreadable ({error})") from error

    devices, couplings = {}, {}
    subcircuits, models = [], {}
    for number, line in logical_lines(text):
        where = f"{path.name} line {number}"
        words = line.lower().split()
        head = words[0]
        if head == ".subckt" and len(words) >= 2:
            subcircuits.append(line.split()[1])
        elif head in (".ends", ".end"):
            pass
        elif head.startswith("x"):
            split = next((index for index, word in enumerate(words) if "=" in word), len(words))
            nodes, parameters = words[1:split], words[split:]
            if len(nodes) < 2 or any("=" not in word for word in parameters):
                raise GradientError(f"{where}: cannot read {line!r} as NAME NETS MODEL PARAMETERS")
            model, nodes = nodes[-1], nodes[:-1]
            models.setdefault(model, number)
            if model == MIM:
                pair, size = _mim(nodes, parameters, where, line)
                devices.setdefault(pair, []).append(size)
        elif head.startswith("c"):
            if len(words) != 4:
                raise GradientError(f"{where}: cannot read {line!r} as NAME NET NET VALUE")
            try:
                value = spice_number(words[3])
            except ValueError:
                raise GradientError(f"{where}: capacitance {words[3]!r} is not a number") from None
            if not math.isfinite(value) or value < 0:
                raise GradientError(f"{where}: capacitance {words[3]!r} is not a finite, non-negative value")
            first, second = words[1], words[2]
            if TOP in (first, second) and first != second:
                far = second if first == TOP else first
                couplings[far] = couplings.get(far, 0.0) + value
        else:
            # an R line means a resistive extraction, whose split nets the gate cannot fold back
            raise GradientError(f"{where}: cannot read {line!r}; the gate reads MIM devices and "
                                f"capacitors of a capacitance-only extraction")

    if len(subcircuits) > 1:
        raise GradientError(f"{path}: {len(subcircuits)} subcircuits; the gate reads a flat netlist")
    nested = sorted(set(models) & {name.lower() for name in subcircuits})
    if nested:
        raise GradientError(f"{path} line {models[nested[0]]}: instance of subcircuit {nested[0]}; "
                            f"the gate reads a flat netlist")
    if not devices:
        raise GradientError(f"{path}: no {MIM} device")
    return Netlist(devices, couplings, path, subcircuits[0] if subcircuits else None)


def _mim(nodes, parameters, where, line):
    if len(nodes) != 2:
        raise GradientError(f"{where}: {MIM} with {len(nodes)} nets in {line!r}, not 2")
    values = {}
    for parameter in parameters:
        key, _, text = parameter.partition("=")
        try:
            values[key] = float(text)
        except ValueError:
            raise GradientError(f"{where}: {key} = {text!r} is not a number") from None
    if set(values) - {"w", "l", "m"} or not {"w", "l"} <= set(values):
        raise GradientError(f"{where}: {MIM} needs exactly w and l (m = 1 allowed), has {', '.join(sorted(values))}")
    if values.get("m", 1.0) != 1.0:
        raise GradientError(f"{where}: multiplier m = {values['m']:g}; the gate counts one device a unit")
    for key in ("w", "l"):
        if not math.isfinite(values[key]) or values[key] <= 0:
            raise GradientError(f"{where}: {key} = {values[key]!r} um is not a positive size")
    return tuple(nodes), (values["w"], values["l"])


# GDS and netlist together

def _plates(owner):
    if owner == TERMINATION:
        return (TOP, GROUND)
    if owner == DUMMY:
        return (GROUND, GROUND)
    return (TOP, owner)


@cache
def _capacitance(width, length):
    return kit.mim_capacitance(width, length)


def _sides(width, length):
    return tuple(sorted((width, length)))


def _match(owner, units, sizes):
    """Pairs every unit with a device of its own size; sides compare in either order, to one dbu."""
    boxes = sorted(units, key=lambda unit: _sides(unit.box.width(), unit.box.height()))
    sizes = sorted(sizes, key=lambda size: _sides(*size))
    paired = []
    for unit, size in zip(boxes, sizes):
        drawn = _sides(unit.box.width(), unit.box.height())
        extracted = _sides(size[0] / tech.DBU, size[1] / tech.DBU)
        if any(abs(first - second) > 1 + 1e-6 for first, second in zip(drawn, extracted)):
            shown = Counter(f"{box.width() * tech.DBU:g} x {box.height() * tech.DBU:g}" for box in (unit.box for unit in units))
            listed = Counter(f"{width:g} x {length:g}" for width, length in sizes)
            raise GradientError(f"{owner}: capm sizes in the GDS ({_counted(shown)}) are not the device sizes "
                                f"w x l in the netlist ({_counted(listed)}) within 1 dbu")
        paired.append((unit, size))
    return paired


def _counted(counter):
    return ", ".join(f"{count} of {size}" for size, count in sorted(counter.items()))


def load(design_path, gds_path, netlist_path):
    """One placement's units, centre, wiring couplings and top-plate parasitic."""
    top, _, array = trace(design_path, gds_path)
    expect = array.expect
    netlist = read_netlist(netlist_path)
    # units pair with devices by count and size only, so the subcircuit's name is the netlist's one link to the GDS
    if netlist.subcircuit is None:
        raise GradientError(f"{netlist.path}: no .subckt line, so the netlist cannot be matched to "
                            f"the top cell {top.name} of {gds_path}")
    # spice names are not case-sensitive, GDS cell names are
    if netlist.subcircuit.lower() != top.name.lower():
        raise GradientError(f"{netlist.path}: subcircuit {netlist.subcircuit} is not the top cell {top.name} of {gds_path}")

    owners = expect.bit_names() + [TERMINATION, DUMMY]
    faulty = [unit for unit in array.units if unit.kind not in owners]
    if faulty:
        unit = min(faulty, key=lambda unit: unit.site)
        more = f" (and {len(faulty) - 1} more)" if len(faulty) > 1 else ""
        raise GradientError(f"{gds_path}: unit at site ({unit.site[0]}, {unit.site[1]}) is {unit.kind}{more}; "
                            f"the gate runs on an array whose every unit is a bit, termination or dummy")

    known = {_plates(owner) for owner in owners}
    stray = sorted(pair for pair in netlist.devices if pair not in known)
    if stray:
        pair = stray[0]
        raise GradientError(f"{netlist.path}: {len(netlist.devices[pair])} {MIM} devices on ({pair[0]}, {pair[1]}), "
                            f"which is no bit, termination or dummy")

    units = []
    for owner in owners:
        drawn = [unit for unit in array.units if unit.kind == owner]
        pair = _plates(owner)
        sizes = netlist.devices.get(pair, [])
        if len(drawn) != len(sizes):
            raise GradientError(f"{owner}: {len(drawn)} units in {gds_path} against {len(sizes)} {MIM} devices "
                                f"on ({pair[0]}, {pair[1]}) in {netlist.path}")
        for unit, size in _match(owner, drawn, sizes):
            if owner != DUMMY:
                x, y = unit.centre[0] / 2 * tech.DBU, unit.centre[1] / 2 * tech.DBU
                units.append(Unit(x, y, owner, _capacitance(*size)))

    if not netlist.couplings:
        raise GradientError(f"{netlist.path}: no capacitor on {TOP}; the gate needs a netlist extracted with parasitics")
    # every bit line runs beside the top plates, so an absent capacitor is a lost extraction, not 0 fF
    missing = [name for name in expect.bit_names() if not netlist.couplings.get(name, 0.0) > 0]
    if missing:
        raise GradientError(f"{netlist.path}: no capacitor between {TOP} and {', '.join(missing)}; "
                            f"the gate needs every bit's wiring to {TOP}")
    couplings = [netlist.couplings[name] for name in expect.bit_names()]
    c_par = sum(value for name, value in netlist.couplings.items() if name not in expect.bit_names())

    centre = (array.centre[0] / 2 * tech.DBU, array.centre[1] / 2 * tech.DBU)
    return Placement(top.name, units, centre, couplings, c_par)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m roltile.model.gradient",
                                     description="linear-gradient gate of a capacitor array against its row-order baseline")
    parser.add_argument("design", help="design table, such as designs/cdac8.toml")
    parser.add_argument("--library", nargs=2, metavar=("GDS", "NETLIST"), required=True,
                        help="GDS and extracted netlist of the library placement")
    parser.add_argument("--baseline", nargs=2, metavar=("GDS", "NETLIST"), required=True,
                        help="GDS and extracted netlist of the row-order baseline")
    args = parser.parse_args(argv)

    try:
        placements = [load(args.design, *args.library), load(args.design, *args.baseline)]
        found = [worst(sweep(placement.units, placement.centre, placement.couplings, placement.c_par))
                 for placement in placements]
    except (ModelError, CheckError, DesignError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # a fault in the gate itself is never a pass or a plain fail
        print(f"error: gradient gate fault: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    print(summary("library", placements[0], found[0]))
    print(summary("row order", placements[1], found[1]))
    failed = verdict(*found)
    for line in failed:
        print(line)
    print(f"gradient gate: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
