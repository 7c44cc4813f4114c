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


def _comparator_faults(root):
    with (root / "signoff/comparator.toml").open("rb") as handle:
        return tomllib.load(handle).get("fault", [])


COMPARATOR_PATCHES = {"pair_resized": "roltile/primitives/mos_row.py", "guard_ring_deleted": "roltile/primitives/guard_ring.py"}


def test_every_comparator_fault_names_its_patch(root):
    entries = _comparator_faults(root)
    # each fault is held on its cell and again on the block, under the name with _block
    assert sorted(entry["name"] for entry in entries) == sorted([*COMPARATOR_PATCHES, *(f"{name}_block" for name in COMPARATOR_PATCHES)])
    for entry in entries:
        assert entry["patch"] == f"tests/faults/{entry['name'].removesuffix('_block')}.patch"
    blocks = [entry for entry in entries if entry["name"].endswith("_block")]
    assert all("comparator" in entry.get("fails", "") + entry.get("command", "") for entry in blocks)


@pytest.mark.parametrize("name, path", sorted(COMPARATOR_PATCHES.items()))
def test_comparator_patch_says_so_and_changes_the_primitive(root, tmp_path, name, path):
    patch = root / "tests/faults" / f"{name}.patch"
    text = patch.read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug")
    assert [line for line in text.splitlines() if line.startswith("+++ ")] == [f"+++ b/{path}"]
    (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(root / path, tmp_path / path)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("name", ["input_pair", "tail_mirror", "load_pair", "comparator"])
def test_clean_groups_pass_the_checker(root, tmp_path, name):
    layout, _ = build.build(name, design.comparator(root / "designs/comparator.toml"))
    layout.write(str(tmp_path / f"{name}.gds"))
    result = subprocess.run([sys.executable, "-m", "roltile.check", str(root / "designs/comparator.toml"), str(tmp_path / f"{name}.gds")],
                            cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
