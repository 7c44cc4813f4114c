import argparse
import csv
import functools
import math
import re
import subprocess
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))

from roltile import kit, spice  # noqa: E402
from roltile.model import gradient, sampling  # noqa: E402
from roltile.model.transfer import ModelError  # noqa: E402

CONFIG = "signoff/cdac8.toml"
RUN = root / "build/signoff/cdac8"
NETLIST = root / "build/extracted/cdac8.spice"

# nets that hold still from the end of the reset to the end of a conversion
STILL = {"vss", "vdd", "vref", "vrst", "rst", "rst_n"}
MOVING = re.compile(r"d\d+|dn\d+")
BOTTOM = re.compile(r"b(\d+)")

GAIN_POINTS = 0.1
SETTLE_RATIO = (1.0, 1.6)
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
    ok = True
    for corner in ("tt", "ss_hot"):
        process, passives = table[corner][:2]
        weights, termination, still, _ = array(devices, wiring, process, passives)
        msb = weights[max(weights)]
        rest = sum(weights.values()) + termination + still + figure(figures, "reset_c_off", corner) * 1e-15 - msb
        series = msb * rest / (msb + rest)
        edges = post(run / "spec/settling" / corner, ["settle_rise_ns", "settle_fall_ns"])
        for edge, row in (("rise", "switch_r_pmos"), ("fall", "switch_r_nmos")):
            resistance = figure(figures, row, corner)
            predicted = math.log(256) * resistance * series * 1e9
            simulated = edges[f"settle_{edge}_ns"]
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/second_calculations/run.py")
    parser.add_argument("--run", type=Path, default=RUN, help="the sign-off run's folder")
    parser.add_argument("--netlist", type=Path, help="an extracted netlist in place of signoff extract's")
    args = parser.parse_args(argv)
    if args.netlist is None:
        result = subprocess.run(["signoff", "extract", CONFIG, "cdac8"], cwd=root, capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"signoff extract failed: {result.stdout}{result.stderr}")
        args.netlist = NETLIST
    extracted = gradient.read_netlist(args.netlist)
    devices, wiring = extracted.devices, extracted.couplings
    figures = rows(args.run / "spec/values.csv")
    table = kit.corners(root / "signoff/cdac8.limits.toml")
    results = [gain(devices, wiring, figures), settling(devices, wiring, figures, table, args.run),
               mismatch(devices, wiring, args.run), loop(args.run)]
    print(f"second calculations: {'all agree' if all(results) else 'DISAGREE'}")
    return 0 if all(results) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, spice.SpiceError, kit.KitError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
