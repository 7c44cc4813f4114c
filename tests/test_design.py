import pytest

from roltile import build, design
from roltile.layout import DrawError, new_layout


def test_committed_table(table):
    assert table["bits"] == 8
    assert set(table["unit"]) == {"size", "strip", "strap"}
    assert set(table["bp_switch"]) == {"pre_nmos", "pre_pmos", "out_nmos", "out_pmos"}
    assert set(table["top_reset"]) == {"nmos", "pmos"}
    for group in ("bp_switch", "top_reset"):
        for width, length, fingers in table[group].values():
            assert isinstance(width, float) and isinstance(length, float)
            assert isinstance(fingers, int) and not isinstance(fingers, bool)


def test_good_case(cases, table):
    assert design.cdac8(cases / "design_good.toml") == table


def test_missing_file(tmp_path):
    with pytest.raises(design.DesignError, match="cannot be read"):
        design.cdac8(tmp_path / "absent.toml")


def test_not_toml(cases):
    with pytest.raises(design.DesignError, match="not a valid design table"):
        design.cdac8(cases / "design_garbled.toml")


def test_binary_file(tmp_path):
    path = tmp_path / "cdac8.toml"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(design.DesignError):
        design.cdac8(path)


@pytest.mark.parametrize("case, name", [
    ("design_no_top_reset", "top_reset"),
    ("design_no_out_nmos", "bp_switch.out_nmos"),
    ("design_no_strap", "unit.strap"),
    ("design_size_string", "unit.size"),
    ("design_width_string", "top_reset.nmos.w"),
    ("design_fingers_half", "bp_switch.pre_nmos.fingers"),
])
def test_bad_table(cases, case, name):
    with pytest.raises(design.DesignError, match=rf"^{name}: "):
        design.cdac8(cases / f"{case}.toml")


@pytest.mark.parametrize("text, name", [
    ("unit = 3\n", "unit"),
    ("[unit]\nsize = 4.0\nstrip = 0.45\nstrap = true\n", "unit.strap"),
    ("[bp_switch]\npre_nmos = { w = 1.0, l = 0.5 }\n", "bp_switch.pre_nmos.fingers"),
    ("[bp_switch]\npre_nmos = { w = 1.0, fingers = 2 }\n", "bp_switch.pre_nmos.l"),
    ("[bp_switch]\npre_nmos = 2\n", "bp_switch.pre_nmos"),
    ("[bp_switch]\npre_nmos = { w = 1.0, l = 0.5, fingers = true }\n", "bp_switch.pre_nmos.fingers"),
])
def test_bad_entry(cases, tmp_path, text, name):
    base = (cases / "design_good.toml").read_text()
    section = text.split("\n")[0].strip("[]").split(" =")[0]
    kept = [block for block in base.split("\n\n") if not block.startswith(f"[{section}]")]
    path = tmp_path / "cdac8.toml"
    path.write_text("\n\n".join(kept) + "\n\n" + text)
    with pytest.raises(design.DesignError, match=rf"^{name}: "):
        design.cdac8(path)


@pytest.mark.xfail(strict=True, reason="design.cdac8 casts bits with int(), so 8.5 is read as 8 without a word")
def test_bits_half(cases):
    with pytest.raises(design.DesignError, match=r"^cdac8.bits: "):
        design.cdac8(cases / "design_bits_half.toml")


def test_build_reports_bad_table(cases, tmp_path, capsys):
    out = tmp_path / "gds"
    assert build.main(["--design", str(cases / "design_no_out_nmos.toml"), "--out", str(out)]) == 1
    assert "bp_switch.out_nmos" in capsys.readouterr().err
    assert not out.exists() or list(out.iterdir()) == []


def test_build_unknown_cell(root, tmp_path, capsys):
    assert build.main(["--design", str(root / "designs" / "cdac8.toml"), "--out", str(tmp_path), "no_cell"]) == 1
    assert "no_cell" in capsys.readouterr().err


def test_table_under_the_rules_fails_to_draw(cases):
    table = design.cdac8(cases / "design_good.toml")
    table["top_reset"]["nmos"] = (0.415, 0.5, 2)
    with pytest.raises(DrawError, match=r"^w: "):
        build.build("top_reset", table)
    assert new_layout().cells() == 0
