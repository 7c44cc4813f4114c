import math
from pathlib import Path

import pytest

from roltile import kit, tech


def test_committed_corners(root):
    found = kit.corners(root / "signoff" / "cdac8.limits.toml")
    assert found["tt"] == ("tt", "nom", 3.3, 27.0)
    for name, (process, passives, vdd, temp) in found.items():
        assert process in kit.PROCESSES
        assert passives in kit.PASSIVES
        assert isinstance(vdd, float) and isinstance(temp, float)


def test_good_corners(cases):
    assert kit.corners(cases / "corners_good.toml") == {"tt": ("tt", "nom", 3.3, 27.0), "ss_hot": ("ss", "high", 3.0, 125.0)}


@pytest.mark.parametrize("case, words", [
    ("corners_garbled", "cannot read"),
    ("corners_no_vdd", "lacks 'vdd'"),
    ("corners_crossed", "pairs res high with cap low"),
    ("corners_empty", "holds no corner"),
    ("corners_bad_process", "unknown process 'slow'"),
    ("corners_bad_passives", "unknown passive corner 'medium'"),
])
def test_bad_corners(cases, case, words):
    with pytest.raises(kit.KitError, match=words):
        kit.corners(cases / f"{case}.toml")


def test_corners_missing_file(tmp_path):
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.corners(tmp_path / "absent.toml")


def test_corners_vdd_string(cases):
    with pytest.raises(kit.KitError, match="vdd"):
        kit.corners(cases / "corners_vdd_string.toml")


def test_corners_single_table(cases):
    with pytest.raises(kit.KitError):
        kit.corners(cases / "corners_single_table.toml")


def test_corners_not_text(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_bytes(bytes(range(128, 256)))
    with pytest.raises(kit.KitError):
        kit.corners(path)


def test_unknown_process():
    with pytest.raises(kit.KitError, match=r"^process: "):
        kit.model_lines("nocorner")


def test_unknown_passives():
    with pytest.raises(kit.KitError, match=r"^passives: "):
        kit.model_lines("tt", "nocorner")


def test_unknown_corner(cases):
    with pytest.raises(kit.KitError, match=r"^corner: "):
        kit.header("nocorner", kit.corners(cases / "corners_good.toml"))


def test_wrong_kit(cases, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    table = kit.corners(cases / "corners_good.toml")
    for call in (lambda: kit.library("nokit"), lambda: kit.model_lines("tt", kit="nokit"), lambda: kit.header("tt", table, kit="nokit")):
        with pytest.raises(tech.TechError, match=r"^kit: "):
            call()


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match=r"^PDK_ROOT: "):
        kit.library()


def test_empty_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=r"^PDK_ROOT: "):
        kit.model_lines("tt")


@pytest.fixture
def small_kit(monkeypatch, tmp_path):
    combined = tmp_path / tech.KIT / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(
        "* corners\n"
        ".lib tt\n.param mc_switch=0\n.include continuous/parameters_res_nom.spice\n.include continuous/parameters_cap_nom.spice\n"
        ".lib \"nested.lib.spice\" fets\n.include rescap/res_typical__cap_typical.spice\n.endl tt\n"
        ".lib tt_mm\n.param mc_switch=1\n.endl tt_mm\n"
        ".lib ss\n.include corners/ss.spice\n.endl ss\n"
    )
    (combined / "nested.lib.spice").write_text(".lib fets\n.include models_fet.spice\n.endl fets\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return combined


def test_model_lines_nominal(small_kit):
    assert kit.model_lines("tt") == [
        ".param mc_switch=0",
        f".include {small_kit / 'continuous/parameters_res_nom.spice'}",
        f".include {small_kit / 'continuous/parameters_cap_nom.spice'}",
        f".include {small_kit / 'models_fet.spice'}",
        f".include {small_kit / 'rescap/res_typical__cap_typical.spice'}",
    ]


def test_model_lines_passives(small_kit):
    text = "\n".join(kit.model_lines("tt", "high"))
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "res_high__cap_high.spice" in text
    assert "nom" not in text and "typical" not in text


def test_model_lines_mismatch(small_kit):
    assert kit.model_lines("tt", mismatch=True) == [".param mc_switch=1"]


def test_model_lines_no_passives_to_swap(small_kit):
    with pytest.raises(kit.KitError, match=r"^process: "):
        kit.model_lines("ss", "low")


def test_model_lines_missing_section(small_kit):
    with pytest.raises(kit.KitError, match=r"^process: .*'ff'"):
        kit.model_lines("ff")


def test_header(small_kit, cases):
    lines = kit.header("tt", kit.corners(cases / "corners_good.toml"), seed=7).splitlines()
    assert lines[-3:] == [".option seed=7", ".temp 27.0", ".param vdd=3.3"]


@pytest.mark.parametrize("mismatch", [False, True])
@pytest.mark.parametrize("passives", kit.PASSIVES)
@pytest.mark.parametrize("process", kit.PROCESSES)
def test_kit_files_exist(process, passives, mismatch):
    lines = kit.model_lines(process, passives, mismatch)
    included = [Path(line.split(None, 1)[1]) for line in lines if line.startswith(".include ")]
    assert included
    assert [path for path in included if not path.is_file()] == []
    if passives != "nom":
        assert not any("res_nom" in path.name or "cap_nom" in path.name for path in included)


# model parameters and the mim unit

def test_mim_unit_by_hand():
    # (4.0 + 0.15)^2 um^2 at 2.0 fF/um^2, (4.0 + 0.245)^2 at 2.23 and (4.0 + 0.055)^2 at 1.78
    assert kit.mim_capacitance(4.0, 4.0) == pytest.approx(2.0e-15 * 4.15 ** 2, rel=1e-9)
    assert kit.mim_capacitance(4.0, 4.0, "ss", "high") == pytest.approx(2.23e-15 * 4.245 ** 2, rel=1e-9)
    assert kit.mim_capacitance(4.0, 4.0, "ff", "low") == pytest.approx(1.78e-15 * 4.055 ** 2, rel=1e-9)
    assert kit.mim_sigma(4.0, 4.0) == pytest.approx(0.0047 / 4.15, rel=1e-9)


def test_mim_side_inverts_capacitance():
    side = kit.mim_side(20e-15)
    assert side == pytest.approx(10 ** 0.5 - 0.15, rel=1e-9)
    assert kit.mim_capacitance(side, side) == pytest.approx(20e-15, rel=1e-12)
    assert kit.mim_sigma(side, side) == pytest.approx(0.0047 / 10 ** 0.5, rel=1e-9)
    # rectangles count by area
    assert kit.mim_capacitance(2.0, 8.0) == pytest.approx(2.0e-15 * 2.15 * 8.15, rel=1e-9)


def test_mim_side_too_small():
    with pytest.raises(kit.KitError, match=r"^capacitance: "):
        kit.mim_side(1e-18)


def write_parameter_kit(root, value):
    combined = root / tech.KIT / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(
        ".lib tt\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
        ".include continuous/parameters_cap_nom.spice\n.include continuous/models_global.spice\n.endl tt\n"
    )
    (combined / "continuous" / "parameters_cap_nom.spice").write_text(f".param sw_test = {value}\n")
    (combined / "continuous" / "models_global.spice").write_text(".param\n+ sw_plain = 4.700e-03 ;  comment\n")


@pytest.mark.parametrize("value, expected", [
    ("1.5e-07", 1.5e-07),
    ("{2e-15+corner_factor*2.3e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)", 2.23e-15),
    ("{2e-15+corner_factor*-2.2e-16}", 1.78e-15),
])
def test_parameter_forms(monkeypatch, tmp_path, value, expected):
    write_parameter_kit(tmp_path, value)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.parameter("sw_test") == pytest.approx(expected, rel=1e-12)
    assert kit.parameter("sw_plain") == pytest.approx(4.7e-3)


@pytest.mark.parametrize("value", ["{2e-15*corner_factor}", "1.5e-07x", "", "{2e-15+corner_factor*0.0} + AGAUSS(0,1,1)"])
def test_garbled_parameter(monkeypatch, tmp_path, value):
    write_parameter_kit(tmp_path, value)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=r"^sw_test: "):
        kit.parameter("sw_test")


def test_missing_parameter(monkeypatch, tmp_path):
    write_parameter_kit(tmp_path, "1.0")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=r"^sw_absent: "):
        kit.parameter("sw_absent")


def test_parameter_defined_twice(monkeypatch, tmp_path):
    write_parameter_kit(tmp_path, "1.0")
    path = tmp_path / tech.KIT / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    path.write_text(path.read_text() + "+ sw_test = 2.0\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=r"^sw_test: defined 2 times"):
        kit.parameter("sw_test")


@pytest.mark.parametrize("call, words", [
    (lambda: kit.mim_capacitance(-3, 5), "width"),
    (lambda: kit.mim_capacitance(5, -5), "length"),
    (lambda: kit.mim_capacitance(math.nan, 5), "width"),
    (lambda: kit.mim_capacitance(math.inf, 5), "width"),
    (lambda: kit.mim_capacitance(True, 5), "width"),
    (lambda: kit.mim_capacitance("3", 5), "width"),
    (lambda: kit.mim_side(-1e-15), "capacitance"),
    (lambda: kit.mim_side(math.inf), "capacitance"),
    (lambda: kit.mim_side("2e-14"), "capacitance"),
    (lambda: kit.mim_sigma(-0.15, 5), "width"),
    (lambda: kit.mim_sigma(5, math.inf), "length"),
    (lambda: kit.parameter(None), "parameter"),
    (lambda: kit.parameter(123), "parameter"),
    (lambda: kit.parameter("sw mm"), "parameter"),
])
def test_bad_mim_and_parameter_inputs(call, words):
    with pytest.raises(kit.KitError, match=rf"^{words}: "):
        call()
