from roltile.check.array import find
from roltile.check.expect import Expect, read as read_expect
from roltile.check.extract import CheckError, Extraction, read as read_layout
from roltile.check.rules import Result, check_all


def trace(design_path, gds_path):
    """The block's top cell, its nets and its traced array; raises CheckError or DesignError when it cannot run."""
    expect = read_expect(design_path)
    layout, top = read_layout(gds_path)
    extraction = Extraction(layout, top)
    if extraction.label_count() == 0:
        raise CheckError(f"{gds_path}: no labels on any metal label or pin layer, so no net can be named")
    return top, extraction, find(extraction, expect)


def run(design_path, gds_path):
    """Block name and the results of every check; raises CheckError or DesignError when it cannot run."""
    top, extraction, array = trace(design_path, gds_path)
    return top.name, check_all(extraction, array)


__all__ = ["CheckError", "Expect", "Extraction", "Result", "check_all", "find", "read_expect", "read_layout", "run", "trace"]
