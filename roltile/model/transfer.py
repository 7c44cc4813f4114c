import math
from numbers import Real

import numpy

LEAST_BITS = 1
MOST_BITS = 16


class ModelError(ValueError):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ModelError(f"{name}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name}: {value!r} is not a finite number")
    return value


def _capacitance(value, name):
    value = _number(value, name)
    if value <= 0:
        raise ModelError(f"{name}: {value!r} F is not a positive capacitance")
    return value


def _reference(value):
    value = _number(value, "vref")
    if value <= 0:
        raise ModelError(f"vref: {value!r} V is not positive")
    return value


def _parasitic(value):
    value = _number(value, "c_par")
    if value < 0:
        raise ModelError(f"c_par: {value!r} F is negative")
    return value


def _bits(bits):
    if isinstance(bits, bool) or not isinstance(bits, int) or not LEAST_BITS <= bits <= MOST_BITS:
        raise ModelError(f"bits: {bits!r} is not a whole number from {LEAST_BITS} to {MOST_BITS}")
    return bits


def _sequence(values, name, what):
    # a dict or set has a length too, but its keys are not an ordered list of values
    if not isinstance(values, (list, tuple, numpy.ndarray)) or isinstance(values, numpy.ndarray) and values.ndim != 1:
        raise ModelError(f"{name}: {values!r} is not a list of {what}")
    return values


def _capacitances(values, name):
    values = _sequence(values, name, "capacitances")
    return [_capacitance(value, f"{name}[{index}]") for index, value in enumerate(values)]


def voltages(values, name="voltages"):
    """The code voltages as floats, one a code, for 2^N codes with N from 1 to 16."""
    count = len(_sequence(values, name, "code voltages"))
    if count < 2 ** LEAST_BITS or count > 2 ** MOST_BITS or count & (count - 1):
        raise ModelError(f"{name}: {count} code voltages, not 2^N for N from {LEAST_BITS} to {MOST_BITS}")
    return [_number(value, f"{name}[{index}]") for index, value in enumerate(values)]


def total(c_unit, bits):
    """C_total of an ideal array: 2^N units, the termination unit included."""
    return 2 ** _bits(bits) * _capacitance(c_unit, "c_unit")


def lsb(vref, c_unit, bits, c_par=0.0):
    c_unit = _capacitance(c_unit, "c_unit")
    return _reference(vref) * c_unit / (2 ** _bits(bits) * c_unit + _parasitic(c_par))


def full_scale(vref, c_unit, bits, c_par=0.0):
    """The step from code 0 to the last code."""
    return (2 ** _bits(bits) - 1) * lsb(vref, c_unit, bits, c_par)


def v_top(code, vref, capacitors, c_term, c_par=0.0):
    """Top-plate voltage of one code: Vref·Σ b_k·C_k/(C_total + C_par), C_total holding C_term.

    capacitors[k] is bit k's capacitance, so code's bit k selects it.
    """
    capacitors = _capacitances(capacitors, "capacitors")
    bits = _bits(len(capacitors))
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** bits:
        raise ModelError(f"code: {code!r} is not a whole number from 0 to {2 ** bits - 1}")
    c_all = sum(capacitors) + _capacitance(c_term, "c_term") + _parasitic(c_par)
    return _reference(vref) * sum(c for k, c in enumerate(capacitors) if code >> k & 1) / c_all


def transfer(vref, capacitors, c_term, c_par=0.0):
    """Every code's top-plate voltage, each evaluated on its own."""
    count = 2 ** _bits(len(_capacitances(capacitors, "capacitors")))
    return [v_top(code, vref, capacitors, c_term, c_par) for code in range(count)]


def loop(weights, start=0.0):
    """Every code's voltage as code 0's voltage plus the weights of its set bits.

    This holds only while the top plate's load is linear, since superposition is assumed.
    """
    weights = _sequence(weights, "weights", "bit weights")
    weights = [_number(value, f"weights[{index}]") for index, value in enumerate(weights)]
    _bits(len(weights))
    codes = [_number(start, "start")]
    for weight in weights:
        codes += [value + weight for value in codes]
    return codes


def weights(codes):
    """Each bit's one-hot step from code 0, read from the code voltages."""
    codes = voltages(codes, "codes")
    bits = len(codes).bit_length() - 1
    return [codes[2 ** k] - codes[0] for k in range(bits)]


def _finite(errors, name):
    if not all(math.isfinite(value) for value in errors):
        raise ModelError(f"codes: the {name} overflows")
    return errors


def endpoint_lsb(codes):
    codes = voltages(codes, "codes")
    step = (codes[-1] - codes[0]) / (len(codes) - 1)
    if not math.isfinite(step):
        raise ModelError("codes: the span from the first to the last code overflows")
    if step == 0:
        raise ModelError("codes: the first and last code voltages are equal, so no endpoint fit exists")
    return step


def dnl(codes):
    """Endpoint DNL in LSB, one value a transition, from code i to i + 1."""
    codes = voltages(codes, "codes")
    step = endpoint_lsb(codes)
    return _finite([(high - low) / step - 1 for low, high in zip(codes, codes[1:])], "dnl")


def inl(codes):
    """Endpoint INL in LSB, one value a code."""
    codes = voltages(codes, "codes")
    step = endpoint_lsb(codes)
    return _finite([(value - codes[0]) / step - index for index, value in enumerate(codes)], "inl")


def worst(errors, name="errors"):
    """The largest magnitude, never a signed value."""
    if not len(_sequence(errors, name, "errors")):
        raise ModelError(f"{name}: {errors!r} holds no values")
    return max(abs(_number(value, f"{name}[{index}]")) for index, value in enumerate(errors))


def gain_error(codes, vref):
    """Shortfall of full scale against Vref·(2^N − 1)/2^N, in percent."""
    codes = voltages(codes, "codes")
    ideal = _reference(vref) * (len(codes) - 1) / len(codes)
    return (ideal - (codes[-1] - codes[0])) / ideal * 100
