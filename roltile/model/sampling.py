import math

from roltile.model.transfer import ModelError, _number, _sequence

# the series needs about sqrt(70·a) terms near x = a, so this reaches some 10^8 degrees of freedom
TERMS = 100000
BISECTIONS = 200
DOUBLINGS = 64
TOLERANCE = 1e-15


def _count(value, name, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ModelError(f"{name}: {value!r} is not a whole number of at least {least}")
    return value


def _probability(value, name):
    value = _number(value, name)
    if not 0 < value < 1:
        raise ModelError(f"{name}: {value!r} is not between 0 and 1")
    return value


def _gamma_lower(a, x):
    """Regularized lower incomplete gamma P(a, x), by its series below a + 1 and its continued fraction above."""
    if x <= 0:
        return 0.0
    scale = math.exp(-x + a * math.log(x) - math.lgamma(a))
    if x < a + 1:
        term = total = 1 / a
        for n in range(1, TERMS + 1):
            term *= x / (a + n)
            total += term
            if abs(term) < abs(total) * TOLERANCE:
                return total * scale
    else:
        tiny = 1e-300
        b = x + 1 - a
        c = 1 / tiny
        d = 1 / b
        fraction = d
        for n in range(1, TERMS + 1):
            an = -n * (n - a)
            b += 2
            d = an * d + b
            d = tiny if abs(d) < tiny else d
            c = b + an / c
            c = tiny if abs(c) < tiny else c
            d = 1 / d
            delta = d * c
            fraction *= delta
            if abs(delta - 1) < TOLERANCE:
                return 1 - scale * fraction
    raise ModelError(f"chi-square: no convergence for a = {a}, x = {x} in {TERMS} terms")


def chi2_cdf(x, dof):
    dof = _count(dof, "dof", 1)
    return _gamma_lower(dof / 2, _number(x, "x") / 2)


def chi2_quantile(probability, dof):
    """The x at which the chi-square distribution of dof degrees of freedom reaches the probability."""
    probability = _probability(probability, "probability")
    dof = _count(dof, "dof", 1)
    low, high = 0.0, float(dof)
    for _ in range(DOUBLINGS):
        if chi2_cdf(high, dof) >= probability:
            break
        high *= 2
    else:
        raise ModelError(f"probability: {probability!r} lies beyond {high:g} for {dof} degrees of freedom")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if chi2_cdf(middle, dof) < probability:
            low = middle
        else:
            high = middle
        if high - low <= high * TOLERANCE:
            break
    return (low + high) / 2


def sigma(values, name="values"):
    """Sample standard deviation about the sample mean."""
    values = _sequence(values, name, "samples")
    values = [_number(value, f"{name}[{index}]") for index, value in enumerate(values)]
    _count(len(values), f"{name}: sample count", 2)
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def sigma_interval(estimate, samples, level=0.95):
    """Two-sided confidence interval of sigma from a sample sigma of normal samples."""
    estimate = _number(estimate, "estimate")
    if estimate < 0:
        raise ModelError(f"estimate: {estimate!r} is negative")
    dof = _count(samples, "samples", 2) - 1
    level = _probability(level, "level")
    upper = chi2_quantile((1 + level) / 2, dof)
    lower = chi2_quantile((1 - level) / 2, dof)
    return estimate * math.sqrt(dof / upper), estimate * math.sqrt(dof / lower)


def within(predicted, estimate, samples, level=0.95):
    """Whether a predicted sigma lies inside the interval of the estimate, and the interval."""
    predicted = _number(predicted, "predicted")
    low, high = sigma_interval(estimate, samples, level)
    return low <= predicted <= high, (low, high)
