import argparse
import csv
import functools
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))

from roltile import kit, spice  # noqa: E402
from roltile.model import benches, gradient, sampling  # noqa: E402
from roltile.model.transfer import ModelError  # noqa: E402

CONFIG = "signoff/cdac8.toml"
RUN = root / "build/signoff/cdac8"
NETLIST = root / "build/extracted/cdac8.spice"
WORK = root / "build/second_calculations"

# nets that hold still from the end of the reset to the end of a conversion
STILL = {"vss", "vdd", "vref", "vrst", "rst", "rst_n"}
MOVING = re.compile(r"d\d+|dn\d+")
BOTTOM = re.compile(r"b(\d+)")
FETS = {"sky130_fd_pr__nfet_g5v0d10v5": "nmos", "sky130_fd_pr__pfet_g5v0d10v5": "pmos"}
GATES = {"nmos": "rst", "pmos": "rst_n"}
EPSILON_0 = 8.8541878128e-12

GAIN_POINTS = 0.1
SETTLE_RATIO = (1.0, 1.6)
CHARGE_RATIO = (0.95, 1.2)
PEDESTAL_RATIO = (0.75, 1.33)
PEDESTAL_LEVEL = 2.9
LOOP_LSB = 0.01
SAMPLES = 40


@functools.cache
def unit_capacitance(width, length, process, passives):
    return kit.mim_capacitance(width, length, process, passives)


def array(devices, wiring, process, passives):
    """Capacitances of the array in F: each bit's weight, the termination and the still parasitic."""
    weights, termination = {}, 0.0
    for (top, bottom), sizes in devices.items():
        capacitance = sum(unit_capacitance(w, l, process, passives) for w, l in sizes)
        if top == "top" and BOTTOM.fullmatch(bottom):
            weights[int(bottom[1:])] = weights.get(int(bottom[1:]), 0.0) + capacitance
        elif (top, bottom) == ("top", "vss"):
            termination += capacitance
        elif (top, bottom) != ("vss", "vss"):
            raise ModelError(f"a MIM device from {top} to {bottom}")
    still, moving = 0.0, {}
    for net, capacitance in wiring.items():
        if BOTTOM.fullmatch(net):
            weights[int(net[1:])] = weights.get(int(net[1:]), 0.0) + capacitance
        elif net in STILL:
            still += capacitance
        elif MOVING.fullmatch(net):
            moving[net] = capacitance
        else:
            raise ModelError(f"net {net} couples {capacitance * 1e15:.3f} fF to top and is neither still nor known to move")
    return weights, termination, still, moving


def rows(path):
    """Figures of the sign-off run by (row, where); a garbled value fails."""
    found = {}
    with open(path, newline="") as handle:
        for number, entry in enumerate(csv.DictReader(handle), 2):
            try:
                figure = float(entry["value"])
            except (KeyError, TypeError, ValueError):
                raise ModelError(f"{path} line {number}: no readable value") from None
            if not math.isfinite(figure):
                raise ModelError(f"{path} line {number}: {entry['value']!r} is not finite")
            found[(entry["row"], entry["where"])] = figure
    return found


def figure(figures, row, where):
    if (row, where) not in figures:
        raise ModelError(f"the sign-off run has no figure of row {row} at {where}")
    return figures[(row, where)]


def post(folder, names):
    path = folder / "post.log"
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    return spice.figures(path.read_text(), names)


def gain(devices, wiring, figures):
    weights, termination, still, moving = array(devices, wiring, "tt", "nom")
    reset = figure(figures, "reset_c_off", "tt") * 1e-15
    bits = sum(weights.values())
    total = bits + termination
    parasitic = still + reset
    # full scale is vref·bits/(total + C_par); against vref·255/256 this is C_par/(C_total + C_par) only
    # while the bits hold exactly 255/256 of C_total, which the bottom-plate wiring breaks
    codes = 2 ** (max(weights) + 1)
    predicted = (1 - bits / (total + parasitic) * codes / (codes - 1)) * 100
    plain = parasitic / (total + parasitic) * 100
    simulated = figure(figures, "gain_error", "tt")
    print(f"gain error at tt: C_total {total * 1e12:.4f} pF (bits with their bottom-plate wiring, and the termination),")
    print(f"  C_par {parasitic * 1e15:.2f} fF = wiring to still nets {still * 1e15:.2f} fF + reset gate off {reset * 1e15:.2f} fF")
    if moving:
        for net, capacitance in sorted(moving.items()):
            print(f"  moving net {net} couples {capacitance * 1e15:.3f} fF to top")
    else:
        print("  no d line or pre-driver node couples to top in the extraction")
    ok = abs(predicted - simulated) <= GAIN_POINTS
    print(f"  C_par/(C_total + C_par) = {plain:.3f} %; with the bits' own share of C_total, {predicted:.3f} %")
    print(f"  hand calculation {predicted:.3f} %, transfer bench {simulated:.3f} %, "
          f"apart {abs(predicted - simulated):.3f} points (at most {GAIN_POINTS}): {'agrees' if ok else 'DISAGREES'}")
    return ok


def settling(devices, wiring, figures, table, run=RUN):
    codes = dict((name, sequence) for name, _, sequence in benches.SEQUENCES).get("step")
    if codes != (0, 128, 0):
        raise ModelError(f"the settling bench's step sequence is {codes!r}, not the MSB's rise and fall 0, 128, 0")
    ok = True
    for corner in ("tt", "ss_hot"):
        process, passives = table[corner][:2]
        weights, termination, still, _ = array(devices, wiring, process, passives)
        msb = weights[max(weights)]
        rest = sum(weights.values()) + termination + still + figure(figures, "reset_c_off", corner) * 1e-15 - msb
        series = msb * rest / (msb + rest)
        edges = post(run / "spec/settling" / corner, ["settle_step_1_ns", "settle_step_2_ns"])
        for edge, step, row in (("rise", 1, "switch_r_pmos"), ("fall", 2, "switch_r_nmos")):
            resistance = figure(figures, row, corner)
            predicted = math.log(256) * resistance * series * 1e9
            simulated = edges[f"settle_step_{step}_ns"]
            ratio = simulated / predicted
            agrees = SETTLE_RATIO[0] <= ratio <= SETTLE_RATIO[1]
            ok &= agrees
            print(f"settling at {corner}, {edge}: ln(256) x {resistance:.1f} Ohm x {series * 1e12:.4f} pF = {predicted:.3f} ns, "
                  f"bench {simulated:.3f} ns, ratio {ratio:.3f} ({SETTLE_RATIO[0]} to {SETTLE_RATIO[1]}): "
                  f"{'agrees' if agrees else 'DISAGREES'}")
    return ok


def mismatch(devices, wiring, run=RUN):
    steps = [post(run / f"spec/linearity/tt_sample_{sample}", ["dnl_127_128_lsb"])["dnl_127_128_lsb"]
             for sample in range(1, SAMPLES + 1)]
    estimate = sampling.sigma(steps, "dnl_127_128_lsb")
    (width, length), = set(devices[("top", "b7")])
    unit_sigma = kit.mim_sigma(width, length)
    unit = unit_capacitance(width, length, "tt", "nom")
    weights, _, _, _ = array(devices, wiring, "tt", "nom")
    units = 2 ** (max(weights) + 1) - 1
    per_unit = sum(weights.values()) / units
    plain = unit_sigma * math.sqrt(units)
    # the bottom-plate wiring holds still under mismatch but widens the LSB
    scaled = plain * unit / per_unit
    inside_plain, interval = sampling.within(plain, estimate, SAMPLES)
    inside_scaled, _ = sampling.within(scaled, estimate, SAMPLES)
    print(f"msb step at tt over {SAMPLES} samples: sigma {estimate:.5f} LSB, 95 % interval {interval[0]:.5f} to {interval[1]:.5f} LSB")
    print(f"  sigma_u sqrt({units}) = {unit_sigma * 100:.4f} % x {math.sqrt(units):.3f} = {plain:.5f} LSB: "
          f"{'inside' if inside_plain else 'outside'}")
    print(f"  with the LSB widened by the bottom-plate wiring ({unit * 1e15:.2f} of {per_unit * 1e15:.2f} fF a unit): "
          f"{scaled:.5f} LSB: {'inside' if inside_scaled else 'outside'}")
    return inside_scaled


def loop(run=RUN):
    found = post(run / "spec/linearity/tt_sample_1", ["dnl_63_64_lsb", "loop_dnl_63_64_lsb", "dnl_127_128_lsb", "loop_dnl_127_128_lsb"])
    ok = True
    for low, high in ((63, 64), (127, 128)):
        step, looped = found[f"dnl_{low}_{high}_lsb"], found[f"loop_dnl_{low}_{high}_lsb"]
        agrees = abs(step - looped) <= LOOP_LSB
        ok &= agrees
        print(f"loop against transistor at tt sample 1, {low} to {high}: loop {looped:+.5f} LSB, transistor {step:+.5f} LSB, "
              f"apart {abs(step - looped):.5f} LSB (at most {LOOP_LSB}): {'agrees' if agrees else 'DISAGREES'}")
    return ok


# whole netlist

@dataclass(frozen=True)
class Gate:
    kind: str
    side: str
    width: float
    length: float


@dataclass
class Circuit:
    """The gate reader's view, every capacitor (F, or a MIM unit's (w, l) in um) and the reset gate's devices."""

    devices: dict
    couplings: dict
    capacitors: list
    gate: list


def size(parameters, key, where):
    try:
        value = float(parameters[key])
    except (KeyError, ValueError):
        raise ModelError(f"{where}: no readable {key}") from None
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"{where}: {key} = {value!r} um is not a positive size")
    return value


def extracted(path):
    netlist = gradient.read_netlist(path)
    capacitors, gate = [], []
    for number, line in gradient.logical_lines(Path(path).read_text()):
        where = f"{Path(path).name} line {number}"
        words = line.lower().split()
        if words[0].startswith("c"):
            capacitors.append((words[1], words[2], gradient.spice_number(words[3])))
        elif words[0].startswith("x"):
            split = next((index for index, word in enumerate(words) if "=" in word), len(words))
            nodes, model = words[1:split - 1], words[split - 1]
            parameters = dict(word.split("=", 1) for word in words[split:])
            if model == gradient.MIM:
                capacitors.append((nodes[0], nodes[1], (size(parameters, "w", where), size(parameters, "l", where))))
            elif model in FETS and len(nodes) == 4 and nodes[1] in GATES.values():
                kind = FETS[model]
                if nodes[1] != GATES[kind] or {nodes[0], nodes[2]} != {"top", "vrst"}:
                    raise ModelError(f"{where}: {line!r} switches on {nodes[1]} but is no {kind} of the reset gate")
                gate.append(Gate(kind, "d" if nodes[0] == "top" else "s", size(parameters, "w", where), size(parameters, "l", where)))
    return Circuit(netlist.devices, netlist.couplings, capacitors, gate)


def capacitances(capacitors, process, passives):
    """Every capacitor between two nets in F, with the MIM units at the corner."""
    return [(first, second, unit_capacitance(*value, process, passives) if isinstance(value, tuple) else value)
            for first, second, value in capacitors if first != second]


# vref charge

def changes(old, new, vref, vdd, bits=benches.BITS):
    """Change of every net that the code drives when it steps from old to new."""
    found = {}
    for bit in range(bits):
        step = (new >> bit & 1) - (old >> bit & 1)
        found |= {f"b{bit}": vref * step, f"d{bit}": vdd * step, f"dn{bit}": -vdd * step}
    return found


def delivered(capacitors, old, new, vref, vdd, reset, bits=benches.BITS):
    """Charge in C that vref delivers when the code steps from old to new with top floating, and top's change in V.

    Every capacitor with one end on vref or on a plate at vref after the step and the other end
    elsewhere takes C·(change of its vref end − change of its far end). The charge is returned by
    the far end's kind: top, still nets, other bottom plates, and d and dn lines.
    """
    change = changes(old, new, vref, vdd, bits)
    for first, second, _ in capacitors:
        for net in (first, second):
            if net != "top" and net not in STILL and net not in change:
                raise ModelError(f"net {net} of the extracted netlist is neither still nor driven by the code")
    on_top = [(second if first == "top" else first, value) for first, second, value in capacitors if "top" in (first, second)]
    change["top"] = sum(value * change.get(net, 0.0) for net, value in on_top) / (sum(value for _, value in on_top) + reset)

    at_vref = {"vref"} | {f"b{bit}" for bit in range(bits) if new >> bit & 1}
    parts = dict.fromkeys(("top", "still", "plates", "lines"), 0.0)
    for first, second, value in capacitors:
        if (first in at_vref) != (second in at_vref):
            near, far = (first, second) if first in at_vref else (second, first)
            part = far if far == "top" else "still" if far in STILL else "plates" if BOTTOM.fullmatch(far) else "lines"
            parts[part] += value * (change.get(near, 0.0) - change.get(far, 0.0))
    return parts, change["top"]


def vref_charge(circuit, figures, table, run=RUN):
    process, passives, vdd, _ = table["tt"]
    capacitors = capacitances(circuit.capacitors, process, passives)
    reset = figure(figures, "reset_c_off", "tt") * 1e-15
    sequences = {name: codes for name, _, codes in benches.SEQUENCES}
    found = post(run / "spec/settling/tt", [f"vref_charge_{name}_1_pc" for name in ("high", "low")])
    ok = True
    for name in ("high", "low"):
        old, new = sequences[name][:2]
        parts, swing = delivered(capacitors, old, new, benches.VREF, vdd, reset)
        predicted, simulated = sum(parts.values()) * 1e12, found[f"vref_charge_{name}_1_pc"]
        if not predicted > 0:
            raise ModelError(f"the hand figure of vref's charge from {old} to {new} is {predicted:.4f} pC, so no ratio is defined")
        ratio = simulated / predicted
        agrees = CHARGE_RATIO[0] <= ratio <= CHARGE_RATIO[1]
        ok &= agrees
        shares = ", ".join(f"{part} {value * 1e12:+.4f}" for part, value in parts.items())
        print(f"vref charge at tt, {name} ({old} to {new}): top moves {swing * 1e3:+.1f} mV; through capacitors to {shares} pC")
        print(f"  hand {predicted:.4f} pC, bench {simulated:.4f} pC, ratio {ratio:.3f} ({CHARGE_RATIO[0]} to {CHARGE_RATIO[1]}): "
              f"{'agrees' if agrees else 'DISAGREES'}")
    return ok


# reset pedestal

MODEL = ("epsrox", "toxe", "cgdo", "cgso", "cf", "dlc", "dwc")
SHOWN = re.compile(r"^\s*(\w+)\s+(\S+)\s*$")


def sizes(gate):
    if {device.kind for device in gate} != set(GATES):
        raise ModelError(f"the reset gate in the netlist has {sorted({device.kind for device in gate})}, not an nmos and a pmos")
    return sorted({(device.kind, device.width, device.length) for device in gate})


def operating_point(gate, level, table, folder=WORK / "gate", corner="tt"):
    """Each reset-gate device size biased on at the level: its threshold, and its model's oxide and overlap parameters."""
    found = sizes(gate)
    models = {kind: model for model, kind in FETS.items()}
    lines = [f"* reset gate devices on at {level:g} V", kit.header(corner, table).rstrip("\n"),
             "Vdd vdd 0 {vdd}", f"Vlevel level 0 {level:g}"]
    for index, (kind, width, length) in enumerate(found):
        gate_net, body = ("vdd", "0") if kind == "nmos" else ("0", "vdd")
        lines.append(f"X{index} level {gate_net} level {body} {models[kind]} w={width:g} l={length:g}")
    lines += ["", ".control", "op"]
    for index, (kind, _, _) in enumerate(found):
        device = f"m.x{index}.m{models[kind]}"
        lines += [f"let vth_{index} = @{device}[vth]", f'echo "vth_{index} = $&vth_{index}"',
                  f'echo "model {index}"', f"showmod {device} : {' '.join(MODEL)}"]
    lines += [".endc", ".end"]
    return read_point(spice.run("\n".join(lines) + "\n", folder, "gate"), found)


def read_point(log, found):
    thresholds = spice.figures(log, [f"vth_{index}" for index in range(len(found))])
    sections = re.split(r"^model (\d+)\s*$", log, flags=re.M)
    listed = dict(zip(sections[1::2], sections[2::2]))
    point = {}
    for index, key in enumerate(found):
        if str(index) not in listed:
            raise ModelError(f"the operating point's log lists no model parameters of device {index} ({key[0]})")
        values = {}
        for line in listed[str(index)].splitlines():
            match = SHOWN.match(line)
            if match and match[1] in MODEL:
                try:
                    values[match[1]] = float(match[2])
                except ValueError:
                    raise ModelError(f"{match[1]} of device {index}: {match[2]!r} is not a number") from None
                if not math.isfinite(values[match[1]]):
                    raise ModelError(f"{match[1]} of device {index}: {match[2]!r} is not finite")
        missing = [name for name in MODEL if name not in values]
        if missing:
            raise ModelError(f"the operating point's log lacks {', '.join(missing)} of device {index} ({key[0]})")
        if not values["toxe"] > 0:
            raise ModelError(f"toxe of device {index}: {values['toxe']!r} m is not a thickness")
        point[key] = values | {"vth": abs(thresholds[f"vth_{index}"])}
    return point


def injected(gate, point, level, vdd):
    """Charge that opening the gate leaves on top in C, by device kind, as (channel, overlap).

    rst falls and rst_n rises by vdd. Half of each conducting channel goes to top, and each
    overlap couples the gate's whole swing, because the edge is short against R_on·C_top.
    """
    parts = {kind: [0.0, 0.0] for kind in GATES}
    for device in gate:
        values = point[(device.kind, device.width, device.length)]
        cox = values["epsrox"] * EPSILON_0 / values["toxe"]
        width = device.width * 1e-6 - 2 * values["dwc"]
        length = device.length * 1e-6 - 2 * values["dlc"]
        if device.kind == "nmos":
            sign, overdrive = -1, vdd - level - values["vth"]
        else:
            sign, overdrive = 1, level - values["vth"]
        parts[device.kind][0] += sign * width * length * cox * max(overdrive, 0.0) / 2
        parts[device.kind][1] += sign * (values["cgdo" if device.side == "d" else "cgso"] + values["cf"]) * width * vdd
    return parts


def pedestal(circuit, point, figures, table, run=RUN, level=PEDESTAL_LEVEL):
    process, passives, vdd, _ = table["tt"]
    capacitors = capacitances(circuit.capacitors, process, passives)
    reset = figure(figures, "reset_c_off", "tt") * 1e-15
    name = f"pedestal_{benches.level_name(level)}_mv"
    simulated = post(run / "spec/reset/tt", [name])[name]

    total = sum(value for first, second, value in capacitors if "top" in (first, second)) + reset
    coupled = {net: sum(value for first, second, value in capacitors if {first, second} == {"top", net}) for net in GATES.values()}
    wiring = (coupled["rst_n"] - coupled["rst"]) * vdd
    parts = injected(circuit.gate, point, level, vdd)
    charge = sum(sum(part) for part in parts.values()) + wiring
    predicted = charge / total * 1e3
    if predicted == 0:
        raise ModelError(f"the hand pedestal at {level:g} V is 0, so no ratio is defined")
    ratio = simulated / predicted

    agrees = PEDESTAL_RATIO[0] <= ratio <= PEDESTAL_RATIO[1]
    print(f"pedestal at tt, {level:g} V: C on top {total * 1e12:.4f} pF (reset gate off {reset * 1e15:.2f} fF of it)")
    for key, values in sorted(point.items()):
        cox = values["epsrox"] * EPSILON_0 / values["toxe"]
        print(f"  {key[0]} {key[1]:g}/{key[2]:g} um: Vth {values['vth']:.3f} V, toxe {values['toxe'] * 1e9:.3f} nm, "
              f"Cox {cox * 1e3:.3f} fF/um2, channel {(key[1] * 1e-6 - 2 * values['dwc']) * 1e6:.3f} x "
              f"{(key[2] * 1e-6 - 2 * values['dlc']) * 1e6:.3f} um, cgdo {values['cgdo'] * 1e9:.4f} cgso {values['cgso'] * 1e9:.4f} "
              f"cf {values['cf'] * 1e9:.4f} fF/um")
    for kind, (channel, overlap) in sorted(parts.items()):
        print(f"  {kind}: half channel {channel * 1e15:+.2f} fC, overlap {overlap * 1e15:+.2f} fC")
    print(f"  wiring to top: rst_n {coupled['rst_n'] * 1e15:.3f} fF, rst {coupled['rst'] * 1e15:.3f} fF, {wiring * 1e15:+.2f} fC")
    print(f"  hand {charge * 1e15:+.2f} fC / {total * 1e12:.4f} pF = {predicted:+.3f} mV, bench {simulated:+.3f} mV, "
          f"ratio {ratio:.3f} ({PEDESTAL_RATIO[0]} to {PEDESTAL_RATIO[1]}): {'agrees' if agrees else 'DISAGREES'}")
    return agrees


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/second_calculations/run.py")
    parser.add_argument("--run", type=Path, default=RUN, help="the sign-off run's folder")
    parser.add_argument("--netlist", type=Path, help="an extracted netlist in place of signoff extract's")
    parser.add_argument("--work", type=Path, default=WORK, help="folder of the reset gate's operating point run")
    args = parser.parse_args(argv)
    if args.netlist is None:
        result = subprocess.run(["signoff", "extract", CONFIG, "cdac8"], cwd=root, capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"signoff extract failed: {result.stdout}{result.stderr}")
        args.netlist = NETLIST
    figures = rows(args.run / "spec/values.csv")
    circuit = extracted(args.netlist)
    devices, wiring = circuit.devices, circuit.couplings
    table = kit.corners(root / "signoff/cdac8.limits.toml")
    point = operating_point(circuit.gate, PEDESTAL_LEVEL, table, args.work / "gate")
    results = [gain(devices, wiring, figures), settling(devices, wiring, figures, table, args.run),
               vref_charge(circuit, figures, table, args.run), pedestal(circuit, point, figures, table, args.run),
               mismatch(devices, wiring, args.run), loop(args.run)]
    print(f"second calculations: {'all agree' if all(results) else 'DISAGREE'}")
    return 0 if all(results) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, spice.SpiceError, kit.KitError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
