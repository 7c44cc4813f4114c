from roltile import design as tables
from roltile.blocks import comparator
from roltile.devices import mim, mos

NFET = mos.MODELS["nfet_g5v0d10v5"]
PFET = mos.MODELS["pfet_g5v0d10v5"]


def _mos(prefix, model, drain, gate, source, body, size):
    width, length, fingers = size
    return [f"X{prefix}{index} {drain} {gate} {source} {body} {model} w={width:g} l={length:g}" for index in range(fingers)]


def _subckt(name, ports, body):
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]) + "\n"


def mim_unit(design):
    size = design["unit"]["size"]
    return _subckt("mim_unit", ["top", "bot"], [f"XC0 top bot {mim.MODEL} w={size:g} l={size:g}"])


def bp_switch(design):
    sizes = design["bp_switch"]
    body = ["* pre-driver on vdd"]
    body += _mos("MPN", NFET, "dn", "d", "vss", "vss", sizes["pre_nmos"])
    body += _mos("MPP", PFET, "dn", "d", "vdd", "vdd", sizes["pre_pmos"])
    body += ["* output between vref and vss"]
    body += _mos("MON", NFET, "out", "dn", "vss", "vss", sizes["out_nmos"])
    body += _mos("MOP", PFET, "out", "dn", "vref", "vref", sizes["out_pmos"])
    return _subckt("bp_switch", ["d", "out", "vref", "vdd", "vss"], body)


def top_reset(design):
    sizes = design["top_reset"]
    body = _mos("MN", NFET, "top", "rst", "vrst", "vss", sizes["nmos"])
    body += _mos("MP", PFET, "top", "rst_n", "vrst", "vdd", sizes["pmos"])
    return _subckt("top_reset", ["top", "vrst", "rst", "rst_n", "vdd", "vss"], body)


def cdac8(design, name="cdac8"):
    """The whole array flat: every unit its own instance, one switch a bit, the reset gate."""
    bits = design["bits"]
    sites = (design["array"]["core"] + 2) ** 2
    size = design["unit"]["size"]
    cap = f"{mim.MODEL} w={size:g} l={size:g}"
    ports = [f"d{bit}" for bit in range(bits)] + ["rst", "rst_n", "vrst", "top", "vref", "vdd", "vss"]
    body = []
    for bit in range(bits - 1, -1, -1):
        body.append(f"* bit {bit}")
        body += [f"XC{bit}_{index} top b{bit} {cap}" for index in range(2 ** bit)]
    body += ["* termination", f"XCT top vss {cap}"]
    body += ["* dummies, both plates on vss"]
    body += [f"XCD{index} vss vss {cap}" for index in range(sites - 2 ** bits)]
    for bit in range(bits - 1, -1, -1):
        sizes = tables.switch_sizes(design, bit)
        body.append(f"* switch of bit {bit}")
        body += _mos(f"MPN{bit}_", NFET, f"dn{bit}", f"d{bit}", "vss", "vss", sizes["pre_nmos"])
        body += _mos(f"MPP{bit}_", PFET, f"dn{bit}", f"d{bit}", "vdd", "vdd", sizes["pre_pmos"])
        body += _mos(f"MON{bit}_", NFET, f"b{bit}", f"dn{bit}", "vss", "vss", sizes["out_nmos"])
        body += _mos(f"MOP{bit}_", PFET, f"b{bit}", f"dn{bit}", "vref", "vref", sizes["out_pmos"])
    sizes = design["top_reset"]
    body.append("* top-plate reset")
    body += _mos("MRN", NFET, "top", "rst", "vrst", "vss", sizes["nmos"])
    body += _mos("MRP", PFET, "top", "rst_n", "vrst", "vdd", sizes["pmos"])
    return _subckt(name, ports, body)


def cdac8_rows(design):
    """The row-order baseline: the same circuit as cdac8, placed otherwise."""
    return cdac8(design, "cdac8_rows")


WRITERS = {"mim_unit": mim_unit, "bp_switch": bp_switch, "top_reset": top_reset, "cdac8": cdac8, "cdac8_rows": cdac8_rows}


# two fingers of dummy at each end of a row
DUMMY_FINGERS = 4


def _dummies(sizes, model, source, body):
    """The end dummies of a row: drain on the row's source, gate on the supply that turns them off."""
    return ["* end dummies"] + _mos("MD", model, source, body, source, body, (sizes["w"], sizes["l"], DUMMY_FINGERS))


def _pair(sizes, model, gates, drains, source, body):
    fingers = sizes["fingers"]
    size = (sizes["w"], sizes["l"], fingers)
    lines = _mos("MA", model, drains[0], gates[0], source, body, size)
    lines += _mos("MB", model, drains[1], gates[1], source, body, size)
    return lines + _dummies(sizes, model, source, body)


def input_pair(design):
    sizes = design["input_pair"]
    body = _pair(sizes, mos.MODELS[sizes["device"]], ("inp", "inn"), ("dp", "dn"), "tail", "vss")
    return _subckt("input_pair", ["inp", "inn", "dp", "dn", "tail", "vss"], body)


def tail_mirror(design):
    sizes = design["tail_mirror"]
    model = mos.MODELS[sizes["device"]]
    reference = sizes["reference"]
    body = _mos("MR", model, "ibias", "ibias", "vss", "vss", (sizes["w"], sizes["l"], reference))
    body += _mos("MO", model, "tail", "ibias", "vss", "vss", (sizes["w"], sizes["l"], reference * sizes["ratio"]))
    body += _dummies(sizes, model, "vss", "vss")
    return _subckt("tail_mirror", ["ibias", "tail", "vss"], body)


def load_pair(design):
    sizes = design["load_pair"]
    body = _pair(sizes, mos.MODELS[sizes["device"]], ("gp", "gn"), ("dp", "dn"), "vdd", "vdd")
    return _subckt("load_pair", ["gp", "gn", "dp", "dn", "vdd"], body)


def latch_pair(design):
    sizes = design["latch_pair"]
    body = _pair(sizes, mos.MODELS[sizes["device"]], ("dp", "dn"), ("dia", "dib"), "fs", "vdd")
    return _subckt("latch_pair", ["dp", "dn", "dia", "dib", "fs", "vdd"], body)


def cross_pmos(design):
    sizes = design["cross_pmos"]
    body = _pair(sizes, mos.MODELS[sizes["device"]], ("xb", "xa"), ("xa", "xb"), "vdd", "vdd")
    return _subckt("cross_pmos", ["xa", "xb", "vdd"], body)


def cross_nmos(design):
    sizes = design["cross_nmos"]
    body = _pair(sizes, mos.MODELS[sizes["device"]], ("xb", "xa"), ("xa", "xb"), "ls", "vss")
    return _subckt("cross_nmos", ["xa", "xb", "ls", "vss"], body)


def _latch_row(name, sizes, nets, supply):
    """A row of single devices on one supply: each owner's fingers are two for each of its units."""
    model = mos.MODELS[sizes["device"]]
    body = []
    for owner, (drain, gate) in nets.items():
        count = sizes["order"].count(owner)
        body += [f"* {owner}"] + _mos(f"M{owner.upper()}_", model, drain, gate, supply, supply, (sizes["w"], sizes["l"], 2 * count))
    body += _dummies(sizes, model, supply, supply)
    ports = list(dict.fromkeys([drain for drain, _ in nets.values()] + [gate for _, gate in nets.values()]))
    return _subckt(name, ports + [supply], body)


def latch_pmos(design):
    return _latch_row("latch_pmos", design["latch_pmos"], comparator.LATCH_PMOS, "vdd")


def latch_nmos(design):
    return _latch_row("latch_nmos", design["latch_nmos"], comparator.LATCH_NMOS, "vss")


def _reset_switch(name, sizes, gate, body_net):
    """Two equal devices in series from dp to dn about an inner source, with the end dummies on it."""
    model = mos.MODELS[sizes["device"]]
    size = (sizes["w"], sizes["l"], sizes["fingers"])
    body = _mos("MA", model, "dp", gate, "mid", body_net, size)
    body += _mos("MB", model, "dn", gate, "mid", body_net, size)
    body += _dummies(sizes, model, "mid", body_net)
    return _subckt(name, ["dp", "dn", gate, body_net], body)


def reset_nmos(design):
    return _reset_switch("reset_nmos", design["reset_nmos"], "prst", "vss")


def reset_pmos(design):
    return _reset_switch("reset_pmos", design["reset_pmos"], "prstb", "vdd")


def _ports(text):
    return text.splitlines()[0].split()[2:]


def comparator_block(design):
    """The comparator from its cells: preamplifier, its reset switch and the double-tail latch."""
    groups = {
        "input_pair": {"inp": "inp", "inn": "inn", "dp": "dp", "dn": "dn", "tail": "tail", "vss": "vss"},
        "tail_mirror": {"ibias": "ibias", "tail": "tail", "vss": "vss"},
        # diode loads: each gate on its own drain
        "load_pair": {"gp": "dp", "gn": "dn", "dp": "dp", "dn": "dn", "vdd": "vdd"},
        "reset_nmos": {},
        "reset_pmos": {},
        "latch_pair": {},
        "cross_pmos": {},
        "cross_nmos": {},
        "latch_pmos": {},
        "latch_nmos": {},
    }
    body = []
    for index, (name, nets) in enumerate(groups.items()):
        ports = _ports(COMPARATOR_WRITERS[name](design))
        body.append(f"X{index} {' '.join(nets.get(port, port) for port in ports)} {name}")
    return _subckt("comparator", comparator.PORTS, body)


COMPARATOR_WRITERS = {"input_pair": input_pair, "tail_mirror": tail_mirror, "load_pair": load_pair,
                      "latch_pair": latch_pair, "cross_pmos": cross_pmos, "cross_nmos": cross_nmos,
                      "latch_pmos": latch_pmos, "latch_nmos": latch_nmos,
                      "reset_nmos": reset_nmos, "reset_pmos": reset_pmos}
COMPARATOR_WRITERS["comparator"] = comparator_block
