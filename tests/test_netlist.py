import re
import shutil
import subprocess
import sys

import pytest

from roltile import design
from roltile.devices import mim, mos
from roltile.netlist import cells

NFET = mos.MODELS["nfet_g5v0d10v5"]
PFET = mos.MODELS["pfet_g5v0d10v5"]
NAMES = ["mim_unit", "bp_switch", "top_reset", "cdac8", "cdac8_rows"]
COMPARATOR_NAMES = ["input_pair", "tail_mirror", "load_pair", "latch_pair", "cross_pmos", "cross_nmos",
                    "latch_pmos", "latch_nmos", "reset_nmos", "reset_pmos", "comparator"]
PORTS = {
    "mim_unit": ["top", "bot"],
    "bp_switch": ["d", "out", "vref", "vdd", "vss"],
    "top_reset": ["top", "vrst", "rst", "rst_n", "vdd", "vss"],
    "cdac8": [f"d{bit}" for bit in range(8)] + ["rst", "rst_n", "vrst", "top", "vref", "vdd", "vss"],
}
PORTS["cdac8_rows"] = PORTS["cdac8"]
PORTS.update({
    "input_pair": ["inp", "inn", "dp", "dn", "tail", "vss"],
    "tail_mirror": ["ibias", "tail", "vss"],
    "load_pair": ["gp", "gn", "dp", "dn", "vdd"],
    "latch_pair": ["dp", "dn", "dia", "dib", "fs", "vdd"],
    "cross_pmos": ["xa", "xb", "vdd"],
    "cross_nmos": ["xa", "xb", "ls", "vss"],
    "latch_pmos": ["fs", "xa", "xb", "outp", "outn", "clkb", "prstb", "dia", "dib", "clk", "prst", "vdd"],
    "latch_nmos": ["ls", "dia", "dib", "outp", "outn", "clkb", "prstb", "clk", "xa", "xb", "prst", "vss"],
    "reset_nmos": ["dp", "dn", "prst", "vss"],
    "reset_pmos": ["dp", "dn", "prstb", "vdd"],
    "comparator": ["inp", "inn", "clk", "prst", "outp", "outn", "ibias", "vdd", "vss"],
})


def check(root, folder):
    return subprocess.run([sys.executable, "-m", "roltile.netlist", "--check", str(folder)], cwd=root, capture_output=True, text=True)


def instances(text):
    return [line.split() for line in text.splitlines() if line[:1].upper() in ("X", "M", "C", "R")]


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


# check mode

def test_committed_cells_current(root):
    result = check(root, "cells")
    assert result.returncode == 0, result.stderr


@pytest.fixture
def copy(root, tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    for name in NAMES + COMPARATOR_NAMES:
        shutil.copy(root / "cells" / f"{name}.spice", folder)
    return folder


def test_copy_current(root, copy):
    assert check(root, copy).returncode == 0


@pytest.mark.parametrize("name", NAMES + COMPARATOR_NAMES)
def test_one_character_changed(root, copy, name):
    path = copy / f"{name}.spice"
    text = path.read_text()
    middle = len(text) // 2
    path.write_text(text[:middle] + ("y" if text[middle] == "x" else "x") + text[middle + 1:])
    result = check(root, copy)
    assert result.returncode != 0
    assert f"{name}.spice" in result.stderr


@pytest.mark.parametrize("name", NAMES + COMPARATOR_NAMES)
def test_file_missing(root, copy, name):
    (copy / f"{name}.spice").unlink()
    result = check(root, copy)
    assert result.returncode != 0
    assert f"{name}.spice" in result.stderr


def test_check_writes_nothing(root, copy):
    before = {path.name: path.read_text() for path in copy.iterdir()}
    (copy / "bp_switch.spice").unlink()
    check(root, copy)
    assert sorted(path.name for path in copy.iterdir()) == sorted(set(before) - {"bp_switch.spice"})


# generated subcircuits

@pytest.mark.parametrize("name", NAMES)
def test_port_order(table, name):
    text = cells.WRITERS[name](table)
    header = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert header == [f".subckt {name} {' '.join(PORTS[name])}"]
    assert text.rstrip().endswith(f".ends {name}")


@pytest.mark.parametrize("name", NAMES)
def test_no_multiplier(table, name):
    for words in instances(cells.WRITERS[name](table)):
        assert not any(re.match(r"(m|mult|nf)=", word, re.I) for word in words), words


SIZES = {
    "bp_switch": {"pre_nmos": (1.0, 0.5, 3), "pre_pmos": (2.0, 0.5, 1), "out_nmos": (3.0, 0.5, 5), "out_pmos": (4.0, 0.6, 2)},
    "top_reset": {"nmos": (5.0, 0.5, 2), "pmos": (6.0, 0.55, 7)},
}
MODELS = {"pre_nmos": NFET, "pre_pmos": PFET, "out_nmos": NFET, "out_pmos": PFET, "nmos": NFET, "pmos": PFET}


@pytest.mark.parametrize("name", ["bp_switch", "top_reset"])
def test_one_instance_per_finger(table, name):
    for sizes in (table[name], SIZES[name]):
        counted = {}
        for words in instances(cells.WRITERS[name]({name: sizes})):
            values = parameters(words)
            key = (words[5], float(values["w"]), float(values["l"]))
            counted[key] = counted.get(key, 0) + 1
        expected = {}
        for key in ("pre_nmos", "pre_pmos", "out_nmos", "out_pmos", "nmos", "pmos"):
            if key in sizes:
                width, length, fingers = sizes[key]
                device = (MODELS[key], width, length)
                expected[device] = expected.get(device, 0) + fingers
        assert counted == expected


def test_mim_unit_instance(table):
    found = instances(cells.mim_unit(table))
    assert len(found) == 1
    words = found[0]
    assert words[1:4] == ["top", "bot", mim.MODEL]
    assert parameters(words) == {"w": f"{table['unit']['size']:g}", "l": f"{table['unit']['size']:g}"}


def test_instance_names_unique(table):
    for name in NAMES:
        found = [words[0] for words in instances(cells.WRITERS[name](table))]
        assert len(found) == len(set(found)), name


def test_row_order_baseline_is_the_same_circuit(root):
    table = design.cdac8(root / "designs/cdac8.toml")
    main, baseline = cells.cdac8(table), cells.cdac8_rows(table)
    assert baseline.replace(".subckt cdac8_rows ", ".subckt cdac8 ").replace(".ends cdac8_rows", ".ends cdac8") == main


# the comparator's groups

@pytest.fixture(scope="module")
def groups(root):
    return design.comparator(root / "designs/comparator.toml")


@pytest.mark.parametrize("name", COMPARATOR_NAMES)
def test_group_ports_and_no_multiplier(groups, name):
    text = cells.COMPARATOR_WRITERS[name](groups)
    assert [line for line in text.splitlines() if line.startswith(".subckt")] == [f".subckt {name} {' '.join(PORTS[name])}"]
    found = instances(text)
    assert len({words[0] for words in found}) == len(found)
    for words in found:
        assert not any(re.match(r"(m|mult|nf)=", word, re.I) for word in words), words


def connections(text):
    counted = {}
    for words in instances(text):
        values = parameters(words)
        key = (tuple(words[1:5]), words[5], float(values["w"]), float(values["l"]))
        counted[key] = counted.get(key, 0) + 1
    return counted


def test_input_pair_fingers_and_dummies(groups):
    sizes = dict(groups["input_pair"], w=3.0, l=0.7, fingers=12)
    found = connections(cells.input_pair({"input_pair": sizes}))
    assert found == {
        (("dp", "inp", "tail", "vss"), NFET, 3.0, 0.7): 12,
        (("dn", "inn", "tail", "vss"), NFET, 3.0, 0.7): 12,
        (("tail", "vss", "tail", "vss"), NFET, 3.0, 0.7): 4,
    }


def test_tail_mirror_ratio(groups):
    sizes = dict(groups["tail_mirror"], w=1.5, l=1.0, reference=6, ratio=3)
    found = connections(cells.tail_mirror({"tail_mirror": sizes}))
    assert found == {
        (("ibias", "ibias", "vss", "vss"), NFET, 1.5, 1.0): 6,
        (("tail", "ibias", "vss", "vss"), NFET, 1.5, 1.0): 18,
        (("vss", "vss", "vss", "vss"), NFET, 1.5, 1.0): 4,
    }


def test_load_pair_on_vdd(groups):
    found = connections(cells.load_pair(groups))
    sizes = groups["load_pair"]
    assert found == {
        (("dp", "gp", "vdd", "vdd"), PFET, sizes["w"], sizes["l"]): sizes["fingers"],
        (("dn", "gn", "vdd", "vdd"), PFET, sizes["w"], sizes["l"]): sizes["fingers"],
        (("vdd", "vdd", "vdd", "vdd"), PFET, sizes["w"], sizes["l"]): 4,
    }


def test_cross_pairs_gate_on_the_other_drain(groups):
    sizes = groups["cross_nmos"]
    found = connections(cells.cross_nmos(groups))
    assert found == {
        (("xa", "xb", "ls", "vss"), NFET, sizes["w"], sizes["l"]): sizes["fingers"],
        (("xb", "xa", "ls", "vss"), NFET, sizes["w"], sizes["l"]): sizes["fingers"],
        (("ls", "vss", "ls", "vss"), NFET, sizes["w"], sizes["l"]): 4,
    }
    sizes = groups["cross_pmos"]
    found = connections(cells.cross_pmos(groups))
    assert found[(("xa", "xb", "vdd", "vdd"), PFET, sizes["w"], sizes["l"])] == sizes["fingers"]
    assert found[(("xb", "xa", "vdd", "vdd"), PFET, sizes["w"], sizes["l"])] == sizes["fingers"]


def test_latch_row_fingers_follow_the_order(groups):
    sizes = dict(groups["latch_pmos"], w=1.5, order=["tail", "tail", "tail", "reset_a", "reset_b", "out_a", "out_b", "clk_inv", "prst_inv"])
    found = connections(cells.latch_pmos({"latch_pmos": sizes}))
    assert found[(("fs", "clkb", "vdd", "vdd"), PFET, 1.5, sizes["l"])] == 6
    assert found[(("xa", "dia", "vdd", "vdd"), PFET, 1.5, sizes["l"])] == 2
    assert found[(("outn", "xb", "vdd", "vdd"), PFET, 1.5, sizes["l"])] == 2
    assert found[(("vdd", "vdd", "vdd", "vdd"), PFET, 1.5, sizes["l"])] == 4
    assert sum(found.values()) == 2 * len(sizes["order"]) + 4


def test_reset_switch_is_a_pair_in_series(groups):
    sizes = dict(groups["reset_nmos"], fingers=8)
    found = connections(cells.reset_nmos({"reset_nmos": sizes}))
    assert found == {
        (("dp", "prst", "mid", "vss"), NFET, sizes["w"], sizes["l"]): 8,
        (("dn", "prst", "mid", "vss"), NFET, sizes["w"], sizes["l"]): 8,
        (("mid", "vss", "mid", "vss"), NFET, sizes["w"], sizes["l"]): 4,
    }


def test_comparator_joins_its_cells(groups):
    text = cells.comparator_block(groups)
    found = {words[-1]: words[1:-1] for words in instances(text)}
    assert found["load_pair"] == ["dp", "dn", "dp", "dn", "vdd"]
    assert found["input_pair"] == ["inp", "inn", "dp", "dn", "tail", "vss"]
    assert found["latch_pair"] == ["dp", "dn", "dia", "dib", "fs", "vdd"]
    assert found["reset_pmos"] == ["dp", "dn", "prstb", "vdd"]
    assert len(found) == 10
