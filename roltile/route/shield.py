from dataclasses import dataclass

from roltile import tech
from roltile.layout import Box

SHIELD_WIDTH = 0.5
PLANE_MARGIN = 0.5
TIE_PITCH = 2.0


@dataclass
class Track:
    pin: Box
    via2_y: float


def track(router, caps, x, end, net="top", ground="vss"):
    """The spine and the top track down to `end`, with grounded met4 lines beside it and a met3 plane below.

    The shield lines close under the track's end, and the track drops there to met2 through an
    island in the plane.
    """
    width = caps.spine_width
    half = width / 2
    space = tech.rule("met4_space")
    router.path(net, "met4", [(x, caps.spine_top), (x, end)], width)

    # shield lines from under the ring down round the track's end
    offset = round(half + space + SHIELD_WIDTH / 2, 3)
    left, right = round(x - offset, 3), round(x + offset, 3)
    start = round(caps.shield_top - SHIELD_WIDTH / 2, 3)
    bottom = round(end - half - space - SHIELD_WIDTH / 2, 3)
    router.path(ground, "met4", [(left, start), (left, bottom), (right, bottom), (right, start)], SHIELD_WIDTH)

    # island under the track's end: via3 from the track, via2 down to met2
    via2_y = round(end - 0.5, 3)
    reach = round(tech.rule("via3_size") / 2 + tech.rule("met3_enclose_via3_end"), 3)
    island = Box(round(x - reach, 3), round(via2_y - reach, 3), round(x + reach, 3), round(end + reach, 3))
    router.via(net, "via3", x, end, lower=island)
    router.via(net, "via2", x, via2_y, upper=island)

    # plane from capm.11 under the ring down to the island, tied to the shields and the ring
    plane = Box(round(left - SHIELD_WIDTH / 2 - PLANE_MARGIN, 3), round(island.top + tech.rule("met3_space_wide"), 3),
                round(right + SHIELD_WIDTH / 2 + PLANE_MARGIN, 3), caps.plane_top)
    router.box(ground, "met3", plane)
    router.box(ground, "met3", Box(caps.ring_plate.left, plane.top, min(plane.right, caps.ring_plate.right), caps.ring_plate.bottom))
    y = round(plane.top - 0.4, 3)
    while y > plane.bottom + 0.4:
        for position in (left, right):
            router.via(ground, "via3", position, y)
        y = round(y - TIE_PITCH, 3)

    pin = Box(round(x - half, 3), round(end - half, 3), round(x + half, 3), round(end + half, 3))
    return Track(pin, via2_y)
