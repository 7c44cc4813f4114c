import pytest

from conftest import ROOT, load_script
from roltile.model.transfer import ModelError
from roltile.spice import SpiceError


@pytest.fixture(scope="module")
def study():
    return load_script(ROOT / "studies/crossings/run.py", "crossings_run")


def test_resistance_by_hand(study):
    # 50 mV over 161 uA and 53.4 uA
    nmos, pmos = study.resistances("i_nmos = -1.61e-04\ni_pmos = 5.34e-05\n")
    assert nmos == pytest.approx(310.56, abs=0.01)
    assert pmos == pytest.approx(936.33, abs=0.01)


@pytest.mark.parametrize("log", [
    "i_nmos = 1.61e-04\ni_pmos = 5.34e-05\n",
    "i_nmos = -1.61e-04\ni_pmos = -5.34e-05\n",
    "i_nmos = -1.61e-04\ni_pmos = 0\n",
])
def test_a_current_against_the_drain_fails(study, log):
    with pytest.raises(ModelError):
        study.resistances(log)


@pytest.mark.parametrize("log", ["", "i_nmos = -1.61e-04\n", "i_nmos = -1.61e-04\ni_pmos = nan\n", "i_nmos = x\ni_pmos = 5e-5\n"])
def test_a_missing_or_garbled_current_fails(study, log):
    with pytest.raises(SpiceError):
        study.resistances(log)
