from dataclasses import dataclass, field

import klayout.db as db

from roltile import tech
from roltile.devices import mos
from roltile.layout import Box, DrawError, add
from roltile.route.router import Router, RouteError

GATE_TRACK = 0.3
GATE_PITCH = 0.6
DRAIN_TRACK = 0.4
DRAIN_PITCH = 0.8
STUB = 0.26
# as wide as the via2 landing, so that the stub leaves no notch between it and the unit's drain bar
DRAIN_STUB = 0.37
# first gate track above the gate bars, clear of the bars' via landings
GATE_RISE = 0.5
# gate track over the highest drain track: half a via2 landing, the met2 spacing and half a via1 landing
DRAIN_CLEAR = 0.5


@dataclass
class Row:
    """A row of two-finger units with a dummy at each end; boxes are in the row cell's um."""

    cell: object
    kind: str
    width: float
    length: float
    order: list
    unit_pitch: float
    diff: Box
    source: Box
    gates: dict = field(default_factory=dict)
    drains: dict = field(default_factory=dict)
    ties: list = field(default_factory=list)
    units: list = field(default_factory=list)
    gate_bars: list = field(default_factory=list)
    drain_strips: list = field(default_factory=list)

    @property
    def fingers(self):
        return {owner: 2 * self.order.count(owner) for owner in dict.fromkeys(self.order)}


def _place(cell, child, x):
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(tech.dbu(x), 0)))


def _column():
    return round(2 * mos.CONTACT_GAP + tech.rule("licon_size"), 3)


def draw(layout, kind, width, length, order, gates, name, kit=tech.KIT):
    """Units of two fingers round a shared drain, in `order`, with common sources and a dummy unit at each end.

    Each owner of `order` is one device: its drains join on a met3 track over the row. The tracks
    lie symmetrically about the drain vias, so that with two owners each owner's drain wiring has
    the same length. `gates` maps each owner to its gate net; owners of one net share a met2 track
    above the row. Sources join on the met1 bar below the diffusion.

    Each end of the row carries a dummy unit on the same diffusion at the same pitch, so that the
    outer fingers of the row see the same diffusion on both sides as the inner ones. A dummy's
    drain is joined to the source bar, so that it carries no current, and its gate bars are
    returned as `ties` for the caller to join to the supply that turns them off.
    """
    if not order:
        raise DrawError(f"{name}: order: the row holds no unit")
    missing = sorted(set(order) - set(gates))
    if missing:
        raise DrawError(f"{name}: gates: no gate net for {', '.join(map(str, missing))}")
    unit = mos.draw(layout, kind, width, length, 2, name=f"{name}_unit", kit=kit)
    cell = layout.create_cell(name)
    router = Router(cell, {"met1": tech.GRID, "met2": tech.GRID, "met3": tech.GRID})

    column = _column()
    unit_pitch = round(2 * (length + column), 3)
    xs = [round(index * unit_pitch, 3) for index in range(len(order))]
    dummy_xs = [round(-unit_pitch, 3), round(len(order) * unit_pitch, 3)]
    for x in xs + dummy_xs:
        _place(cell, unit.cell, x)

    source = Box(round(dummy_xs[0] + unit.source.left, 3), unit.source.bottom, round(dummy_xs[1] + unit.source.right, 3), unit.source.top)
    router.obstacle("source", "met1", source)
    ties = []
    for x in dummy_xs:
        strip = unit.drains[0].moved(x, 0.0)
        add(cell, "met1", Box(strip.left, source.bottom, strip.right, strip.top))
        ties.append(unit.gate.moved(x, 0.0))
        router.obstacle("dummy", "met1", ties[-1])

    # one implant over the whole row
    diff = Box(dummy_xs[0], 0.0, round(dummy_xs[1] + unit.diff.width, 3), width)
    add(cell, "nsdm" if kind.startswith("n") else "psdm", diff.grown(tech.rule("implant_enclose_diff")))
    if kind.startswith("n"):
        add(cell, "hvntm", diff.grown(tech.rule("hvntm_enclose_ndiff")))

    # drain tracks symmetric about the drain vias, gate tracks above the row and the highest drain stub
    owners = list(dict.fromkeys(order))
    middle = round(unit.drain.bottom + unit.drain.height / 2, 3)
    count = len(owners)
    drain_ys = {owner: tech.snap(middle + (count - 1 - 2 * index) * DRAIN_PITCH / 2) for index, owner in enumerate(owners)}
    nets = list(dict.fromkeys(gates[owner] for owner in order))
    lowest = max(unit.gate.top + GATE_RISE, max(drain_ys.values()) + DRAIN_CLEAR)
    track_ys = {net: tech.snap(lowest + index * GATE_PITCH) for index, net in enumerate(nets)}

    bars, strips = [], []
    for owner, x in zip(order, xs):
        bar = unit.gate.moved(x, 0.0)
        bars.append((owner, bar))
        strips.append((owner, unit.drains[0].moved(x, 0.0)))
        router.obstacle(gates[owner], "met1", bar)
    left = round(xs[0] + unit.drains[0].left, 3)
    end = round(xs[-1] + unit.drains[0].right, 3)
    gate_tracks = {}
    try:
        for owner, bar in bars:
            net = gates[owner]
            x = tech.snap((bar.left + bar.right) / 2)
            router.path(net, "met1", [(x, round(bar.bottom + STUB / 2, 3)), (x, track_ys[net])], STUB)
            router.via(net, "via", x, track_ys[net])
        for net, y in track_ys.items():
            half = GATE_TRACK / 2
            gate_tracks[net] = router.box(net, "met2", Box(round(left - half, 3), round(y - half, 3), round(end + half, 3), round(y + half, 3)))

        drain_tracks = {}
        half = DRAIN_TRACK / 2
        for owner in owners:
            y = drain_ys[owner]
            drain_tracks[owner] = Box(round(left - half, 3), round(y - half, 3), round(end + half, 3), round(y + half, 3))
            router.box(f"drain_{owner}", "met3", drain_tracks[owner])
        for owner, strip in strips:
            x = tech.snap((strip.left + strip.right) / 2)
            y = drain_ys[owner]
            if y != middle:
                router.path(f"drain_{owner}", "met2", [(x, middle), (x, y)], DRAIN_STUB)
            router.via(f"drain_{owner}", "via2", x, y, upper=drain_tracks[owner])
    except RouteError as error:
        raise DrawError(f"{name}: {error}") from error

    return Row(cell, kind, width, length, list(order), unit_pitch, diff, source, gate_tracks, drain_tracks, ties,
               [(owner, round(x, 3)) for owner, x in zip(order, xs)], bars, strips)
