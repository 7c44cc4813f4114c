from dataclasses import dataclass

from roltile import tech
from roltile.layout import Box, DrawError, add, check_size, cut_row

KINDS = ("ptap", "ntap")
HEIGHT = 0.41


@dataclass
class Tap:
    cell: object
    kind: str
    tap: Box
    implant: Box
    metal: Box


def draw(layout, kind, length, name=None, kit=tech.KIT):
    """A horizontal tap strip from x = 0 to `length`, contacted up to met1.

    A ptap (psdm) ties the substrate, an ntap (nsdm) an n-well that the caller draws around it.
    """
    tech.check_kit(kit)
    if kind not in KINDS:
        raise DrawError(f"kind: unknown tap {kind!r}")
    check_size("length", length)
    contact = tech.rule("licon_size")
    least = contact + 2 * tech.rule("tap_enclose_licon_end")
    if length < least - 1e-9:
        raise DrawError(f"length: {length} um is under the {least} um that one contact needs ({tech.RULES['tap_enclose_licon_end'].name})")

    cell = layout.create_cell(name or f"{kind}_{length:g}".replace(".", "p"))
    tap = add(cell, "tap", Box(0.0, 0.0, length, HEIGHT))
    implant = add(cell, "psdm" if kind == "ptap" else "nsdm", tap.grown(tech.rule("implant_enclose_diff")))

    bottom = round((HEIGHT - contact) / 2, 3)
    top = round(bottom + contact, 3)
    xs = cut_row(0.0, length, contact, tech.rule("licon_space"), tech.rule("tap_enclose_licon_end"))
    for x in xs:
        add(cell, "licon", Box(x, bottom, round(x + contact, 3), top))
    li_end = tech.rule("li_enclose_licon_end")
    li = add(cell, "li", Box(round(xs[0] - li_end, 3), bottom, round(xs[-1] + contact + li_end, 3), top))

    mcon = tech.rule("mcon_size")
    mcons = cut_row(li.left, li.right, mcon, tech.rule("mcon_space"), 0.0)
    for x in mcons:
        add(cell, "mcon", Box(x, bottom, round(x + mcon, 3), top))
    side = tech.rule("met1_enclose_mcon")
    end = tech.rule("met1_enclose_mcon_end")
    metal = add(cell, "met1", Box(round(mcons[0] - end, 3), round(bottom - side, 3), round(mcons[-1] + mcon + end, 3), round(top + side, 3)))
    return Tap(cell, kind, tap, implant, metal)
