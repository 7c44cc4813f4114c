import math
from dataclasses import dataclass

import klayout.db as db

from roltile import tech
from roltile.devices import mos, tap
from roltile.layout import Box, DrawError, add, add_port, extent

# diffusion to the facing tap, so that nsdm and psdm keep nsdm.1 apart
TAP_GAP = 0.63
# nmos to pmos diffusion across the gate channel, for npc.2 between the gate contacts
CHANNEL = 1.6
# two n-wells on different nets (nwell.8) plus their enclosure of diffusion on both sides
COLUMN_GAP = round(tech.rule("nwell_space_hv") + 2 * tech.rule("nwell_enclose_mv_pdiff"), 3)
STRAP = 0.32
LEAST_BAR = 0.32


def least_widths(sizes):
    """Output widths that meet the msb time constant at ss_hot with cap high, bit line excluded.

    The msb drives 2^(bits-1) units through its own switch, and each output device must reach
    R = tau / C_msb on its own, because the plate is pulled up by one and down by the other.
    """
    capacitance = 2 ** (sizes["bits"] - 1) * sizes["unit_cap_high_ff"] * 1e-15
    resistance = sizes["tau_ns"] * 1e-9 / capacitance
    return {"resistance": resistance, "nmos": sizes["ohm_um_nmos"] / resistance, "pmos": sizes["ohm_um_pmos"] / resistance}


@dataclass
class Column:
    nmos: object
    pmos: object
    left: float
    nmos_y: float
    pmos_y: float
    ptap: Box
    ntap: Box
    nwell: Box
    nmos_gate: Box
    pmos_gate: Box
    nmos_source: Box
    pmos_source: Box
    nmos_drain: Box
    pmos_drain: Box

    @property
    def right(self):
        return round(self.left + max(self.nmos.diff.width, self.pmos.diff.width), 3)


def _place(cell, device_cell, x, y, mirror=False):
    trans = db.Trans(0, mirror, tech.dbu(x), tech.dbu(y))
    cell.insert(db.CellInstArray(device_cell.cell_index(), trans))


def _flip(box, y):
    """A box of a cell mirrored about its x axis and placed at height y."""
    return Box(box.left, round(y - box.top, 3), box.right, round(y - box.bottom, 3))


def column(layout, cell, left, nmos_size, pmos_size, name, kit=tech.KIT):
    """An nmos over its substrate tap and, gate to gate, a mirrored pmos under its n-well tap."""
    nmos = mos.draw(layout, "nfet_g5v0d10v5", *nmos_size, name=f"{name}_n", kit=kit)
    pmos = mos.draw(layout, "pfet_g5v0d10v5", *pmos_size, name=f"{name}_p", kit=kit)
    width = max(nmos.diff.width, pmos.diff.width)

    nmos_y = 0.0
    _place(cell, nmos.cell, left, nmos_y)
    pmos_top = round(nmos.width + CHANNEL + pmos.width, 3)
    _place(cell, pmos.cell, left, pmos_top, mirror=True)

    ptap_cell = tap.draw(layout, "ptap", width, name=f"{name}_ptap", kit=kit)
    ptap_y = round(-TAP_GAP - tap.HEIGHT, 3)
    _place(cell, ptap_cell.cell, left, ptap_y)
    ntap_cell = tap.draw(layout, "ntap", width, name=f"{name}_ntap", kit=kit)
    ntap_y = round(pmos_top + TAP_GAP, 3)
    _place(cell, ntap_cell.cell, left, ntap_y)

    ptap = ptap_cell.metal.moved(left, ptap_y)
    ntap = ntap_cell.metal.moved(left, ntap_y)
    pdiff = _flip(pmos.diff, pmos_top).moved(left, 0.0)
    ntap_box = ntap_cell.tap.moved(left, ntap_y)
    nwell = add(cell, "nwell", pdiff.joined(ntap_box).grown(tech.rule("nwell_enclose_mv_pdiff")))
    if nwell.bottom - nmos.diff.top < tech.rule("nwell_space_mv_ndiff") - 1e-9:
        raise DrawError(f"{name}: n-well within {tech.RULES['nwell_space_mv_ndiff'].name} of the nmos")

    return Column(
        nmos, pmos, left, nmos_y, pmos_top, ptap, ntap, nwell,
        nmos.gate.moved(left, nmos_y), _flip(pmos.gate, pmos_top).moved(left, 0.0),
        nmos.source.moved(left, nmos_y), _flip(pmos.source, pmos_top).moved(left, 0.0),
        nmos.drain.moved(left, nmos_y), _flip(pmos.drain, pmos_top).moved(left, 0.0),
    )


def _via(cell, x, y):
    """A via1 centred on (x, y) with its met1 and met2 landings."""
    size = tech.rule("via_size")
    half = size / 2
    cut = Box(round(x - half, 3), round(y - half, 3), round(x + half, 3), round(y + half, 3))
    add(cell, "via", cut)
    add(cell, "met1", cut.grown(tech.rule("met1_enclose_via_end")))
    add(cell, "met2", cut.grown(tech.rule("met2_enclose_via_end")))


def _drain_strap(cell, col):
    """Joins the two drain bars on met2 over the last drain strip."""
    strip = col.nmos.drains[-1]
    x = round(col.left + (strip.left + strip.right) / 2, 3)
    half = STRAP / 2
    strap = add(cell, "met2", Box(round(x - half, 3), col.nmos_drain.bottom, round(x + half, 3), col.pmos_drain.top))
    # a pmos of another length has its drain elsewhere, so its bar is carried over to the strap
    bar = col.pmos_drain
    if bar.left > strap.left or bar.right < strap.right:
        add(cell, "met2", Box(min(bar.left, strap.left), bar.bottom, max(bar.right, strap.right), bar.top))
    return strap


def _hvi(cell, outline):
    add(cell, "hvi", outline.grown(1.0))


def _gate_bar(col):
    """The met1 bar across the channel between the two gate contacts.

    Gates of two lengths put their contacts apart, so the bar then spans both.
    """
    left = max(col.nmos_gate.left, col.pmos_gate.left)
    right = min(col.nmos_gate.right, col.pmos_gate.right)
    if right - left < LEAST_BAR:
        left = min(col.nmos_gate.left, col.pmos_gate.left)
        right = max(col.nmos_gate.right, col.pmos_gate.right)
    return Box(left, col.nmos_gate.bottom, right, col.pmos_gate.top)


def bp_switch(layout, design, name="bp_switch", kit=tech.KIT):
    """Pre-driver on vdd and output inverter between vref and vss; d high puts out at vref."""
    cell = layout.create_cell(name)
    pre = column(layout, cell, 0.0, design["pre_nmos"], design["pre_pmos"], f"{name}_pre", kit)
    out = column(layout, cell, round(pre.right + COLUMN_GAP, 3), design["out_nmos"], design["out_pmos"], f"{name}_out", kit)

    # substrate tap shared by both columns
    add(cell, "tap", Box(pre.left, round(-TAP_GAP - tap.HEIGHT, 3), out.right, -TAP_GAP))
    add(cell, "psdm", Box(pre.left, round(-TAP_GAP - tap.HEIGHT, 3), out.right, -TAP_GAP).grown(tech.rule("implant_enclose_diff")))

    for col in (pre, out):
        # sources to their taps, gates across the channel
        # source bars cover the whole tap strip; a short overlap leaves a met1.1 notch on narrow columns
        add(cell, "met1", Box(col.nmos_source.left, col.ptap.bottom, col.nmos_source.right, col.nmos_source.top))
        add(cell, "met1", Box(col.pmos_source.left, col.pmos_source.bottom, col.pmos_source.right, col.ntap.top))
        add(cell, "met1", _gate_bar(col))
    pre_strap = _drain_strap(cell, pre)
    out_strap = _drain_strap(cell, out)

    # pre-driver output to the output gates on met2
    gate_left = max(out.nmos_gate.left, out.pmos_gate.left)
    via_x = round(gate_left + tech.rule("met1_enclose_via_end") + tech.rule("via_size") / 2, 3)
    # two fingers put the drain strap over the gate bar, so the via steps out to the left
    room = out_strap.left - tech.rule("met2_space") - tech.rule("met2_enclose_via_end") - tech.rule("via_size") / 2
    if via_x > room:
        via_x = round(math.floor(room / tech.GRID + 1e-6) * tech.GRID, 3)
        if via_x + tech.rule("via_size") / 2 + tech.rule("met1_enclose_via_end") < gate_left:
            raise DrawError(f"{name}: output gate via cannot reach the gate bar")
    via_y = round((out.nmos_gate.bottom + out.pmos_gate.top) / 2, 3)
    via_y = tech.snap(via_y)
    _via(cell, via_x, via_y)
    half = STRAP / 2
    add(cell, "met2", Box(pre_strap.left, round(via_y - half, 3), via_x, round(via_y + half, 3)))
    if out_strap.left - (via_x + tech.rule("via_size") / 2 + tech.rule("met2_enclose_via_end")) < tech.rule("met2_space") - 1e-9:
        raise DrawError(f"{name}: output gate via crowds the output strap")

    # ports
    add_port(cell, "met1", "d", _gate_bar(pre))
    add_port(cell, "met2", "out", out_strap)
    add_port(cell, "met1", "vss", Box(pre.ptap.left, pre.ptap.bottom, out.ptap.right, pre.ptap.top))
    add_port(cell, "met1", "vdd", pre.ntap)
    add_port(cell, "met1", "vref", out.ntap)
    _hvi(cell, extent(cell))
    return cell


def top_reset(layout, design, name="top_reset", kit=tech.KIT):
    """Transmission gate from top to vrst, nmos on rst and pmos on rst_n, n-well on vdd."""
    cell = layout.create_cell(name)
    col = column(layout, cell, 0.0, design["nmos"], design["pmos"], name, kit)
    strap = _drain_strap(cell, col)

    # vrst on met1 down the left side
    rail_right = round(min(col.nmos_source.left, col.pmos_source.left) - tech.rule("met1_space") - 0.2, 3)
    rail = Box(round(rail_right - STRAP, 3), col.nmos_source.bottom, rail_right, col.pmos_source.top)
    add(cell, "met1", Box(rail.left, col.nmos_source.bottom, col.nmos_source.right, col.nmos_source.top))
    add(cell, "met1", Box(rail.left, col.pmos_source.bottom, col.pmos_source.right, col.pmos_source.top))

    add_port(cell, "met1", "vrst", rail)
    add_port(cell, "met2", "top", strap)
    add_port(cell, "met1", "rst", col.nmos_gate)
    add_port(cell, "met1", "rst_n", col.pmos_gate)
    add_port(cell, "met1", "vss", col.ptap)
    add_port(cell, "met1", "vdd", col.ntap)
    _hvi(cell, extent(cell))
    return cell
