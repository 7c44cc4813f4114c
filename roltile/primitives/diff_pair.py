from roltile import tech
from roltile.devices import mos
from roltile.layout import DrawError, add_port
from roltile.place.centroid import abba
from roltile.primitives import mos_row


def check_device(device):
    if device not in mos.MODELS:
        raise DrawError(f"device: {device!r} is not one of {', '.join(mos.MODELS)}")


def diff_pair(layout, device, w, l, fingers, name="diff_pair", kit=tech.KIT):
    """Two equal devices of `fingers` fingers, in two-finger units ordered A B B A, with a dummy unit at each row end.

    Terminals ga and gb are the gates (met2), da and db the drains (met3, routed to equal
    lengths), s the common source (met1), which the dummies' drains join, and dummy the left
    dummy's gate bar (met1). The right dummy's gate bar is row.ties[1], and the caller ties both
    to the supply that turns them off.
    """
    check_device(device)
    mos.check(device, w, l, 1, kit)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 4 or fingers % 4:
        raise DrawError(f"fingers: {fingers!r} is not a multiple of 4, so the two-finger units of each device cannot take the order A B B A")
    row = mos_row.draw(layout, device, w, l, abba(fingers // 2), {"A": "ga", "B": "gb"}, name, kit)
    add_port(row.cell, "met2", "ga", row.gates["ga"])
    add_port(row.cell, "met2", "gb", row.gates["gb"])
    add_port(row.cell, "met3", "da", row.drains["A"])
    add_port(row.cell, "met3", "db", row.drains["B"])
    add_port(row.cell, "met1", "s", row.source)
    add_port(row.cell, "met1", "dummy", row.ties[0])
    return row
