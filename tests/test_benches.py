import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT

GENERATOR = ROOT / "benches" / "reset_deck.py"
# a copied generator must still import this tree's roltile
ENV = {**os.environ, "PYTHONPATH": str(ROOT)}


def run(*args, cwd=ROOT):
    return subprocess.run([sys.executable, str(GENERATOR), *args], cwd=cwd, capture_output=True, text=True, env=ENV)


def test_committed_reset_deck_is_current():
    assert run("--check").returncode == 0


def copy_generator(tmp_path, unit_size=None):
    """The generator and the design table that it reads, in a tree of their own."""
    copy = tmp_path / "benches"
    copy.mkdir()
    (copy / "reset_deck.py").write_text(GENERATOR.read_text())
    (tmp_path / "designs").mkdir()
    table = (ROOT / "designs" / "cdac8.toml").read_text()
    if unit_size is not None:
        table = table.replace("size = 4.0", f"size = {unit_size}", 1)
    (tmp_path / "designs" / "cdac8.toml").write_text(table)
    return copy


def test_a_changed_reset_deck_fails(tmp_path):
    copy = copy_generator(tmp_path)
    text = (GENERATOR.with_name("reset.sp")).read_text()
    (copy / "reset.sp").write_text(text.replace("m=256", "m=255", 1))
    result = subprocess.run([sys.executable, str(copy / "reset_deck.py"), "--check"], capture_output=True, text=True, env=ENV)
    assert result.returncode == 1
    assert "differs" in result.stderr


def test_a_missing_reset_deck_fails(tmp_path):
    copy = copy_generator(tmp_path)
    result = subprocess.run([sys.executable, str(copy / "reset_deck.py"), "--check"], capture_output=True, text=True, env=ENV)
    assert result.returncode == 1


def test_the_load_follows_the_design_table(tmp_path):
    copy = copy_generator(tmp_path, unit_size=5.0)
    result = subprocess.run([sys.executable, str(copy / "reset_deck.py")], capture_output=True, text=True, env=ENV)
    assert result.returncode == 0, result.stderr
    text = (copy / "reset.sp").read_text()
    assert "w=5 l=5 m=256" in text and "w=4" not in text


def test_a_missing_design_table_fails(tmp_path):
    copy = copy_generator(tmp_path)
    (tmp_path / "designs" / "cdac8.toml").unlink()
    result = subprocess.run([sys.executable, str(copy / "reset_deck.py")], capture_output=True, text=True, env=ENV)
    assert result.returncode == 1
    assert "cdac8.toml" in result.stderr and not (copy / "reset.sp").exists()


def test_every_level_is_measured_from_both_rails():
    text = GENERATOR.with_name("reset.sp").read_text()
    levels = [float(value) for value in re.findall(r"^Vlevel\d+ level\d+ 0 (\S+)$", text, re.M)]
    assert min(levels) == 0.5 and max(levels) == 2.9
    assert 1.5 in levels
    for index, level in enumerate(levels, 1):
        up = re.search(rf"^meas tran up{index}_last when v\(up{index}\)=(\S+) cross=last$", text, re.M)
        down = re.search(rf"^meas tran down{index}_last when v\(down{index}\)=(\S+) cross=last$", text, re.M)
        assert float(up[1]) == pytest.approx(level - 3.0 / 512, abs=1e-12)
        assert float(down[1]) == pytest.approx(level + 3.0 / 512, abs=1e-12)
        assert f"v(up{index})=0 v(down{index})={{vref}}" in text
    assert text.count("m=256") == 2 * len(levels)
