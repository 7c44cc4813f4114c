import math
from dataclasses import dataclass

KIT = "sky130A"
DBU = 0.001
GRID = 0.005
# the kit's model bins for both 5 V devices start at W = 0.42 um
MV_LEAST_WIDTH = 0.42


class TechError(ValueError):
    pass


def check_kit(name):
    if name != KIT:
        raise TechError(f"kit: {name!r} is not supported, roltile draws for {KIT} only")
    return name


# gds layer, datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li.pin": (67, 16),
    "li.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.pin": (68, 16),
    "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.pin": (69, 16),
    "met2.label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.pin": (70, 16),
    "met3.label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.pin": (71, 16),
    "met4.label": (71, 5),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
}

METALS = ("li", "met1", "met2", "met3", "met4")


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    deck: str = "klayout"


def _rules(*entries):
    return {key: Rule(name, value, deck) for key, name, value, deck in entries}


# deck "klayout" is the kit's sky130A_mr.drc, "magic" the full style of its sky130A.tech
RULES = _rules(
    # wells and markers
    ("nwell_width", "nwell.1", 0.84, "klayout"),
    ("nwell_space_hv", "nwell.8", 2.0, "magic"),
    ("nwell_enclose_mv_pdiff", "diff/tap.17", 0.33, "magic"),
    ("nwell_enclose_mv_ntap", "diff/tap.19", 0.33, "magic"),
    ("nwell_space_mv_ndiff", "diff/tap.9", 0.34, "magic"),
    ("nwell_space_ptap", "diff/tap.11", 0.13, "magic"),
    ("hvi_space", "hvi.5", 0.7, "magic"),
    ("hvntm_width", "hvntm.1", 0.7, "magic"),
    ("hvntm_enclose_ndiff", "hvntm.3", 0.185, "magic"),
    # diffusion
    ("mv_diff_width", "diff/tap.14", 0.29, "magic"),
    ("tap_width", "difftap.1_c", 0.15, "klayout"),
    ("mv_diff_space", "diff/tap.15a", 0.30, "magic"),
    ("mv_ndiff_space_ptap", "diff/tap.15b", 0.37, "magic"),
    ("mv_pdiff_space_ptap", "diff/tap.20", 0.76, "magic"),
    ("difftap_space", "difftap.3", 0.27, "klayout"),
    ("implant_enclose_diff", "nsd.5a", 0.125, "magic"),
    ("implant_width", "nsdm.2", 0.38, "klayout"),
    ("implant_space", "nsdm.1", 0.38, "klayout"),
    # poly and gates
    ("mv_gate_length", "poly.13", 0.5, "magic"),
    ("poly_width", "poly.1a", 0.15, "klayout"),
    ("poly_space", "poly.2", 0.21, "klayout"),
    ("poly_space_diff", "poly.4", 0.075, "magic"),
    ("diff_extend_gate", "poly.7", 0.25, "magic"),
    ("poly_extend_gate", "poly.8", 0.13, "magic"),
    # contacts
    ("licon_size", "licon.3", 0.17, "klayout"),
    ("licon_space", "licon.2", 0.17, "klayout"),
    ("licon_space_gate", "licon.11", 0.055, "magic"),
    ("diff_enclose_licon", "licon.5a", 0.04, "magic"),
    ("diff_enclose_licon_end", "licon.5c", 0.06, "magic"),
    ("tap_enclose_licon_end", "licon.7", 0.12, "magic"),
    ("poly_enclose_licon", "licon.8", 0.05, "magic"),
    ("poly_enclose_licon_end", "licon.8a", 0.08, "magic"),
    ("poly_licon_space_diff", "licon.14", 0.19, "magic"),
    ("poly_licon_space_pdiff", "licon.9", 0.235, "magic"),
    # licon.6 asks 0.045 um in the core only; 0.1 um is what Magic grows when it writes npc
    ("npc_enclose_poly_licon", "licon.6", 0.1, "magic"),
    ("npc_space_diff_licon", "licon.4", 0.09, "klayout"),
    ("li_width", "li.1", 0.17, "klayout"),
    ("li_space", "li.3", 0.17, "klayout"),
    ("li_enclose_licon_end", "li.5", 0.08, "klayout"),
    ("li_area", "li.6", 0.0561, "klayout"),
    ("mcon_size", "ct.1_a", 0.17, "klayout"),
    ("mcon_space", "ct.2", 0.19, "klayout"),
    # metals
    ("met1_width", "m1.1", 0.14, "klayout"),
    ("met1_space", "m1.2", 0.14, "klayout"),
    ("met1_enclose_mcon", "791_m1.4", 0.03, "klayout"),
    ("met1_enclose_mcon_end", "m1.5", 0.06, "klayout"),
    ("met1_area", "m1.6", 0.083, "klayout"),
    ("via_size", "via.1a_a", 0.15, "klayout"),
    ("via_space", "via.2", 0.17, "klayout"),
    ("met1_enclose_via", "via.4a", 0.055, "klayout"),
    ("met1_enclose_via_end", "via.5a", 0.085, "klayout"),
    ("met2_width", "m2.1", 0.14, "klayout"),
    ("met2_space", "m2.2", 0.14, "klayout"),
    ("met2_enclose_via", "m2.4", 0.055, "klayout"),
    ("met2_enclose_via_end", "m2.5", 0.085, "klayout"),
    ("met2_area", "m2.6", 0.0676, "klayout"),
    ("via2_size", "via2.1a_a", 0.2, "klayout"),
    ("via2_space", "via2.2", 0.2, "klayout"),
    ("met2_enclose_via2", "via2.4", 0.04, "klayout"),
    ("met2_enclose_via2_end", "via2.4a", 0.085, "magic"),
    ("met3_enclose_via2", "m3.4", 0.065, "klayout"),
    ("met3_enclose_via2_end", "via2.5", 0.085, "klayout"),
    ("met3_width", "m3.1", 0.3, "klayout"),
    ("met3_space", "m3.2", 0.3, "klayout"),
    ("met3_area", "m3.6", 0.24, "klayout"),
    ("met3_space_wide", "met3.3d", 0.4, "magic"),
    ("via3_size", "via3.1_a", 0.2, "klayout"),
    ("via3_space", "via3.2", 0.2, "klayout"),
    ("met3_enclose_via3", "via3.4", 0.06, "klayout"),
    ("met3_enclose_via3_end", "via3.5", 0.09, "klayout"),
    ("met4_enclose_via3", "met4.3", 0.065, "magic"),
    ("met4_width", "m4.1", 0.3, "klayout"),
    ("met4_space", "m4.2", 0.3, "klayout"),
    ("met4_area", "m4.4a", 0.24, "klayout"),
    # mim capacitor
    ("capm_width", "capm.1", 1.0, "klayout"),
    ("capm_space", "capm.2a", 0.84, "klayout"),
    ("capm_plate_space", "capm.2b", 1.2, "klayout"),
    ("met3_enclose_capm", "capm.3", 0.14, "klayout"),
    ("capm_enclose_via3", "capm.4", 0.14, "klayout"),
    ("capm_space_via2", "capm.8", 0.14, "magic"),
    ("capm_space_via3", "capm.5", 0.08, "magic"),
    ("capm_space_met3", "capm.11", 1.34, "magic"),
)


def rule(key):
    return RULES[key].value


def on_grid(value):
    if not math.isfinite(value):
        return False
    steps = round(value / GRID)
    return abs(steps * GRID - value) < 1e-9


def snap(value, step=GRID):
    """The nearest multiple of step, rounded to the nanometre."""
    return round(round(value / step) * step, 3)


def dbu(value):
    return int(round(value / DBU))
