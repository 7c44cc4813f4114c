import argparse
import math
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))

from roltile import design, kit, spice  # noqa: E402
from roltile.model import gradient, sampling  # noqa: E402
from roltile.model.transfer import ModelError  # noqa: E402

RUN = root / "build/signoff/comparator"
WORK = root / "build/second_calculations/groups"
SAMPLES = 40
# sigma of Vt times the square root of the gate area, nfet_g5v0d10v5
AVT_NMOS = 8.2
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
MODELS = (NFET, "sky130_fd_pr__pfet_g5v0d10v5")
RATIO_BOUND = 0.005
TAIL_BOUND = 0.002
# the mirror at its typical corner and at the lowest and highest tail voltages
CORNERS = ("tt", "ss_cold", "ff_hot")
REFERENCE_UA = 10.0
VCM = 1.5

POINT = """* the tail node of the pair at vcm, and one mirror finger at the reference's gate voltage with its
* drain on the gate and on the tail
{header}
Iref 0 gate {current}u
{reference}
Vcm cm 0 {vcm}
Vdrain pair_drain 0 {{vdd - 1.5}}
{pair}
Itail tail 0 {pair_current}u
Eg probe_gate 0 gate 0 1
Ed diode_drain 0 gate 0 1
Xdiode diode_drain probe_gate 0 0 {model} w={w} l={l}
Eh held_drain 0 tail 0 1
Xheld held_drain probe_gate 0 0 {model} w={w} l={l}
.control
op
let vgs = v(gate)
let tail = v(tail)
let id_diode = @m.xdiode.m{model}[id]
let id_held = @m.xheld.m{model}[id]
echo "vgs = $&vgs"
echo "tail = $&tail"
echo "id_diode = $&id_diode"
echo "id_held = $&id_held"
.endc
.end
"""


def transistor(words, line, where, models=MODELS):
    """(drain, gate, source, body, model, w, l) of one transistor line of an extracted netlist."""
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if not words[0].startswith("x") or split != 6 or words[5] not in models:
        raise ModelError(f"{where}: {line!r} is no instance of four nodes and a model of {', '.join(models)}")
    try:
        parameters = dict(word.split("=", 1) for word in words[6:])
        w, l = gradient.spice_number(parameters["w"]), gradient.spice_number(parameters["l"])
    except (KeyError, ValueError):
        raise ModelError(f"{where}: no readable w and l in {line!r}") from None
    # every finger is its own instance in the project's netlists
    many = sorted(set(parameters) & {"m", "mult", "nf"})
    if many:
        raise ModelError(f"{where}: {', '.join(many)} on {line!r}, where one instance is one finger")
    if not (math.isfinite(w) and math.isfinite(l) and w > 0 and l > 0):
        raise ModelError(f"{where}: w = {w}, l = {l} is no size")
    return (*words[1:5], words[5], w, l)


def transistors(path):
    """(drain, gate, source, body, model, w, l) of every transistor of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    found = []
    for number, line in gradient.logical_lines(path.read_text()):
        words = line.lower().split()
        # any m line, and any x line that names a fet, is a transistor that must be read
        if not (words[0].startswith("m") or (words[0].startswith("x") and any("fet" in word for word in words[1:]))):
            continue
        found.append(transistor(words, line, f"{path.name} line {number}"))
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
            if model != NFET:
                raise ModelError(f"{netlist}: a device on {gate} is {model}, where the pair's sigma is that of {NFET}")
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


def unit_size(fingers, what):
    sizes = set(fingers)
    if len(sizes) != 1:
        raise ModelError(f"{what}: fingers of sizes {sorted(sizes)}, not one unit")
    return next(iter(sizes))


def mirror_hand(mirror_netlist, pair_netlist, table, work, corner="tt", ratio=None):
    """The drawn width ratio times one finger's current at the tail over that at the reference's gate voltage.

    The tail is where one device of the pair at vcm carries half the mirror's output, taken from the
    bench's ratio when given and from the drawn ratio otherwise. Returns the ratio, the drawn ratio,
    the reference's finger count and the tail voltage.
    """
    devices = transistors(mirror_netlist)
    # extraction names either side of a finger its drain
    reference = [(w, l) for drain, gate, source, body, model, w, l in devices if gate == "ibias" and {drain, source} == {"ibias", "vss"}]
    output = [(w, l) for drain, gate, source, body, model, w, l in devices if gate == "ibias" and {drain, source} == {"tail", "vss"}]
    if not reference or not output:
        raise ModelError(f"{mirror_netlist}: no reference or no output device on ibias")
    w, l = unit_size(reference + output, mirror_netlist)
    drawn = sum(size[0] for size in output) / sum(size[0] for size in reference)
    pair = [(w, l) for drain, gate, source, body, model, w, l in transistors(pair_netlist) if gate == "inp"]
    if not pair:
        raise ModelError(f"{pair_netlist}: no device on inp")
    pair_w, pair_l = unit_size(pair, pair_netlist)

    pair_current = REFERENCE_UA * (drawn if ratio is None else ratio) / 2
    deck = POINT.format(header=kit.header(corner, table), current=REFERENCE_UA, pair_current=f"{pair_current:.6g}", model=NFET,
                        w=w, l=l, vcm=VCM,
                        reference="\n".join(f"Xref{index} gate gate 0 0 {NFET} w={w} l={l}" for index in range(len(reference))),
                        pair="\n".join(f"Xpair{index} pair_drain cm tail 0 {NFET} w={pair_w} l={pair_l}" for index in range(len(pair))))
    point = spice.figures(spice.run(deck, work / f"mirror_{corner}"), ["vgs", "tail", "id_diode", "id_held"])
    if not point["id_diode"] > 0:
        raise ModelError(f"mirror at {corner}: the diode finger carries {point['id_diode']} A")
    correction = point["id_held"] / point["id_diode"]
    print(f"mirror ratio at {corner}: drawn {len(output)}/{len(reference)} fingers of {w:g}/{l:g} um = {drawn:.3f}; the pair's "
          f"{len(pair)} fingers of {pair_w:g}/{pair_l:g} um at {pair_current:.3f} uA put the tail at {point['tail']:.4f} V, where one "
          f"mirror finger carries {correction:.4f} times its current at the reference's {point['vgs']:.4f} V")
    return drawn * correction, drawn, len(reference), point["tail"]


def ratio_agrees(hand, bench, bound=RATIO_BOUND):
    for name, value in (("hand", hand), ("bench", bench)):
        if not (isinstance(value, float) and math.isfinite(value) and value > 0):
            raise ModelError(f"mirror ratio: the {name} figure {value!r} is no positive ratio")
    apart = hand / bench - 1
    print(f"  hand {hand:.4f}, bench {bench:.4f}, apart {apart * 100:+.2f} % (bound {bound * 100:g} %)")
    return abs(apart) <= bound


def mirror_ratio(run, netlists, table, work, sizes):
    """The bench's ratio and tail voltage against the hand figures at each corner of CORNERS."""
    results = []
    for corner in CORNERS:
        figures = {name: nominal_figure(run, "mirror", name, corner) for name in ("ratio", "tail_v")}
        hand, drawn, reference, tail = mirror_hand(netlists / "tail_mirror.spice", netlists / "input_pair.spice", table, work,
                                                   corner, figures["ratio"])
        agree = ratio_agrees(hand, figures["ratio"])
        apart = figures["tail_v"] - tail
        print(f"  tail: hand {tail:.4f} V, bench {figures['tail_v']:.4f} V, apart {apart * 1000:+.1f} mV (bound {TAIL_BOUND * 1000:g} mV)")
        results.append(agree and abs(apart) <= TAIL_BOUND)
    table_agrees = math.isclose(drawn, sizes["ratio"], rel_tol=1e-9) and reference == sizes["reference"]
    print(f"  drawn: {reference} reference fingers and ratio {drawn:.3f}; design table {sizes['reference']} and {sizes['ratio']}")
    return all(results) and table_agrees


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/second_calculations/groups.py")
    parser.add_argument("--run", type=Path, default=RUN, help="the sign-off run's folder")
    parser.add_argument("--work", type=Path, default=WORK, help="folder of the mirror's operating point run")
    args = parser.parse_args(argv)
    table = kit.corners(root / "signoff/comparator.limits.toml")
    netlists = args.run / "netlists"
    sizes = design.comparator(root / "designs/comparator.toml")["tail_mirror"]
    results = [pair_offset(args.run, netlists / "input_pair.spice"),
               mirror_ratio(args.run, netlists, table, args.work, sizes)]
    print(f"second calculations of the comparator's groups: {'all agree' if all(results) else 'DISAGREE'}")
    return 0 if all(results) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, spice.SpiceError, kit.KitError, gradient.GradientError, design.DesignError, OSError, ValueError,
            ZeroDivisionError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
