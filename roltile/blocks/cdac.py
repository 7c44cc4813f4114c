import klayout.db as db

from roltile import design, tech
from roltile.blocks import switch
from roltile.devices import mim
from roltile.layout import Box, DrawError, add, add_port, take_ports
from roltile.place import centroid
from roltile.primitives import cap_array
from roltile.route import shield
from roltile.route.router import Router

RAIL_WIDTH = 0.4
RAIL_PITCH = 0.8
DROP_WIDTH = 0.32
SUPPLY_WIDTH = 1.0
SWITCH_GAP = 0.5


def mim_unit(layout, design, kit=tech.KIT):
    """The array's unit cell alone, with its bit-line stub as the port `bot`."""
    cell = layout.create_cell("mim_unit")
    unit = mim.draw(layout, name="mim_unit_device", kit=kit, **design["unit"])
    cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans()))

    width = unit.bitline_width
    via = unit.via2
    stub = Box(round(via.left - tech.rule("met2_enclose_via2"), 3), round(unit.plate.bottom - 1.0, 3),
               round(via.right + tech.rule("met2_enclose_via2"), 3), round(via.top + tech.rule("met2_enclose_via2_end"), 3))
    assert abs(stub.width - width) < 1e-9
    add(cell, "met2", stub)
    add_port(cell, "met2", "bot", Box(stub.left, stub.bottom, stub.right, round(stub.bottom + 0.5, 3)))
    add_port(cell, "met4", "top", unit.strap)
    return cell


def _tap_via(tap):
    """Height of a via1 on a tap strip; its landing stands out above the strip, where nothing else is drawn."""
    return round(tap.bottom + tech.rule("via_size") / 2 + tech.rule("met1_enclose_via_end"), 3)


def _place(cell, child, x, y):
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(tech.dbu(x), tech.dbu(y))))


def _moved(port, x, y):
    metal, box = port
    return metal, box.moved(x, y)


def cdac8(layout, table, name="cdac8", kit=tech.KIT, placer=centroid.place):
    """The 8-bit array with its switches below, the reset gate at the right and the shielded top track."""
    tech.check_kit(kit)
    bits = table["bits"]
    array = table["array"]
    cell = layout.create_cell(name)
    router = Router(cell, {"met2": array["bitline_pitch"]})
    placement = placer(bits, array["core"], array["max_nets"])
    caps = cap_array.draw(layout, router, placement, table["unit"], array, name=f"{name}_array", kit=kit)
    pitch = array["pitch"]
    line_width = array["bitline_width"]
    line_pitch = array["bitline_pitch"]

    # bit rails below the array, b0 nearest
    rails = {bit: round(caps.bottom - RAIL_PITCH * bit, 3) for bit in range(bits)}
    drops = [tech.snap((column + 0.5) * pitch, line_pitch) for column in range(caps.size - 2)]

    # switches in a row, each output under a gap between columns
    switches = {}
    left_edge = round(-pitch / 2 + 1.0, 3)
    for bit in range(bits - 1, -1, -1):
        sw = switch.bp_switch(layout, design.switch_sizes(table, bit), name=f"{name}_switch_b{bit}", kit=kit)
        ports = take_ports(sw)
        box = sw.dbbox()
        out = ports["out"][1]
        out_x = (out.left + out.right) / 2
        x = next((drop for drop in drops if drop - out_x + box.left >= left_edge), None)
        if x is None:
            raise DrawError(f"b{bit}: the switch row runs out of column gaps")
        drops.remove(x)
        drops = [drop for drop in drops if drop > x]
        origin = round(x - out_x, 3)
        switches[bit] = (sw, origin, ports)
        left_edge = round(origin + box.right + SWITCH_GAP, 3)
    # the reset gate stands in the same row, under the bit rails' right ends
    reset = switch.top_reset(layout, table["top_reset"], name=f"{name}_top_reset", kit=kit)
    tallest = max([sw.dbbox().top for sw, _, _ in switches.values()] + [reset.dbbox().top])
    supply_vdd = round(rails[bits - 1] - 1.6, 3)
    supply_vref = round(supply_vdd - 1.5, 3)
    row_y = round(supply_vref - SUPPLY_WIDTH - tallest, 3)

    for bit, (sw, origin, ports) in switches.items():
        _place(cell, sw, origin, row_y)
        switches[bit] = (sw, origin, {key: _moved(port, origin, row_y) for key, port in ports.items()})

    # bit rails from their lines to their drops, and each column's bit lines as one bundle
    end = round(tech.rule("via_size") / 2 + tech.rule("met2_enclose_via_end"), 3)
    half = DROP_WIDTH / 2
    lines = [line for column in sorted(caps.columns) for line in caps.columns[column]]
    rail_boxes = {}
    for bit in range(bits):
        net = f"b{bit}"
        y = rails[bit]
        out = switches[bit][2]["out"][1]
        drop_x = round((out.left + out.right) / 2, 3)
        xs = [x for owner, x, _ in lines if owner == net] + [drop_x]
        rail = router.path(net, "met1", [(round(min(xs) - RAIL_WIDTH / 2, 3), y), (round(max(xs) + RAIL_WIDTH / 2, 3), y)], RAIL_WIDTH)[0]
        rail_boxes[net] = rail
        cell.shapes(layout.layer(*tech.LAYERS["met1.label"])).insert(db.Text(net, db.Trans(tech.dbu(rail.left + 0.2), tech.dbu(y))))
        router.path(net, "met2", [(drop_x, y), (drop_x, round(out.top - DROP_WIDTH, 3))], DROP_WIDTH)
        router.via(net, "via", drop_x, y, lower=Box(round(drop_x - half, 3), rail.bottom, round(drop_x + half, 3), rail.top))
    for column in sorted(caps.columns):
        nets = [net for net, _, _ in caps.columns[column]]
        xs = [x for _, x, _ in caps.columns[column]]
        spans = [(round(rails[int(net[1:])] - end + line_width / 2, 3), round(top - line_width / 2, 3)) for net, _, top in caps.columns[column]]
        router.bundle(nets, "met2", "y", xs, spans, line_width)
        for net, x, _ in caps.columns[column]:
            rail = rail_boxes[net]
            bottom = round(rail.bottom + RAIL_WIDTH / 2 - end, 3)
            router.via(net, "via", x, rails[int(net[1:])], lower=Box(round(x - half, 3), rail.bottom, round(x + half, 3), rail.top),
                       upper=Box(round(x - line_width / 2, 3), bottom, round(x + line_width / 2, 3), round(bottom + 2 * end, 3)))

    # reset gate under the end of the top track
    reset_ports = take_ports(reset)
    strap = reset_ports["top"][1]
    track_x = caps.spine_x
    reset_x = round(track_x - (strap.left + strap.right) / 2, 3)
    if reset_x + reset.dbbox().left < left_edge:
        raise DrawError(f"{name}: the reset gate overlaps the switch row")
    _place(cell, reset, reset_x, row_y)
    reset_ports = {key: _moved(port, reset_x, row_y) for key, port in reset_ports.items()}

    # supplies: vdd on met3 and vref on met4 above the switch row, vss on met1 along the substrate taps
    # the reset gate's top strap stands over the middle of its n-well tap, so its via goes to the end
    vdd_taps = [(tap, (tap.left + tap.right) / 2) for tap in (ports["vdd"][1] for _, _, ports in switches.values())]
    vdd_taps.append((reset_ports["vdd"][1], reset_ports["vdd"][1].left + 0.2))
    vdd_xs = []
    for tap, x in vdd_taps:
        x, y = tech.snap(x), _tap_via(tap)
        router.stack("vdd", ("via", "via2"), x, y)
        router.path("vdd", "met3", [(x, y), (x, supply_vdd)], 0.5)
        vdd_xs.append(x)
    for _, _, ports in switches.values():
        tap = ports["vref"][1]
        x, y = tech.snap(tap.left + 0.2), _tap_via(tap)
        router.stack("vref", ("via", "via2", "via3"), x, y)
        router.path("vref", "met4", [(x, y), (x, supply_vref)], 0.5)
    taps = [ports["vss"][1] for _, _, ports in switches.values()]
    first = min(tap.left for tap in taps)
    half = SUPPLY_WIDTH / 2
    vdd = router.path("vdd", "met3", [(round(first + half, 3), supply_vdd), (round(max(vdd_xs) + 0.25 - half, 3), supply_vdd)], SUPPLY_WIDTH)[0]
    vref = router.path("vref", "met4", [(round(first + half, 3), supply_vref), (round(max(tap.right for tap in taps) - half, 3), supply_vref)], SUPPLY_WIDTH)[0]
    add_port(cell, "met3", "vdd", vdd)
    add_port(cell, "met4", "vref", vref)

    # the dummy mesh drops from the corner dummy's strip to the vss rail, left of the switch row
    mesh_x = tech.snap(-1.6, line_pitch)
    rail_y = (taps[0].bottom + taps[0].top) / 2
    vss_rail = Box(round(min(first, mesh_x) - 0.5, 3), taps[0].bottom, reset_ports["vss"][1].right, taps[0].top)
    add_port(cell, "met1", "vss", vss_rail)
    y = round(caps.plate_bottom + tech.rule("met3_enclose_via2_end") + tech.rule("via2_size") / 2, 3)
    router.via("vss", "via2", mesh_x, y)
    router.path("vss", "met2", [(mesh_x, y), (mesh_x, round(rail_y, 3))], DROP_WIDTH)
    router.via("vss", "via", mesh_x, round(rail_y, 3))

    # shielded top track from the spine to the reset gate
    track = shield.track(router, caps, track_x, round(caps.bottom - 4.4, 3))
    router.path("top", "met2", [(track_x, track.via2_y), (track_x, round(reset_ports["top"][1].top - DROP_WIDTH, 3))], DROP_WIDTH)
    add_port(cell, "met4", "top", track.pin)

    # ports of the switches and the reset gate
    for bit, (sw, origin, ports) in switches.items():
        add_port(cell, "met1", f"d{bit}", ports["d"][1])
    for key in ("rst", "rst_n", "vrst"):
        add_port(cell, "met1", key, reset_ports[key][1])
    return cell
