import importlib.util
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

