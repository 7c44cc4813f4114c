from roltile.place.grid import bit_label, check_columns, frame


def place(bits, core=17, max_nets=10):
    """Row-order baseline: the middle rows filled from the lower edge, left to right, MSB first."""
    placement = frame(bits, core)
    owners = [bit_label(bit) for bit in range(bits - 1, -1, -1) for _ in range(2 ** bit)]
    sites = [(row, column) for row in range(2, placement.size - 2) for column in range(1, placement.size - 1)]
    for site, owner in zip(sites, owners):
        placement.sites[site] = owner
    check_columns(placement, max_nets)
    return placement
