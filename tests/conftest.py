import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from roltile import build, design

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def load_script(path, name):
    """A script of the project that is no package module, loaded as one."""
    spec = importlib.util.spec_from_file_location(name, path)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def table():
    return design.cdac8(ROOT / "designs" / "cdac8.toml")


@pytest.fixture(scope="session")
def gds(table, tmp_path_factory):
    """Each cell written to GDS and read back, as (layout, top cell)."""
    folder = tmp_path_factory.mktemp("gds")
    cells = {}
    for name in build.CELLS:
        layout, _ = build.build(name, table)
        path = folder / f"{name}.gds"
        layout.write(str(path))
        read = db.Layout()
        read.read(str(path))
        cells[name] = (read, read.cell(name))
    return cells


def run_checker(root, table, gds):
    """The layout checker on one GDS, as CI runs it."""
    return subprocess.run([sys.executable, "-m", "roltile.check", str(table), str(gds)],
                          cwd=root, capture_output=True, text=True, timeout=120)


def checker_lines(result):
    """Pass or fail of each rule, by name, and the figure after it."""
    found = {}
    for line in result.stdout.splitlines()[:-1]:
        name, verdict, figure = line.split(None, 2)
        found[name] = (verdict, figure)
    return found


def assert_cannot_run(result, *words):
    """The checker stopped with exit 2 and one error line that holds every word."""
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("error: ")
    for word in words:
        assert word in result.stderr
