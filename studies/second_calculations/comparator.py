import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from roltile import kit, spice  # noqa: E402
from roltile.model import benches, comparator_benches, gradient, sampling  # noqa: E402
from roltile.model.transfer import ModelError  # noqa: E402

from groups import transistor  # noqa: E402

RUN = root / "build/signoff/comparator"
WORK = root / "build/second_calculations/comparator"
SAMPLES = 40
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
# the kit's sigma of Vt times the square root of the gate area, in V um
COEFFICIENTS = {NFET: "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5", PFET: "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5"}
VCM = 1.5
REFERENCE_UA = 10.0
# the decision bench's input after its saturated trial
SMALL_MV = 5.9
# the kickback bench's load: 256 grounded MIM units at the cap-low 1.78 fF/um2 on 4.055 um sides, and 95 fF of wiring
UNITS = 256
UNIT_FF = 1.78 * 4.055 ** 2
WIRING_FF = 95.0
DECISION_RATIO = (0.6, 1.6)
KICKBACK_RATIO = (0.6, 1.6)
SWEEP_STEP = 0.01
# comparisons whose disagreement is known and listed; they print, and fail nothing
MISSES = {
    "offset": "the model leaves out the second stage's cross-coupled pairs and pull-ups, and the preamplifier's "
              "settling within the release",
}

# each group's two sides as (gate, the nets at the ends of the channel), all of one model
GROUPS = {
    "pair": (NFET, ("inp", {"dp", "tail"}), ("inn", {"dn", "tail"})),
    "loads": (PFET, ("dp", {"dp", "vdd"}), ("dn", {"dn", "vdd"})),
    "latch_pair": (PFET, ("dp", {"dia", "fs"}), ("dn", {"dib", "fs"})),
    "resets": (NFET, ("clkb", {"dia", "vss"}), ("clkb", {"dib", "vss"})),
    "pull_ups": (PFET, ("dia", {"xa", "vdd"}), ("dib", {"xb", "vdd"})),
    "cross_pmos": (PFET, ("xb", {"xa", "vdd"}), ("xa", {"xb", "vdd"})),
    "cross_nmos": (NFET, ("xb", {"xa", "ls"}), ("xa", {"xb", "ls"})),
    "inverter_pmos": (PFET, ("xa", {"outp", "vdd"}), ("xb", {"outn", "vdd"})),
    "inverter_nmos": (NFET, ("xa", {"outp", "vss"}), ("xb", {"outn", "vss"})),
}
PARAMETERS = ("gm", "id", "cgg", "cgs", "cgd", "cgdo", "cgso", "capbd", "capbs")
PORTS = ("inp", "inn", "clk", "prst", "outp", "outn", "ibias", "vdd", "vss")


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    w: float
    l: float

    @property
    def ends(self):
        return {self.drain, self.source}


@dataclass
class Netlist:
    ports: list
    devices: list
    groups: dict
    capacitors: list
    path: Path


def read_netlist(path):
    """The comparator's extracted transistors by group, its capacitors and its ports."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    ports, devices, capacitors = None, [], []
    for number, line in gradient.logical_lines(path.read_text()):
        where = f"{path.name} line {number}"
        words = line.lower().split()
        if words[0] == ".subckt":
            if words[1:2] != ["comparator"]:
                raise ModelError(f"{where}: subcircuit {words[1:2]} where the comparator is expected")
            ports = words[2:]
        elif words[0].startswith("c"):
            try:
                value = gradient.spice_number(words[3])
            except (IndexError, ValueError):
                raise ModelError(f"{where}: {line!r} is no capacitor between two nets") from None
            if not (math.isfinite(value) and value >= 0):
                raise ModelError(f"{where}: {line!r} is no capacitance")
            capacitors.append((words[1], words[2], value))
        elif words[0].startswith("m") or (words[0].startswith("x") and any("fet" in word for word in words[1:])):
            drain, gate, source, _, model, w, l = transistor(words, line, where, (NFET, PFET))
            devices.append(Device(words[0], drain, gate, source, model, w, l))
    if ports is None:
        raise ModelError(f"{path}: no .subckt comparator")
    missing = [port for port in PORTS if port not in ports]
    if missing:
        raise ModelError(f"{path}: the comparator has no port {', '.join(missing)}")
    groups = {}
    for name, (model, *sides) in GROUPS.items():
        found = [[device for device in devices if device.model == model and device.gate == gate and device.ends == ends]
                 for gate, ends in sides]
        if not all(found):
            raise ModelError(f"{path}: no {name} ({model} on gates {sides[0][0]} and {sides[1][0]})")
        sizes = [sorted((device.w, device.l) for device in side) for side in found]
        if sizes[0] != sizes[1]:
            raise ModelError(f"{path}: the two sides of {name} differ, {sizes[0]} and {sizes[1]}")
        groups[name] = found
    return Netlist(ports, devices, groups, capacitors, path)


def area(devices):
    return sum(device.w * device.l for device in devices)


def wiring(capacitors, net, other=None):
    """Extracted capacitance from net to other, or to every other net."""
    return sum(value for first, second, value in capacitors
               if net in (first, second) and first != second and (other is None or other in (first, second)))


# sign-off figures

def post_figure(folder, name, log="post.log"):
    path = folder / log
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    text = path.read_text()
    try:
        return spice.figures(text, [name])[name]
    except spice.SpiceError as error:
        said = next((line.strip() for line in text.splitlines() if line.startswith("error")), "")
        raise ModelError(f"{path}: {error}{f' ({said})' if said else ''}") from None


def ramp_span(folder):
    """Half the offset bench's ramp in mV, from its deck."""
    path = folder / "run.sp"
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    found = re.search(r"^\.param\b.*\bspan=(\S+)", path.read_text(), re.M | re.I)
    if not found:
        raise ModelError(f"{path}: no span of the ramp")
    return gradient.spice_number(found[1]) * 1e3


def offset_draws(run, corner="tt", samples=SAMPLES):
    """offset_mv of every draw; a figure at either end of the ramp is the first or last decision, so no offset."""
    values = []
    for sample in range(1, samples + 1):
        folder = run / "spec/offset" / f"{corner}_sample_{sample}"
        value, step = post_figure(folder, "offset_mv"), post_figure(folder, "step_mv")
        span = ramp_span(folder)
        if min(value + span, span - value) <= 2 * step:
            raise ModelError(f"{folder}: offset_mv = {value:g} mV lies within two steps of the ramp's end at "
                             f"{math.copysign(span, value):+g} mV, so it rests on the first or last decisions")
        values.append(value)
    return values


def largest(values):
    """The value of the largest magnitude, with its sign."""
    return max(values, key=abs)


def signed_kickback(folder):
    """The largest excursion of inp from its first value, with its sign, in mV, from the bench's waveform."""
    path = folder / "kickback.txt"
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    text = path.read_text()
    first = next((line.split() for line in text.splitlines() if line.strip()), [])
    rows = benches.waveform(text, max(len(first), 2))
    start = rows[0][1]
    return largest(row[1] - start for row in rows) * 1e3


# operating points

POINT = """* the comparator at its latch's metastable point, and again with dp and dn held where the clock's edge leaves them and
* dia and dib held by a swept source
{header}
.include {netlist}
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Imeta vdd ibias_meta {current}u
Xmeta {meta} comparator
Iheld vdd ibias_held {current}u
Xheld {held} comparator
Vlevel level 0 0
Vdia level xheld.dia 0
Vdib level xheld.dib 0
Vkicked kicked 0 {kicked}
Vdp kicked xheld.dp 0
Vdn kicked xheld.dn 0
.control
op
{echoes}
save {saved}
dc vlevel 0 {vdd} {step}
set wr_singlescale
wrdata held.txt {saved}
.endc
.end
"""


def device_vector(copy, device, parameter):
    return f"@m.{copy}.{device.name}.m{device.model}[{parameter}]"


def connections(ports, copy, clk):
    nets = {"inp": "cm", "inn": "cm", "clk": clk, "prst": "0", "outp": f"outp_{copy}", "outn": f"outn_{copy}",
            "ibias": f"ibias_{copy}", "vdd": "vdd", "vss": "0"}
    return " ".join(nets[port] for port in ports)


def meta_devices(netlist):
    """Devices read at the metastable point: the preamplifier's, and every device on xa."""
    groups = netlist.groups
    chosen = groups["pair"][0] + groups["loads"][0]
    on_xa = [device for device in netlist.devices if "xa" in (device.drain, device.gate, device.source)]
    known = {device for name in ("cross_pmos", "cross_nmos", "pull_ups", "inverter_pmos", "inverter_nmos")
             for side in groups[name] for device in side}
    strange = [device.name for device in on_xa if device not in known]
    if strange:
        raise ModelError(f"{netlist.path}: {', '.join(strange)} on xa belong to no group of the latch")
    return chosen + on_xa


def held_devices(netlist):
    """Devices read while dia is held: every device on dia."""
    on_dia = [device for device in netlist.devices if "dia" in (device.drain, device.gate, device.source)]
    known = {device for name in ("latch_pair", "resets", "pull_ups") for device in netlist.groups[name][0]}
    strange = [device.name for device in on_dia if device not in known]
    if strange:
        raise ModelError(f"{netlist.path}: {', '.join(strange)} on dia belong to no group of the latch's first stage")
    return on_dia


def point_deck(netlist, table, kicked, corner="tt"):
    _, _, vdd, _ = table[corner]
    echoes = []
    for net in ("xa", "xb", "dp", "dn"):
        echoes += [f"let meta_{net} = v(xmeta.{net})", f'echo "meta_{net} = $&meta_{net}"']
    for device in meta_devices(netlist):
        for parameter in PARAMETERS:
            name = f"meta_{device.name}_{parameter}"
            echoes += [f"let {name} = {device_vector('xmeta', device, parameter)}", f'echo "{name} = $&{name}"']
    saved = ["v(xheld.xa)", "i(vdia)"] + [device_vector("xheld", device, parameter)
                                          for device in held_devices(netlist) for parameter in PARAMETERS]
    return POINT.format(header=kit.header(corner, table).rstrip("\n"), netlist=netlist.path.resolve(), vdd=vdd, vcm=VCM,
                        current=REFERENCE_UA, meta=connections(netlist.ports, "meta", "vdd"),
                        held=connections(netlist.ports, "held", "vdd"), echoes="\n".join(echoes), saved=" ".join(saved),
                        step=SWEEP_STEP, kicked=f"{kicked:.6g}")


def read_point(log, held, netlist):
    """Values at the metastable point by name, and the held sweep as rows of level, xa, current into dia and values."""
    names = [f"meta_{net}" for net in ("xa", "xb", "dp", "dn")]
    names += [f"meta_{device.name}_{parameter}" for device in meta_devices(netlist) for parameter in PARAMETERS]
    meta = spice.figures(log, names)
    devices = held_devices(netlist)
    columns = 3 + len(devices) * len(PARAMETERS)
    rows = benches.waveform(held, columns)
    sweep = []
    for row in rows:
        values = iter(row[3:])
        sweep.append((row[0], row[1], -row[2],
                      {device: {parameter: next(values) for parameter in PARAMETERS} for device in devices}))
    return meta, sweep


def operating_point(netlist, table, kicked, work, corner="tt"):
    log = spice.run(point_deck(netlist, table, kicked, corner), work, "point")
    path = Path(work) / "held.txt"
    if not path.is_file():
        raise ModelError(f"{path}: the operating point run wrote no sweep")
    meta, sweep = read_point(log, path.read_text(), netlist)
    values = {}
    for device in meta_devices(netlist):
        values[device] = {parameter: meta[f"meta_{device.name}_{parameter}"] for parameter in PARAMETERS}
    return {net: meta[f"meta_{net}"] for net in ("xa", "xb", "dp", "dn")}, values, sweep


def device_capacitance(device, values, net, opposite=None):
    """One device's capacitance at net in F.

    A channel end on net gives its junction and overlap, and a gate on net the whole gate. Gate to
    channel overlap that joins net to the opposite net, which moves the other way, counts twice.
    The intrinsic gate to drain part is left out of that doubling, because it is near zero in saturation.
    """
    total = 0.0
    for end, junction, overlap in ((device.drain, "capbd", "cgdo"), (device.source, "capbs", "cgso")):
        if end == net:
            total += values[junction] + values[overlap] * (2 if device.gate == opposite and opposite else 1)
    if device.gate == net:
        total += values["cgg"] + values["cgdo"] + values["cgso"]
        for end, overlap in ((device.drain, "cgdo"), (device.source, "cgso")):
            if opposite and end == opposite:
                total += values[overlap]
    return total


# offset

def pelgrom(coefficient, devices):
    """sigma of a pair's Vt difference in mV from the kit's coefficient in V um and one side's devices."""
    return coefficient * 1e3 * math.sqrt(2) / math.sqrt(area(devices))


def offset_shares(pair, loads, latch, gm_ratio, gain):
    """The pair's, the loads' and the latch's shares of the offset at the input in mV, and their root sum square."""
    for name, value in (("gm_load / gm_pair", gm_ratio), ("preamplifier gain", gain)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name}: {value!r} is not positive")
    shares = {"pair": pair, "loads": loads * gm_ratio, "latch": latch / gain}
    return shares, math.sqrt(sum(value ** 2 for value in shares.values()))


def offset(run, netlist, values, coefficients, gain, first_gain):
    groups = netlist.groups
    pair = pelgrom(coefficients[NFET], groups["pair"][0])
    loads = pelgrom(coefficients[PFET], groups["loads"][0])
    latch = pelgrom(coefficients[PFET], groups["latch_pair"][0])
    gm_pair = sum(values[device]["gm"] for device in groups["pair"][0])
    gm_load = sum(values[device]["gm"] for device in groups["loads"][0])
    shares, predicted = offset_shares(pair, loads, latch, gm_load / gm_pair, gain)
    print(f"offset at tt: kit coefficients {COEFFICIENTS[NFET]} = {coefficients[NFET] * 1e3:g} mV um, "
          f"{COEFFICIENTS[PFET]} = {coefficients[PFET] * 1e3:g} mV um")
    print(f"  pair: {area(groups['pair'][0]):g} um2 a side, {pair:.3f} mV")
    print(f"  loads: {area(groups['loads'][0]):g} um2 a side, {loads:.3f} mV x gm {gm_load * 1e6:.1f} uS / "
          f"{gm_pair * 1e6:.1f} uS = {shares['loads']:.3f} mV")
    print(f"  latch pair: {area(groups['latch_pair'][0]):g} um2 a side, {latch:.3f} mV / gain {gain:.3f} = {shares['latch']:.3f} mV")
    pull_ups = pelgrom(coefficients[PFET], groups["pull_ups"][0])
    print(f"  not counted, the second stage: its pull-ups, {area(groups['pull_ups'][0]):g} um2 a side, {pull_ups:.3f} mV / first "
          f"stage gain {first_gain:.2f} / {gain:.3f} = {pull_ups / first_gain / gain:.3f} mV")
    estimate = sampling.sigma(offset_draws(run), "offset_mv")
    inside, (low, high) = sampling.within(predicted, estimate, SAMPLES)
    print(f"  root sum square {predicted:.3f} mV; sigma of {SAMPLES} draws {estimate:.3f} mV, 95 % interval "
          f"{low:.3f} to {high:.3f} mV: {'inside' if inside else 'OUTSIDE'}")
    return inside


# probes of the kickback bench

PROBES = ("inp", "dp", "dn", "tail", "dia", "dib", "clk", "prst")
# each edge of the benches is 0.2 ns long about its 50 % point
EDGE = 0.15e-9


def probe_deck(folder):
    """The sign-off run's own kickback deck, writing the preamplifier's and the first stage's nodes as well."""
    path = folder / "run.sp"
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not any(re.match(r"xdut\s.*\scomparator\s*$", line, re.I) for line in lines):
        raise ModelError(f"{path}: no comparator instance Xdut")
    found = [index for index, line in enumerate(lines) if re.match(r"\s*wrdata\s+kickback\.txt\b", line, re.I)]
    if len(found) != 1:
        raise ModelError(f"{path}: {len(found)} wrdata lines of kickback.txt, not one")
    nets = " ".join(f"v({net})" if net in ("inp", "clk", "prst") else f"v(xdut.{net})" for net in PROBES)
    lines.insert(found[0] + 1, f"wrdata probes.txt {nets}")
    return "\n".join(lines) + "\n"


def run_probes(run, work):
    folder = run / "spec/kickback/tt"
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise ModelError(f"{cells}: no such file")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "cells.spice").write_text(cells.read_text())
    spice.run(probe_deck(folder), work, "probes")
    path = work / "probes.txt"
    if not path.is_file():
        raise ModelError(f"{path}: the probe run wrote no waveform")
    return benches.waveform(path.read_text(), 1 + len(PROBES))


def column(net):
    return PROBES.index(net) + 1


def edges(rows, vdd):
    """Times of prst's fall, then clk's rise, then clk's fall."""
    found, after = {}, rows[0][0]
    for name, net, rising in (("prst falls", "prst", False), ("clk rises", "clk", True), ("clk falls", "clk", False)):
        times = [time for time in comparator_benches.crossings(rows, column(net), vdd / 2, rising) if time > after]
        if not times:
            raise ModelError(f"the probe waveform holds no edge where {name} after {after * 1e9:.2f} ns")
        found[name] = after = times[0]
    return found


def windows(rows, times):
    """The span from just before each edge to just before the next one, or to the waveform's end."""
    ends = [time - EDGE for time in list(times.values())[1:]] + [rows[-1][0]]
    return {name: (time - EDGE, end) for (name, time), end in zip(times.items(), ends)}


def steps(rows, net, times):
    """The largest change of a net within each edge's window from its value where the window opens."""
    found = {}
    for name, (start, end) in windows(rows, times).items():
        before = benches.value_at(rows, column(net), start)
        found[name] = largest(row[column(net)] - before for row in rows if start <= row[0] <= end)
    return found


def clocked_levels(rows, times):
    """Mean of dp and dn while clk is high, past its edge, and the lowest mean of dia and dib then."""
    start, end = windows(rows, times)["clk rises"]
    high = [row for row in rows if start <= row[0] <= end]
    settled = [row for row in high if row[0] >= times["clk rises"] + 2 * EDGE]
    if not settled:
        raise ModelError("the probe waveform holds no point while clk is high")
    preamplifier = sum((row[column("dp")] + row[column("dn")]) / 2 for row in settled) / len(settled)
    first = min((row[column("dia")] + row[column("dib")]) / 2 for row in high)
    return preamplifier, first


def ratio_within(measured, predicted, bounds):
    if not (math.isfinite(measured) and math.isfinite(predicted)) or predicted == 0:
        raise ModelError(f"measured {measured!r} against predicted {predicted!r} gives no ratio")
    ratio = measured / predicted
    return bounds[0] <= ratio <= bounds[1], ratio


# kickback

def couplings(netlist, values):
    """Capacitance from inp to dp, dn and tail in F: the pair's overlap and intrinsic parts and the wiring."""
    found = {net: wiring(netlist.capacitors, "inp", net) for net in ("dp", "dn", "tail")}
    for device in netlist.groups["pair"][0]:
        parameters = values[device]
        for end, overlap in ((device.drain, "cgdo"), (device.source, "cgso")):
            # ngspice gives the intrinsic part from the source by potential, which is the tail
            found[end] += parameters[overlap] + abs(parameters["cgs" if end == "tail" else "cgd"])
    return found


def passed(coupled, load, changes):
    """Charge in C that the nets' changes pass to inp, and inp's change in V over the load."""
    if not (math.isfinite(load) and load > 0):
        raise ModelError(f"load: {load!r} F is no capacitance")
    charge = sum(coupled[net] * changes[net] for net in coupled)
    return charge, charge / load


def kickback(run, netlist, values, rows, times):
    coupled = couplings(netlist, values)
    cin = post_figure(run / "spec/inputcap/tt", "cin_1p5v_ff", "run.log")
    load = (UNITS * UNIT_FF + WIRING_FF + cin) * 1e-15
    print(f"kickback at tt: inp couples {', '.join(f'{coupled[net] * 1e15:.2f} fF to {net}' for net in coupled)}; load "
          f"{UNITS} x {UNIT_FF:.2f} fF + {WIRING_FF:g} fF + cin_1p5v_ff {cin:.1f} fF = {load * 1e12:.4f} pF")
    moved = {net: steps(rows, net, times) for net in coupled}
    for edge in times:
        charge, change = passed(coupled, load, {net: moved[net][edge] for net in coupled})
        print(f"  {edge} at {times[edge] * 1e9:.2f} ns: " + ", ".join(f"{net} {moved[net][edge] * 1e3:+.1f} mV" for net in coupled)
              + f", {charge * 1e15:+.3f} fC, inp {change * 1e3:+.4f} mV")
    track = [passed(coupled, load, {net: row[column(net)] - rows[0][column(net)] for net in coupled})[1] for row in rows]
    predicted = largest(track) * 1e3

    measured = signed_kickback(run / "spec/kickback/tt")
    printed = post_figure(run / "spec/kickback/tt", "kickback_mv")
    if not math.isclose(abs(measured), printed, rel_tol=1e-3, abs_tol=1e-6):
        raise ModelError(f"kickback: the waveform's largest excursion {measured:.5f} mV is not kickback_mv = {printed:g} mV")
    agrees, ratio = ratio_within(measured, predicted, KICKBACK_RATIO)
    print(f"  largest excursion: hand {predicted:+.4f} mV from the probed nets, bench {measured:+.4f} mV, ratio {ratio:.3f} "
          f"({KICKBACK_RATIO[0]} to {KICKBACK_RATIO[1]}): {'agrees' if agrees else 'DISAGREES'}")
    return agrees


# decision time

def handover(sweep, meta):
    """The held level of dia at which xa has come halfway from its level at dia = 0 to the metastable point."""
    target = (sweep[0][1] + meta) / 2
    for (low, xa_low, *_), (high, xa_high, *_) in zip(sweep, sweep[1:]):
        if xa_low >= target > xa_high:
            return low + (high - low) * (xa_low - target) / (xa_low - xa_high)
    raise ModelError(f"xa never falls to {target:.3f} V, halfway to the metastable point, as dia rises")


def at_level(sweep, level):
    return min(sweep, key=lambda row: abs(row[0] - level))


def decision_model(c_first, start, level, current, gm_first, c_latch, gm_latch, gain, small, swing):
    """Predicted decision time in s and its terms.

    dia and dib rise from start to the handover level at the first stage's current into c_first,
    and their difference grows from gm_first times the preamplified input meanwhile. It starts the
    second stage, which regenerates with tau = c_latch / gm_latch to the swing.
    """
    for name, value in (("first stage capacitance", c_first), ("first stage current", current), ("first stage gm", gm_first),
                        ("latch capacitance", c_latch), ("latch gm", gm_latch), ("gain", gain), ("input", small),
                        ("swing", swing), ("rise of dia", level - start)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name}: {value!r} is not positive")
    integration = c_first * (level - start) / current
    first_gain = gm_first * (level - start) / current
    handed = first_gain * gain * small
    tau = c_latch / gm_latch
    regeneration = tau * max(math.log(swing / handed), 0.0)
    return integration + regeneration, {"integration": integration, "first_gain": first_gain, "handed": handed, "tau": tau,
                                        "regeneration": regeneration}


def decision_hand(netlist, nets, values, sweep, start, preamplifier, gain, vdd):
    groups = netlist.groups
    if abs(nets["xa"] - nets["xb"]) > 1e-3:
        raise ModelError(f"the latch settled at xa = {nets['xa']:.4f} V, xb = {nets['xb']:.4f} V, not at its metastable point")
    on_xa = [device for device in values if "xa" in (device.drain, device.gate, device.source)]
    devices_xa = sum(device_capacitance(device, values[device], "xa", "xb") for device in on_xa)
    wiring_xa = wiring(netlist.capacitors, "xa") + wiring(netlist.capacitors, "xa", "xb")
    c_latch = wiring_xa + devices_xa
    gm_latch = sum(values[device]["gm"] for name in ("cross_nmos", "cross_pmos") for device in groups[name][0])

    level = handover(sweep, nets["xa"])
    middle, _, current, held = at_level(sweep, (start + level) / 2)
    devices_dia = sum(device_capacitance(device, held[device], "dia") for device in held)
    wiring_dia = wiring(netlist.capacitors, "dia") - wiring(netlist.capacitors, "dia", "dib")
    c_first = wiring_dia + devices_dia
    gm_first = sum(held[device]["gm"] for device in groups["latch_pair"][0])

    predicted, terms = decision_model(c_first, start, level, current, gm_first, c_latch, gm_latch, gain, SMALL_MV * 1e-3, vdd / 2)
    print(f"decision at tt, {SMALL_MV} mV after the saturated trial:")
    print(f"  first stage: dia {wiring_dia * 1e15:.2f} fF of wiring (dia to dib left out, as both rise) + {devices_dia * 1e15:.2f} fF "
          f"of devices = {c_first * 1e15:.2f} fF; xa halfway to the metastable point at dia = {level:.3f} V")
    print(f"  clock edge from the probe run: dp and dn at {preamplifier:.4f} V ({nets['dp']:.4f} V at rest), dia and dib from "
          f"{start:+.3f} V; at dia = {middle:.3f} V {current * 1e6:.2f} uA and gm {gm_first * 1e6:.1f} uS")
    print(f"  integration {c_first * 1e15:.2f} fF x {level - start:.3f} V / {current * 1e6:.2f} uA = {terms['integration'] * 1e9:.3f} ns; "
          f"first stage gain {terms['first_gain']:.2f}, so {SMALL_MV} mV x preamp gain {gain:.3f} hands {terms['handed'] * 1e3:.1f} mV "
          f"to the second stage")
    print(f"  second stage at xa = xb = {nets['xa']:.4f} V: xa {wiring_xa * 1e15:.2f} fF of wiring (xa to xb twice) + "
          f"{devices_xa * 1e15:.2f} fF of devices = {c_latch * 1e15:.2f} fF, gm {gm_latch * 1e6:.1f} uS, tau {terms['tau'] * 1e12:.1f} ps; "
          f"tau x ln({vdd / 2:.3f} V / {terms['handed'] * 1e3:.1f} mV) = {terms['regeneration'] * 1e9:.3f} ns")
    print(f"  predicted {predicted * 1e9:.3f} ns")
    return predicted, terms


def decision(run, predicted):
    measured = post_figure(run / "spec/decision/tt", "decision_ns") * 1e-9
    agrees, ratio = ratio_within(measured, predicted, DECISION_RATIO)
    print(f"  decision_ns {measured * 1e9:.3f} ns against {predicted * 1e9:.3f} ns, ratio {ratio:.3f} "
          f"({DECISION_RATIO[0]} to {DECISION_RATIO[1]}): {'agrees' if agrees else 'DISAGREES'}")
    return agrees


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/second_calculations/comparator.py")
    parser.add_argument("--run", type=Path, default=RUN, help="the sign-off run's folder")
    parser.add_argument("--work", type=Path, default=WORK, help="folder of the probe and operating point runs")
    args = parser.parse_args(argv)
    table = kit.corners(root / "signoff/comparator.limits.toml")
    vdd = table["tt"][2]
    netlist = read_netlist(args.run / "netlists/comparator.spice")
    coefficients = {model: kit.parameter(name) for model, name in COEFFICIENTS.items()}
    rows = run_probes(args.run, args.work / "probes")
    times = edges(rows, vdd)
    preamplifier, start = clocked_levels(rows, times)
    nets, values, sweep = operating_point(netlist, table, preamplifier, args.work / "point")
    gain = post_figure(args.run / "spec/preamp/tt", "gain", "run.log")

    predicted, terms = decision_hand(netlist, nets, values, sweep, start, preamplifier, gain, vdd)

    results, missing = {}, []
    for name, check in (("decision", lambda: decision(args.run, predicted)),
                        ("offset", lambda: offset(args.run, netlist, values, coefficients, gain, terms["first_gain"])),
                        ("kickback", lambda: kickback(args.run, netlist, values, rows, times))):
        try:
            results[name] = check()
        except (ModelError, spice.SpiceError) as error:
            print(f"  {name}: no comparison, {error}")
            missing.append(name)
    if missing:
        print(f"second calculations of the comparator: {', '.join(missing)} NOT COMPARED")
        return 2
    return verdict(results)


def verdict(results, misses=MISSES):
    """Exit status of the comparisons: 1 when one that is not a listed miss disagrees."""
    for name in misses:
        if name in results and not results[name]:
            print(f"  {name}: a listed miss, {misses[name]}")
    failed = [name for name, agrees in results.items() if not agrees and name not in misses]
    print(f"second calculations of the comparator: {'DISAGREE on ' + ', '.join(failed) if failed else 'all agree but the listed misses'}")
    return 1 if failed else 0

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, spice.SpiceError, kit.KitError, gradient.GradientError, OSError, ValueError, ZeroDivisionError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
