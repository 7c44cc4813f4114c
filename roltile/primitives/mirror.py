from roltile import tech
from roltile.devices import mos
from roltile.layout import Box, DrawError, add, add_port
from roltile.place.centroid import symmetric
from roltile.primitives import mos_row
from roltile.primitives.diff_pair import check_device


def output_names(ratios):
    return ["out"] if len(ratios) == 1 else [f"out{index + 1}" for index in range(len(ratios))]


def mirror(layout, device, w, l, reference, ratios, name="mirror", kit=tech.KIT):
    """A diode-connected reference of `reference` fingers and outputs of integer `ratios` to it, interleaved symmetrically.

    Every device is made of two-finger units placed so that its centroid lies on the row's centre,
    with a dummy unit at each end. Terminals: ref (reference drain and all gates, met3), out or
    out1, out2, ... (met3), s (common source, met1) and dummy (the left dummy's gate bar, met1).
    """
    check_device(device)
    mos.check(device, w, l, 1, kit)
    if isinstance(reference, bool) or not isinstance(reference, int) or reference < 2 or reference % 2:
        raise DrawError(f"reference: {reference!r} is not an even number of fingers of at least 2")
    if not isinstance(ratios, (list, tuple)) or not ratios:
        raise DrawError(f"ratios: {ratios!r} is not a list of output ratios")
    for ratio in ratios:
        if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
            raise DrawError(f"ratios: {ratio!r} is not a whole ratio of at least 1")
    outputs = output_names(ratios)
    units = reference // 2
    counts = {"ref": units, **{output: ratio * units for output, ratio in zip(outputs, ratios)}}
    odd = [owner for owner, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise DrawError(f"reference: {reference} fingers give {', '.join(odd)} odd unit counts, and only one device can hold the centre unit")
    row = mos_row.draw(layout, device, w, l, symmetric(counts), {owner: "gate" for owner in counts}, name, kit)

    # the reference's drains joined to their own gate bars
    for (owner, strip), (_, bar) in zip(row.drain_strips, row.gate_bars):
        if owner == "ref":
            add(row.cell, "met1", Box(strip.left, round(strip.top - 0.1, 3), strip.right, round(bar.bottom + 0.1, 3)))

    add_port(row.cell, "met3", "ref", row.drains["ref"])
    for output in outputs:
        add_port(row.cell, "met3", output, row.drains[output])
    add_port(row.cell, "met1", "s", row.source)
    add_port(row.cell, "met1", "dummy", row.ties[0])
    return row
