import pytest

from roltile import design, kit
from roltile.blocks import switch


def sizes(**change):
    table = {"bits": 8, "tau_ns": 1.8, "unit_cap_high_ff": 40.2, "ohm_um_nmos": 3260.0, "ohm_um_pmos": 9900.0}
    table.update(change)
    return table


def test_resistance_is_tau_over_msb_capacitance():
    least = switch.least_widths(sizes())
    capacitance = 128 * 40.2e-15
    assert least["resistance"] == pytest.approx(1.8e-9 / capacitance, rel=1e-12)
    assert least["resistance"] * capacitance == pytest.approx(1.8e-9, rel=1e-12)
    assert least["resistance"] == pytest.approx(349.8, abs=0.1)


def test_widths_scale_with_resistance_times_width():
    least = switch.least_widths(sizes())
    assert least["nmos"] * least["resistance"] == pytest.approx(3260.0)
    assert least["pmos"] * least["resistance"] == pytest.approx(9900.0)
    assert least["nmos"] == pytest.approx(9.32, abs=0.01)
    assert least["pmos"] == pytest.approx(28.30, abs=0.01)


def test_a_slower_target_or_smaller_array_needs_less_width():
    base = switch.least_widths(sizes())
    assert switch.least_widths(sizes(tau_ns=3.6))["nmos"] == pytest.approx(base["nmos"] / 2)
    assert switch.least_widths(sizes(bits=7))["pmos"] == pytest.approx(base["pmos"] / 2)


def test_design_table_meets_the_least_widths():
    table = design.cdac8("designs/cdac8.toml")["bp_switch"]
    least = switch.least_widths(table)
    for kind in ("nmos", "pmos"):
        width, _, fingers = table[f"out_{kind}"]
        assert width * fingers >= least[kind]


def test_missing_sizing_input_fails(tmp_path):
    text = open("designs/cdac8.toml").read().replace("tau_ns = 1.8\n", "")
    path = tmp_path / "cdac8.toml"
    path.write_text(text)
    with pytest.raises(design.DesignError, match="bp_switch.tau_ns"):
        design.cdac8(path)


def test_unit_at_cap_high_is_the_kit_model():
    # the table's unit_cap_high_ff is rounded to 0.1 fF; a wrong corner or side is off by over 1 fF
    tables = design.cdac8("designs/cdac8.toml")
    process, passives, _, _ = kit.corners("signoff/cdac8.limits.toml")["ss_hot"]
    side = tables["unit"]["size"]
    model = kit.mim_capacitance(side, side, process, passives) * 1e15
    assert tables["bp_switch"]["unit_cap_high_ff"] == pytest.approx(model, abs=0.05)
    assert kit.mim_capacitance(side, side, "tt", "nom") * 1e15 < model - 1
