from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from roltile import tech
from roltile.check.extract import CheckError, extract_labelled, metal_layers, read as read_layout
from roltile.check.rules import um

# poly, source and drain diffusion and tap reach li through licon
FRONT = ("poly", "sd", "tap")
CONDUCTORS = ("poly", "sd", "tap", "li", "met1", "met2", "met3", "met4", "capm")
IMPLANTS = ("nsdm", "psdm", "nwell", "hvi")

# model by polarity, for gates under hvi and for those outside it
MODELS = {("n", True): "nfet_g5v0d10v5", ("p", True): "pfet_g5v0d10v5",
          ("n", False): "nfet_01v8", ("p", False): "pfet_01v8"}


@dataclass
class Finger:
    """One gate (poly over diff) and the nets on it and on either side; coordinates in database units."""

    box: db.Box
    rectangle: bool
    polarity: str = None
    model: str = None
    gate: int = None
    sides: tuple = ()
    axis: int = None
    width: int = None
    length: int = None
    loop: object = None

    @property
    def centre(self):
        """Doubled centre, so that it stays whole."""
        return (self.box.left + self.box.right, self.box.bottom + self.box.top)

    def along(self):
        return self.centre[self.axis]

    def across(self):
        box = self.box
        return (box.bottom, box.top) if self.axis == 0 else (box.left, box.right)

    def nets(self):
        return {self.gate, *self.sides}

    def idle(self):
        """Source and drain on one net, so that the finger carries no current whatever its gate."""
        return len(self.sides) == 2 and self.sides[0] == self.sides[1]


@dataclass
class Loop:
    """One merged tap polygon: a closed guard ring when it has exactly one hole."""

    polygon: db.Polygon
    kind: str
    implant: str
    net: int

    @property
    def holes(self):
        return self.polygon.holes()

    @property
    def closed(self):
        return self.holes == 1

    def hole(self):
        return db.Polygon(list(self.polygon.each_point_hole(0)))

    def corner(self):
        box = self.polygon.bbox()
        return box.left, box.bottom

    def opening(self):
        """Middle of the first place where an open loop leaves its outline box, or None."""
        box = self.polygon.bbox()
        edge = db.Region(box) - db.Region(box.enlarged(-1, -1))
        mouths = (db.Region(box) - db.Region(self.polygon)) & edge
        if mouths.is_empty():
            return None
        mouth = min((polygon.bbox() for polygon in mouths.each()), key=lambda found: (found.left, found.bottom))
        if mouth.width() >= mouth.height():
            return Fraction(mouth.left + mouth.right, 2), box.top if mouth.top == box.top else box.bottom
        return box.right if mouth.right == box.right else box.left, Fraction(mouth.bottom + mouth.top, 2)


class Block:
    """Gates, tap loops and nets of a flattened block, read from diffusion up to met4."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

        self.layers = metal_layers(self.l2n, self.index, ("diff", "poly", "tap", "licon"))
        self.layers["sd"] = self.layers["diff"] - self.layers["poly"]
        self.l2n.register(self.layers["sd"], "sd")

        self.texts = []
        for metal in tech.METALS:
            for purpose in ("label", "pin"):
                name = f"{metal}.{purpose}"
                self.texts.append((metal, self.l2n.make_text_layer(self.index(name), name)))

        for name in CONDUCTORS:
            self.l2n.connect(self.layers[name])
        self.l2n.connect(self.layers["licon"])
        for name in FRONT:
            self.l2n.connect(self.layers[name], self.layers["licon"])
        self.l2n.connect(self.layers["licon"], self.layers["li"])
        self.circuit, self._labels = extract_labelled(self.l2n, self.layers, self.texts, top.name)

        self.flat = {name: self.region(name) for name in ("diff", "poly", "tap", *IMPLANTS)}
        self.flat["sd"] = (self.flat["diff"] - self.flat["poly"]).merged()
        self.diffusions = list(self.flat["diff"].each())
        self.loops = [self.loop(polygon) for polygon in self.flat["tap"].merged().each()]
        self.fingers = [self.finger(polygon) for polygon in (self.flat["diff"] & self.flat["poly"]).merged().each()]
        for finger in self.fingers:
            finger.loop = self.enclosing(finger.box)

    def index(self, name):
        return self.layout.layer(*tech.LAYERS[name])

    def region(self, name):
        return db.Region(self.top.begin_shapes_rec(self.index(name))).merged()

    def label_count(self):
        count = 0
        for metal in tech.METALS:
            for purpose in ("label", "pin"):
                count += db.Texts(self.top.begin_shapes_rec(self.index(f"{metal}.{purpose}"))).count()
        return count

    def net_at(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], point)
        return None if net is None else net.cluster_id

    def labels(self, net):
        return self._labels.get(net, frozenset())

    def name(self, net):
        labels = self.labels(net)
        return "+".join(sorted(labels)) if labels else "unlabelled"

    def covered(self, shape, name):
        return (db.Region(shape) - self.flat[name]).is_empty()

    def touched(self, shape, name):
        return not (db.Region(shape) & self.flat[name]).is_empty()

    def loop(self, polygon):
        under = [name for name in ("nsdm", "psdm") if self.covered(polygon, name)]
        touched = [name for name in ("nsdm", "psdm") if self.touched(polygon, name)]
        well = self.touched(polygon, "nwell")
        if under == ["psdm"] and touched == ["psdm"] and not well:
            kind, implant = "ptap", "psdm"
        elif under == ["nsdm"] and touched == ["nsdm"] and self.covered(polygon, "nwell"):
            kind, implant = "ntap", "nsdm in an n-well"
        else:
            kind = None
            implant = describe_implant(under, touched, well)
        piece = polygon.decompose_trapezoids(0)[0].bbox()
        return Loop(polygon, kind, implant, self.net_at("tap", piece.center()))

    def enclosing(self, box):
        """The smallest closed loop whose hole holds the whole box, or None."""
        found = [loop for loop in self.loops if loop.closed and (db.Region(box) - db.Region(loop.hole())).is_empty()]
        return min(found, key=lambda loop: loop.hole().area(), default=None)

    def finger(self, polygon):
        box = polygon.bbox()
        finger = Finger(box, polygon.is_box())
        n_under, p_under = self.covered(box, "nsdm"), self.covered(box, "psdm")
        n_touch, p_touch = self.touched(box, "nsdm"), self.touched(box, "psdm")
        well = self.touched(box, "nwell")
        if n_under and not p_touch and not well:
            finger.polarity = "n"
        elif p_under and not n_touch and self.covered(box, "nwell"):
            finger.polarity = "p"
        if finger.polarity:
            finger.model = MODELS[finger.polarity, self.covered(box, "hvi")]

        inside = box.center() if polygon.is_box() else polygon.decompose_trapezoids(0)[0].bbox().center()
        finger.gate = self.net_at("poly", inside)
        if not finger.rectangle:
            return finger

        # the sides that meet source or drain diffusion give the direction of the row
        strips = {
            "left": db.Box(box.left - 1, box.bottom, box.left, box.top),
            "right": db.Box(box.right, box.bottom, box.right + 1, box.top),
            "bottom": db.Box(box.left, box.bottom - 1, box.right, box.bottom),
            "top": db.Box(box.left, box.top, box.right, box.top + 1),
        }
        touching = {side: self.flat["sd"] & db.Region(strip) for side, strip in strips.items()}
        meets = {side: not region.is_empty() for side, region in touching.items()}
        if meets["left"] and meets["right"] and not meets["bottom"] and not meets["top"]:
            finger.axis, ends = 0, ("left", "right")
            finger.width, finger.length = box.height(), box.width()
        elif meets["bottom"] and meets["top"] and not meets["left"] and not meets["right"]:
            finger.axis, ends = 1, ("bottom", "top")
            finger.width, finger.length = box.width(), box.height()
        else:
            return finger
        finger.sides = tuple(self.side_net(touching[side]) for side in ends)
        return finger

    def side_net(self, touching):
        """Net of the diffusion along one side of a gate, probed in the middle of its longest contact."""
        pieces = [polygon.bbox() for polygon in touching.each()]
        piece = max(pieces, key=lambda box: (box.width() * box.height(), -box.left, -box.bottom))
        return self.net_at("sd", db.Point(piece.left + piece.width() // 2, piece.bottom + piece.height() // 2))


def where(x, y):
    return f"({um(x)}, {um(y)}) um"


def centre(finger):
    x, y = finger.centre
    return where(Fraction(x, 2), Fraction(y, 2))


def describe_implant(under, touched, well):
    if not touched:
        return "tap under no implant"
    if len(touched) > 1:
        return "tap under both nsdm and psdm"
    if not under:
        return f"tap only partly under {touched[0]}"
    if under == ["psdm"]:
        return "psdm tap in an n-well"
    if well:
        return "nsdm tap only partly in an n-well"
    return "nsdm tap outside an n-well"


def read(path):
    """The block's gates and tap loops; raises CheckError when there is nothing to check."""
    layout, top = read_layout(path)
    block = Block(layout, top)
    if block.label_count() == 0:
        raise CheckError(f"{path}: no labels on any metal label or pin layer, so no net can be named")
    if not block.fingers:
        raise CheckError(f"{path}: no devices (no poly over diff)")
    return block
