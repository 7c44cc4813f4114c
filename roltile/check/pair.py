from dataclasses import dataclass
from fractions import Fraction
from itertools import combinations

from roltile import tech
from roltile.check.cuts import held
from roltile.check.devices import centre, where
from roltile.check.ring import RINGS, SUPPLIES
from roltile.check.rules import Result, listed, plural, um

ENDS = {0: ("left", "right"), 1: ("lower", "upper")}
# a row of single devices draws one unit of two fingers for each entry of its order or each of its units
UNIT_FINGERS = 2


@dataclass
class Device:
    """Fingers of one gate net and one pair of source and drain nets."""

    gate: int
    sides: frozenset
    fingers: list
    name: str = ""

    def sums(self):
        """Doubled coordinate sums and the finger count."""
        return (sum(finger.centre[0] for finger in self.fingers), sum(finger.centre[1] for finger in self.fingers),
                len(self.fingers))

    @property
    def diode(self):
        return self.gate in self.sides


@dataclass
class Row:
    """Gates of one ring, read the same way, whose extents across the row overlap; sorted along the row."""

    fingers: list
    axis: int
    loop: object

    def place(self):
        return where(min(finger.box.left for finger in self.fingers), min(finger.box.bottom for finger in self.fingers))

    def polarity(self):
        found = {finger.polarity for finger in self.fingers}
        return found.pop() if len(found) == 1 else None

    def devices(self, block):
        """Every finger that carries current, as devices named by their own side nets and sorted by name."""
        found = {}
        for finger in self.fingers:
            if not finger.idle():
                found.setdefault((finger.gate, frozenset(finger.sides)), []).append(finger)
        devices = [Device(gate, sides, fingers) for (gate, sides), fingers in found.items()]
        shared = frozenset.intersection(*(device.sides for device in devices)) if len(devices) > 1 else frozenset()
        for device in devices:
            # in a block the cells' own nets carry no labels, so a device is known there by its gate
            own = sorted(block.name(net) for net in device.sides - shared if block.labels(net))
            device.name = "/".join(own) if own else f"gate {block.name(device.gate)}"
        return sorted(devices, key=lambda device: (device.name, block.name(device.gate)))


def rows(block):
    groups = {}
    for finger in block.fingers:
        if finger.axis is not None:
            groups.setdefault((id(finger.loop), finger.axis), []).append(finger)

    found = []
    for (_, axis), fingers in groups.items():
        fingers.sort(key=lambda finger: finger.across())
        current, reach = [], None
        for finger in fingers:
            low, high = finger.across()
            if current and low < reach:
                current.append(finger)
                reach = max(reach, high)
                continue
            if current:
                found.append(Row(current, axis, current[0].loop))
            current, reach = [finger], high
        found.append(Row(current, axis, current[0].loop))

    for row in found:
        row.fingers.sort(key=lambda finger: finger.along())
    return sorted(found, key=lambda row: (min(finger.box.bottom for finger in row.fingers),
                                          min(finger.box.left for finger in row.fingers)))


def single(group):
    """Whether a group of the table is a row of single devices rather than a matched group."""
    return "order" in group or "units" in group


def drawn(block, row, table):
    """The table group that the row draws, or None."""
    models = {finger.model for finger in row.fingers}
    model = models.pop() if len(models) == 1 else None
    size = held([(finger.width, finger.length) for finger in row.fingers])
    return match(row.devices(block), model, size, table)


def of_singles(block, row, table):
    if table is None:
        return False
    group = drawn(block, row, table)
    return group is not None and single(table[group])


# centroids

def centroids(block, rows, table=None):
    """Greatest distance between two devices' centroids in a row, exact in fractions of a database unit.

    With a table, a row of single devices is left out, because its devices are not matched.
    """
    faults = []
    worst = None
    singles = 0
    for row in rows:
        if of_singles(block, row, table):
            singles += 1
            continue
        devices = row.devices(block)
        if len(devices) < 2:
            faults.append(f"the row at {row.place()} holds {plural(len(devices), 'device')}, so no centroids to match")
            continue
        for first, second in combinations(devices, 2):
            x1, y1, n1 = first.sums()
            x2, y2, n2 = second.sums()
            # centroids cross-multiplied by both counts; coordinates are doubled
            dx, dy = x1 * n2 - x2 * n1, y1 * n2 - y2 * n1
            scale = 2 * n1 * n2
            offset = Fraction(max(abs(dx), abs(dy)), scale)
            if worst is None or offset > worst[0]:
                worst = (offset, first, second, row, Fraction(dx, scale), Fraction(dy, scale))

    if not rows:
        faults.append("no row of gates")
    apart = f"{plural(singles, 'row')} of single devices not matched" if singles else None
    if worst is None:
        if apart and not faults:
            return Result("centroids", True, f"no matched row, {apart}")
        return Result("centroids", False, ", ".join(faults))
    offset, first, second, row, dx, dy = worst
    figure = f"worst {um(offset)} um ({first.name} against {second.name} in the row at {row.place()})"
    if offset:
        figure += f", {first.name} off {second.name} by ({um(dx)}, {um(dy)}) um"
    if apart:
        figure += f", {apart}"
    return Result("centroids", offset == 0 and not faults, figure + "".join(f", {fault}" for fault in faults))


# dummies

def dummies(block, rows):
    """A dummy at both ends of every row: source and drain on one net, gate on the ring's supply."""
    faults = []
    good = 0
    supplies = set()
    for row in rows:
        polarity = row.polarity()
        if polarity is None:
            faults.append(f"the row at {row.place()} is of no single device kind, so it has no supply for its dummies")
            continue
        supply = SUPPLIES[RINGS[polarity]]
        supplies.add(supply)
        for end, finger in zip(ENDS[row.axis], (row.fingers[0], row.fingers[-1])):
            fault = end_fault(block, row, finger, supply)
            if fault:
                faults.append(f"{end} end of the row at {row.place()} {fault} at {centre(finger)}")
            else:
                good += 1

    if not rows:
        faults.append("no row of gates")
    figure = f"{good}/{2 * len(rows)} row ends on a dummy turned off by {'/'.join(sorted(supplies)) or 'its supply'}"
    return Result("dummies", not faults, figure + "".join(f", {fault}" for fault in faults))


def end_fault(block, row, finger, supply):
    if not finger.idle():
        nets = ", ".join(sorted({block.name(net) for net in finger.nets()}))
        return f"has no dummy (a finger on {nets})"
    net = finger.gate
    if block.labels(net) != {supply}:
        shown = block.name(net) if block.labels(net) else "an unlabelled net"
        return f"has its dummy on {shown} rather than {supply}"
    if row.loop is not None and net != row.loop.net:
        return f"has its dummy on a {supply} net apart from the ring's"
    return None


# sizes

def sizes(block, rows, table):
    """Equal fingers and finger counts in every row, and every row one group of the table.

    A cell named after a group of the table must draw that group, and a block named after none
    must draw every group.
    """
    faults = []
    matched = []
    groups = set()
    for finger in sorted(block.fingers, key=lambda finger: (finger.box.left, finger.box.bottom)):
        if not finger.rectangle:
            faults.append(f"gate at {centre(finger)} is not a rectangle")
        elif finger.axis is None:
            faults.append(f"gate at {centre(finger)} has no source and drain on two opposite sides")

    for row in rows:
        place = row.place()
        size = held([(finger.width, finger.length) for finger in row.fingers])
        if size is None:
            faults.append(f"no finger size held by most of the row at {place}")
        else:
            odd = {}
            for finger in row.fingers:
                if (finger.width, finger.length) != size:
                    odd.setdefault((finger.width, finger.length), []).append(centre(finger))
            for (width, length), places in sorted(odd.items()):
                faults.append(f"{plural(len(places), 'finger')} of W/L {um(width)}/{um(length)} um at {listed(places)} "
                              f"where the rest of the row is {um(size[0])}/{um(size[1])} um")
        models = {finger.model for finger in row.fingers}
        model = models.pop() if len(models) == 1 else None
        if model is None:
            faults.append(f"the row at {place} is of no single device kind")

        devices = row.devices(block)
        group = match(devices, model, size, table)
        paired = group is None or not single(table[group])
        if paired and len(devices) == 2 and devices[0].gate != devices[1].gate:
            first, second = (len(device.fingers) for device in devices)
            if first != second:
                faults.append(f"{devices[0].name} has {first} fingers and {devices[1].name} {second} "
                              f"in the pair at {place}")
            fault = pair_wiring(block, devices)
            if fault:
                faults.append(f"the pair at {place} {fault}")

        counts = " and ".join(f"{device.name} {len(device.fingers)}" for device in devices) or "no device"
        kind = model or "no single kind"
        shown = f"{kind} W/L {um(size[0])}/{um(size[1])} um" if size else kind
        description = f"{shown}, {counts} fingers"
        if group is None:
            faults.append(f"the row at {place} ({description}) matches no group of the table")
        elif block.top.name in table and group != block.top.name:
            faults.append(f"the row at {place} ({description}) draws {group} in the cell {block.top.name}")
        else:
            matched.append(f"{group}: {description}")
            groups.add(group)

    if not rows:
        faults.append("no row of gates")
    elif table and block.top.name not in table:
        missing = [name for name in table if name not in groups]
        if missing:
            faults.append(f"no row of the block {block.top.name} draws {listed(missing)}")
    parts = ["; ".join(matched)] if matched else []
    return Result("sizes", not faults, ", ".join(parts + faults))


def pair_wiring(block, devices):
    """Why two devices do not form a pair (one common source, a drain and a gate name each), or None."""
    first, second = devices
    shared = first.sides & second.sides
    if len(shared) != 1 or first.sides == second.sides:
        nets = " and ".join(", ".join(sorted(block.name(net) for net in device.sides)) for device in devices)
        return f"has no common source and two drains of its own (sides on {nets})"
    names = [block.name(device.gate) for device in devices]
    # two unlabelled gates are told apart by their nets, which differ already
    if names[0] == names[1] and block.labels(first.gate):
        return f"has both gates named {names[0]}"
    return None


def steps(value):
    """A table size in database units, or None when it is not a whole number of them."""
    exact = Fraction(str(value)) / Fraction(str(tech.DBU))
    return int(exact) if exact.denominator == 1 else None


def match(devices, model, size, table):
    """The name of the table group that the row's devices draw, or None.

    A row of single devices is matched by its sizes and by the finger count of each device, one
    device for each owner of its order.
    """
    if model is None or size is None or not devices:
        return None
    counts = [len(device.fingers) for device in devices]
    for name, group in table.items():
        if group["device"] != model or (steps(group["w"]), steps(group["l"])) != size:
            continue
        if single(group):
            if sorted(counts) == unit_counts(group):
                return name
            continue
        if len(devices) != 2:
            continue
        if "fingers" in group:
            # a pair, or a switch of two devices in series on one gate, each to its own drain
            if counts == [group["fingers"]] * 2 and (devices[0].gate != devices[1].gate or series(devices)):
                return name
            continue
        if devices[0].gate != devices[1].gate:
            continue
        diodes = [device for device in devices if device.diode]
        outputs = [device for device in devices if not device.diode]
        if (len(diodes) == 1 and len(diodes[0].fingers) == group["reference"]
                and len(outputs[0].fingers) == group["reference"] * group["ratio"]):
            return name
    return None


def series(devices):
    """Whether two devices on one gate share one side and keep the other apart, as a switch in series does."""
    first, second = devices
    shared = first.sides & second.sides
    return first.gate == second.gate and len(shared) == 1 and first.sides != second.sides and not (first.diode or second.diode)


def unit_counts(group):
    """Finger counts of the devices of a row of single devices, sorted."""
    if "order" in group:
        order = group["order"]
        return sorted(UNIT_FINGERS * order.count(owner) for owner in set(order))
    return [UNIT_FINGERS * group["units"]]
