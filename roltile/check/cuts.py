from collections import Counter
from dataclasses import dataclass

from roltile.check.array import DUMMY, TERMINATION, nearest


@dataclass(frozen=True)
class Count:
    """One cut count over a group of units: the count that most of them hold, and the units apart from it."""

    cut: str
    place: str
    group: str
    size: int
    reference: int
    apart: tuple


# slots of a unit's counts
ON_CAPM, BESIDE, VIA2, LOOSE = range(4)


def _key(polygon):
    box = polygon.bbox()
    return box.left, box.bottom, box.right, box.top


def _cuts(extraction, cut, sides):
    """Distinct cuts of a layer, each with whether it lies wholly inside the metal on both of its sides.

    Copies drawn on one spot merge into one cut.
    """
    cuts = extraction.raw(cut).merged()
    joined = set()
    for lower, upper in sides:
        covered = cuts.inside(extraction.raw(upper).merged()).inside(extraction.raw(lower).merged())
        joined.update(_key(polygon) for polygon in covered.each())
    return [(polygon, _key(polygon) in joined) for polygon in cuts.each()]


def tally(extraction, array):
    """Cuts of every unit by index: via3 on its capm, via3 elsewhere on its plate, via2 on its plate,
    and the cuts on its plate that join nothing."""
    sites = {}
    for index, unit in enumerate(array.units):
        sites.setdefault(unit.site, []).append(index)
    counts = [[0, 0, 0, 0] for _ in array.units]

    # a via3 lands on the capm or on met3
    cuts = [("via3", cut) for cut in _cuts(extraction, "via3", (("capm", "met4"), ("met3", "met4")))]
    cuts += [("via2", cut) for cut in _cuts(extraction, "via2", (("met2", "met3"),))]

    pitch = 2 * array.expect.pitch
    for layer, (polygon, joined) in cuts:
        centre = polygon.bbox().center()
        row = nearest(2 * centre.y - array.origin[1], pitch)[0]
        column = nearest(2 * centre.x - array.origin[0], pitch)[0]
        # a shifted unit can hold a cut that lies nearer the next site
        for near in ((row + dy, column + dx) for dy in (-1, 0, 1) for dx in (-1, 0, 1)):
            for index in sites.get(near, ()):
                unit = array.units[index]
                if not unit.plate.contains(centre):
                    continue
                if not joined:
                    counts[index][LOOSE] += 1
                if layer == "via2":
                    counts[index][VIA2] += 1
                elif unit.outline.inside(centre):
                    counts[index][ON_CAPM] += 1
                else:
                    counts[index][BESIDE] += 1
    return counts


def held(values):
    """The count that more than half of the values hold, or None."""
    if not values:
        return None
    value, times = Counter(values).most_common(1)[0]
    return value if 2 * times > len(values) else None


def compare(extraction, array):
    """Each unit's cuts against the count that most units of its kind hold.

    A bit unit's plate drops to its bit line by exactly one via2 and no cut may miss its metals, so
    those counts are fixed rather than voted, and a vote of no via3 on the capm is no reference.
    """
    counts = tally(extraction, array)
    bits = set(array.expect.bit_names())
    kinds = [unit.kind for unit in array.units]
    every = list(range(len(array.units)))
    # the via2 of a dummy or the termination belongs to the vss mesh, not to the unit
    groups = [
        ("via3", "on the capm", "unit", every, ON_CAPM, None),
        ("via2", "on the plate", "bit unit", [index for index in every if kinds[index] in bits], VIA2, 1),
        ("via3", "beside the capm", "bit or term unit",
         [index for index in every if kinds[index] in bits | {TERMINATION}], BESIDE, None),
        ("via3", "beside the capm", "dummy", [index for index in every if kinds[index] == DUMMY], BESIDE, None),
        ("cut", "joining nothing", "unit", every, LOOSE, 0),
    ]
    found = []
    for cut, place, group, members, slot, fixed in groups:
        if not members:
            continue
        values = [counts[index][slot] for index in members]
        reference = fixed if fixed is not None else held(values)
        if slot == ON_CAPM and reference == 0:
            reference = None
        apart = () if reference is None else tuple(
            (array.units[index], counts[index][slot]) for index in members if counts[index][slot] != reference)
        found.append(Count(cut, place, group, len(members), reference, apart))
    return found
