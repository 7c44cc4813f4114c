from dataclasses import dataclass

from roltile import tech
from roltile.layout import Box, DrawError, add, check_size, cut_array

MODEL = "sky130_fd_pr__cap_mim_m3_1"


@dataclass
class MimUnit:
    cell: object
    capm: Box
    plate: Box
    strip: Box
    via2: Box
    strap: Box
    bitline_width: float
    tie: Box = None


def _check(name, value, least, centred=False):
    check_size(name, value)
    if centred and not tech.on_grid(value / 2):
        raise DrawError(f"{name}: {value} um is drawn about the centre, so it must be an even number of {tech.GRID} um steps")
    if value < least - 1e-9:
        raise DrawError(f"{name}: {value} um is under the least {least} um")


def draw(layout, name="mim_unit", size=4.0, strip=0.45, strap=2.0, bitline_x=0.0, kit=tech.KIT):
    """One cap_mim_m3_1 unit centred on the origin, bottom plate reached from below on met2.

    The plate's via2 sits on a strip beyond the capm edge, because Magic holds via2 clear of
    capm (capm.8) and the kit's deck does not. With bitline_x None the strip carries no via2.
    """
    tech.check_kit(kit)
    _check("size", size, tech.rule("capm_width"), centred=True)
    least_strap = max(tech.rule("met4_width"), tech.rule("via3_size") + 2 * tech.rule("met4_enclose_via3"))
    _check("strap", strap, least_strap, centred=True)
    if bitline_x is not None:
        check_size("bitline_x", bitline_x)
    least_strip = tech.rule("capm_space_via2") + tech.rule("via2_size") + tech.rule("met3_enclose_via2_end") - tech.rule("met3_enclose_capm")
    _check("strip", strip, least_strip)

    cell = layout.create_cell(name)
    half = size / 2
    capm = add(cell, "capm", Box(-half, -half, half, half))

    # bottom plate with its via2 strip
    enclosure = tech.rule("met3_enclose_capm")
    plate = add(cell, "met3", Box(-half - enclosure, round(-half - enclosure - strip, 3), half + enclosure, half + enclosure))
    strip_box = Box(plate.left, plate.bottom, plate.right, round(-half - enclosure, 3))
    via_size = tech.rule("via2_size")
    bitline_width = via_size + 2 * tech.rule("met2_enclose_via2")
    if bitline_x is None:
        strap_box = _top_plate(cell, size, strap)
        return MimUnit(cell, capm, plate, strip_box, None, strap_box, bitline_width)
    via_bottom = round(plate.bottom + tech.rule("met3_enclose_via2_end"), 3)
    via_left = round(bitline_x - via_size / 2, 3)
    if via_left < plate.left + tech.rule("met3_enclose_via2_end") - 1e-9 or via_left + via_size > plate.right - tech.rule("met3_enclose_via2_end") + 1e-9:
        raise DrawError(f"bitline_x: {bitline_x} um puts the via2 off the plate strip")
    via2 = add(cell, "via2", Box(via_left, via_bottom, round(via_left + via_size, 3), round(via_bottom + via_size, 3)))
    if capm.bottom - via2.top < tech.rule("capm_space_via2") - 1e-9:
        raise DrawError(f"strip: {strip} um leaves via2 within {tech.rule('capm_space_via2')} um of capm")

    strap_box = _top_plate(cell, size, strap)
    return MimUnit(cell, capm, plate, strip_box, via2, strap_box, bitline_width)


def _top_plate(cell, size, strap):
    """via3 array on the capm under a met4 strap across the unit."""
    half, strap_half = size / 2, strap / 2
    if strap > size:
        raise DrawError(f"strap: {strap} um is wider than the capm")
    via3_area = Box(-half, -strap_half, half, strap_half)
    inset = max(tech.rule("capm_enclose_via3"), tech.rule("met4_enclose_via3"))
    cut_array(cell, "via3", via3_area, tech.rule("via3_size"), tech.rule("via3_space"), inset, tech.rule("met4_enclose_via3"))
    return add(cell, "met4", Box(-half, -strap_half, half, strap_half))
