import math
import os
import re
import tomllib
from pathlib import Path

from roltile import tech

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("nom", "low", "high")


class KitError(ValueError):
    pass


def library(kit=tech.KIT):
    tech.check_kit(kit)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT: not set")
    path = Path(root, kit, "libs.tech", "combined", "sky130.lib.spice")
    if not path.is_file():
        raise KitError(f"PDK_ROOT: {path} does not exist")
    return path


def _section(path, name):
    text = path.read_text()
    found = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise KitError(f"process: {path.name} has no section {name!r}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(process="tt", passives="nom", mismatch=False, kit=tech.KIT):
    """The section's files included one by one, which loads in a fraction of the time of `.lib`.

    The kit pairs its passive corners with typical transistors only, so the resistor and
    capacitor files are swapped in by name.
    """
    if process not in PROCESSES:
        raise KitError(f"process: unknown corner {process!r}")
    if passives not in PASSIVES:
        raise KitError(f"passives: unknown corner {passives!r}")
    lines = list(_section(library(kit), process + ("_mm" if mismatch else "")))
    if passives != "nom":
        text = "\n".join(lines)
        if "res_nom" not in text:
            raise KitError(f"process: section {process} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        text = text.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
        lines = text.split("\n")
    return lines


_LITERAL = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a plain value, or a nominal with its corner shift; the process Monte Carlo term is off outside the mc section
_VALUE = re.compile(
    rf"^(?:(?P<plain>{_LITERAL})|\{{(?P<base>{_LITERAL})\+corner_factor\*(?P<shift>{_LITERAL})\}})"
    r"(?:\s*\+\s*process_mc_factor\*MC_PR_SWITCH\*\S+)?\s*(?:;.*)?$"
)


def parameter(name, process="tt", passives="nom", kit=tech.KIT):
    """A global model parameter's value in a section, read from the files that the section includes."""
    if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
        raise KitError(f"parameter: {name!r} is not a parameter name")
    lines = model_lines(process, passives, kit=kit)
    if ".param corner_factor=1" not in lines or ".param MC_PR_SWITCH=0" not in lines:
        raise KitError(f"process: section {process} does not set corner_factor=1 and MC_PR_SWITCH=0")
    pattern = re.compile(rf"^(?:\.param|\+)\s*{re.escape(name)}\s*=\s*(.*?)\s*$", re.M)
    found = []
    for line in lines:
        if line.startswith(".include "):
            found += pattern.findall(Path(line.split(None, 1)[1]).read_text())
    if not found:
        raise KitError(f"{name}: not defined by section {process}")
    values = set()
    for text in found:
        match = _VALUE.match(text)
        if not match:
            raise KitError(f"{name}: cannot read the value {text!r}")
        values.add(float(match["plain"]) if match["plain"] else float(match["base"]) + float(match["shift"]))
    if len(values) > 1:
        raise KitError(f"{name}: defined {len(found)} times with different values")
    return values.pop()


def _number(entry, key, name):
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"corners: {key} of {name} is {value!r}, not a number")
    return float(value)


def corners(path="signoff/cdac8.limits.toml"):
    """The specification's corners, read from a locked limits file."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"corners: cannot read {path}: {error}") from error
    entries = table.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise KitError(f"corners: {path} must give its corners as [[corner]] tables")
    found = {}
    for entry in entries:
        try:
            name = entry["name"]
            passives = entry.get("res", "nom")
            if entry.get("cap", passives) != passives:
                raise KitError(f"corners: {name} pairs res {passives} with cap {entry['cap']}")
            if entry["process"] not in PROCESSES:
                raise KitError(f"corners: {name} has unknown process {entry['process']!r}")
            if passives not in PASSIVES:
                raise KitError(f"corners: {name} has unknown passive corner {passives!r}")
            found[name] = (entry["process"], passives, _number(entry, "vdd", name), _number(entry, "temp", name))
        except KeyError as error:
            raise KitError(f"corners: an entry of {path} lacks {error}") from error
    if not found:
        raise KitError(f"corners: {path} holds no corner")
    return found


def header(corner, table, mismatch=False, seed=None, kit=tech.KIT):
    if corner not in table:
        raise KitError(f"corner: unknown corner {corner!r}")
    process, passives, vdd, temp = table[corner]
    lines = model_lines(process, passives, mismatch, kit)
    lines += [f".option seed={seed or 1}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def _size(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise KitError(f"{name}: {value!r} is not a positive finite number")
    return float(value)


def mim_capacitance(width, length, process="tt", passives="nom"):
    """cap_mim_m3_1 of a drawn width and length in um, in F, by the kit's area model."""
    width, length = _size(width, "width"), _size(length, "length")
    shift = parameter("sw_cap_mim_dw", process, passives) * 1e6
    return parameter("sw_cap_mim_ca", process, passives) * (width + shift) * (length + shift)


def mim_side(capacitance, process="tt", passives="nom"):
    """Drawn side in um of a square cap_mim_m3_1 of the given capacitance in F."""
    capacitance = _size(capacitance, "capacitance")
    shift = parameter("sw_cap_mim_dw", process, passives) * 1e6
    side = math.sqrt(capacitance / parameter("sw_cap_mim_ca", process, passives)) - shift
    if not side > 0:
        raise KitError(f"capacitance: {capacitance!r} F is too small for a cap_mim_m3_1")
    return side


def mim_sigma(width, length, process="tt", passives="nom"):
    """Relative sigma of one cap_mim_m3_1 from the kit's mismatch coefficient."""
    width, length = _size(width, "width"), _size(length, "length")
    shift = parameter("sw_cap_mim_dw", process, passives) * 1e6
    return parameter("sw_mm_cmim", process, passives) / math.sqrt((width + shift) * (length + shift))
