import klayout.db as db

from roltile import tech
from roltile.layout import Box, DrawError, add, add_port, cut_row, extent, take_ports
from roltile.primitives import mos_row
from roltile.primitives.diff_pair import check_device, diff_pair
from roltile.primitives.guard_ring import guard_ring
from roltile.primitives.mirror import mirror
from roltile.route.router import Router, RouteError

# the latch's rows of single devices: each owner's drain and gate net; sources on the row's supply
LATCH_PMOS = {
    "tail": ("fs", "clkb"),
    "reset_a": ("xa", "dia"),
    "reset_b": ("xb", "dib"),
    "out_a": ("outp", "xa"),
    "out_b": ("outn", "xb"),
    "clk_inv": ("clkb", "clk"),
    "prst_inv": ("prstb", "prst"),
}
LATCH_NMOS = {
    "tail": ("ls", "clk"),
    "reset_a": ("dia", "clkb"),
    "reset_b": ("dib", "clkb"),
    "out_a": ("outp", "xa"),
    "out_b": ("outn", "xb"),
    "clk_inv": ("clkb", "clk"),
    "prst_inv": ("prstb", "prst"),
}

# ports of the block, as the plan's table has them
PORTS = ["inp", "inn", "clk", "prst", "outp", "outn", "ibias", "vdd", "vss"]

# ring hole beyond everything that the row draws
MARGIN = 0.8
WIDE_MET1 = 3.0
SOURCE_STRAP = 1.0
RINGS = {"n": ("ptap", "vss"), "p": ("ntap", "vdd")}


def _ringed(layout, row, name, ports, source_on_ring, kit):
    """The row in its guard ring, dummies and (for a supply source) the source bar joined to the ring, ports labelled."""
    cell = layout.create_cell(name)
    kind, supply = RINGS[row.kind[0]]
    terminals = take_ports(row.cell)
    hole = extent(row.cell).grown(MARGIN)
    ring = guard_ring(layout, kind, hole, supply, name=f"{name}_ring", kit=kit)
    take_ports(ring.cell)
    for child in (row.cell, ring.cell):
        cell.insert(db.CellInstArray(child.cell_index(), db.Trans()))

    # dummy gates to the ring, which turns them off
    left, right = row.ties
    add(cell, "met1", Box(ring.outer.left, left.bottom, left.left, left.top))
    add(cell, "met1", Box(right.right, right.bottom, ring.outer.right, right.top))
    if source_on_ring:
        join = Box(row.source.left, ring.outer.bottom, row.source.right, row.source.top)
        if min(join.width, join.height) <= WIDE_MET1:
            add(cell, "met1", join)
        else:
            # straps, because met1 over 3 um both ways needs 0.28 um (m1.3ab) to the drain strips above
            for x in cut_row(join.left, join.right, SOURCE_STRAP, SOURCE_STRAP, 0.0):
                add(cell, "met1", Box(x, join.bottom, round(x + SOURCE_STRAP, 3), join.top))

    for terminal, port in ports.items():
        metal, box = terminals[terminal]
        add_port(cell, metal, port, box)
    add_port(cell, "met1", supply, ring.bands[0])
    add(cell, "hvi", extent(cell).grown(1.0))
    return cell


def input_pair(layout, table, name="input_pair", kit=tech.KIT):
    sizes = table["input_pair"]
    row = diff_pair(layout, sizes["device"], sizes["w"], sizes["l"], sizes["fingers"], name=f"{name}_row", kit=kit)
    return _ringed(layout, row, name, {"ga": "inp", "gb": "inn", "da": "dp", "db": "dn", "s": "tail"}, False, kit)


def tail_mirror(layout, table, name="tail_mirror", kit=tech.KIT):
    sizes = table["tail_mirror"]
    row = mirror(layout, sizes["device"], sizes["w"], sizes["l"], sizes["reference"], [sizes["ratio"]], name=f"{name}_row", kit=kit)
    return _ringed(layout, row, name, {"ref": "ibias", "out": "tail"}, True, kit)


def load_pair(layout, table, name="load_pair", kit=tech.KIT):
    sizes = table["load_pair"]
    row = diff_pair(layout, sizes["device"], sizes["w"], sizes["l"], sizes["fingers"], name=f"{name}_row", kit=kit)
    return _ringed(layout, row, name, {"ga": "gp", "gb": "gn", "da": "dp", "db": "dn"}, True, kit)


# drain tracks joined to gate tracks left of the row, one met3 jog a net
JOG_WIDTH = 0.4
JOG_PITCH = 0.8
JOG_CLEAR = 0.6


def _box(dbox):
    return Box(*(round(value * tech.DBU, 3) for value in (dbox.left, dbox.bottom, dbox.right, dbox.top)))


def _obstacles(router, cell, named, trans=db.Trans(), prefix=None):
    """Every met1 to met3 shape of a placed cell as an obstacle of the router.

    A shape takes the net of the terminal (net, metal, Box) in `named` whose merged polygon holds
    it. The other shapes all take one name of the cell's own, because their nets are not known.
    """
    layout = cell.layout()
    unknown = f"{prefix or cell.name}:inside"
    for metal in ("met1", "met2", "met3"):
        shapes = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[metal]))).transformed(trans)
        merged = shapes.merged()
        owners = [(merged.interacting(db.Region(box.dbox())), net) for net, layer, box in named if layer == metal]
        for polygon in shapes.each():
            piece = db.Region(polygon)
            net = next((net for region, net in owners if not region.interacting(piece).is_empty()), unknown)
            router.obstacle(net, metal, _box(polygon.bbox()))


def _join(row, drains, gates, name):
    """Each drain track joined to the gate track of the same net, by a met3 jog left of the row.

    `drains` maps each owner to its drain net and `gates` each gate track to its net. The jog of
    the highest drain stands nearest the row, so that no drain's reach crosses another jog, and
    the right end of every track stays free for the block's wiring.
    """
    named = [(net, "met3", row.drains[owner]) for owner, net in drains.items()]
    named += [(net, "met2", row.gates[track]) for track, net in gates.items()]
    router = Router(row.cell, {"met1": tech.GRID, "met2": tech.GRID, "met3": tech.GRID})
    _obstacles(router, row.cell, named)

    joined = sorted(((owner, net) for owner, net in drains.items() if net in gates.values()), key=lambda entry: -row.drains[entry[0]].bottom)
    start = min(box.left for box in row.drains.values())
    try:
        for index, (owner, net) in enumerate(joined):
            drain = row.drains[owner]
            gate = row.gates[next(track for track, other in gates.items() if other == net)]
            x = tech.snap(start - JOG_CLEAR - index * JOG_PITCH)
            y = round((drain.bottom + drain.top) / 2, 3)
            top = round((gate.bottom + gate.top) / 2, 3)
            router.path(net, "met3", [(round(drain.left + JOG_WIDTH / 2, 3), y), (x, y), (x, top)], JOG_WIDTH)
            router.path(net, "met2", [(round(gate.left + gate.height / 2, 3), top), (x, top)], gate.height)
            router.via(net, "via2", x, top)
    except RouteError as error:
        raise DrawError(f"{name}: {error}") from error


def latch_pair(layout, table, name="latch_pair", kit=tech.KIT):
    sizes = table["latch_pair"]
    row = diff_pair(layout, sizes["device"], sizes["w"], sizes["l"], sizes["fingers"], name=f"{name}_row", kit=kit)
    return _ringed(layout, row, name, {"ga": "dp", "gb": "dn", "da": "dia", "db": "dib", "s": "fs"}, False, kit)


def _cross(layout, sizes, name, source, kit):
    """A pair whose gates cross to the other device's drains: A drives xa from xb, B drives xb from xa."""
    row = diff_pair(layout, sizes["device"], sizes["w"], sizes["l"], sizes["fingers"], name=f"{name}_row", kit=kit)
    _join(row, {"A": "xa", "B": "xb"}, {"ga": "xb", "gb": "xa"}, name)
    ports = {"gb": "xa", "ga": "xb"}
    if source:
        ports["s"] = source
    return _ringed(layout, row, name, ports, source is None, kit)


def cross_pmos(layout, table, name="cross_pmos", kit=tech.KIT):
    return _cross(layout, table["cross_pmos"], name, None, kit)


def cross_nmos(layout, table, name="cross_nmos", kit=tech.KIT):
    return _cross(layout, table["cross_nmos"], name, "ls", kit)


def _latch_row(layout, sizes, nets, name, kit):
    """Single devices with their sources on the ring, each owner's drain labelled with its net.

    A net that is both a drain and a gate of the row is joined inside the cell and labelled on its drain.
    """
    check_device(sizes["device"])
    order = sizes["order"]
    unknown = [owner for owner in order if owner not in nets]
    if unknown:
        raise DrawError(f"order: {unknown[0]!r} is none of {', '.join(nets)}")
    row = mos_row.draw(layout, sizes["device"], sizes["w"], sizes["l"], order, {owner: nets[owner][1] for owner in order}, f"{name}_row", kit)
    drains = {owner: nets[owner][0] for owner in row.drains}
    _join(row, drains, {net: net for net in row.gates}, name)
    for owner, net in drains.items():
        add_port(row.cell, "met3", net, row.drains[owner])
    for net, box in row.gates.items():
        if net not in drains.values():
            add_port(row.cell, "met2", net, box)
    return _ringed(layout, row, name, {net: net for net in [*drains.values(), *row.gates]}, True, kit)


def latch_pmos(layout, table, name="latch_pmos", kit=tech.KIT):
    return _latch_row(layout, table["latch_pmos"], LATCH_PMOS, name, kit)


def latch_nmos(layout, table, name="latch_nmos", kit=tech.KIT):
    return _latch_row(layout, table["latch_nmos"], LATCH_NMOS, name, kit)


def _reset(layout, sizes, gate, name, kit):
    """Two-finger units of one switch from dp (the source bar) to dn (the drain track)."""
    check_device(sizes["device"])
    units = sizes["units"]
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise DrawError(f"units: {units!r} is not a whole number of at least 1")
    row = mos_row.draw(layout, sizes["device"], sizes["w"], sizes["l"], ["switch"] * units, {"switch": gate}, f"{name}_row", kit)
    add_port(row.cell, "met2", gate, row.gates[gate])
    add_port(row.cell, "met3", "dn", row.drains["switch"])
    add_port(row.cell, "met1", "dp", row.source)
    return _ringed(layout, row, name, {gate: gate, "dn": "dn", "dp": "dp"}, False, kit)


def reset_nmos(layout, table, name="reset_nmos", kit=tech.KIT):
    return _reset(layout, table["reset_nmos"], "prst", name, kit)


def reset_pmos(layout, table, name="reset_pmos", kit=tech.KIT):
    return _reset(layout, table["reset_pmos"], "prstb", name, kit)


# the block's cells, top to bottom in each column; the left column is flush with the channel,
# the right one is mirrored so that every cell's terminals end on the channel side. The load pair
# lies across both columns and the channel, and the dp and dn lanes rise straight onto its tracks.
COLUMNS = (
    ("latch_pair", "reset_pmos", "reset_nmos", "input_pair", "tail_mirror"),
    ("latch_pmos", "cross_pmos", "cross_nmos", "latch_nmos"),
)
ABOVE = "load_pair"
CELLS = {
    "input_pair": input_pair, "tail_mirror": tail_mirror, "load_pair": load_pair,
    "latch_pair": latch_pair, "cross_pmos": cross_pmos, "cross_nmos": cross_nmos,
    "latch_pmos": latch_pmos, "latch_nmos": latch_nmos, "reset_nmos": reset_nmos, "reset_pmos": reset_pmos,
}
# diode loads: each gate on its own drain
NETS = {"load_pair": {"gp": "dp", "gn": "dn"}}
SUPPLIES = ("vss", "vdd")

# the preferred order of the channel's met4 lanes, left to right, None a free track. The left
# column's nets take lanes in this order on the left, the right column's on the right, and a net
# of both columns has one of each, joined by a met3 jumper, so that no reach of one column passes
# a lane of the other. The free track keeps the prst lane off dn, which alone would take its kick
# when the preamplifier's reset opens.
LANES = ("ibias", "tail", "inp", "inn", "dp", "dn", None, "prst", "prstb", "fs", "dia", "dib",
         "clkb", "outp", "outn", "clk", "ls", "xa", "xb")
LANE_WIDTH = 0.4
LANE_PITCH = 0.7
# the outer lanes lie over the hvi margins of the columns, clear of the rings
LANE_INSET = 0.5
# met3 landing shared by a via2 and a via3: narrow across the lanes and long enough for m3.6
LANDING = (0.33, 0.73)
# stacks of one net nearer than this share their landings; cuts of one layer keep this pitch
BRIDGE = 1.1
CUT_PITCH = 0.4
# reaches on met2, with the via2 landing at either end; the via onto a source bar, in from the
# bar's end, and the drop below the bar
REACH = 0.3
REACH_LANDING = (0.37, 0.3)
SOURCE_VIA = 0.3
SOURCE_DROP = 0.35
# least length of a track of the cell above beyond the lanes that rise onto it
TRACK_END = 0.3
# supply lanes over each column's cells, the nearer one this far in from the channel
SUPPLY_INSET = 1.6
# met3 jumpers and supply straps across the channel are searched in these steps
STEP = 0.05
STRAP_INSET = 0.3


def _around(x, y, width, height):
    return Box(round(x - width / 2, 3), round(y - height / 2, 3), round(x + width / 2, 3), round(y + height / 2, 3))


def _middle(box):
    return round((box.bottom + box.top) / 2, 3)


def _columns(cell, children, channel_right, above):
    """Each cell's side and transformation, the columns stacked from the bottom with no gap.

    Every cell's hvi reaches 1 um beyond its ring or n-well, so abutted cells keep 2 um between
    their wells and rings. The cell above is flush with the left column as far as its tracks
    still reach over its lanes; `above` holds the lanes' least and greatest x and the common
    left and right ends of its tracks.
    """
    placed = {}
    tops = []
    for side, column in enumerate(COLUMNS):
        y = 0
        for key in reversed(column):
            box = children[key].bbox()
            if side == 0:
                trans = db.Trans(-box.right, y - box.bottom)
            else:
                trans = db.Trans(db.Trans.M90, tech.dbu(channel_right) + box.right, y - box.bottom)
            cell.insert(db.CellInstArray(children[key].cell_index(), trans))
            placed[key] = (side, trans)
            y = box.transformed(trans).top
        tops.append(y)
    box = children[ABOVE].bbox()
    tracks = [tech.dbu(value) for value in above[2:]]
    low, high = tech.dbu(above[0] - TRACK_END), tech.dbu(above[1] + TRACK_END)
    if high - low > tracks[1] - tracks[0]:
        raise DrawError(f"{ABOVE}: its tracks are shorter than the {above[1] - above[0]:g} um between its lanes")
    left = min(children[key].bbox().transformed(placed[key][1]).left for key in COLUMNS[0])
    shift = min(max(left - box.left, high - tracks[1]), low - tracks[0])
    trans = db.Trans(shift, max(tops) - box.bottom)
    cell.insert(db.CellInstArray(children[ABOVE].cell_index(), trans))
    placed[ABOVE] = (None, trans)
    return placed


def _reach(router, net, metal, box, lane, toward, hole):
    """A terminal's met2 wire to its lane; the height at which it arrives.

    A drain track steps down to met2 beyond the row, halfway across the ring's margin (`hole` is
    the x of the hole's edge on the lane's side), and a source bar's wire drops below the bar
    first. The reaches of a cell then run side by side on met2, and the only met3 that they pass
    in the channel is the narrow landing of each stack.
    """
    y = _middle(box)
    end = box.right if toward > 0 else box.left
    if metal == "met3":
        x = round(hole - toward * MARGIN / 2, 3)
        router.path(net, "met3", [(round(end - toward * box.height / 2, 3), y), (x, y)], box.height)
        router.via(net, "via2", x, y, lower=_around(x, y, *REACH_LANDING), upper=_around(x, y, box.height, box.height))
        points = [(x, y)]
    elif metal == "met1":
        x = round(end - toward * SOURCE_VIA, 3)
        router.via(net, "via", x, y, lower=Box(round(x - 0.16, 3), box.bottom, round(x + 0.16, 3), box.top))
        points = [(x, y)]
        y = round(box.bottom - SOURCE_DROP, 3)
        points.append((x, y))
    else:
        points = [(round(end - toward * box.height / 2, 3), y)]
    router.path(net, "met2", points + [(lane, y)], REACH)
    return y, ("via2", "via3")


def _stacks(router, net, x, stacks):
    """The cuts from each reach up to the lane at x, before the lane itself is drawn.

    Stacks of the net that come within a landing and a spacing of each other share one met2 and
    one met3 bridge along the lane, and a cut too near the last one of its layer is left out,
    because the router does not check the spacing of shapes of one net.
    """
    groups = []
    for y, cuts in sorted(stacks):
        if groups and y - groups[-1][-1][0] < BRIDGE:
            groups[-1].append((y, cuts))
        else:
            groups.append([(y, cuts)])
    for group in groups:
        if len(group) > 1:
            router.path(net, "met3", [(x, group[0][0]), (x, group[-1][0])], LANE_WIDTH)
            lower = [y for y, cuts in group if "via2" in cuts]
            if len(lower) > 1:
                router.path(net, "met2", [(x, lower[0]), (x, lower[-1])], LANE_WIDTH)
        last = {}
        for y, cuts in group:
            landing = _around(x, y, *LANDING) if "via2" in cuts else _around(x, y, LANE_WIDTH, LANE_WIDTH)
            for cut in cuts:
                if cut in last and y - last[cut] < CUT_PITCH:
                    continue
                if cut == "via2":
                    router.via(net, "via2", x, y, lower=_around(x, y, *REACH_LANDING), upper=landing)
                else:
                    router.via(net, "via3", x, y, lower=landing, upper=_around(x, y, LANE_WIDTH, 0.6))
                last[cut] = y
    return [y for y, _ in stacks]


def _across(router, net, ends, heights):
    """A met3 wire from lane to lane at the first of `heights` where it keeps clear of every other net.

    `ends` holds each lane's x and the heights of the stacks already on it. Where such a stack
    lies within a bridge, the wire joins its landing along the lane; elsewhere it takes a via3.
    """
    (left, _), (right, _) = ends
    for y in heights:
        try:
            router.path(net, "met3", [(left, y), (right, y)], LANE_WIDTH)
            break
        except RouteError:
            continue
    else:
        return None
    for x, ys in ends:
        near = min(ys, key=lambda other: abs(other - y), default=None)
        if near is not None and abs(near - y) < BRIDGE:
            router.path(net, "met3", [(x, y), (x, near)], LANE_WIDTH)
        else:
            router.via(net, "via3", x, y, lower=_around(x, y, LANE_WIDTH, LANE_WIDTH), upper=_around(x, y, LANE_WIDTH, 0.6))
        ys.append(y)
    return y


def _lane(router, net, x, ys):
    half = LANE_WIDTH / 2
    return router.box(net, "met4", Box(round(x - half, 3), round(min(ys) - 0.3, 3), round(x + half, 3), round(max(ys) + 0.3, 3)))


def _cell(layout, table, key, kit):
    try:
        return CELLS[key](layout, table, kit=kit)
    except DrawError as error:
        raise DrawError(str(error) if str(error).startswith(key) else f"{key}: {error}") from error


def comparator(layout, table, name="comparator", kit=tech.KIT):
    """The preamplifier, its reset switches and the double-tail latch, each cell placed once and wired on met4 lanes."""
    tech.check_kit(kit)
    cell = layout.create_cell(name)
    children = {key: _cell(layout, table, key, kit) for key in (*COLUMNS[0], *COLUMNS[1], ABOVE)}
    ports = {key: [(NETS.get(key, {}).get(port, port), metal, box) for port, (metal, box) in take_ports(child).items()]
             for key, child in children.items()}

    # lanes: the left column's nets, then the right column's
    lane_xs = {}
    x = -LANE_INSET
    for side, column in enumerate(COLUMNS):
        nets = {net for key in column for net, _, _ in ports[key]} - set(SUPPLIES)
        kept = [net for net in LANES if net is None or net in nets]
        while kept and kept[-1] is None:
            kept.pop()
        for net in kept:
            if net:
                lane_xs[side, net] = round(x, 3)
            x += LANE_PITCH
    channel_right = round(x - LANE_PITCH + LANE_INSET, 3)
    tracks = [box for net, _, box in ports[ABOVE] if net not in SUPPLIES]
    rising = {net: (0, net) if (0, net) in lane_xs else (1, net) for net, _, _ in ports[ABOVE] if net not in SUPPLIES}
    xs = [lane_xs[lane] for lane in rising.values()]
    above = (min(xs), max(xs), max(box.left for box in tracks), min(box.right for box in tracks))
    placed = _columns(cell, children, channel_right, above)

    # the cells' terminals in the block's coordinates, and every shape of theirs an obstacle
    router = Router(cell, {metal: tech.GRID for metal in ("met1", "met2", "met3", "met4")})
    terminals = {}
    for key, child in children.items():
        trans = placed[key][1]
        terminals[key] = [(net, metal, _box(box.dbox().transformed(trans))) for net, metal, box in ports[key]]
        _obstacles(router, child, terminals[key], trans, prefix=key)
    top = round(max(child.bbox().transformed(placed[key][1]).top for key, child in children.items()) * tech.DBU, 3)

    try:
        # reaches of the columns' cells, and stacks straight onto the tracks of the cell above
        stacks = {lane: [] for lane in lane_xs}
        for key, found in terminals.items():
            side = placed[key][0]
            band = next(box for net, _, box in found if net in SUPPLIES)
            toward = 1 if side == 0 else -1
            hole = round(band.right - band.height if toward > 0 else band.left + band.height, 3)
            for net, metal, box in found:
                if net in SUPPLIES:
                    continue
                if side is None:
                    stacks[rising[net]].append((_middle(box), ("via3",) if metal == "met3" else ("via2", "via3")))
                else:
                    stacks[side, net].append(_reach(router, net, metal, box, lane_xs[side, net], toward, hole))
        heights = {lane: _stacks(router, lane[1], lane_xs[lane], found) for lane, found in stacks.items()}

        # a jumper for each net of both columns, searched from the middle of its stacks outwards
        for net in [net for side, net in lane_xs if side == 0 and (1, net) in lane_xs]:
            ys = heights[0, net] + heights[1, net]
            middle = tech.snap((min(ys) + max(ys)) / 2)
            count = int(top / STEP)
            tries = [round(middle + sign * step * STEP, 3) for step in range(count) for sign in (1, -1)]
            tries = [y for y in tries if STRAP_INSET <= y <= top - STRAP_INSET]
            if _across(router, net, [(lane_xs[0, net], heights[0, net]), (lane_xs[1, net], heights[1, net])], tries) is None:
                raise DrawError(f"{name}: no room for the {net} jumper across the channel")
        lanes = {lane: _lane(router, lane[1], lane_xs[lane], ys) for lane, ys in heights.items()}

        # supply lanes over the columns, a stack on the bottom band of every ring of their kind, and
        # straps across the channel: vss from the bottom up, vdd from the top down
        supplies = {}
        for side, outward in ((0, -1), (1, 1)):
            edge = 0.0 if side == 0 else channel_right
            for index, net in enumerate(SUPPLIES):
                x = round(edge + outward * (SUPPLY_INSET + index * LANE_PITCH), 3)
                ties = []
                for key, (where, _) in placed.items():
                    for other, _, band in terminals[key]:
                        if other == net and where in (side, None):
                            y = _middle(band)
                            router.via(net, "via", x, y, lower=Box(round(x - 0.16, 3), band.bottom, round(x + 0.16, 3), band.top))
                            ties.append((y, ("via2", "via3")))
                supplies[side, net] = (x, _stacks(router, net, x, ties))
        count = int((top - 2 * STRAP_INSET) / STEP) + 1
        for net, tries in (("vss", [round(STRAP_INSET + step * STEP, 3) for step in range(count)]),
                           ("vdd", [round(top - STRAP_INSET - step * STEP, 3) for step in range(count)])):
            if _across(router, net, [supplies[0, net], supplies[1, net]], tries) is None:
                raise DrawError(f"{name}: no room for the {net} strap across the channel")
        for (side, net), (x, ys) in supplies.items():
            lanes[side, net] = _lane(router, net, x, ys)
    except RouteError as error:
        raise DrawError(f"{name}: {error}") from error

    for net in PORTS:
        add_port(cell, "met4", net, lanes[0, net] if (0, net) in lanes else lanes[1, net])
    add(cell, "hvi", extent(cell))
    return cell
