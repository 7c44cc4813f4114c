import klayout.db as db

from roltile import tech
from roltile.devices import mos
from roltile.layout import Box, DrawError, add, add_port, cut_row, extent, take_ports
from roltile.primitives import mos_row
from roltile.primitives.diff_pair import check_device, diff_pair
from roltile.primitives.guard_ring import guard_ring
from roltile.place.centroid import abba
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
# the latch rows' tracks by groups: the reset pair, the single devices, the output pair
LATCH_GROUPS = {
    "latch_pmos": (("out_a", "out_b"), ("tail", "clk_inv", "prst_inv"), ("reset_a", "reset_b")),
    "latch_nmos": (("reset_a", "reset_b"), ("tail", "clk_inv", "prst_inv"), ("out_a", "out_b")),
}
GUARD = "guard"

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
    supply = next((net for net, layer, _ in named if net in SUPPLIES and layer == "met1"), None)
    edge = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["met1"]))).transformed(trans).bbox()
    for metal in ("met1", "met2", "met3"):
        shapes = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[metal]))).transformed(trans)
        merged = shapes.merged()
        owners = [(merged.interacting(db.Region(box.dbox())), net) for net, layer, box in named if layer == metal]
        for polygon in shapes.each():
            piece = db.Region(polygon)
            net = next((net for region, net in owners if not region.interacting(piece).is_empty()), unknown)
            # met1 out to the cell's edge is the ring's or joined to it, even where the ring is not drawn
            box = polygon.bbox()
            if net == unknown and supply and metal == "met1" and (
                    box.left == edge.left or box.right == edge.right or box.bottom == edge.bottom or box.top == edge.top):
                net = supply
            router.obstacle(net, metal, _box(box))


def _join(row, drains, gates, name, pair=(), guard=None):
    """Each drain track joined to the gate track of the same net, by a met3 jog left of the row.

    `drains` maps each owner to its drain net and `gates` each gate track to its net. The jog of
    the highest drain stands nearest the row, so that no drain's reach crosses another jog, and
    the right end of every track stays free for the block's wiring.

    The two owners in `pair` take their jogs side by side beyond the others, between two met3
    lines on the gate track `guard`, so that each jog has the other and the supply beside it. Their
    drains drop to met2 before the first jog and pass under the jogs nearer the row.
    """
    named = [(net, "met3", row.drains[owner]) for owner, net in drains.items()]
    named += [(net, "met2", row.gates[track]) for track, net in gates.items()]
    if guard:
        named.append((guard, "met2", row.gates[guard]))
    router = Router(row.cell, {"met1": tech.GRID, "met2": tech.GRID, "met3": tech.GRID})
    _obstacles(router, row.cell, named)

    joined = sorted(((owner, net) for owner, net in drains.items() if net in gates.values() and owner not in pair),
                    key=lambda entry: -row.drains[entry[0]].bottom)
    start = min(box.left for box in row.drains.values())
    columns = [tech.snap(start - JOG_CLEAR - index * JOG_PITCH) for index in range(len(joined) + 5)]
    if pair:
        drop, columns = columns[0], columns[1:]
    try:
        for (owner, net), x in zip(joined, columns):
            drain = row.drains[owner]
            gate = row.gates[next(track for track, other in gates.items() if other == net)]
            y = round((drain.bottom + drain.top) / 2, 3)
            top = round((gate.bottom + gate.top) / 2, 3)
            router.path(net, "met3", [(round(drain.left + JOG_WIDTH / 2, 3), y), (x, y), (x, top)], JOG_WIDTH)
            router.path(net, "met2", [(round(gate.left + gate.height / 2, 3), top), (x, top)], gate.height)
            router.via(net, "via2", x, top)
        if not pair:
            return

        inner, first, second, outer = columns[len(joined):len(joined) + 4]
        heights = []
        for owner, x in zip(pair, (first, second)):
            net = drains[owner]
            drain = row.drains[owner]
            gate = row.gates[next(track for track, other in gates.items() if other == net)]
            y = round((drain.bottom + drain.top) / 2, 3)
            top = round((gate.bottom + gate.top) / 2, 3)
            router.path(net, "met3", [(round(drain.left + JOG_WIDTH / 2, 3), y), (drop, y)], JOG_WIDTH)
            router.via(net, "via2", drop, y)
            router.path(net, "met2", [(drop, y), (x, y)], gate.height)
            router.via(net, "via2", x, y)
            router.path(net, "met3", [(x, y), (x, top)], JOG_WIDTH)
            router.path(net, "met2", [(round(gate.left + gate.height / 2, 3), top), (x, top)], gate.height)
            router.via(net, "via2", x, top)
            heights += [y, top]

        # supply lines either side of the pair's jogs, tied to the guard track under them
        tie = row.gates[guard]
        y = round((tie.bottom + tie.top) / 2, 3)
        low, high = round(min(heights) - JOG_PITCH / 2, 3), round(max(heights) + JOG_PITCH / 2, 3)
        for x in (inner, outer):
            router.path(guard, "met3", [(x, low), (x, high)], JOG_WIDTH)
        router.path(guard, "met2", [(round(tie.left + tie.height / 2, 3), y), (outer, y)], tie.height)
        for x in (inner, outer):
            router.via(guard, "via2", x, y)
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


def _latch_row(layout, sizes, nets, groups, name, kit):
    """Single devices with their sources on the ring, each owner's drain labelled with its net.

    The tracks run in the groups of LATCH_GROUPS, top to bottom for the drains and bottom to top
    for the gates, so the order must bring each group's first unit after the last group's. An idle
    unit ahead of each group, its drain and gate on the supply, puts a supply track between the
    groups, so that the two tracks of each pair have the same neighbours. A net that is both a
    drain and a gate of the row is joined inside the cell and labelled on its drain.
    """
    check_device(sizes["device"])
    order = sizes["order"]
    unknown = [owner for owner in order if owner not in nets]
    if unknown:
        raise DrawError(f"order: {unknown[0]!r} is none of {', '.join(nets)}")
    group = {owner: index for index, members in enumerate(groups) for owner in members}
    firsts = [group[owner] for owner in dict.fromkeys(order)]
    if firsts != sorted(firsts):
        raise DrawError(f"order: {', '.join(order)} does not bring {' then '.join('/'.join(members) for members in groups)}")

    drawn, gates = [], {}
    for owner in order:
        guard = f"{GUARD}{group[owner]}"
        if guard not in gates:
            drawn.append(guard)
            gates[guard] = guard
        drawn.append(owner)
        gates[owner] = nets[owner][1]
    guard = f"{GUARD}{len(groups)}"
    drawn.append(guard)
    gates[guard] = guard
    row = mos_row.draw(layout, sizes["device"], sizes["w"], sizes["l"], drawn, gates, f"{name}_row", kit)
    for (owner, strip), (_, bar) in zip(row.drain_strips, row.gate_bars):
        if owner.startswith(GUARD):
            add(row.cell, "met1", Box(strip.left, row.source.bottom, strip.right, bar.bottom))

    drains = {owner: nets[owner][0] for owner in row.drains if not owner.startswith(GUARD)}
    tracks = {net: net for net in row.gates if not net.startswith(GUARD)}
    pair = [owner for members in groups if len(members) == 2 for owner in members if drains[owner] in tracks]
    _join(row, drains, tracks, name, pair, f"{GUARD}0")
    for owner, net in drains.items():
        add_port(row.cell, "met3", net, row.drains[owner])
    for net in tracks:
        if net not in drains.values():
            add_port(row.cell, "met2", net, row.gates[net])
    return _ringed(layout, row, name, {net: net for net in [*drains.values(), *tracks]}, True, kit)


def latch_pmos(layout, table, name="latch_pmos", kit=tech.KIT):
    return _latch_row(layout, table["latch_pmos"], LATCH_PMOS, LATCH_GROUPS["latch_pmos"], name, kit)


def latch_nmos(layout, table, name="latch_nmos", kit=tech.KIT):
    return _latch_row(layout, table["latch_nmos"], LATCH_NMOS, LATCH_GROUPS["latch_nmos"], name, kit)


def _reset(layout, sizes, gate, name, kit):
    """The switch from dp to dn as two equal devices in series, A B B A about their common source.

    Both gates share one track. Drawn as a pair, the switch and its end dummies load dp and dn
    alike, so that its charge at the release of prst leaves no difference between them.
    """
    check_device(sizes["device"])
    mos.check(sizes["device"], sizes["w"], sizes["l"], 1, kit)
    fingers = sizes["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 4 or fingers % 4:
        raise DrawError(f"fingers: {fingers!r} is not a multiple of 4, so the two-finger units of each device cannot take the order A B B A")
    row = mos_row.draw(layout, sizes["device"], sizes["w"], sizes["l"], abba(fingers // 2), {"A": gate, "B": gate}, f"{name}_row", kit)
    add_port(row.cell, "met2", gate, row.gates[gate])
    add_port(row.cell, "met3", "dp", row.drains["A"])
    add_port(row.cell, "met3", "dn", row.drains["B"])
    return _ringed(layout, row, name, {gate: gate, "dp": "dp", "dn": "dn"}, False, kit)


def reset_nmos(layout, table, name="reset_nmos", kit=tech.KIT):
    return _reset(layout, table["reset_nmos"], "prst", name, kit)


def reset_pmos(layout, table, name="reset_pmos", kit=tech.KIT):
    return _reset(layout, table["reset_pmos"], "prstb", name, kit)


# the block's cells, top to bottom in each column; the left column is flush with the channel,
# the right one is mirrored so that every cell's terminals end on the channel side. The load pair
# lies across both columns and the channel, and the dp and dn lanes rise straight onto its tracks.
# The tail mirror, the widest cell, lies under the left column and reaches under the channel, so
# that the ibias and tail lanes drop straight onto its tracks.
COLUMNS = (
    ("latch_pair", "reset_pmos", "reset_nmos", "input_pair"),
    ("latch_pmos", "cross_pmos", "cross_nmos", "latch_nmos"),
)
ABOVE = "load_pair"
BELOW = "tail_mirror"
CELLS = {
    "input_pair": input_pair, "tail_mirror": tail_mirror, "load_pair": load_pair,
    "latch_pair": latch_pair, "cross_pmos": cross_pmos, "cross_nmos": cross_nmos,
    "latch_pmos": latch_pmos, "latch_nmos": latch_nmos, "reset_nmos": reset_nmos, "reset_pmos": reset_pmos,
}
# diode loads: each gate on its own drain
NETS = {"load_pair": {"gp": "dp", "gn": "dn"}}
SUPPLIES = ("vss", "vdd")

# the channel's met4 lanes, left to right, one a net, SHIELD a vss lane. Each pair lies side by
# side between two shields, so that both its lanes have the same neighbours and every reach that
# passes one passes the other. The left column's own nets lie on the left, the right column's on
# the right and the nets of both in the middle, so that no reach passes a lane of the other
# column's own nets.
SHIELD = None
LANES = ("ibias", "tail", SHIELD, "inp", "inn", SHIELD, "dp", "dn", SHIELD, "dia", "dib", SHIELD, "prst", "prstb", "fs",
         "clkb", "clk", "ls", SHIELD, "xa", "xb", SHIELD, "outp", "outn", SHIELD)
PAIRS = (("inp", "inn"), ("dp", "dn"), ("dia", "dib"), ("xa", "xb"), ("outp", "outn"))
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
# shield lines beside a pair's reaches start this far beyond the ends of the cell's tracks, clear of
# the guard tracks of a latch row
SHIELD_GAP = 0.3
# met2 spacing
SPACE = 0.14
# least length of a track of the cell above or below beyond the lanes that reach it
TRACK_END = 0.3
# supply lanes over each column's cells, the nearer one this far in from the channel
SUPPLY_INSET = 1.6
# supply straps across the channel are searched in these steps
STEP = 0.05
STRAP_INSET = 0.3


def _around(x, y, width, height):
    return Box(round(x - width / 2, 3), round(y - height / 2, 3), round(x + width / 2, 3), round(y + height / 2, 3))


def _middle(box):
    return round((box.bottom + box.top) / 2, 3)


def _tracks(ports, lane_xs, key):
    """The least and greatest x of the lanes that reach a cell above or below, and the common ends of its tracks."""
    tracks = [box for net, _, box in ports if net not in SUPPLIES]
    xs = [lane_xs[net] for net, _, _ in ports if net not in SUPPLIES]
    low, high = tech.dbu(min(xs) - TRACK_END), tech.dbu(max(xs) + TRACK_END)
    left, right = tech.dbu(max(box.left for box in tracks)), tech.dbu(min(box.right for box in tracks))
    if high - low > right - left:
        raise DrawError(f"{key}: its tracks are shorter than the {max(xs) - min(xs):g} um between its lanes")
    return low, high, left, right


def _columns(cell, children, channel_right, spans):
    """Each cell's side and transformation, the columns stacked from the bottom with no gap.

    Every cell's hvi reaches 1 um beyond its ring or n-well, so abutted cells keep 2 um between
    their wells and rings. The cell below takes the left column's place at the bottom, its track
    ends just beyond its lanes; the cell above is flush with the left column as far as its tracks
    still reach over its lanes. `spans` holds each of them the least and greatest x of its lanes
    and the common left and right ends of its tracks.
    """
    placed = {}
    low, high, left, right = spans[BELOW]
    box = children[BELOW].bbox()
    trans = db.Trans(high - right, -box.bottom)
    cell.insert(db.CellInstArray(children[BELOW].cell_index(), trans))
    placed[BELOW] = (None, trans)

    tops = []
    for side, column in enumerate(COLUMNS):
        y = box.transformed(trans).top if side == 0 else 0
        for key in reversed(column):
            bounds = children[key].bbox()
            if side == 0:
                shift = db.Trans(-bounds.right, y - bounds.bottom)
            else:
                shift = db.Trans(db.Trans.M90, tech.dbu(channel_right) + bounds.right, y - bounds.bottom)
            cell.insert(db.CellInstArray(children[key].cell_index(), shift))
            placed[key] = (side, shift)
            y = bounds.transformed(shift).top
        tops.append(y)

    low, high, left, right = spans[ABOVE]
    box = children[ABOVE].bbox()
    edge = min(children[key].bbox().transformed(placed[key][1]).left for key in COLUMNS[0])
    shift = min(max(edge - box.left, high - right), low - left)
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


def _lane(router, net, x, low, high):
    half = LANE_WIDTH / 2
    return router.box(net, "met4", Box(round(x - half, 3), round(low - 0.3, 3), round(x + half, 3), round(high + 0.3, 3)))


def _cell(layout, table, key, kit):
    try:
        return CELLS[key](layout, table, kit=kit)
    except DrawError as error:
        raise DrawError(str(error) if str(error).startswith(key) else f"{key}: {error}") from error


def comparator(layout, table, name="comparator", kit=tech.KIT):
    """The preamplifier, its reset switches and the double-tail latch, each cell placed once and wired on met4 lanes."""
    tech.check_kit(kit)
    cell = layout.create_cell(name)
    children = {key: _cell(layout, table, key, kit) for key in (*COLUMNS[0], *COLUMNS[1], ABOVE, BELOW)}
    ports = {key: [(NETS.get(key, {}).get(port, port), metal, box) for port, (metal, box) in take_ports(child).items()]
             for key, child in children.items()}

    # one lane a net, a shield only between two lanes of nets
    used = {net for found in ports.values() for net, _, _ in found} - set(SUPPLIES)
    kept = []
    for net in LANES:
        if net is SHIELD and (not kept or kept[-1] is SHIELD):
            continue
        if net is SHIELD or net in used:
            kept.append(net)
    lane_xs, shields = {}, []
    for index, net in enumerate(kept):
        x = round(index * LANE_PITCH - LANE_INSET, 3)
        if net is SHIELD:
            shields.append(x)
        else:
            lane_xs[net] = x
    channel_right = round((len(kept) - 1) * LANE_PITCH, 3)
    spans = {key: _tracks(ports[key], lane_xs, key) for key in (ABOVE, BELOW)}
    placed = _columns(cell, children, channel_right, spans)

    # the cells' terminals in the block's coordinates, and every shape of theirs an obstacle
    router = Router(cell, {metal: tech.GRID for metal in ("met1", "met2", "met3", "met4")})
    terminals = {}
    for key, child in children.items():
        trans = placed[key][1]
        terminals[key] = [(net, metal, _box(box.dbox().transformed(trans))) for net, metal, box in ports[key]]
        _obstacles(router, child, terminals[key], trans, prefix=key)
    top = round(max(child.bbox().transformed(placed[key][1]).top for key, child in children.items()) * tech.DBU, 3)

    try:
        # reaches of the columns' cells, and stacks straight onto the tracks of the cells above and below
        stacks = {net: [] for net in lane_xs}
        for key, found in terminals.items():
            side = placed[key][0]
            band = next(box for net, _, box in found if net in SUPPLIES)
            toward = 1 if side == 0 else -1
            hole = round(band.right - band.height if toward > 0 else band.left + band.height, 3)
            for net, metal, box in found:
                if net in SUPPLIES:
                    continue
                if side is None:
                    stacks[net].append((_middle(box), ("via3",) if metal == "met3" else ("via2", "via3")))
                else:
                    stacks[net].append(_reach(router, net, metal, box, lane_xs[net], toward, hole))
        heights = {net: _stacks(router, net, lane_xs[net], found) for net, found in stacks.items()}

        # a line on the ring's supply one track beyond each side of a pair's reaches, from the
        # tracks' ends out to the pair's farther lane, so that the two reaches have the same
        # neighbours all the way
        for key, found in terminals.items():
            side = placed[key][0]
            if side is None:
                continue
            supply, _, band = next(entry for entry in found if entry[0] in SUPPLIES)
            toward = 1 if side == 0 else -1
            hole = round(band.right - band.height if toward > 0 else band.left + band.height, 3)
            ring = round(band.right - band.height / 2 if toward > 0 else band.left + band.height / 2, 3)
            boxes = {net: (metal, box) for net, metal, box in found}
            for pair in PAIRS:
                if not all(net in boxes for net in pair):
                    continue
                metal = boxes[pair[0]][0]
                upper, lower = sorted((boxes[net][1] for net in pair), key=lambda box: -box.bottom)
                pitch = round(_middle(upper) - _middle(lower), 3)
                start = round((upper.right if toward > 0 else upper.left) + toward * SHIELD_GAP, 3)
                far = max(lane_xs[net] for net in pair) if toward > 0 else min(lane_xs[net] for net in pair)
                lines = (round(_middle(upper) + pitch, 3), round(_middle(lower) - pitch, 3))
                # in a short cell another track can lie where a line would go; both lines are then left out
                others = [box for net, _, box in found if net not in SUPPLIES and net not in pair]
                if any(abs(y - _middle(box)) < (REACH + box.height) / 2 + SPACE for y in lines for box in others):
                    continue
                for y in lines:
                    # beside drain tracks the line stays on met3 as far as their step down to met2
                    points = [(start, y)]
                    if metal == "met3":
                        step = round(hole - toward * MARGIN / 2, 3)
                        router.path(supply, "met3", [(round(start + toward * upper.height / 2, 3), y), (step, y)], upper.height)
                        router.via(supply, "via2", step, y, lower=_around(step, y, *REACH_LANDING), upper=_around(step, y, upper.height, upper.height))
                        points = [(step, y)]
                    router.path(supply, "met2", points + [(far, y)], REACH)
                    router.via(supply, "via", ring, y)

        # supply lanes over the columns, a stack on the bottom band of every ring under them, and
        # straps across the channel: vss from the bottom up, vdd from the top down
        supplies = {}
        for side, outward in ((0, -1), (1, 1)):
            edge = 0.0 if side == 0 else channel_right
            for index, net in enumerate(SUPPLIES):
                x = round(edge + outward * (SUPPLY_INSET + index * LANE_PITCH), 3)
                ties = []
                for key in placed:
                    for other, _, band in terminals[key]:
                        if other == net and band.left + 0.16 <= x <= band.right - 0.16:
                            y = _middle(band)
                            router.via(net, "via", x, y, lower=Box(round(x - 0.16, 3), band.bottom, round(x + 0.16, 3), band.top))
                            ties.append((y, ("via2", "via3")))
                supplies[side, net] = (x, _stacks(router, net, x, ties))
        count = int((top - 2 * STRAP_INSET) / STEP) + 1
        straps = {}
        for net, tries in (("vss", [round(STRAP_INSET + step * STEP, 3) for step in range(count)]),
                           ("vdd", [round(top - STRAP_INSET - step * STEP, 3) for step in range(count)])):
            straps[net] = _across(router, net, [supplies[0, net], supplies[1, net]], tries)
            if straps[net] is None:
                raise DrawError(f"{name}: no room for the {net} strap across the channel")
        lanes = {}
        for (side, net), (x, ys) in supplies.items():
            lanes[side, net] = _lane(router, net, x, min(ys), max(ys))

        # the lanes: both of a pair over the same heights, each shield from the vss strap up
        # beside its neighbours
        spans = {net: (min(ys), max(ys)) for net, ys in heights.items()}
        for pair in PAIRS:
            if all(net in spans for net in pair):
                both = (min(spans[net][0] for net in pair), max(spans[net][1] for net in pair))
                spans.update({net: both for net in pair})
        for net, (low, high) in spans.items():
            lanes[None, net] = _lane(router, net, lane_xs[net], low, high)
        for x in shields:
            beside = [spans[net][1] for net, other in lane_xs.items() if abs(other - x) < LANE_PITCH + 0.01]
            router.via("vss", "via3", x, straps["vss"], lower=_around(x, straps["vss"], LANE_WIDTH, LANE_WIDTH),
                       upper=_around(x, straps["vss"], LANE_WIDTH, 0.6))
            _lane(router, "vss", x, straps["vss"], max(beside))
    except RouteError as error:
        raise DrawError(f"{name}: {error}") from error

    for net in PORTS:
        lane = (None, net) if (None, net) in lanes else next(key for key in lanes if key[1] == net)
        add_port(cell, "met4", net, lanes[lane])
    add(cell, "hvi", extent(cell))
    return cell
