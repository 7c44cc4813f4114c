import re

import pytest

from roltile import build, design
from roltile.layout import DrawError


def edited(root, tmp_path, *edits):
    """The committed design table with each (pattern, replacement) applied to exactly one line."""
    text = (root / "designs" / "cdac8.toml").read_text()
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        assert count == 1, f"{pattern!r} matches {count} lines of the committed table"
    path = tmp_path / "cdac8.toml"
    path.write_text(text)
    return path


def test_committed_table(table):
    assert table["bits"] == 8
    assert set(table["unit"]) == {"size", "strip", "strap"}
    assert {"pre_nmos", "pre_pmos", "out_nmos", "out_pmos"} <= set(table["bp_switch"])
    assert set(table["top_reset"]) == {"nmos", "pmos"}
    wiring = table["bp_switch"]["wiring_ff"]
    assert len(wiring) == table["bits"] and all(isinstance(value, float) and value >= 0 for value in wiring)
    devices = [table["bp_switch"][key] for key in ("pre_nmos", "pre_pmos", "out_nmos", "out_pmos")] + list(table["top_reset"].values())
    for width, length, fingers in devices:
        assert isinstance(width, float) and isinstance(length, float)
        assert isinstance(fingers, int) and not isinstance(fingers, bool)


def test_unchanged_copy(root, tmp_path, table):
    assert design.cdac8(edited(root, tmp_path)) == table


def test_missing_file(tmp_path):
    with pytest.raises(design.DesignError, match="cannot be read"):
        design.cdac8(tmp_path / "absent.toml")


def test_folder_for_file(tmp_path):
    with pytest.raises(design.DesignError, match="cannot be read"):
        design.cdac8(tmp_path)


def test_not_toml(cases):
    with pytest.raises(design.DesignError, match="not a valid design table"):
        design.cdac8(cases / "design_garbled.toml")


def test_not_text(tmp_path):
    path = tmp_path / "cdac8.toml"
    path.write_bytes(bytes(range(128, 256)))
    with pytest.raises(design.DesignError):
        design.cdac8(path)


def wiring_line(entries=None, count=8):
    """A wiring_ff line of count capacitances, with the given entries as written."""
    values = [f"{10.0 * (index + 1):g}" for index in range(count)]
    for index, value in (entries or {}).items():
        values[index] = value
    return f"wiring_ff = [{', '.join(values)}]"


BAD_TABLES = {
    "no_top_reset": ("top_reset", [(r"^\[top_reset\]$", "[top_reset_old]")]),
    "no_out_nmos": ("bp_switch.out_nmos", [(r"^out_nmos = .*\n", "")]),
    "no_strap": ("unit.strap", [(r"^strap = .*\n", "")]),
    "size_string": ("unit.size", [(r"^size = (.*)$", r'size = "\1"')]),
    "strap_bool": ("unit.strap", [(r"^strap = .*$", "strap = true")]),
    "width_string": ("top_reset.nmos.w", [(r"^nmos = \{ w = [^,]*,", 'nmos = { w = "5u",')]),
    "fingers_half": ("bp_switch.pre_nmos.fingers", [(r"^(pre_nmos = \{.*fingers = )\d+", r"\g<1>2.5")]),
    "fingers_bool": ("bp_switch.pre_nmos.fingers", [(r"^(pre_nmos = \{.*fingers = )\d+", r"\g<1>true")]),
    "no_fingers": ("bp_switch.pre_nmos.fingers", [(r"^(pre_nmos = \{.*), fingers = \d+", r"\1")]),
    "no_length": ("bp_switch.pre_nmos.l", [(r"^(pre_nmos = \{ w = [^,]*), l = [^,]*", r"\1")]),
    "entry_number": ("bp_switch.pre_nmos", [(r"^pre_nmos = .*$", "pre_nmos = 2")]),
    "section_number": ("unit", [(r"^\[unit\]$", "[unit_old]"), (r"^bits = .*$", r"\g<0>\nunit = 3")]),
    "no_bits": ("cdac8.bits", [(r"^bits = .*\n", "")]),
    "fingers_zero": ("bp_switch.out_nmos.fingers", [(r"^(out_nmos = \{.*fingers = )\d+", r"\g<1>0")]),
    "width_negative": ("top_reset.pmos.w", [(r"^pmos = \{ w = [^,]*,", "pmos = { w = -5.0,")]),
    "pitch_nan": ("array.pitch", [(r"^pitch = .*$", "pitch = nan")]),
    "strip_infinite": ("unit.strip", [(r"^strip = .*$", "strip = inf")]),
    "no_array": ("array", [(r"^\[array\]$", "[array_old]")]),
    "core_half": ("array.core", [(r"^core = .*$", "core = 16.5")]),
    "no_wiring": ("bp_switch.wiring_ff", [(r"^wiring_ff = .*\n", "")]),
    "wiring_short": ("bp_switch.wiring_ff", [(r"^wiring_ff = .*$", wiring_line(count=7))]),
    "wiring_long": ("bp_switch.wiring_ff", [(r"^wiring_ff = .*$", wiring_line(count=9))]),
    "wiring_number": ("bp_switch.wiring_ff", [(r"^wiring_ff = .*$", "wiring_ff = 303.7")]),
    "wiring_string": ("bp_switch.wiring_ff", [(r"^wiring_ff = .*$", 'wiring_ff = "11.75, 17.95"')]),
    "wiring_entry_string": ("bp_switch.wiring_ff[2]", [(r"^wiring_ff = .*$", wiring_line({2: '"32.55"'}))]),
    "wiring_entry_nan": ("bp_switch.wiring_ff[7]", [(r"^wiring_ff = .*$", wiring_line({7: "nan"}))]),
    "wiring_entry_infinite": ("bp_switch.wiring_ff[0]", [(r"^wiring_ff = .*$", wiring_line({0: "inf"}))]),
    "wiring_entry_negative": ("bp_switch.wiring_ff[4]", [(r"^wiring_ff = .*$", wiring_line({4: "-99.3"}))]),
    "wiring_entry_bool": ("bp_switch.wiring_ff[1]", [(r"^wiring_ff = .*$", wiring_line({1: "true"}))]),
    "wiring_entry_list": ("bp_switch.wiring_ff[5]", [(r"^wiring_ff = .*$", wiring_line({5: "[167.95]"}))]),
}


@pytest.mark.parametrize("case", BAD_TABLES)
def test_bad_table(root, tmp_path, case):
    name, edits = BAD_TABLES[case]
    with pytest.raises(design.DesignError, match=rf"^{re.escape(name)}: "):
        design.cdac8(edited(root, tmp_path, *edits))


def test_a_wiring_entry_of_zero_is_allowed(root, tmp_path):
    path = edited(root, tmp_path, (r"^wiring_ff = .*$", wiring_line({0: "0"})))
    assert design.cdac8(path)["bp_switch"]["wiring_ff"] == [0.0] + [10.0 * (index + 1) for index in range(1, 8)]


def test_bits_half(root, tmp_path):
    with pytest.raises(design.DesignError, match=r"^cdac8\.bits: "):
        design.cdac8(edited(root, tmp_path, (r"^bits = .*$", "bits = 8.5")))


def test_build_reports_bad_table(root, tmp_path, capsys):
    path = edited(root, tmp_path, (r"^out_nmos = .*\n", ""))
    out = tmp_path / "gds"
    assert build.main(["--design", str(path), "--out", str(out)]) == 1
    assert "bp_switch.out_nmos" in capsys.readouterr().err
    assert not out.exists() or list(out.iterdir()) == []


def test_build_unknown_cell(root, tmp_path, capsys):
    assert build.main(["--design", str(root / "designs" / "cdac8.toml"), "--out", str(tmp_path), "no_cell"]) == 1
    assert "no_cell" in capsys.readouterr().err


def test_table_under_the_rules_fails_to_draw(root, tmp_path):
    path = edited(root, tmp_path, (r"^nmos = \{ w = [^,]*,", "nmos = { w = 0.415,"))
    with pytest.raises(DrawError, match=r"^w: "):
        build.build("top_reset", design.cdac8(path))


def test_build_reports_a_column_over_its_count(root, tmp_path, capsys):
    path = edited(root, tmp_path, (r"^max_nets = .*$", "max_nets = 2"))
    assert build.main(["--design", str(path), "--out", str(tmp_path / "gds"), "cdac8"]) == 1
    assert "over the limit of 2" in capsys.readouterr().err


# the comparator's table

def comparator_edited(root, tmp_path, *edits):
    text = (root / "designs" / "comparator.toml").read_text()
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.M | re.S)
        assert count == 1, f"{pattern!r} matches {count} places of the committed table"
    path = tmp_path / "comparator.toml"
    path.write_text(text)
    return path


def test_comparator_table(root):
    groups = design.comparator(root / "designs" / "comparator.toml")
    assert set(groups) == {"input_pair", "tail_mirror", "load_pair", "latch_pair", "cross_pmos", "cross_nmos",
                           "latch_pmos", "latch_nmos", "reset_nmos", "reset_pmos"}
    assert groups["latch_pair"]["device"] == "pfet_g5v0d10v5"
    assert set(groups["latch_nmos"]["order"]) == set(design.LATCH_OWNERS)
    assert groups["input_pair"]["device"] == "nfet_g5v0d10v5" and groups["load_pair"]["device"] == "pfet_g5v0d10v5"
    pair = groups["input_pair"]
    # the plan's least area a device, 34 um2
    assert pair["w"] * pair["l"] * pair["fingers"] >= 34.0
    assert isinstance(groups["tail_mirror"]["ratio"], int)


@pytest.mark.parametrize("edit, words", [
    ((r"\[load_pair\].*", ""), "load_pair: missing"),
    ((r'(\[input_pair\]\ndevice = )"nfet_g5v0d10v5"', r'\1"nokit_fet"'), "input_pair.device: "),
    ((r"(\[input_pair\].*?)^w = [^\n]*", r"\1w = 0.0"), "input_pair.w: "),
    ((r"(\[input_pair\].*?)^l = [^\n]*", r"\1l = -1.0"), "input_pair.l: "),
    ((r"(\[input_pair\].*?)^fingers = [^\n]*", r"\1fingers = 8.5"), "input_pair.fingers: "),
    ((r"(\[tail_mirror\].*?)^ratio = [^\n]*", r"\1ratio = 0"), "tail_mirror.ratio: "),
    ((r"(\[tail_mirror\].*?)^reference = [^\n]*\n", r"\1"), "tail_mirror.reference: missing"),
    ((r"(\[load_pair\].*?)^w = [^\n]*", r'\1w = "2.5"'), "load_pair.w: "),
    ((r"\[input_pair\]", "[input_pair"), "not a valid design table"),
    ((r"(\[latch_pmos\].*?)^order = [^\n]*", r'\1order = ["tail", "spare"]'), "latch_pmos.order: 'spare'"),
    ((r"(\[latch_nmos\].*?)^order = [^\n]*", r'\1order = ["tail"]'), "latch_nmos.order: no unit for 'reset_a'"),
    ((r"(\[latch_nmos\].*?)^order = [^\n]*", r'\1order = "tail"'), "latch_nmos.order: "),
    ((r"(\[reset_pmos\].*?)^fingers = [^\n]*", r"\1fingers = 0"), "reset_pmos.fingers: "),
])
def test_comparator_table_refused(root, tmp_path, edit, words):
    with pytest.raises(design.DesignError, match=re.escape(words)):
        design.comparator(comparator_edited(root, tmp_path, edit))


def test_build_reports_bad_comparator_table(root, tmp_path, capsys):
    path = comparator_edited(root, tmp_path, (r"\[tail_mirror\].*?(?=\[load_pair\])", ""))
    assert build.main(["--comparator", str(path), "--out", str(tmp_path / "gds"), "input_pair"]) == 1
    assert "tail_mirror: missing" in capsys.readouterr().err


def test_build_of_cdac8_cells_reads_no_comparator_table(root, tmp_path):
    assert build.main(["--comparator", str(tmp_path / "absent.toml"), "--out", str(tmp_path / "gds"), "mim_unit"]) == 0
