from dataclasses import dataclass, field

from roltile import tech
from roltile.layout import Box, DrawError, add, check_size, cut_row

MODELS = {
    "nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet_g5v0d10v5": "sky130_fd_pr__pfet_g5v0d10v5",
}

LEAST_WIDTH = tech.MV_LEAST_WIDTH

CONTACT_GAP = 0.06
# met1 pieces at least this long hold m1.6 area and the via1 end enclosure
LEAST_STRIP = 0.38
GATE_CONTACT_RISE = 0.35


@dataclass
class Mos:
    cell: object
    kind: str
    width: float
    length: float
    fingers: int
    diff: Box
    gate: Box
    source: Box
    drain: Box
    implant: Box
    sources: list = field(default_factory=list)
    drains: list = field(default_factory=list)

    @property
    def model(self):
        return MODELS[self.kind]


def check(kind, width, length, fingers, kit=tech.KIT):
    tech.check_kit(kit)
    if kind not in MODELS:
        raise DrawError(f"kind: unknown device {kind!r}")
    check_size("w", width)
    check_size("l", length)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise DrawError(f"fingers: {fingers!r} is not a whole number of at least 1")
    if length < tech.rule("mv_gate_length") - 1e-9:
        raise DrawError(f"l: {length} um is under the {tech.rule('mv_gate_length')} um of {tech.RULES['mv_gate_length'].name}")
    if width < LEAST_WIDTH - 1e-9:
        raise DrawError(f"w: {width} um is under the kit's least width of {LEAST_WIDTH} um")


def draw(layout, kind, width, length=0.5, fingers=1, name=None, kit=tech.KIT):
    """A 5 V MOS of `fingers` gates with shared diffusion, gates joined on met1 above the diffusion.

    Sources are the even contact columns, joined on met1 below the diffusion, drains the odd
    ones, joined on met2 across the middle. Width is per finger.
    """
    check(kind, width, length, fingers, kit)
    cell = layout.create_cell(name or f"{kind}_w{width:g}_l{length:g}_nf{fingers}".replace(".", "p"))
    nmos = kind.startswith("n")

    contact = tech.rule("licon_size")
    column = CONTACT_GAP + contact + CONTACT_GAP
    pitch = round(length + column, 3)
    diff = add(cell, "diff", Box(0.0, 0.0, round(fingers * length + (fingers + 1) * column, 3), width))

    # gates
    poly_bottom = -tech.rule("poly_extend_gate")
    licon_bottom = round(width + GATE_CONTACT_RISE, 3)
    licon_top = round(licon_bottom + contact, 3)
    bar_bottom = round(licon_bottom - tech.rule("poly_enclose_licon"), 3)
    bar_top = round(licon_top + tech.rule("poly_enclose_licon"), 3)
    gate_lefts = [round(column + index * pitch, 3) for index in range(fingers)]
    for left in gate_lefts:
        add(cell, "poly", Box(left, poly_bottom, round(left + length, 3), bar_bottom))
    add(cell, "poly", Box(gate_lefts[0], bar_bottom, round(gate_lefts[-1] + length, 3), bar_top))
    gate_licons = []
    for left in gate_lefts:
        x = round(left + length / 2 - contact / 2, 3)
        x = round(int(x / tech.GRID + 1e-6) * tech.GRID, 3)
        gate_licons.append(add(cell, "licon", Box(x, licon_bottom, round(x + contact, 3), licon_top)))
    npc = tech.rule("npc_enclose_poly_licon")
    add(cell, "npc", Box(round(gate_licons[0].left - npc, 3), round(licon_bottom - npc, 3), round(gate_licons[-1].right + npc, 3), round(licon_top + npc, 3)))
    li_end = tech.rule("li_enclose_licon_end")
    gate_li = Box(round(gate_licons[0].left - li_end, 3), licon_bottom, round(gate_licons[-1].right + li_end, 3), licon_top)
    if gate_li.width * gate_li.height < 1.25 * tech.rule("li_area"):
        gate_li = Box(round(gate_li.left - 0.1, 3), gate_li.bottom, gate_li.right, gate_li.top)
    add(cell, "li", gate_li)
    mcon = tech.rule("mcon_size")
    gate_mcons = cut_row(gate_li.left, gate_li.right, mcon, tech.rule("mcon_space"), 0.0)
    for x in gate_mcons:
        add(cell, "mcon", Box(x, licon_bottom, round(x + mcon, 3), licon_top))
    m1_end = tech.rule("met1_enclose_mcon_end")
    m1_side = tech.rule("met1_enclose_mcon")
    gate = Box(round(gate_mcons[0] - m1_end, 3), round(licon_bottom - m1_side, 3), round(gate_mcons[-1] + mcon + m1_end, 3), round(licon_top + m1_side, 3))
    if gate.width < LEAST_STRIP:
        gate = Box(round(gate.right - LEAST_STRIP, 3), gate.bottom, gate.right, gate.top)
    add(cell, "met1", gate)

    # source and drain columns
    enclose = tech.rule("diff_enclose_licon")
    ys = cut_row(0.0, width, contact, tech.rule("licon_space"), enclose)
    if not ys:
        raise DrawError(f"w: {width} um takes no diffusion contact")
    li_bottom = round(ys[0] - li_end, 3)
    li_top = round(ys[-1] + contact + li_end, 3)
    if (li_top - li_bottom) * contact < 1.25 * tech.rule("li_area"):
        li_bottom, li_top = round(li_bottom - 0.05, 3), round(li_top + 0.05, 3)
    strip_width = tech.rule("via_size") + 2 * tech.rule("met1_enclose_via")
    sources, drains = [], []
    for index in range(fingers + 1):
        x = round(index * pitch + CONTACT_GAP, 3)
        for y in ys:
            add(cell, "licon", Box(x, y, round(x + contact, 3), round(y + contact, 3)))
        add(cell, "li", Box(x, li_bottom, round(x + contact, 3), li_top))
        mcon_ys = cut_row(li_bottom, li_top, mcon, tech.rule("mcon_space"), 0.0)
        for y in mcon_ys:
            add(cell, "mcon", Box(x, y, round(x + mcon, 3), round(y + mcon, 3)))
        left = round(x + contact / 2 - strip_width / 2, 3)
        strip = Box(left, round(mcon_ys[0] - m1_end, 3), round(left + strip_width, 3), round(mcon_ys[-1] + mcon + m1_end, 3))
        if strip.height < LEAST_STRIP:
            grow = round(int((LEAST_STRIP - strip.height) / 2 / tech.GRID + 0.999) * tech.GRID, 3)
            strip = strip.grown(0.0, grow)
        (sources if index % 2 == 0 else drains).append(strip)

    # sources joined below, on met1
    bar_height = strip_width
    source_top = round(min(strip.bottom for strip in sources + drains) - tech.rule("met1_space"), 3)
    source = Box(sources[0].left, round(source_top - bar_height, 3), sources[-1].right, source_top)
    add(cell, "met1", source)
    for strip in sources:
        add(cell, "met1", Box(strip.left, source.bottom, strip.right, strip.top))

    # drains joined across the middle, on met2
    via = tech.rule("via_size")
    via_bottom = round(int((width / 2 - via / 2) / tech.GRID + 1e-6) * tech.GRID, 3)
    via_end = tech.rule("met2_enclose_via_end")
    for strip in drains:
        add(cell, "met1", strip)
        x = round(strip.left + tech.rule("met1_enclose_via"), 3)
        add(cell, "via", Box(x, via_bottom, round(x + via, 3), round(via_bottom + via, 3)))
    drain = Box(round(drains[0].left + tech.rule("met1_enclose_via") - via_end, 3), round(via_bottom - via_end, 3),
                round(drains[-1].right - tech.rule("met1_enclose_via") + via_end, 3), round(via_bottom + via + via_end, 3))
    add(cell, "met2", drain)

    # implants and markers
    implant = add(cell, "nsdm" if nmos else "psdm", diff.grown(tech.rule("implant_enclose_diff")))
    if nmos:
        add(cell, "hvntm", diff.grown(tech.rule("hvntm_enclose_ndiff")))

    return Mos(cell, kind, width, length, fingers, diff, gate, source, drain, implant, sources, drains)
