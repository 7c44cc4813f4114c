import re

import pytest

from conftest import ROOT, load_script
from roltile import build, design
from roltile.model.transfer import ModelError

study = load_script(ROOT / "studies/diffusion_edge/run.py", "diffusion_edge_study")


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("edge")
    table = design.comparator(ROOT / "designs/comparator.toml")
    for name in ("input_pair", "tail_mirror"):
        layout, _ = build.build(name, table)
        layout.write(str(folder / f"{name}.gds"))
    return folder


def fingers(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_netlist_holds_every_finger_with_its_distances(gds):
    text = study.netlist("input_pair", gds / "input_pair.gds", True)
    assert text.splitlines()[0] == ".subckt input_pair inp inn dp dn tail vss"
    found = fingers(text)
    assert len(found) == 20
    gates = sorted(words[2] for words in found)
    assert gates.count("inp") == 8 and gates.count("inn") == 8 and gates.count("vss") == 4
    spans = set()
    for words in found:
        values = dict(word.split("=") for word in words[6:])
        spans.add(round(float(values["sa"]) + float(values["sb"]) + float(values["l"]), 3))
    # one diffusion: every finger's distances and length add up to its length
    assert len(spans) == 1
    lows = sorted(float(dict(word.split("=") for word in words[6:])["sa"]) for words in found)
    assert lows[0] == pytest.approx(0.29)


def test_netlist_without_distances(gds):
    assert not re.search(r"\bs[ab]=", study.netlist("input_pair", gds / "input_pair.gds", False))


def test_unringed_gate_refused(gds, tmp_path):
    import klayout.db as db
    from roltile import tech
    layout = db.Layout()
    layout.read(str(gds / "input_pair.gds"))
    top = layout.top_cell()
    top.flatten(True)
    top.shapes(layout.layer(*tech.LAYERS["tap"])).clear()
    path = tmp_path / "input_pair.gds"
    layout.write(str(path))
    with pytest.raises(ModelError, match="no row direction, device kind or ring"):
        study.netlist("input_pair", path, True)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(Exception, match="no such file"):
        study.netlist("input_pair", tmp_path / "input_pair.gds", True)


def test_compare_with_an_extraction(gds, tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    text = study.netlist("input_pair", gds / "input_pair.gds", False)
    # the extraction may name either side of a finger its drain
    swapped = "\n".join(re.sub(r"^(X\d+) (\S+) (\S+) (\S+) ", r"\1 \4 \3 \2 ", line) for line in text.splitlines())
    (folder / "input_pair.spice").write_text(swapped + "\n")
    assert study.compare("input_pair", gds / "input_pair.gds", folder)
    (folder / "input_pair.spice").write_text(swapped.replace("w=4.5", "w=4.4", 1) + "\n")
    assert not study.compare("input_pair", gds / "input_pair.gds", folder)


def test_compare_needs_the_extraction(gds, tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        study.compare("input_pair", gds / "input_pair.gds", tmp_path)
