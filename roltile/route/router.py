import math
from dataclasses import dataclass

import klayout.db as db

from roltile import tech
from roltile.layout import Box, add

# cut layer: lower metal, upper metal, cut size, cut space, lower and upper end enclosure, lower and upper side enclosure
VIAS = {
    "via": ("met1", "met2", "via_size", "via_space", "met1_enclose_via_end", "met2_enclose_via_end", "met1_enclose_via", "met2_enclose_via"),
    "via2": ("met2", "met3", "via2_size", "via2_space", "met2_enclose_via2_end", "met3_enclose_via2_end", "met2_enclose_via2", "met3_enclose_via2"),
    "via3": ("met3", "met4", "via3_size", "via3_space", "met3_enclose_via3_end", "met4_enclose_via3", "met3_enclose_via3", "met4_enclose_via3"),
}
SPACING = {"met1": "met1_space", "met2": "met2_space", "met3": "met3_space", "met4": "met4_space"}
WIDTH = {"met1": "met1_width", "met2": "met2_width", "met3": "met3_width", "met4": "met4_width"}
AREA = {"met1": "met1_area", "met2": "met2_area", "met3": "met3_area", "met4": "met4_area"}


class RouteError(ValueError):
    pass


@dataclass(frozen=True)
class Request:
    net: str
    layer: str
    width: float
    space: float


class Router:
    """A track router: each layer has a fixed track pitch, and every wire's centre line sits on a track.

    Every shape is checked against the shapes of other nets on its layer at the larger of the
    two requests' spacings, corner to corner as the straight-line distance, before anything of
    the request is drawn. A request that cannot be drawn raises RouteError naming its net.
    """

    def __init__(self, cell, pitches):
        for layer, pitch in pitches.items():
            if layer not in SPACING:
                raise RouteError(f"layer: {layer!r} is no routing layer")
            if not tech.on_grid(pitch) or pitch <= 0:
                raise RouteError(f"{layer}: track pitch {pitch} um is off the {tech.GRID} um grid")
        self.cell = cell
        self.pitches = dict(pitches)
        self.shapes = {layer: {} for layer in SPACING}

    def _region(self, layer, net, space):
        return self.shapes[layer].setdefault(net, {}).setdefault(space, db.Region())

    def obstacle(self, net, layer, box, space=None):
        """A shape drawn by someone else that the router must respect."""
        space = tech.rule(SPACING[layer]) if space is None else space
        self._region(layer, net, space).insert(box.dbox())

    def _check(self, request, box):
        shape = db.Region(box.dbox())
        for other, regions in self.shapes[request.layer].items():
            if other == request.net:
                continue
            for space, region in regions.items():
                distance = tech.dbu(max(space, request.space))
                near = region.interacting(db.Region(box.dbox().enlarged(distance, distance)))
                if near.is_empty():
                    continue
                if not near.interacting(shape).is_empty() or not near.separation_check(shape, distance).is_empty():
                    raise RouteError(f"{request.net}: {request.layer} wire {box} comes within {max(space, request.space)} um of net {other}")

    def _draw(self, request, box):
        add(self.cell, request.layer, box)
        self._region(request.layer, request.net, request.space).insert(box.dbox())
        return box

    def _commit(self, planned):
        """Checks every planned (request, box) first, then draws them all."""
        for request, box in planned:
            self._check(request, box)
        return [self._draw(request, box) for request, box in planned]

    def _request(self, net, layer, width, space):
        if layer not in SPACING:
            raise RouteError(f"{net}: {layer!r} is no routing layer")
        space = tech.rule(SPACING[layer]) if space is None else space
        if width < tech.rule(WIDTH[layer]) - 1e-9:
            raise RouteError(f"{net}: {layer} width {width} um is under {tech.RULES[WIDTH[layer]].name}")
        if space < tech.rule(SPACING[layer]) - 1e-9:
            raise RouteError(f"{net}: {layer} spacing {space} um is under {tech.RULES[SPACING[layer]].name}")
        if not tech.on_grid(width / 2):
            raise RouteError(f"{net}: {layer} width {width} um is not drawn about a grid centre line")
        return Request(net, layer, width, space)

    def _on_track(self, request, value):
        pitch = self.pitches.get(request.layer, tech.GRID)
        steps = value / pitch
        if abs(steps - round(steps)) > 1e-6:
            raise RouteError(f"{request.net}: {request.layer} centre line at {value} um is off its {pitch} um tracks")

    def _segments(self, request, points):
        if len(points) < 2:
            raise RouteError(f"{request.net}: a path needs two points")
        for x, y in points:
            if not (tech.on_grid(x) and tech.on_grid(y)):
                raise RouteError(f"{request.net}: point ({x}, {y}) is off the {tech.GRID} um grid")
        half = request.width / 2
        boxes = []
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise RouteError(f"{request.net}: segment ({x0}, {y0}) to ({x1}, {y1}) is not Manhattan")
            if x0 == x1:
                self._on_track(request, x0)
            else:
                self._on_track(request, y0)
            boxes.append(Box(round(min(x0, x1) - half, 3), round(min(y0, y1) - half, 3), round(max(x0, x1) + half, 3), round(max(y0, y1) + half, 3)))
        return boxes

    def path(self, net, layer, points, width, space=None):
        """Point-to-point wire through Manhattan points; the ends are squared by half the width."""
        request = self._request(net, layer, width, space)
        return self._commit([(request, box) for box in self._segments(request, points)])

    def stack(self, net, cuts, x, y):
        """Cuts of several via layers on one spot, each with its own landings."""
        for cut in cuts:
            self.via(net, cut, x, y)

    def box(self, net, layer, box, space=None):
        """A plain rectangle, such as a plane, checked like a wire."""
        request = self._request(net, layer, min(box.width, box.height), space)
        return self._commit([(request, box)])[0]

    def bundle(self, nets, layer, axis, positions, spans, width, space=None):
        """Parallel lines, one a net, along axis "x" or "y" at the given track positions.

        spans holds each line's (start, end) along the axis. Lines of one bundle must keep the
        request's spacing to each other, and every line is checked like a path.
        """
        if axis not in ("x", "y"):
            raise RouteError(f"{', '.join(nets)}: axis {axis!r} is neither x nor y")
        if not (len(nets) == len(positions) == len(spans)) or not nets:
            raise RouteError(f"{', '.join(nets)}: {len(nets)} nets, {len(positions)} positions and {len(spans)} spans")
        requests = [self._request(net, layer, width, space) for net in nets]
        ordered = sorted(zip(positions, nets))
        for (first, net_a), (second, net_b) in zip(ordered, ordered[1:]):
            if second - first < width + requests[0].space - 1e-9:
                raise RouteError(f"{net_b}: {layer} line at {second} um is within {requests[0].space} um of {net_a}")
        planned = []
        for request, position, (start, end) in zip(requests, positions, spans):
            points = [(position, start), (position, end)] if axis == "y" else [(start, position), (end, position)]
            planned += [(request, box) for box in self._segments(request, points)]
        return self._commit(planned)

    def via(self, net, cut, x, y, columns=1, rows=1, lower=None, upper=None):
        """An array of cuts centred on (x, y) with its landings, which join the net on both metals.

        A given landing must hold the cuts with the side enclosure of both metals; vias are
        placed freely and keep no track.
        """
        planned, cuts = self._plan_via(net, cut, x, y, columns, rows, lower, upper)
        landings = self._commit(planned)
        self._cut(cut, cuts)
        return cuts[0], landings

    def stack(self, net, cuts, x, y):
        """Cuts of several via layers on one spot, each with its own landings, checked before any is drawn."""
        plans = [(cut, self._plan_via(net, cut, x, y)) for cut in cuts]
        self._commit([entry for _, (planned, _) in plans for entry in planned])
        for cut, (_, boxes) in plans:
            self._cut(cut, boxes)

    def _plan_via(self, net, cut, x, y, columns=1, rows=1, lower=None, upper=None):
        if cut not in VIAS:
            raise RouteError(f"{net}: {cut!r} is no via layer")
        bottom, top, size, space, lower_end, upper_end, lower_side, upper_side = VIAS[cut]
        size, space = tech.rule(size), tech.rule(space)
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        left, base = tech.snap(x - span_x / 2), tech.snap(y - span_y / 2)
        cuts = Box(left, base, round(left + span_x, 3), round(base + span_y, 3))
        planned = []
        for metal, end, side, given in ((bottom, lower_end, lower_side, lower), (top, upper_end, upper_side, upper)):
            least = cuts.grown(tech.rule(side))
            if given is not None and not (given.left <= least.left and given.bottom <= least.bottom
                                          and given.right >= least.right and given.top >= least.top):
                raise RouteError(f"{net}: {metal} landing {given} does not hold the {cut} cuts with {tech.RULES[side].name}")
            landing = given or _least_area(metal, cuts.grown(tech.rule(end)))
            planned.append((Request(net, metal, min(landing.width, landing.height), tech.rule(SPACING[metal])), landing))
        boxes = [Box(round(left + column * (size + space), 3), round(base + row * (size + space), 3),
                     round(left + column * (size + space) + size, 3), round(base + row * (size + space) + size, 3))
                 for column in range(columns) for row in range(rows)]
        return planned, (cuts, boxes)

    def _cut(self, cut, cuts):
        for box in cuts[1]:
            add(self.cell, cut, box)


def _least_area(metal, box):
    """A landing grown evenly until it holds the metal's least area."""
    while box.width * box.height < tech.rule(AREA[metal]) - 1e-9:
        box = box.grown(tech.GRID)
    return box


def least_pitch(layer, width, space=None):
    space = tech.rule(SPACING[layer]) if space is None else space
    return round(math.ceil((width + space) / tech.GRID - 1e-6) * tech.GRID, 3)
