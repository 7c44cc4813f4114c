import pytest

from roltile import build, tech
from roltile.blocks import cdac, switch
from roltile.devices import mim, mos, tap
from roltile.layout import DrawError, new_layout

NMOS, PMOS = mos.MODELS
KINDS = [NMOS, PMOS]


def least_strip():
    return round(tech.rule("capm_space_via2") + tech.rule("via2_size") + tech.rule("met3_enclose_via2_end") - tech.rule("met3_enclose_capm"), 3)


def least_tap():
    return round(tech.rule("licon_size") + 2 * tech.rule("tap_enclose_licon_end"), 3)


def under(value):
    return round(value - tech.GRID, 3)


# mos

@pytest.mark.parametrize("kind", KINDS)
def test_mos_least_length(kind):
    mos.draw(new_layout(), kind, 0.42, 0.5)
    with pytest.raises(DrawError, match=r"^l: "):
        mos.draw(new_layout(), kind, 0.42, 0.495)


@pytest.mark.parametrize("kind", KINDS)
def test_mos_least_width(kind):
    mos.draw(new_layout(), kind, 0.42, 0.5)
    with pytest.raises(DrawError, match=r"^w: "):
        mos.draw(new_layout(), kind, 0.415, 0.5)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("name, width, length", [("w", 0.502, 0.5), ("l", 0.42, 0.502), ("w", 1.0001, 0.5)])
def test_mos_off_grid(kind, name, width, length):
    with pytest.raises(DrawError, match=rf"^{name}: .*grid"):
        mos.draw(new_layout(), kind, width, length)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("name, width, length", [("w", "1.0", 0.5), ("w", True, 0.5), ("l", 0.42, None), ("w", float("nan"), 0.5)])
def test_mos_not_a_number(kind, name, width, length):
    with pytest.raises(DrawError, match=rf"^{name}: "):
        mos.draw(new_layout(), kind, width, length)


def test_mos_infinite_width():
    with pytest.raises(DrawError, match=r"^w: "):
        mos.draw(new_layout(), NMOS, float("inf"), 0.5)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("fingers", [0, -1, 2.0, 2.5, True, False, "2", None])
def test_mos_fingers(kind, fingers):
    with pytest.raises(DrawError, match=r"^fingers: "):
        mos.draw(new_layout(), kind, 0.42, 0.5, fingers)


@pytest.mark.parametrize("kind", KINDS)
def test_mos_one_finger(kind):
    assert mos.draw(new_layout(), kind, 0.42, 0.5, 1).fingers == 1


@pytest.mark.parametrize("kind", ["nfet", "nfet_01v8", "", None])
def test_mos_unknown_kind(kind):
    with pytest.raises(DrawError, match=r"^kind: "):
        mos.draw(new_layout(), kind, 0.42, 0.5)


# mim

def test_mim_least_size():
    least = tech.rule("capm_width")
    assert least == 1.0
    mim.draw(new_layout(), size=least, strap=0.5)
    with pytest.raises(DrawError, match=r"^size: "):
        mim.draw(new_layout(), size=under(least), strap=0.5)


def test_mim_least_strip():
    least = least_strip()
    unit = mim.draw(new_layout(), strip=least)
    assert abs(unit.strip.height - least) < 1e-9
    with pytest.raises(DrawError, match=r"^strip: "):
        mim.draw(new_layout(), strip=under(least))


@pytest.mark.parametrize("name", ["size", "strip", "strap", "bitline_x"])
@pytest.mark.parametrize("value", [4.002, "4", float("nan")], ids=["off_grid", "string", "nan"])
def test_mim_bad_number(name, value):
    with pytest.raises(DrawError, match=rf"^{name}: "):
        mim.draw(new_layout(), **{name: value})


def test_mim_strap_under_met4_width():
    with pytest.raises(DrawError, match=r"^strap: "):
        mim.draw(new_layout(), strap=under(tech.rule("met4_width")))


def test_mim_least_strap():
    least = tech.rule("via3_size") + 2 * tech.rule("met4_enclose_via3")
    mim.draw(new_layout(), strap=round(least, 3))
    with pytest.raises(DrawError, match=r"^strap: "):
        mim.draw(new_layout(), strap=tech.rule("met4_width"))


def test_mim_strap_wider_than_capm():
    mim.draw(new_layout(), size=2.0, strap=2.0)
    with pytest.raises(DrawError, match=r"^strap: "):
        mim.draw(new_layout(), size=2.0, strap=2.005)


def test_mim_size_bool():
    with pytest.raises(DrawError, match=r"^size: "):
        mim.draw(new_layout(), size=True, strap=0.5)


# a centred unit of an odd number of grid steps has its edges half a step off the grid
@pytest.mark.parametrize("name, value", [("size", 1.005), ("strap", 0.505)])
def test_mim_odd_steps(name, value):
    with pytest.raises(DrawError, match=rf"^{name}: .*even number"):
        mim.draw(new_layout(), **{name: value})


def test_mim_bitline_off_strip():
    half = 2.0 + tech.rule("met3_enclose_capm") - tech.rule("met3_enclose_via2_end") - tech.rule("via2_size") / 2
    mim.draw(new_layout(), bitline_x=round(half, 3))
    mim.draw(new_layout(), bitline_x=round(-half, 3))
    for x in (round(half + tech.GRID, 3), round(-half - tech.GRID, 3)):
        with pytest.raises(DrawError, match=r"^bitline_x: "):
            mim.draw(new_layout(), bitline_x=x)


# tap

@pytest.mark.parametrize("kind", tap.KINDS)
def test_tap_least_length(kind):
    least = least_tap()
    tap.draw(new_layout(), kind, least)
    with pytest.raises(DrawError, match=r"^length: "):
        tap.draw(new_layout(), kind, under(least))


@pytest.mark.parametrize("kind", tap.KINDS)
@pytest.mark.parametrize("length", [1.002, "1.0", True, float("nan")])
def test_tap_bad_length(kind, length):
    with pytest.raises(DrawError, match=r"^length: "):
        tap.draw(new_layout(), kind, length)


@pytest.mark.parametrize("kind", ["nwell", "Ptap", "", None])
def test_tap_unknown_kind(kind):
    with pytest.raises(DrawError, match=r"^kind: "):
        tap.draw(new_layout(), kind, 1.0)


# wrong kit

def test_check_kit():
    assert tech.check_kit(tech.KIT) == tech.KIT
    with pytest.raises(tech.TechError, match=r"^kit: "):
        tech.check_kit("nokit")


GENERATORS = {
    "mim": lambda table, layout, kit: mim.draw(layout, kit=kit),
    "nmos": lambda table, layout, kit: mos.draw(layout, NMOS, 1.0, kit=kit),
    "pmos": lambda table, layout, kit: mos.draw(layout, PMOS, 1.0, kit=kit),
    "mos_check": lambda table, layout, kit: mos.check(NMOS, 1.0, 0.5, 1, kit=kit),
    "ptap": lambda table, layout, kit: tap.draw(layout, "ptap", 1.0, kit=kit),
    "ntap": lambda table, layout, kit: tap.draw(layout, "ntap", 1.0, kit=kit),
    "mim_unit": lambda table, layout, kit: cdac.mim_unit(layout, table, kit=kit),
    "bp_switch": lambda table, layout, kit: switch.bp_switch(layout, table["bp_switch"], kit=kit),
    "top_reset": lambda table, layout, kit: switch.top_reset(layout, table["top_reset"], kit=kit),
    "build_mim_unit": lambda table, layout, kit: build.build("mim_unit", table, kit=kit),
    "build_bp_switch": lambda table, layout, kit: build.build("bp_switch", table, kit=kit),
    "build_top_reset": lambda table, layout, kit: build.build("top_reset", table, kit=kit),
}


@pytest.mark.parametrize("name", GENERATORS)
def test_generator_kit(name, table):
    GENERATORS[name](table, new_layout(), tech.KIT)
    with pytest.raises(tech.TechError, match=r"^kit: "):
        GENERATORS[name](table, new_layout(), "nokit")


def test_build_main_kit(root, tmp_path, capsys):
    out = tmp_path / "gds"
    assert build.main(["--design", str(root / "designs" / "cdac8.toml"), "--out", str(out), "--kit", "nokit"]) == 1
    assert "kit" in capsys.readouterr().err
    assert list(out.glob("*.gds")) == []
