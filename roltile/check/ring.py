from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from roltile import tech
from roltile.check.devices import centre, where
from roltile.check.rules import Result, listed, plural, um

# ring of each device polarity, and the supply that each ring sits on
RINGS = {"n": "ptap", "p": "ntap"}
SUPPLIES = {"ptap": "vss", "ntap": "vdd"}

# the cuts from a ring's tap up to its met1, with the kit's size and space that guard_ring.py draws them at
CUTS = {"licon": ("licon_size", "licon_space"), "mcon": ("mcon_size", "mcon_space")}


def pitch(cut):
    """Drawn pitch of a cut in database units, rounded once from the kit's rule values."""
    size, space = CUTS[cut]
    return tech.dbu(tech.rule(size) + tech.rule(space))


@dataclass
class Gap:
    """The widest stretch of one side of a ring that no cut of one kind covers."""

    ring: str
    side: str
    cut: str
    width: int
    start: tuple
    end: tuple

    @property
    def over(self):
        return self.width > pitch(self.cut)

    def fault(self):
        return (f"the {self.side} side of the {self.ring} has a {um(self.width)} um gap in its {self.cut} from "
                f"{where(*self.start)} to {where(*self.end)}, wider than the {um(pitch(self.cut))} um pitch")


def rings(block):
    """Every tap loop closed, on its supply and contacted along each side, and every gate in a closed ring of its kind."""
    faults = []
    good = []
    gaps = []
    sides = 0
    chains = cut_regions(block)
    for loop in sorted(block.loops, key=lambda loop: loop.corner()):
        at = where(*loop.corner())
        if loop.holes == 0:
            opening = loop.opening()
            faults.append(f"tap at {at} is not a closed loop" + (f", open at {where(*opening)}" if opening else ""))
        elif loop.holes > 1:
            faults.append(f"tap at {at} has {loop.holes} holes where a ring has one")
        elif loop.kind is None:
            faults.append(f"ring at {at} is {loop.implant}")
        elif block.labels(loop.net) != {SUPPLIES[loop.kind]}:
            faults.append(f"{loop.kind} ring at {at} on {block.name(loop.net)}, not {SUPPLIES[loop.kind]}")
        else:
            good.append(loop)
        if loop.closed:
            found = side_gaps(block, loop, chains)
            if found is None:
                faults.append(f"{ring_name(loop)} is not a rectangle, so its sides cannot be read for contacts")
            else:
                gaps.extend(found)
                sides += len(SIDES)
    if not block.loops:
        faults.append("no tap in the block")

    # gates grouped by what keeps them out of a ring of their kind
    apart = {}
    for finger in sorted(block.fingers, key=lambda finger: (finger.box.left, finger.box.bottom)):
        reason = misplaced(finger)
        if reason:
            apart.setdefault(reason, []).append(centre(finger))
    for reason, places in apart.items():
        faults.append(f"{plural(len(places), 'gate')} {reason} at {listed(places)}")

    # sides of the rings, after the rings themselves
    open_sides = {(gap.ring, gap.side) for gap in gaps if gap.over}
    faults.extend(gap.fault() for gap in gaps if gap.over)

    kinds = sorted({f"{loop.kind} on {SUPPLIES[loop.kind]}" for loop in good})
    figure = f"{plural(len(good), 'closed ring')}"
    if kinds:
        figure += f" ({', '.join(kinds)})"
    figure += f" round {plural(len(block.fingers), 'gate')}"
    if sides:
        worst = widest(gaps)
        figure += (f", {sides - len(open_sides)}/{sides} ring sides contacted, widest gap "
                   + " and ".join(f"{um(worst[cut].width)} um of {cut}" for cut in CUTS)
                   + f" (pitch {' and '.join(um(pitch(cut)) for cut in CUTS)} um)")
    return Result("ring", not faults, figure + "".join(f", {fault}" for fault in faults))


def misplaced(finger):
    """Why a gate lies in no closed ring of its own kind, or None when it does."""
    if finger.polarity is None:
        return "of no device kind (neither nsdm outside an n-well nor psdm in one)"
    wanted = RINGS[finger.polarity]
    loop = finger.loop
    if loop is None:
        return f"in no closed {wanted} ring"
    if loop.kind is None:
        return f"in a ring of {loop.implant}, not {article(wanted)} {wanted} ring"
    if loop.kind != wanted:
        return f"in {article(loop.kind)} {loop.kind} ring, not {article(wanted)} {wanted} ring"
    return None


def article(kind):
    return "an" if kind == "ntap" else "a"


def ring_name(loop):
    return f"{loop.kind or 'tap'} ring at {where(*loop.corner())}"


# contacts along the sides

SIDES = ("bottom", "top", "left", "right")


def cut_regions(block):
    return {name: block.region(name) for name in ("licon", "li", "mcon", "met1")}


def side_bands(loop):
    """Each side as (name, band, axis): the band from the outer edge to the hole, as long as the hole's edge.

    The corners belong to no side, so that a side's ends are the hole's corners whichever way the
    ring's bands were drawn.
    """
    outer, hole = loop.polygon.bbox(), loop.hole().bbox()
    return [
        ("bottom", db.Box(hole.left, outer.bottom, hole.right, hole.bottom), 0),
        ("top", db.Box(hole.left, hole.top, hole.right, outer.top), 0),
        ("left", db.Box(outer.left, hole.bottom, hole.left, hole.top), 1),
        ("right", db.Box(hole.right, hole.bottom, outer.right, hole.top), 1),
    ]


def side_gaps(block, loop, chains):
    """The widest gap of each cut on each side of a closed ring, or None when the ring is no rectangle.

    A licon counts where it lies on the ring's tap under li of the ring's net, and an mcon where it
    lies on that li under met1.
    """
    hull = db.Polygon(list(loop.polygon.each_point_hull()))
    if not (hull.is_box() and loop.hole().is_box()):
        return None
    li = db.Region()
    if loop.net is not None:
        li = block.l2n.shapes_of_net(block.circuit.net_by_cluster_id(loop.net), block.layers["li"], True)
    held = {"licon": chains["licon"] & db.Region(loop.polygon) & li, "mcon": chains["mcon"] & li & chains["met1"]}

    found = []
    name = ring_name(loop)
    for side, band, axis in side_bands(loop):
        start, stop = (band.left, band.right) if axis == 0 else (band.bottom, band.top)
        middle = Fraction(band.bottom + band.top, 2) if axis == 0 else Fraction(band.left + band.right, 2)
        for cut, region in held.items():
            pieces = [(box.left, box.right) if axis == 0 else (box.bottom, box.top)
                      for box in (polygon.bbox() for polygon in (region & db.Region(band)).each())]
            width, low, high = widest_gap(pieces, start, stop)
            ends = ((low, middle), (high, middle)) if axis == 0 else ((middle, low), (middle, high))
            found.append(Gap(name, side, cut, width, *ends))
    return found


def widest_gap(pieces, start, stop):
    """Widest stretch of start to stop that no piece covers, as (width, low, high); pieces in any order."""
    widest = (0, start, start)
    reach = start
    for low, high in sorted(pieces):
        if low - reach > widest[0]:
            widest = (low - reach, reach, low)
        reach = max(reach, high)
    if stop - reach > widest[0]:
        widest = (stop - reach, reach, stop)
    return widest


def widest(gaps):
    """The widest gap of each cut over every side read."""
    found = {}
    for gap in gaps:
        if gap.cut not in found or gap.width > found[gap.cut].width:
            found[gap.cut] = gap
    return found
