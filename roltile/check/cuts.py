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
ON_CAPM, BESIDE, VIA2 = range(3)


def tally(extraction, array):
    """Cuts of every unit by index: via3 on its capm, via3 elsewhere on its plate and via2 on its plate."""
    sites = {}
    for index, unit in enumerate(array.units):
        sites.setdefault(unit.site, []).append(index)
    counts = [[0, 0, 0] for _ in array.units]

    pitch = 2 * array.expect.pitch
    for layer in ("via3", "via2"):
        for polygon in extraction.raw(layer).each():
            centre = polygon.bbox().center()
            row = nearest(2 * centre.y - array.origin[1], pitch)[0]
            column = nearest(2 * centre.x - array.origin[0], pitch)[0]
            # a shifted unit can hold a cut that lies nearer the next site
            for near in ((row + dy, column + dx) for dy in (-1, 0, 1) for dx in (-1, 0, 1)):
                for index in sites.get(near, ()):
                    unit = array.units[index]
                    if not unit.plate.contains(centre):
                        continue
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
    """Each unit's cuts against the count that most units of its kind hold."""
    counts = tally(extraction, array)
    bits = set(array.expect.bit_names())
    kinds = [unit.kind for unit in array.units]
    every = list(range(len(array.units)))
    # the via2 of a dummy or the termination belongs to the vss mesh, not to the unit
    groups = [
        ("via3", "on the capm", "unit", every, ON_CAPM),
        ("via2", "on the plate", "bit unit", [index for index in every if kinds[index] in bits], VIA2),
        ("via3", "beside the capm", "bit or term unit",
         [index for index in every if kinds[index] in bits | {TERMINATION}], BESIDE),
        ("via3", "beside the capm", "dummy", [index for index in every if kinds[index] == DUMMY], BESIDE),
    ]
    found = []
    for cut, place, group, members, slot in groups:
        if not members:
            continue
        values = [counts[index][slot] for index in members]
        reference = held(values)
        apart = () if reference is None else tuple(
            (array.units[index], counts[index][slot]) for index in members if counts[index][slot] != reference)
        found.append(Count(cut, place, group, len(members), reference, apart))
    return found
