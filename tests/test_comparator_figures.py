import math

import pytest

from conftest import ROOT, load_script
from roltile.model import sampling
from roltile.model.transfer import ModelError

figures = load_script(ROOT / "doc/comparator_figures.py", "comparator_figures")

HEADER = "row,where,value,unit,netlist\n"


def run(tmp_path, offsets, sigma=None, extra=""):
    """A run folder with the offset logs of one corner and a values.csv."""
    spec = tmp_path / "spec"
    for sample, value in enumerate(offsets, 1):
        folder = spec / "offset" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"offset_mv = {value}\nstep_mv = 0.1\n")
    if sigma is None:
        sigma = sampling.sigma(offsets)
    (spec / "values.csv").write_text(HEADER + f'offset,"tt, sigma of {len(offsets)} samples",{sigma},mV,layout\n'
                                     + "decision_time,tt,7.5,ns,layout\n" + extra)
    return spec


def test_offset_cells_from_the_logs(tmp_path):
    spec = run(tmp_path, [1.0, -3.0, 2.0])
    found = figures.values((spec / "values.csv").read_text())
    row = {"samples": 3}
    assert figures.cell(found, spec, "offset", row, "tt", "sigma") == pytest.approx(2.6458, abs=1e-4)
    assert figures.cell(found, spec, "offset", row, "tt", "mean") == pytest.approx(0.0)
    assert figures.cell(found, spec, "decision_time", {}, "tt", "one") == 7.5


@pytest.mark.parametrize("offsets, largest", [([1.0, -3.0, 2.0], -3.0), ([-1.0, 3.0, -2.0], 3.0), ([2.0, 1.0, -0.5], 2.0)])
def test_largest_offset_keeps_its_sign_in_either_order(tmp_path, offsets, largest):
    spec = run(tmp_path, offsets)
    found = figures.values((spec / "values.csv").read_text())
    assert figures.cell(found, spec, "offset", {"samples": 3}, "tt", "largest") == largest


def test_sigma_that_differs_from_the_logs_fails(tmp_path):
    spec = run(tmp_path, [1.0, -3.0, 2.0], sigma=2.7)
    found = figures.values((spec / "values.csv").read_text())
    with pytest.raises(ModelError, match="is not 2.7 of values.csv"):
        figures.cell(found, spec, "offset", {"samples": 3}, "tt", "sigma")


@pytest.mark.parametrize("line, words", [
    ("kickback,tt,nan,LSB,layout\n", "not a finite number"),
    ("kickback,tt,0.02,LSB,schematic\n", "'schematic' netlist"),
    ("kickback,tt sample x,0.02,LSB,layout\n", "is no corner"),
    ("kickback,tt,0.02,LSB\n", "holds 4 fields"),
])
def test_garbled_values_fail(tmp_path, line, words):
    spec = run(tmp_path, [1.0, 2.0], extra=line)
    with pytest.raises((ModelError, ValueError), match=words):
        figures.values((spec / "values.csv").read_text())


def test_missing_log_fails(tmp_path):
    spec = run(tmp_path, [1.0, 2.0])
    found = figures.values((spec / "values.csv").read_text())
    with pytest.raises(OSError):
        figures.cell(found, spec, "offset", {"samples": 3}, "tt", "sigma")


def test_missing_row_fails(tmp_path):
    spec = run(tmp_path, [1.0, 2.0])
    found = figures.values((spec / "values.csv").read_text())
    with pytest.raises(KeyError):
        figures.cell(found, spec, "kickback", {}, "tt", "one")


def test_main_fails_on_an_empty_run(tmp_path, capsys):
    assert figures.main(["--run", str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err


def test_limits_name_the_bound_and_a_target():
    assert figures.limit({"max": 3.0}, "sigma") == "≤ 3"
    assert figures.limit({"min": 4.0}, "one") == "≥ 4"
    assert figures.limit({"max": 8.0, "stretch": True}, "one") == "≤ 8 (target)"
    assert figures.limit({"max": 3.0}, "mean") == "–"
    assert math.isclose(sampling.sigma([1.0, -3.0, 2.0]), math.sqrt(7))
