import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT
from roltile.model import benches

GENERATOR = ROOT / "benches" / "cdac8_deck.py"
RESET = ROOT / "benches" / "reset.sp"
DECK_NAMES = ("linearity", "transfer", "settling", "reset", "switching")
# a copied generator must still import this tree's roltile
ENV = {**os.environ, "PYTHONPATH": str(ROOT)}


def run(generator, *args):
    return subprocess.run([sys.executable, str(generator), *args], capture_output=True, text=True, env=ENV)


def test_committed_reset_deck_is_current():
    result = run(GENERATOR, "--check")
    assert result.returncode == 0, result.stderr
    assert "reset.sp" not in result.stderr


def copy_generator(tmp_path, decks=DECK_NAMES):
    """The generator, the design table that it reads and the named committed decks, in a tree of their own."""
    copy = tmp_path / "benches"
    copy.mkdir()
    (copy / "cdac8_deck.py").write_text(GENERATOR.read_text())
    for name in decks:
        (copy / f"{name}.sp").write_text((ROOT / "benches" / f"{name}.sp").read_text())
    (tmp_path / "designs").mkdir()
    (tmp_path / "designs" / "cdac8.toml").write_text((ROOT / "designs" / "cdac8.toml").read_text())
    return copy


def test_a_changed_reset_deck_fails(tmp_path):
    copy = copy_generator(tmp_path)
    text = RESET.read_text()
    (copy / "reset.sp").write_text(text.replace("at=110n", "at=105n", 1))
    result = run(copy / "cdac8_deck.py", "--check")
    assert result.returncode == 1
    assert "reset.sp differs" in result.stderr and "settling.sp" not in result.stderr


def test_a_missing_reset_deck_fails(tmp_path):
    copy = copy_generator(tmp_path, decks=[name for name in DECK_NAMES if name != "reset"])
    result = run(copy / "cdac8_deck.py", "--check")
    assert result.returncode == 1
    assert "reset.sp differs" in result.stderr and not (copy / "reset.sp").exists()


def test_the_load_is_the_whole_array_at_code_128():
    lines = RESET.read_text().splitlines()
    instances = [line.split() for line in lines if line.startswith("X")]
    assert len(instances) == len(benches.reset_runs())
    for fields in instances:
        # d0 to d6 low and d7 high, then the ports of the extracted array
        assert fields[1:9] == ["0"] * 7 + ["high"]
        assert fields[9:11] == ["rst", "rst_n"] and fields[-4:] == ["vref", "vdd", "0", "cdac8"]
    assert "Vhigh high 0 {vdd}" in lines and "Vref vref 0 {vref}" in lines


def test_a_missing_design_table_fails(tmp_path):
    copy = copy_generator(tmp_path, decks=())
    (tmp_path / "designs" / "cdac8.toml").unlink()
    result = run(copy / "cdac8_deck.py")
    assert result.returncode == 1
    assert "cdac8.toml" in result.stderr and not (copy / "reset.sp").exists()


def test_the_generator_writes_the_reset_deck_afresh(tmp_path):
    copy = copy_generator(tmp_path, decks=())
    result = run(copy / "cdac8_deck.py")
    assert result.returncode == 0, result.stderr
    assert (copy / "reset.sp").read_text() == RESET.read_text()


def test_every_level_is_sampled_from_both_rails_and_measured():
    text = RESET.read_text()
    sources = {int(index): float(value) for index, value in re.findall(r"^Vlevel(\d+) level\d+ 0 (\S+)$", text, re.M)}
    assert [sources[index] for index in sorted(sources)] == list(benches.RESET_LEVELS)
    assert {0.0, 0.5, 1.5, 2.9, 3.0} <= set(sources.values())
    initial = dict(re.findall(r"v\((\w+)\)=(\S+)", next(line for line in text.splitlines() if line.startswith(".ic "))))
    half = 3.0 / 512
    names = []
    for index, level in sorted(sources.items()):
        # a level at a rail is sampled from the other rail only
        sides = [side for side in ("up", "down") if re.search(rf"^X{side}{index} ", text, re.M)]
        assert sides == (["down"] if level == 0 else ["up"] if level == 3.0 else ["up", "down"])
        for side in sides:
            name = f"{side}{index}"
            names.append(name)
            assert re.search(rf"^X{name} .* rst rst_n level{index} {name} vref vdd 0 cdac8$", text, re.M)
            assert float(initial[name]) == (0.0 if side == "up" else 3.0)
            edge = re.search(rf"^meas tran {name}_last when v\({name}\)=(\S+) cross=last from=1n to=100n$", text, re.M)
            assert float(edge[1]) == pytest.approx(level - half if side == "up" else level + half, abs=1e-12)
            assert f"meas tran {name}_held find v({name}) at=110n" in text
            assert re.search(rf"^let peaks\[\d+\] = vecmax\(v\({name}\)\)$", text, re.M)
    assert names == [name for name, _, _ in benches.reset_runs()]
    assert len(initial) == len(names) and text.count("cross=last") == len(names)
    assert f"let peaks = vector({len(names)})" in text


def test_the_gate_closes_and_opens_where_the_post_code_times_it():
    text = RESET.read_text()
    assert "Vrst rst 0 PWL(0 0 1n 0 1.1n {vdd} 100n {vdd} 100.1n 0)" in text
    assert "Vrst_n rst_n 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 100n 0 100.1n {vdd})" in text
    assert "tran 0.1n 110n" in text
    assert (benches.RESET_CLOSE, benches.RESET_OPEN, benches.RESET_READ) == (1.0, 100.0, 110.0)
