from pathlib import Path

import klayout.db as db

from roltile import tech


class CheckError(Exception):
    pass


GDS_HEADER = b"\x00\x06\x00\x02"

# lower metal, cut and upper metal, with via3 split by capm into its two kinds
CUTS = (
    ("li", "mcon", "met1"),
    ("met1", "via", "met2"),
    ("met2", "via2", "met3"),
    ("met3", "via3_off", "met4"),
    ("capm", "via3_on", "met4"),
)

CONDUCTORS = ("li", "met1", "met2", "met3", "met4", "capm")


def read(path):
    """The flattened top cell of a GDS file, as (layout, cell)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with path.open("rb") as handle:
        head = handle.read(len(GDS_HEADER))
    if not head:
        raise CheckError(f"{path}: empty file")
    if head != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS stream")

    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(str(path), options)
    except Exception as error:
        reason = str(error).split(" in Layout.read")[0].split(", in file")[0].strip()
        raise CheckError(f"{path}: unreadable GDS ({reason})") from error
    if abs(layout.dbu - tech.DBU) > 1e-12:
        raise CheckError(f"{path}: database unit {layout.dbu} um, the checker works in {tech.DBU} um")

    tops = list(layout.top_cells())
    if not tops:
        raise CheckError(f"{path}: no cells")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path}: {len(tops)} top cells ({names}) where one block is expected")
    top = tops[0]
    top.flatten(True)
    return layout, top


def metal_layers(l2n, index, names=()):
    """Polygon layers of li up to met4 and capm, and any more names, with via3 split by capm into its two kinds."""
    layers = {}
    for name in (*names, "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "capm"):
        layers[name] = l2n.make_polygon_layer(index(name), name)
    layers["via3_on"] = layers["via3"] & layers["capm"]
    layers["via3_off"] = layers["via3"] - layers["capm"]
    l2n.register(layers["via3_on"], "via3_on")
    l2n.register(layers["via3_off"], "via3_off")
    return layers


def extract_labelled(l2n, layers, texts, name):
    """Joins the metals through their cuts and the labels to their metals, extracts, and names the nets.

    Returns the top circuit and each net's set of label strings by cluster id.
    """
    for lower, cut, upper in CUTS:
        l2n.connect(layers[cut])
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    for metal, text_layer in texts:
        l2n.connect(layers[metal], text_layer)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(name)
    labels = {}
    for net in circuit.each_net():
        names = set()
        for _, text_layer in texts:
            index = l2n.layer_index(text_layer)
            names.update(text.string for text in l2n.texts_of_net(net, index, True).each())
        labels[net.cluster_id] = frozenset(names)
    return circuit, labels


class Extraction:
    """Nets of the flattened block, with the labels that name them."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

        self.layers = metal_layers(self.l2n, self.index)

        self.texts = {}
        for metal in tech.METALS:
            for purpose in ("label", "pin"):
                name = f"{metal}.{purpose}"
                self.texts[name] = (metal, self.l2n.make_text_layer(self.index(name), name))

        for name in CONDUCTORS:
            self.l2n.connect(self.layers[name])
        self.circuit, self._labels = extract_labelled(self.l2n, self.layers, list(self.texts.values()), top.name)

    def index(self, name):
        return self.layout.layer(*tech.LAYERS[name])

    def raw(self, name):
        """Shapes of a layer as drawn, not merged."""
        region = db.Region(self.top.begin_shapes_rec(self.index(name)))
        region.merged_semantics = False
        return region

    def label_count(self):
        count = 0
        for name in self.texts:
            count += db.Texts(self.top.begin_shapes_rec(self.index(name))).count()
        return count

    def nets(self):
        return list(self.circuit.each_net())

    def net(self, cluster_id):
        return self.circuit.net_by_cluster_id(cluster_id)

    def net_at(self, layer, point):
        return self.l2n.probe_net(self.layers[layer], point)

    def labels(self, net):
        return self._labels.get(net.cluster_id, frozenset())

    def polygons(self, net, layer):
        return self.l2n.shapes_of_net(net, self.layers[layer], True)
