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


WRITERS = {"mim_unit": mim_unit, "bp_switch": bp_switch, "top_reset": top_reset}
