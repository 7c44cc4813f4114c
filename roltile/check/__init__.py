from roltile import design
from roltile.check import devices, ends, pair, ports, ring
from roltile.check.array import find
from roltile.check.expect import Expect, read as read_expect
from roltile.check.extract import CheckError, Extraction, read as read_layout
from roltile.check.rules import Result, check_all

# sections of a comparator table, any of which sends it to the group checks
GROUPS = ("input_pair", "tail_mirror", "load_pair")


def trace(design_path, gds_path):
    """The block's top cell, its nets and its traced array; raises CheckError or DesignError when it cannot run."""
    expect = read_expect(design_path)
    layout, top = read_layout(gds_path)
    extraction = Extraction(layout, top)
    if extraction.label_count() == 0:
        raise CheckError(f"{gds_path}: no labels on any metal label or pin layer, so no net can be named")
    return top, extraction, find(extraction, expect)


def check_groups(design_path, gds_path):
    """Block name and the results of the guard-ring and pair checks on the comparator's matched groups."""
    table = design.comparator(design_path)
    block = devices.read(gds_path)
    found = pair.rows(block)
    return block.top.name, [ring.rings(block), pair.centroids(block, found, table), pair.dummies(block, found),
                            pair.sizes(block, found, table), ends.ends(block, found, table),
                            ports.ports(block, found, table)]


def run(design_path, gds_path):
    """Block name and the results of every check; raises CheckError or DesignError when it cannot run."""
    table = design.load(design_path)
    if "array" in table:
        top, extraction, array = trace(design_path, gds_path)
        return top.name, check_all(extraction, array)
    if any(name in table for name in GROUPS):
        return check_groups(design_path, gds_path)
    raise design.DesignError(f"{design_path}: the table holds neither [array] nor any of the comparator's groups "
                             f"({', '.join(GROUPS)})")


__all__ = ["CheckError", "Expect", "Extraction", "Result", "check_all", "check_groups", "find", "read_expect",
           "read_layout", "run", "trace"]
