import pytest

from conftest import CASES, ROOT
from roltile.model.decks import comparator_bias, subcircuit_ports
from roltile.model.transfer import ModelError

PORTS = ["inp", "inn", "clk", "prst", "outp", "outn", "ibias", "vdd", "vss"]
# the comparator's benches; each must hold its own instances
BLOCK_BENCHES = {"offset", "decision", "kickback", "preamp", "inputcap"}


def instance(name, bias):
    return f"X{name} inp{name} inn clk prst outp{name} outn{name} {bias} vdd 0 comparator"


def deck(*lines):
    return "\n".join(["* bias case", "Vdd vdd 0 3.3", *lines, ".end"]) + "\n"


def committed_ports():
    return subcircuit_ports((ROOT / "cells" / "comparator.spice").read_text(), "comparator")


# the committed benches

def test_the_ports_are_read_from_the_committed_schematic():
    assert committed_ports() == PORTS


def test_every_comparator_of_every_bench_has_its_own_bias():
    checked = set()
    for path in sorted((ROOT / "benches").glob("*.sp")):
        try:
            found = comparator_bias(path.read_text(), committed_ports())
        except ModelError as error:
            if str(error) == "no instance of comparator":
                continue
            raise
        assert all(current == pytest.approx(10.0) for _, current in found.values()), path.name
        assert len({node for node, _ in found.values()}) == len(found), path.name
        checked.add(path.stem)
    assert checked == BLOCK_BENCHES


def test_the_decision_bench_before_its_mend_is_refused():
    with pytest.raises(ModelError, match=r"ibias node ibias feeds 2 instances of comparator \(xfall, xrise\)"):
        comparator_bias((CASES / "decision_shared_bias.sp").read_text(), committed_ports())


# sharing and wiring

def test_two_comparators_on_sources_of_their_own_pass():
    found = comparator_bias(deck(instance("a", "biasa"), "Ia vdd biasa 10u", instance("b", "biasb"), "Ib vdd biasb dc 1e-5"),
                            PORTS)
    assert found == {"xa": ("biasa", pytest.approx(10.0)), "xb": ("biasb", pytest.approx(10.0))}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_one_source_for_two_comparators_fails_in_either_order(order):
    lines = [instance(name, "bias") for name in order] + ["Ibias vdd bias 10u"]
    with pytest.raises(ModelError, match=rf"ibias node bias feeds 2 instances of comparator \(x{order[0]}, x{order[1]}\)"):
        comparator_bias(deck(*lines), PORTS)


def test_one_source_of_twice_the_current_for_two_comparators_fails():
    with pytest.raises(ModelError, match="feeds 2 instances"):
        comparator_bias(deck(instance("a", "bias"), instance("b", "bias"), "Ibias vdd bias 20u"), PORTS)


def test_a_shared_node_is_named_beside_a_good_one():
    lines = [instance("a", "bias"), instance("b", "bias"), "Ibias vdd bias 10u", instance("c", "biasc"), "Ic vdd biasc 10u"]
    with pytest.raises(ModelError) as error:
        comparator_bias(deck(*lines), PORTS)
    assert "ibias node bias feeds 2" in str(error.value) and "biasc" not in str(error.value)


def test_two_sources_that_add_to_the_bias_pass():
    found = comparator_bias(deck(instance("a", "bias"), "I1 vdd bias 4u", "I2 vdd bias 6u"), PORTS)
    assert found["xa"][1] == pytest.approx(10.0)


def test_a_node_without_a_current_source_fails():
    with pytest.raises(ModelError, match="ibias node bias of xa has no current source"):
        comparator_bias(deck(instance("a", "bias")), PORTS)


@pytest.mark.parametrize("element", ["Rbias bias vdd 330k", "Vbias bias 0 1.2", "Cbias bias 0 1p"])
def test_a_node_that_reaches_another_element_fails(element):
    with pytest.raises(ModelError, match="also reaches"):
        comparator_bias(deck(instance("a", "bias"), "Ibias vdd bias 10u", element), PORTS)


# the current

@pytest.mark.parametrize("value, passes", [("10u", True), ("1e-5", True), ("0.01m", True),
                                           ("10.0001u", False), ("9.9999u", False), ("5u", False), ("-10u", False)])
def test_the_current_just_past_10_ua_fails(value, passes):
    text = deck(instance("a", "bias"), f"Ibias vdd bias {value}")
    if passes:
        assert comparator_bias(text, PORTS)["xa"][1] == pytest.approx(10.0)
    else:
        with pytest.raises(ModelError, match="ibias node bias of xa is fed"):
            comparator_bias(text, PORTS)


def test_a_source_turned_round_fails():
    with pytest.raises(ModelError, match=r"is fed -10 uA, not 10 uA"):
        comparator_bias(deck(instance("a", "bias"), "Ibias bias vdd 10u"), PORTS)


def test_another_bias_can_be_asked_for():
    assert comparator_bias(deck(instance("a", "bias"), "Ibias vdd bias 20u"), PORTS, current_ua=20)["xa"][1] == pytest.approx(20)


# reading

def test_continued_lines_are_joined_and_the_control_block_is_left_out():
    text = deck("Xa inpa inn clk prst outpa outna", "+ bias vdd 0 comparator", "Ibias vdd", "+ bias 10u",
                ".control", "Rprobe bias 0 1", ".endc")
    assert comparator_bias(text, PORTS) == {"xa": ("bias", pytest.approx(10.0))}


def test_the_lines_of_a_subcircuit_in_the_deck_are_left_out():
    text = deck(".subckt probe bias", "Iinner vdd bias 10u", "Rinner bias 0 1", ".ends", instance("a", "bias"), "Ibias vdd bias 10u")
    assert comparator_bias(text, PORTS) == {"xa": ("bias", pytest.approx(10.0))}


def test_parameters_after_the_subcircuit_are_not_nodes():
    assert comparator_bias(deck(instance("a", "bias") + " extra=1", "Ibias vdd bias 10u"), PORTS)["xa"][0] == "bias"


# the project's number reader takes no unit after the scale, so 10uA is refused rather than guessed at
@pytest.mark.parametrize("source, words", [("Ibias vdd bias pwl(0 0 1n 10u)", "no DC value"),
                                           ("Ibias vdd bias 10uA", "no DC value"),
                                           ("Ibias vdd bias {ib}", "no DC value"),
                                           ("Ibias vdd bias dc", "no DC value"),
                                           ("Ibias vdd bias", "no current source between two nodes")])
def test_a_garbled_source_fails(source, words):
    with pytest.raises(ModelError, match=words):
        comparator_bias(deck(instance("a", "bias"), source), PORTS)


def test_an_instance_with_a_node_too_few_fails():
    with pytest.raises(ModelError, match="joins 8 nodes to the 9 ports"):
        comparator_bias(deck("Xa inp inn clk prst outp outn bias vdd comparator", "Ibias vdd bias 10u"), PORTS)


@pytest.mark.parametrize("text", ["", "* empty\n.end\n", deck("Xa a b c d e f g h i other", "Ibias vdd g 10u")])
def test_a_deck_without_a_comparator_fails(text):
    with pytest.raises(ModelError, match="no instance of comparator"):
        comparator_bias(text, PORTS)


def test_ports_without_ibias_fail():
    with pytest.raises(ModelError, match="hold no ibias"):
        comparator_bias(deck(instance("a", "bias"), "Ibias vdd bias 10u"), [port for port in PORTS if port != "ibias"])


def test_a_schematic_without_the_subcircuit_fails():
    with pytest.raises(ModelError, match="no .subckt comparator"):
        subcircuit_ports(".subckt input_pair inp inn dp dn tail vss\n.ends\n", "comparator")
