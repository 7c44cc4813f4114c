import shutil
import subprocess
import sys
import tomllib

import pytest

from roltile import build, design


def _faults(root):
    with (root / "signoff/cdac8.toml").open("rb") as handle:
        return tomllib.load(handle).get("fault", [])


PATCHES = ["bit6_open", "mim_spacing", "msb_short", "row_order", "top_b0_short"]


def test_every_fault_names_its_patch(root):
    names = [entry["name"] for entry in _faults(root)]
    assert sorted(names) == ["bit6_open", "mim_spacing", "msb_short", "row_order_centroid", "row_order_gradient", "top_b0_short"]
    for entry in _faults(root):
        # the row-order patch is caught by two gates, one entry each
        patch = "row_order" if entry["name"].startswith("row_order_") else entry["name"]
        assert entry["patch"] == f"tests/faults/{patch}.patch"


@pytest.mark.parametrize("name", PATCHES)
def test_patch_says_so_and_applies(root, tmp_path, name):
    patch = root / "tests/faults" / f"{name}.patch"
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    for path in ("roltile/primitives/cap_array.py", "roltile/blocks/cdac.py", "roltile/build.py"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / path, tmp_path / path)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_clean_block_passes_the_checker(root, tmp_path):
    layout, _ = build.build("cdac8", design.cdac8(root / "designs/cdac8.toml"))
    layout.write(str(tmp_path / "cdac8.gds"))
    result = subprocess.run([sys.executable, "-m", "roltile.check", str(root / "designs/cdac8.toml"), str(tmp_path / "cdac8.gds")],
                            cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
