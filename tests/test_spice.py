import pytest

from roltile import spice


def test_figures_are_read_by_name():
    text = "Circuit: x\nr_nmos = 2.1556992970e+02\nnoise 1\nr_pmos = 246.3\n"
    assert spice.figures(text, ["r_nmos", "r_pmos"]) == {"r_nmos": pytest.approx(215.56992970), "r_pmos": 246.3}


def test_a_missing_figure_fails():
    with pytest.raises(spice.SpiceError, match="r_pmos"):
        spice.figures("r_nmos = 1.0\n", ["r_nmos", "r_pmos"])


def test_an_empty_log_fails():
    with pytest.raises(spice.SpiceError, match="r_nmos"):
        spice.figures("", ["r_nmos"])


@pytest.mark.parametrize("value", ["1.2.3", "nan", "inf", "abc"])
def test_a_garbled_figure_fails(value):
    with pytest.raises(spice.SpiceError, match="r_nmos"):
        spice.figures(f"r_nmos = {value}\n", ["r_nmos"])


@pytest.mark.parametrize("first, second", [("1", "2"), ("2", "1")])
def test_a_figure_printed_twice_with_two_values_fails(first, second):
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.figures(f"x = {first}\nx = {second}\n", ["x"])


def test_a_measure_and_its_echo_agree():
    text = "ef       =  1.529415e-08\nef = 1.52941E-08\n"
    assert spice.figures(text, ["ef"])["ef"] == pytest.approx(1.52941e-08)


def test_an_error_in_the_deck_fails(tmp_path):
    deck = "* bad\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nlet y = nosuchvector * 2\necho \"y = $&y\"\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path)


def test_a_good_deck_runs(tmp_path):
    deck = "* divider\nR1 a b 1k\nR2 b 0 3k\nV1 a 0 4\n.control\nop\nlet y = v(b)\necho \"y = $&y\"\n.endc\n.end\n"
    assert spice.figures(spice.run(deck, tmp_path), ["y"])["y"] == pytest.approx(3.0)
