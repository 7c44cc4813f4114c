import math

from roltile.place.grid import PlaceError, bit_label, check_columns, frame

GOLDEN_ANGLE = math.pi * (3 - math.sqrt(5))


def pairs(size):
    """Point-symmetric site pairs of the middle rows, nearest the centre first.

    Each ring of equal distance starts at an angle a golden angle on from the last, because
    starting every ring at 0 rad lines up the dealt bits along the centre row.
    """
    centre = size // 2
    rings = {}
    for row in range(2, size - 2):
        for column in range(1, size - 1):
            if (row, column) <= (centre, centre):
                continue
            dy, dx = row - centre, column - centre
            rings.setdefault(dx * dx + dy * dy, []).append((math.atan2(dy, dx), (row, column), (size - 1 - row, size - 1 - column)))
    found = []
    for index, distance in enumerate(sorted(rings)):
        start = index * GOLDEN_ANGLE
        ring = sorted(rings[distance], key=lambda entry: ((entry[0] - start) % (2 * math.pi), entry[1]))
        found += [(first, second) for _, first, second in ring]
    return found


def deal(counts):
    """Order of owners for len(sum(counts)) slots, each owner spread evenly over the sequence.

    Owner i takes slots near (j + 1/2) · total / counts[i]; ties go to the larger owner.
    """
    total = sum(counts.values())
    taken = {owner: 0 for owner in counts}
    order = []
    for _ in range(total):
        def due(owner):
            return ((taken[owner] + 0.5) / counts[owner], -counts[owner], owner)
        owner = min((owner for owner in counts if taken[owner] < counts[owner]), key=due)
        taken[owner] += 1
        order.append(owner)
    return order


def place(bits, core=17, max_nets=10):
    """Common-centroid placement: bit 0 on the centre, bits 1 to N-1 in point-symmetric pairs."""
    placement = frame(bits, core)
    centre = placement.centre
    placement.sites[(centre, centre)] = bit_label(0)
    counts = {bit: 2 ** (bit - 1) for bit in range(1, bits)}
    site_pairs = pairs(placement.size)
    if len(site_pairs) != sum(counts.values()):
        raise PlaceError(f"N = {bits}: {len(site_pairs)} site pairs for {sum(counts.values())} pairs of units")
    for (first, second), bit in zip(site_pairs, deal(counts)):
        placement.sites[first] = placement.sites[second] = bit_label(bit)
    check_columns(placement, max_nets)
    return placement


def abba(units):
    """Owners of a pair's row of 2·units units, each device's centroid on the row's centre.

    Where it can, the row is antisymmetric: the unit at a given distance from one end belongs to A
    exactly when the unit at that distance from the other end belongs to B, so that the stress at
    the ends of the diffusion, which the extraction does not carry, falls on both devices alike.
    Blocks of A B B A and B A A B in turn give that for an even number of blocks. An odd number of
    blocks from three up takes the first antisymmetric order found with equal centroids. Two units
    a device cannot have one, and keep A B B A with A at both ends.
    """
    if isinstance(units, bool) or not isinstance(units, int) or units < 2 or units % 2:
        raise PlaceError(f"units: {units!r} is not an even number of at least 2 units a device")
    blocks = units // 2
    if blocks == 1 or blocks % 2 == 0:
        return [owner for block in range(blocks) for owner in (("A", "B", "B", "A") if block % 2 == 0 else ("B", "A", "A", "B"))]

    # A takes one unit of each mirror pair (l, 2·units − 1 − l); taking the far one adds 2·units − 1 − 2l
    # to A's sum, which must grow by units²/2 from the near ones' for the centroids to meet
    gains = [2 * units - 1 - 2 * near for near in range(units)]
    chosen = _subset(gains, units * units // 2)
    order = [None] * (2 * units)
    for near, gain in enumerate(gains):
        far = 2 * units - 1 - near
        order[near], order[far] = ("B", "A") if near in chosen else ("A", "B")
    return order


def _subset(values, total):
    """Indices of the first subset of values, largest first, that adds up to total."""
    def search(start, left):
        if left == 0:
            return []
        for index in range(start, len(values)):
            if values[index] <= left:
                found = search(index + 1, left - values[index])
                if found is not None:
                    return [index] + found
        return None
    found = search(0, total)
    if found is None:
        raise PlaceError(f"no subset of {values} adds up to {total}")
    return set(found)


def symmetric(counts):
    """A row of units, mirror-symmetric about its centre, so that every owner's centroid lies on the centre.

    Each owner gives half its units to each side, dealt evenly; an owner with an odd count takes the
    middle unit, and only one owner can.
    """
    if not counts:
        raise PlaceError("counts: no owner")
    for owner, count in counts.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise PlaceError(f"{owner}: {count!r} is not a whole number of units of at least 1")
    odd = [owner for owner, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise PlaceError(f"counts: {', '.join(odd)} all have odd counts, and only one unit can sit on the centre")
    halves = {owner: count // 2 for owner, count in counts.items() if count // 2}
    half = deal(halves) if halves else []
    return half + odd + half[::-1]
