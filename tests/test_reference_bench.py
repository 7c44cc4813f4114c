import importlib.util
import os
import subprocess
import sys

import pytest

from conftest import ROOT

STUDY = ROOT / "studies" / "reference_bench"
# a copied generator must still import this tree's roltile
ENV = {**os.environ, "PYTHONPATH": str(ROOT)}


def load(name):
    sys.path.insert(0, str(STUDY))
    try:
        spec = importlib.util.spec_from_file_location(f"reference_bench_{name}", STUDY / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(STUDY))
    return module


@pytest.fixture(scope="module")
def study():
    return load("run")


def test_committed_deck_is_current():
    result = subprocess.run([sys.executable, str(STUDY / "deck.py"), "--check"], capture_output=True, text=True, env=ENV)
    assert result.returncode == 0, result.stderr


def test_a_changed_deck_fails(tmp_path):
    (tmp_path / "deck.py").write_text((STUDY / "deck.py").read_text())
    text = (STUDY / "reference.sp").read_text()
    (tmp_path / "reference.sp").write_text(text.replace("XB5_31 ", "* XB5_31 ", 1))
    result = subprocess.run([sys.executable, str(tmp_path / "deck.py"), "--check"], capture_output=True, text=True, env=ENV)
    assert result.returncode == 1 and "differs" in result.stderr


def test_deck_without_the_pdk_fails():
    env = {key: value for key, value in ENV.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, str(STUDY / "deck.py"), "--check"], capture_output=True, text=True, env=env)
    assert result.returncode == 1 and "PDK_ROOT" in result.stderr


def test_deck_has_every_unit_once():
    text = (STUDY / "reference.sp").read_text()
    for k in range(6):
        assert sum(line.startswith(f"XB{k}_") for line in text.splitlines()) == 2 ** k
    assert " m=" not in text


def test_reference_bench(study, tmp_path):
    result = study.reference(tmp_path)
    assert result["model_lsb"] == pytest.approx(18.75e-3, rel=1e-9)
    assert result["model_total"] == pytest.approx(1.28e-12, rel=1e-9)
    # the top plate leaks through Rt by a few uV over the 64 ns walk
    assert result["endpoint_lsb"] == pytest.approx(18.75e-3, rel=1e-4)
    assert result["least_step"] == pytest.approx(18.75e-3, rel=1e-4)
    assert result["largest_step"] == pytest.approx(18.75e-3, rel=1e-4)
    assert result["total"] == pytest.approx(1.28e-12, rel=1e-4)
    assert result["model_error_lsb"] < 1e-3
    assert result["loop_error_lsb"] < 1e-3


def test_parasitic_study(study, tmp_path):
    rows = study.parasitic(tmp_path)
    assert [row["fraction"] for row in rows] == list(study.PARASITIC)
    assert rows[-1]["c_par"] == pytest.approx(256e-15)
    assert rows[-1]["model_ratio"] == pytest.approx(1280 / 1536, rel=1e-9)
    for row in rows:
        assert abs(row["ratio_error"]) <= study.RATIO_BOUND
        assert row["dnl_change"] <= study.DNL_BOUND
        assert row["inl_change"] <= study.DNL_BOUND
        assert row["holds"]
    # one mismatch sample, so that the unchanged dnl is not zero by construction
    assert rows[0]["worst_dnl"] > 1e-3


def test_one_seed_gives_one_sample(study, tmp_path):
    first = study.walk(tmp_path / "first", seed=3, mismatch=True)
    again = study.walk(tmp_path / "again", seed=3, mismatch=True)
    other = study.walk(tmp_path / "other", seed=4, mismatch=True)
    assert first.codes == again.codes
    assert first.codes != other.codes


def test_mismatch_study_rows(study, tmp_path):
    # the 40-sample gate is run by make check; three samples show the rows and the prediction
    result = study.mismatch(3, tmp_path)
    assert [(row["k"], row["code"]) for row in result["rows"]] == study.transitions()
    msb = result["rows"][-1]
    assert msb["predicted"] == pytest.approx(0.0047 / 10 ** 0.5 * 63 ** 0.5, rel=1e-6)
    assert msb["low"] < msb["estimate"] < msb["high"]
    assert 0 < result["worst_dnl"] < 0.5 and 0 < result["worst_inl"] < 0.5


def test_transitions_exchange_bit_k_for_the_bits_below():
    study = load("run")
    assert study.transitions() == [(0, 0), (1, 1), (2, 3), (3, 7), (4, 15), (5, 31)]
    assert study.predicted_sigma(5, 0.01) == pytest.approx(0.01 * 63 ** 0.5)
    assert study.predicted_sigma(0, 0.01) == pytest.approx(0.01)


def test_a_failed_run_fails(study, tmp_path, monkeypatch):
    broken = tmp_path / "broken.sp"
    broken.write_text(study.BENCH.read_text().replace("print code_17\n", ""))
    monkeypatch.setattr(study, "BENCH", broken)
    with pytest.raises(study.spice.SpiceError, match="code_17"):
        study.walk(tmp_path / "run")


def test_a_shifted_sample_time_fails(study, tmp_path, monkeypatch):
    shifted = tmp_path / "shifted.sp"
    shifted.write_text(study.BENCH.read_text().replace("time[6350]", "time[6340]"))
    monkeypatch.setattr(study, "BENCH", shifted)
    with pytest.raises(study.StudyError, match="63.4"):
        study.walk(tmp_path / "run")


@pytest.mark.parametrize("samples, workers, words", [(1, 2, "samples"), (40, 0, "workers"), (40, 1.5, "workers")])
def test_bad_counts_fail_before_any_run(study, tmp_path, samples, workers, words):
    with pytest.raises(study.StudyError, match=rf"^{words}: "):
        study.mismatch(samples, tmp_path, workers)
    assert not any(tmp_path.iterdir())


def test_bad_workers_on_the_command_line(study, capsys):
    assert study.main(["mismatch", "--samples", "3", "--workers", "0"]) == 2
    assert "workers" in capsys.readouterr().err
