from roltile.check.devices import centre, where
from roltile.check.rules import Result, listed, plural

# ring of each device polarity, and the supply that each ring sits on
RINGS = {"n": "ptap", "p": "ntap"}
SUPPLIES = {"ptap": "vss", "ntap": "vdd"}


def rings(block):
    """Every tap loop closed and on its supply, and every gate inside a closed ring of its own kind."""
    faults = []
    good = []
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

    kinds = sorted({f"{loop.kind} on {SUPPLIES[loop.kind]}" for loop in good})
    figure = f"{plural(len(good), 'closed ring')}"
    if kinds:
        figure += f" ({', '.join(kinds)})"
    figure += f" round {plural(len(block.fingers), 'gate')}"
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
