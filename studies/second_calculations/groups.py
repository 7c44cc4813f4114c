import argparse
import math
import re
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))

from roltile import kit, spice  # noqa: E402
from roltile.model import gradient, sampling  # noqa: E402
from roltile.model.transfer import ModelError  # noqa: E402

RUN = root / "build/signoff/comparator"
WORK = root / "build/second_calculations/groups"
SAMPLES = 40
# sigma of Vt times the square root of the gate area, nfet_g5v0d10v5
AVT_NMOS = 8.2
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
RATIO_BOUND = 0.005
REFERENCE_UA = 10.0

POINT = """* one finger at the reference's gate voltage, its drain on the gate and on the output's voltage
{header}
Iref 0 gate {current}u
{reference}
Eg probe_gate 0 gate 0 1
Ed diode_drain 0 gate 0 1
Xdiode diode_drain probe_gate 0 0 {model} w={w} l={l}
Vheld held_drain 0 {held}
Xheld held_drain probe_gate 0 0 {model} w={w} l={l}
.control
op
let vgs = v(gate)
let id_diode = @m.xdiode.m{model}[id]
let id_held = @m.xheld.m{model}[id]
echo "vgs = $&vgs"
echo "id_diode = $&id_diode"
echo "id_held = $&id_held"
.endc
.end
"""


def transistors(path):
    """(drain, gate, source, body, model, w, l) of every transistor of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    found = []
    for number, line in gradient.logical_lines(path.read_text()):
        words = line.lower().split()
        if not words[0].startswith("x"):
            continue
        split = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if split != 6:
            continue
        model = words[5]
        if not model.startswith("sky130_fd_pr__") or "fet" not in model:
            continue
        try:
            parameters = dict(word.split("=", 1) for word in words[6:])
            w, l = gradient.spice_number(parameters["w"]), gradient.spice_number(parameters["l"])
        except (KeyError, ValueError):
            raise ModelError(f"{path.name} line {number}: no readable w and l in {line!r}") from None
        if not (math.isfinite(w) and math.isfinite(l) and w > 0 and l > 0):
            raise ModelError(f"{path.name} line {number}: w = {w}, l = {l} is no size")
        found.append((*words[1:5], model, w, l))
    if not found:
        raise ModelError(f"{path}: no transistor")
    return found


def sample_figures(run, bench, name, corner="tt", samples=SAMPLES):
    values = []
    for sample in range(1, samples + 1):
        log = run / "spec" / bench / f"{corner}_sample_{sample}" / "run.log"
        if not log.is_file():
            raise ModelError(f"{log}: no such file")
        values.append(spice.figures(log.read_text(), [name])[name])
    return values


def nominal_figure(run, bench, name, corner="tt"):
    log = run / "spec" / bench / corner / "run.log"
    if not log.is_file():
        raise ModelError(f"{log}: no such file")
    return spice.figures(log.read_text(), [name])[name]


def pair_area(netlist):
    """Gate area of one device of the input pair in um2; the two must be equal."""
    areas = {}
    for drain, gate, source, body, model, w, l in transistors(netlist):
        if gate in ("inp", "inn"):
            areas[gate] = areas.get(gate, 0.0) + w * l
    if set(areas) != {"inp", "inn"} or not math.isclose(areas["inp"], areas["inn"], rel_tol=1e-9):
        raise ModelError(f"{netlist}: the pair's gate areas are {areas}, not two equal devices")
    return areas["inp"]


def pair_offset(run, netlist):
    area = pair_area(netlist)
    estimate = sampling.sigma(sample_figures(run, "pair", "offset_mv"), "offset_mv")
    predicted = AVT_NMOS * math.sqrt(2) / math.sqrt(area)
    inside, (low, high) = sampling.within(predicted, estimate, SAMPLES)
    print(f"pair offset at tt over {SAMPLES} samples: sigma {estimate:.3f} mV, 95 % interval {low:.3f} to {high:.3f} mV")
    print(f"  {AVT_NMOS} mV um x sqrt(2) / sqrt({area:g} um2) = {predicted:.3f} mV: {'inside' if inside else 'outside'}")
    return inside


def held_voltage(deck, source):
    found = re.findall(rf"^{source}\s+\S+\s+0\s+(\S+)\s*$", deck.read_text(), re.M | re.I)
    if len(found) != 1:
        raise ModelError(f"{deck}: no single plain value of {source}")
    return gradient.spice_number(found[0])


def mirror_hand(netlist, table, work):
    """The drawn width ratio times one finger's current at the output's voltage over that at the reference's."""
    devices = transistors(netlist)
    # extraction names either side of a finger its drain
    reference = [(w, l) for drain, gate, source, body, model, w, l in devices if gate == "ibias" and {drain, source} == {"ibias", "vss"}]
    output = [(w, l) for drain, gate, source, body, model, w, l in devices if gate == "ibias" and {drain, source} == {"tail", "vss"}]
    if not reference or not output:
        raise ModelError(f"{netlist}: no reference or no output device on ibias")
    sizes = set(reference) | set(output)
    if len(sizes) != 1:
        raise ModelError(f"{netlist}: the mirror's fingers are of sizes {sorted(sizes)}, not one unit")
    (w, l), = sizes
    drawn = sum(size[0] for size in output) / sum(size[0] for size in reference)
    held = held_voltage(root / "benches/mirror.sp", "Vtail")
    deck = POINT.format(header=kit.header("tt", table), current=REFERENCE_UA, model=NFET, w=w, l=l, held=held,
                        reference="\n".join(f"Xref{index} gate gate 0 0 {NFET} w={w} l={l}" for index in range(len(reference))))
    point = spice.figures(spice.run(deck, work / "mirror"), ["vgs", "id_diode", "id_held"])
    correction = point["id_held"] / point["id_diode"]
    print(f"mirror ratio at tt: drawn {len(output)}/{len(reference)} fingers of {w:g}/{l:g} um = {drawn:.3f}; "
          f"one finger at the reference's {point['vgs']:.4f} V carries {correction:.4f} times as much at {held:g} V as at its gate voltage")
    return drawn * correction


def ratio_agrees(hand, bench, bound=RATIO_BOUND):
    for name, value in (("hand", hand), ("bench", bench)):
        if not (isinstance(value, float) and math.isfinite(value) and value > 0):
            raise ModelError(f"mirror ratio: the {name} figure {value!r} is no positive ratio")
    apart = hand / bench - 1
    print(f"  hand {hand:.4f}, bench {bench:.4f}, apart {apart * 100:+.2f} % (bound {bound * 100:g} %)")
    return abs(apart) <= bound


def mirror_ratio(run, netlist, table, work):
    return ratio_agrees(mirror_hand(netlist, table, work), nominal_figure(run, "mirror", "ratio"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/second_calculations/groups.py")
    parser.add_argument("--run", type=Path, default=RUN, help="the sign-off run's folder")
    parser.add_argument("--work", type=Path, default=WORK, help="folder of the mirror's operating point run")
    args = parser.parse_args(argv)
    table = kit.corners(root / "signoff/comparator.limits.toml")
    netlists = args.run / "netlists"
    results = [pair_offset(args.run, netlists / "input_pair.spice"),
               mirror_ratio(args.run, netlists / "tail_mirror.spice", table, args.work)]
    print(f"second calculations of the comparator's groups: {'all agree' if all(results) else 'DISAGREE'}")
    return 0 if all(results) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, spice.SpiceError, kit.KitError, gradient.GradientError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
