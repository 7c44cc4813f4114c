import math

import numpy
import pytest

from roltile.model import transfer
from roltile.model.transfer import ModelError

VREF = 1.2
UNIT = 20e-15


def binary(bits, unit=UNIT):
    return [2 ** k * unit for k in range(bits)]


def ideal_codes(count):
    return [float(code) for code in range(count)]


# hand calculation of the reference bench: 1.2 V / 64 and 64 × 20 fF

def test_reference_lsb_and_total():
    assert transfer.lsb(VREF, UNIT, 6) == pytest.approx(18.75e-3, rel=1e-9)
    assert transfer.total(UNIT, 6) == pytest.approx(1.28e-12, rel=1e-9)


def test_parasitic_shrinks_lsb_and_full_scale():
    # 320 fF on 1.28 pF: 1.2 V × 20 / 1600
    assert transfer.lsb(VREF, UNIT, 6, 320e-15) == pytest.approx(15e-3, rel=1e-9)
    assert transfer.full_scale(VREF, UNIT, 6, 320e-15) == pytest.approx(63 * 15e-3, rel=1e-9)
    assert transfer.full_scale(VREF, UNIT, 6) == pytest.approx(1.18125, rel=1e-9)


def test_v_top_of_single_codes():
    capacitors = binary(6)
    assert transfer.v_top(0, VREF, capacitors, UNIT) == 0
    assert transfer.v_top(1, VREF, capacitors, UNIT) == pytest.approx(18.75e-3, rel=1e-12)
    assert transfer.v_top(32, VREF, capacitors, UNIT) == pytest.approx(0.6, rel=1e-12)
    assert transfer.v_top(63, VREF, capacitors, UNIT, 320e-15) == pytest.approx(0.945, rel=1e-12)


def test_bit_order_of_v_top():
    # bit 0 is the first capacitor, so a larger first capacitor moves code 1 and not code 2
    capacitors = [3e-15, 1e-15]
    assert transfer.v_top(1, 1.0, capacitors, 1e-15) == pytest.approx(0.6)
    assert transfer.v_top(2, 1.0, capacitors, 1e-15) == pytest.approx(0.2)


def test_gain_error_by_hand():
    codes = transfer.transfer(VREF, binary(6), UNIT, 320e-15)
    # full scale 945 mV against 1181.25 mV, which is C_par / (C_total + C_par) = 320 / 1600
    assert transfer.gain_error(codes, VREF) == pytest.approx(20.0, rel=1e-9)
    assert transfer.gain_error(transfer.transfer(VREF, binary(6), UNIT), VREF) == pytest.approx(0.0, abs=1e-9)


def test_gain_error_ignores_an_offset():
    codes = [value + 0.1 for value in transfer.transfer(VREF, binary(6), UNIT, 320e-15)]
    assert transfer.gain_error(codes, VREF) == pytest.approx(20.0, rel=1e-9)


# endpoint dnl and inl

def test_ideal_codes_have_no_error():
    codes = transfer.transfer(VREF, binary(8), UNIT, 50e-15)
    assert transfer.worst(transfer.dnl(codes)) < 1e-9
    assert transfer.worst(transfer.inl(codes)) < 1e-9


def test_dnl_just_past_and_under_half_an_lsb():
    # endpoints 0 and 3, so the endpoint lsb is 1
    assert transfer.worst(transfer.dnl([0.0, 1.5001, 2.0, 3.0])) == pytest.approx(0.5001, rel=1e-9)
    assert transfer.worst(transfer.dnl([0.0, 1.5001, 2.0, 3.0])) > 0.5
    assert transfer.worst(transfer.dnl([0.0, 1.4999, 2.0, 3.0])) < 0.5


def test_inl_just_past_and_under_half_an_lsb():
    assert transfer.worst(transfer.inl([0.0, 1.0, 2.5001, 3.0])) > 0.5
    assert transfer.worst(transfer.inl([0.0, 1.0, 2.4999, 3.0])) < 0.5


def test_endpoint_lsb_follows_the_endpoints():
    codes = [0.1 + 2.0 * code for code in range(8)]
    assert transfer.endpoint_lsb(codes) == pytest.approx(2.0)
    assert transfer.worst(transfer.dnl(codes)) < 1e-12


def test_dnl_belongs_to_its_transition():
    codes = ideal_codes(8)
    codes[4:] = [value + 0.25 for value in codes[4:]]
    codes[-1] -= 0.25
    errors = transfer.dnl(codes)
    assert errors[3] == pytest.approx(0.25)
    assert errors[6] == pytest.approx(-0.25)
    assert [index for index, value in enumerate(errors) if abs(value) > 1e-12] == [3, 6]


def steps(first, second):
    # two unequal step errors at transitions 1 and 5, balanced at 3 so that the endpoints stay put
    codes = [0.0]
    errors = {1: first, 5: second, 3: -(first + second)}
    for index in range(7):
        codes.append(codes[-1] + 1 + errors.get(index, 0.0))
    return codes


@pytest.mark.parametrize("first, second", [(0.2, -0.3), (-0.3, 0.2), (-0.2, 0.3), (0.3, -0.2)])
def test_worst_dnl_in_both_orders_and_signs(first, second):
    # the balancing step at 3 carries 0.1, so 0.3 must be found wherever it stands
    assert transfer.worst(transfer.dnl(steps(first, second))) == pytest.approx(0.3)


@pytest.mark.parametrize("first, second", [(0.2, 0.4), (0.4, 0.2), (-0.2, -0.4), (-0.4, -0.2)])
def test_worst_inl_in_both_orders_and_signs(first, second):
    codes = ideal_codes(8)
    codes[2] += first
    codes[5] += second
    assert transfer.worst(transfer.inl(codes)) == pytest.approx(0.4)


@pytest.mark.parametrize("values", [[0.3, -0.4], [-0.4, 0.3], [0.4, -0.3], [-0.3, 0.4]])
def test_worst_is_a_magnitude(values):
    assert transfer.worst(values) == pytest.approx(0.4)


# the behavioural loop

def test_loop_against_the_relation():
    generator = numpy.random.default_rng(20261225)
    bits = 8
    capacitors = [value * (1 + 0.01 * generator.standard_normal()) for value in binary(bits)]
    c_term = UNIT * (1 + 0.01 * generator.standard_normal())
    c_par = 100e-15 * generator.uniform()
    direct = transfer.transfer(3.0, capacitors, c_term, c_par)
    weights = [transfer.v_top(2 ** k, 3.0, capacitors, c_term, c_par) for k in range(bits)]
    looped = transfer.loop(weights)
    assert len(looped) == 256
    assert max(abs(a - b) for a, b in zip(looped, direct)) < 1e-12
    assert transfer.weights(direct) == pytest.approx(weights, rel=1e-12)
    # a pair of weights swapped no longer matches
    swapped = transfer.loop([weights[1], weights[0], *weights[2:]])
    assert max(abs(a - b) for a, b in zip(swapped, direct)) > 1e-3


def test_loop_keeps_the_start():
    assert transfer.loop([1.0, 2.0], start=0.5) == [0.5, 1.5, 2.5, 3.5]


def settled(code, capacitors, c_term, c_zero, slope, vref):
    """Top plate of one code with a parasitic of c_zero·(1 + slope·v), by bisection on the charge."""
    def charge(v):
        bottom = sum(c * (v - (vref if code >> k & 1 else 0.0)) for k, c in enumerate(capacitors))
        return bottom + c_term * v + c_zero * (v + slope * v * v / 2)
    low, high = -vref, 2 * vref
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if charge(middle) < 0 else (low, middle)
    return (low + high) / 2


@pytest.mark.parametrize("slope, apart", [(0.0, False), (0.5, True)])
def test_a_voltage_dependent_load_breaks_the_loop(slope, apart):
    # a load that grows with the top-plate voltage, as a comparator's input does, makes the one-hot sum wrong
    bits = 6
    capacitors = binary(bits)
    direct = [settled(code, capacitors, UNIT, 100e-15, slope, VREF) for code in range(2 ** bits)]
    looped = transfer.loop(transfer.weights(direct))
    error = max(abs(a - b) for a, b in zip(looped, direct)) / transfer.lsb(VREF, UNIT, bits, 100e-15)
    assert (error > 0.05) == apart
    if not apart:
        assert error < 1e-9


# refused inputs

@pytest.mark.parametrize("bits", [0, 17, -1, 6.0, True, "6"])
def test_bits_outside_1_to_16(bits):
    with pytest.raises(ModelError, match=r"^bits: "):
        transfer.lsb(VREF, UNIT, bits)


def test_bits_at_the_limits():
    assert transfer.total(UNIT, 1) == pytest.approx(2 * UNIT)
    assert transfer.total(UNIT, 16) == pytest.approx(65536 * UNIT)


@pytest.mark.parametrize("c_unit", [0.0, -20e-15, math.inf, math.nan, "20f", None])
def test_bad_unit_capacitance(c_unit):
    with pytest.raises(ModelError, match=r"^c_unit: "):
        transfer.lsb(VREF, c_unit, 6)


def test_negative_parasitic():
    with pytest.raises(ModelError, match=r"^c_par: "):
        transfer.lsb(VREF, UNIT, 6, -1e-15)


@pytest.mark.parametrize("vref", [0.0, -1.2, math.nan])
def test_bad_reference(vref):
    with pytest.raises(ModelError, match=r"^vref: "):
        transfer.lsb(vref, UNIT, 6)


def test_a_zero_bit_capacitance_is_named():
    capacitors = binary(6)
    capacitors[2] = 0.0
    with pytest.raises(ModelError, match=r"^capacitors\[2\]: "):
        transfer.transfer(VREF, capacitors, UNIT)


def test_a_negative_termination():
    with pytest.raises(ModelError, match=r"^c_term: "):
        transfer.v_top(1, VREF, binary(6), -UNIT)


@pytest.mark.parametrize("code", [-1, 64, 1.0, True])
def test_a_code_outside_the_array(code):
    with pytest.raises(ModelError, match=r"^code: "):
        transfer.v_top(code, VREF, binary(6), UNIT)


def test_a_code_list_one_short():
    with pytest.raises(ModelError, match=r"^codes: 63 code voltages"):
        transfer.dnl(ideal_codes(64)[:-1])


def test_a_code_list_one_long():
    with pytest.raises(ModelError, match=r"^codes: 65 code voltages"):
        transfer.inl(ideal_codes(65))


def test_an_empty_code_list():
    with pytest.raises(ModelError, match=r"^codes: 0 code voltages"):
        transfer.dnl([])
    with pytest.raises(ModelError, match=r"^errors: "):
        transfer.worst([])


def test_too_many_codes():
    with pytest.raises(ModelError, match=r"^codes: 131072 code voltages"):
        transfer.dnl([0.0] * 2 ** 17)


@pytest.mark.parametrize("value", ["0.0x", "1e-3", None, b"1"])
def test_a_garbled_voltage_is_named(value):
    codes = ideal_codes(8)
    codes[5] = value
    with pytest.raises(ModelError, match=r"^codes\[5\]: "):
        transfer.dnl(codes)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_a_non_finite_voltage_is_named(value):
    codes = ideal_codes(8)
    codes[3] = value
    with pytest.raises(ModelError, match=r"^codes\[3\]: "):
        transfer.inl(codes)
    with pytest.raises(ModelError, match=r"^codes\[3\]: "):
        transfer.gain_error(codes, VREF)


def test_a_text_is_not_a_code_list():
    with pytest.raises(ModelError, match=r"^codes: "):
        transfer.dnl("0 1 2 3")


def test_flat_codes_have_no_endpoint_fit():
    with pytest.raises(ModelError, match="equal"):
        transfer.dnl([0.5] * 8)


def test_a_garbled_weight_is_named():
    with pytest.raises(ModelError, match=r"^weights\[1\]: "):
        transfer.loop([0.1, "x"])
    with pytest.raises(ModelError, match=r"^bits: "):
        transfer.loop([])


@pytest.mark.parametrize("call", [
    lambda: transfer.dnl({0: 0.0, 1: 1.0, 2: 2.5, 3: 3.0}),
    lambda: transfer.worst({1: 2.0, 3: -4.0}),
    lambda: transfer.v_top(1, 1.0, {1e-15: 5e-15}, 1e-15),
    lambda: transfer.loop({0: 5.0}),
    lambda: transfer.inl({0.0, 1.0}),
    lambda: transfer.dnl(range(4)),
    lambda: transfer.dnl(numpy.zeros((2, 2))),
])
def test_a_mapping_or_set_is_not_a_list(call):
    # their keys would stand in for the values
    with pytest.raises(ModelError, match="is not a list"):
        call()


def test_an_array_is_a_list():
    assert transfer.dnl(numpy.array([0.0, 1.5, 2.0, 3.0])) == pytest.approx([0.5, -0.5, 0.0])


def test_an_overflowing_span_fails():
    with pytest.raises(ModelError, match="overflows"):
        transfer.dnl([-1e308, 0.0, 1e308, 1.5e308])
    with pytest.raises(ModelError, match="overflows"):
        transfer.inl([-1e308, 1e308, -1e308, 0.0])
