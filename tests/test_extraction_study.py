import importlib.util
from pathlib import Path

import pytest

from roltile.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("extraction_run", ROOT / "studies/extraction/run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_coupling_sums_both_orders(study):
    text = "* x\nC1 top b7 2e-15\nC2 b7 top 1e-15\nC3 vss top 0.5f\nC4 b0 vss 9e-15\nX1 top b0 m\n"
    assert study.coupling(text) == pytest.approx({"b7": 3.0, "vss": 0.5})
    assert study.coupling(text, "b0") == pytest.approx({"vss": 9.0})


def test_coupling_garbled_or_missing_fails(study):
    with pytest.raises(SpiceError, match="line 2"):
        study.coupling("* x\nC1 top b7 2e-15 extra\n")
    with pytest.raises(SpiceError, match="not a capacitance"):
        study.coupling("C1 top b7 2p\n")
    with pytest.raises(SpiceError, match="no capacitor on top"):
        study.coupling("C1 b1 b7 2e-15\n")


def test_settle_takes_the_last_time_outside_half_an_lsb(study, tmp_path):
    rows = [(0.0, 0.0), (13e-9, 1.4), (15e-9, 1.48), (20e-9, 1.49), (40e-9, 1.49)]
    (tmp_path / "top.txt").write_text("\n".join(f"{t:.6e} {v:.6e}" for t, v in rows))
    final, settle_ns = study.settle(tmp_path)
    assert final == pytest.approx(1.49)
    assert settle_ns == pytest.approx(15.0 - study.EDGE_NS)


def test_settle_short_run_fails(study, tmp_path):
    (tmp_path / "top.txt").write_text("0 0\n1e-8 1.0\n")
    with pytest.raises(SpiceError, match="did not reach"):
        study.settle(tmp_path)
