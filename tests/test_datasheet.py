import pytest

from roltile import spice
from roltile.model import benches, datasheet
from roltile.model.transfer import ModelError

HEADER = "row,where,value,unit,netlist\n"
LSB = 0.0116


def csv(*lines):
    return HEADER + "".join(line + "\n" for line in lines)


# values

def test_rows_are_read_with_corner_and_sample():
    found = datasheet.values(csv("dnl,tt sample 3,0.12,LSB,layout", "settling,fs_hot_x,8.07,ns,layout"))
    assert found == [datasheet.Value("dnl", "tt", 3, 0.12, "LSB"), datasheet.Value("settling", "fs_hot_x", None, 8.07, "ns")]


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\n" + "dnl,tt,0.1\n",
    HEADER,
    csv("dnl,tt sample 3,0.12,LSB"),
    csv("dnl,tt sample x,0.12,LSB,layout"),
    csv("dnl,TT,0.12,LSB,layout"),
    csv("dnl,tt sample 3,0.1.2,LSB,layout"),
    csv("dnl,tt sample 3,nan,LSB,layout"),
    csv("dnl,tt sample 3,,LSB,layout"),
    csv("dnl,tt sample 3,0.12,LSB,schematic"),
])
def test_a_missing_or_garbled_table_fails(text):
    with pytest.raises(ModelError):
        datasheet.values(text)


def test_a_run_folder_is_named_as_sign_off_names_it():
    assert datasheet.folder("ff_hot", 40) == "ff_hot_sample_40"
    assert datasheet.folder("sf_hot_x", None) == "sf_hot_x"


def value(row, corner, sample, number, unit="LSB"):
    return datasheet.Value(row, corner, sample, number, unit)


# worst picks

@pytest.mark.parametrize("order", [1, -1])
def test_the_greatest_is_picked_in_either_order(order):
    rows = [value("dnl", "tt", 1, 0.10), value("dnl", "ff_hot", 40, 0.151), value("inl", "ff_hot", 2, 0.9)][::order]
    assert datasheet.worst(rows, "dnl") == ("ff_hot", 40, 0.151)


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_is_picked_for_a_lower_bound_in_either_order(order):
    rows = [value("headroom", "ss_cold", None, 0.260, "V"), value("headroom", "ss_cold_x", None, 0.259, "V")][::order]
    assert datasheet.worst(rows, "headroom", least=True) == ("ss_cold_x", None, 0.259)


def test_the_pick_keeps_to_the_named_corners():
    rows = [value("dnl", "tt", 1, 0.10), value("dnl", "ss_cold_x", None, 0.4)]
    assert datasheet.worst(rows, "dnl", ["tt"]) == ("tt", 1, 0.10)


def test_a_row_without_values_fails():
    with pytest.raises(ModelError):
        datasheet.worst([value("dnl", "tt", 1, 0.1)], "inl")
    with pytest.raises(ModelError):
        datasheet.worst([value("dnl", "tt", 1, 0.1)], "dnl", ["ss_hot"])


# full sets of values

def draws(row, corners, count, unit="LSB"):
    return [value(row, corner, sample, 0.01 * sample, unit) for corner in corners for sample in range(1, count + 1)]


def test_a_full_set_is_held_by_corner():
    found = draws("dnl", ["tt", "ss_hot"], 3) + [value("settling", "tt", None, 5.0, "ns")]
    assert datasheet.held(found, "dnl", ["tt", "ss_hot"], 3, "LSB") == {"tt": [0.01, 0.02, 0.03], "ss_hot": [0.01, 0.02, 0.03]}
    assert datasheet.held(found, "settling", ["tt"], None, "ns") == {"tt": [5.0]}


@pytest.mark.parametrize("damage", ["corner_missing", "draw_missing", "draw_twice", "nominal_twice", "unheld_corner", "unit"])
def test_a_set_that_is_not_full_fails(damage):
    found = draws("dnl", ["tt", "ss_hot"], 3)
    nominal = [value("settling", "tt", None, 5.0, "ns"), value("settling", "ss_hot", None, 7.6, "ns")]
    corners, samples, row, unit = ["tt", "ss_hot"], 3, "dnl", "LSB"
    if damage == "corner_missing":
        found = found[:3]
    elif damage == "draw_missing":
        found = found[:-1]
    elif damage == "draw_twice":
        found = found[:-1] + [found[-2]]
    elif damage == "nominal_twice":
        found, samples, row, unit = nominal + nominal[:1], None, "settling", "ns"
    elif damage == "unheld_corner":
        corners = ["tt"]
    else:
        unit = "mV"
    with pytest.raises(ModelError):
        datasheet.held(found, row, corners, samples, unit)


# code errors

def log(weights, drop=()):
    values = [sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in benches.LINEARITY]
    lines = [f"top_{index} = {value:.12e}" for index, value in enumerate(values) if f"top_{index}" not in drop]
    lines += ["vdd_v = 3.3", "vref_v = 3.0", "top_max = 3.0"]
    return "\n".join(lines) + "\n"


def test_a_light_bit_6_shows_at_its_own_transition_by_hand():
    weights = [LSB * 2 ** bit for bit in range(8)]
    weights[6] -= 0.1 * LSB
    dnl, inl = datasheet.code_errors(log(weights))
    assert len(dnl) == 255 and len(inl) == 256

    # full scale 254.9 LSB over 255 codes; 63 to 64 steps 0.9 LSB and 127 to 128 steps 1.1 LSB
    step = 254.9 / 255
    assert dnl[63] == pytest.approx(0.9 / step - 1, abs=1e-9)
    assert dnl[62] == pytest.approx(1 / step - 1, abs=1e-9)
    assert dnl[127] == pytest.approx(1.1 / step - 1, abs=1e-9)
    assert inl[64] == pytest.approx(63.9 / step - 64, abs=1e-9)

    figures = benches.linearity(log(weights))
    assert dnl[63] == pytest.approx(figures["loop_dnl_63_64_lsb"], abs=1e-12)
    assert max(abs(value) for value in dnl) == pytest.approx(figures["dnl_lsb"], abs=1e-12)


@pytest.mark.parametrize("drop", [("top_3",), ("top_13",)])
def test_a_linearity_log_without_a_reading_fails(drop):
    weights = [LSB * 2 ** bit for bit in range(8)]
    with pytest.raises((ModelError, spice.SpiceError)):
        datasheet.code_errors(log(weights, drop))


# trials

def trial_text(levels, points=3000):
    """time and three flat-stepped plates, each at its level from its code edge on."""
    edges = [(begin + benches.EDGE / 2) * 1e-9 for _, begin, _ in benches.schedule((0, 0, 0), benches.SETTLE_HOLD)[1:]]
    rows = []
    for index in range(points + 1):
        t = 100e-9 * index / points
        stage = sum(t >= edge for edge in edges)
        rows.append(f"{t:.9e} " + " ".join(f"{plate[stage]:.9e}" for plate in levels))
    return "\n".join(rows) + "\n"


def test_each_band_is_half_the_step_s_own_lsb():
    levels = [(0.0, 1.5, 0.0), (3.0, 2.25, 1.875), (0.0, 0.75, 1.125)]
    found = datasheet.trials(trial_text(levels))
    times, volts, bands = found["high"]
    assert len(times) == len(volts) == 3001
    assert [level for _, _, level, _ in bands] == pytest.approx([2.25, 1.875])

    # 64 codes for 0.75 V, then 32 codes for 0.375 V: 11.72 mV an LSB either way
    assert [band for _, _, _, band in bands] == pytest.approx([0.75 / 64 / 2, 0.375 / 32 / 2])
    assert [begin for begin, _, _, _ in bands] == [40.0, 70.0]


def test_a_step_of_no_code_fails():
    levels = [(0.0, 1.5, 0.0), (3.0, 2.25, 1.875), (0.0, 0.75, 1.125)]
    sequences = (("step", None, (0, 128, 0)), ("high", 3.0, (128, 128, 32)), ("low", 0.0, (128, 192, 224)))
    with pytest.raises(ModelError):
        datasheet.trials(trial_text(levels), sequences)


@pytest.mark.parametrize("damage", ["columns", "nan", "empty"])
def test_a_garbled_waveform_fails(damage):
    text = trial_text([(0.0, 1.5, 0.0), (3.0, 2.25, 1.875), (0.0, 0.75, 1.125)])
    if damage == "columns":
        text = "\n".join(" ".join(line.split()[:3]) for line in text.splitlines())
    elif damage == "nan":
        text = text.replace(text.splitlines()[10].split()[2], "nan", 1)
    else:
        text = ""
    with pytest.raises(ModelError):
        datasheet.trials(text)
