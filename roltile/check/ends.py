from roltile.check.pair import of_singles
from roltile.check.rules import Result, plural, um

# a pair of two units a device can only be drawn A B B A, with A at both ends
LEAST_BALANCED = 8


def diffusion_of(block, finger):
    """Index of the diffusion polygon that holds the finger, or None."""
    found = [index for index, polygon in enumerate(block.diffusions) if polygon.bbox().contains(finger.box.center())
             and polygon.inside(finger.box.center())]
    return found[0] if len(found) == 1 else None


def distances(block, finger, index):
    """The finger's nearer and farther distance along its row to the ends of its diffusion, in database units."""
    edges, box = block.diffusions[index].bbox(), finger.box
    low, high = ((box.left - edges.left, edges.right - box.right) if finger.axis == 0
                 else (box.bottom - edges.bottom, edges.top - box.top))
    return (min(low, high), max(low, high))


def ends(block, rows, table=None):
    """Every row on one diffusion with its end dummies, and a pair's devices at the same distances from its ends.

    The extraction drops the distance of a finger to the ends of its diffusion, so a pair whose
    devices sit unlike there carries an offset that no simulated figure shows. With a table, a row
    of single devices is held to one diffusion only.
    """
    faults, notes = [], []
    on_one, pairs, balanced = 0, 0, 0
    for row in rows:
        place = row.place()
        held = {diffusion_of(block, finger) for finger in row.fingers}
        if None in held or len(held) != 1:
            faults.append(f"the row at {place} lies on {plural(len(held - {None}), 'diffusion')}, so its end dummies do not "
                          f"shield its outer fingers")
            continue
        index = held.pop()
        on_one += 1
        devices = row.devices(block)
        if len(devices) != 2 or devices[0].gate == devices[1].gate or of_singles(block, row, table):
            continue
        pairs += 1
        spans = [sorted(distances(block, finger, index) for finger in device.fingers) for device in devices]
        if len(devices[0].fingers) < LEAST_BALANCED and len(devices[1].fingers) < LEAST_BALANCED:
            if spans[0] != spans[1]:
                notes.append(f"the pair at {place} of {len(devices[0].fingers)} fingers a device cannot balance its ends")
            continue
        if spans[0] != spans[1]:
            apart = [(first, second) for first, second in zip(*spans) if first != second]
            first, second = apart[0]
            faults.append(f"the pair at {place} sits unlike at the ends of its diffusion: {devices[0].name} has a finger "
                          f"{um(first[0])} and {um(first[1])} um from them where {devices[1].name} has "
                          f"{um(second[0])} and {um(second[1])} um")
        else:
            balanced += 1

    if not rows:
        faults.append("no row of gates")
    figure = f"{on_one}/{len(rows)} rows on one diffusion, {balanced}/{pairs} pairs alike at the ends"
    return Result("ends", not faults, figure + "".join(f", {text}" for text in notes + faults))
