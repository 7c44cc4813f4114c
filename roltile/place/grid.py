from dataclasses import dataclass, field


class PlaceError(ValueError):
    pass


TERMINATION = "term"
DUMMY = "dummy"


def bit_label(bit):
    return f"b{bit}"


def label_bit(label):
    """The bit index of a label such as b3, None for the termination and dummies."""
    if label.startswith("b") and label[1:].isdigit():
        return int(label[1:])
    return None


@dataclass
class Placement:
    """Labels of the sites of a square array, ring included; (row, column) from the lower left."""

    bits: int
    size: int
    sites: dict = field(default_factory=dict)

    @property
    def centre(self):
        return self.size // 2

    def units(self, label):
        return sorted(site for site, owner in self.sites.items() if owner == label)

    def centroid_offset(self, label):
        """Sum of the sites' offsets from the centre, in sites; zero when the centroid is on the centre."""
        units = self.units(label)
        return (sum(row - self.centre for row, _ in units), sum(column - self.centre for _, column in units))

    def column_nets(self, column):
        """Bits that own a site in a column, each a bit line; the termination unit sits on the vss mesh."""
        return sorted({owner for (row, col), owner in self.sites.items() if col == column and label_bit(owner) is not None})


def check_bits(bits):
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 2 or bits > 16:
        raise PlaceError(f"N = {bits!r} is not a bit count from 2 to 16")


def core_for(bits):
    """The odd core whose middle rows hold exactly the 2^N - 1 binary units."""
    check_bits(bits)
    for core in range(3, 2 ** 9, 2):
        if (core - 2) * core == 2 ** bits - 1:
            return core
    raise PlaceError(f"N = {bits} does not fill the middle rows of any odd square core")


def check_fit(bits, core):
    check_bits(bits)
    if isinstance(core, bool) or not isinstance(core, int) or core < 3 or core % 2 == 0:
        raise PlaceError(f"core: {core!r} is not an odd whole number of at least 3")
    if (core - 2) * core != 2 ** bits - 1:
        raise PlaceError(f"N = {bits} does not fit the {core} x {core} core: its middle rows hold "
                         f"{(core - 2) * core} sites for {2 ** bits - 1} binary units")


def frame(bits, core):
    """Ring and edge rows of an array: the dummies, the termination unit and its partner dummy.

    The termination unit sits at the end of the first core row next to the spine side, and its
    point-symmetric partner is a dummy. The middle rows are left empty for the bits.
    """
    check_fit(bits, core)
    size = core + 2
    placement = Placement(bits, size)
    last = size - 1
    for row in range(size):
        for column in range(size):
            if row in (0, last) or column in (0, last) or row in (1, last - 1):
                placement.sites[(row, column)] = DUMMY
    placement.sites[(1, last - 1)] = TERMINATION
    return placement


def check_columns(placement, limit):
    for column in range(placement.size):
        nets = placement.column_nets(column)
        if len(nets) > limit:
            raise PlaceError(f"column {column}: {len(nets)} bit-line nets ({', '.join(nets)}) over the limit of {limit}")
