import math

import numpy
import pytest

from roltile.model import sampling
from roltile.model.transfer import ModelError


def integrated_quantile(probability, dof):
    """The chi-square quantile from the density integrated by the trapezoid rule, a second calculation."""
    x = numpy.linspace(0, dof + 40 * math.sqrt(2 * dof), 400001)[1:]
    density = numpy.exp((dof / 2 - 1) * numpy.log(x) - x / 2 - math.lgamma(dof / 2) - dof / 2 * math.log(2))
    cumulative = numpy.concatenate([[0.0], numpy.cumsum((density[1:] + density[:-1]) / 2 * numpy.diff(x))])
    return float(numpy.interp(probability, cumulative, x))


@pytest.mark.parametrize("dof", [4, 39, 499, 1165, 4999])
@pytest.mark.parametrize("probability", [0.025, 0.975])
def test_quantile_against_the_integrated_density(dof, probability):
    assert sampling.chi2_quantile(probability, dof) == pytest.approx(integrated_quantile(probability, dof), rel=1e-4)


def test_quantiles_of_39_degrees_of_freedom():
    # the printed table's 23.654 and 58.120
    assert sampling.chi2_quantile(0.025, 39) == pytest.approx(23.654, abs=5e-4)
    assert sampling.chi2_quantile(0.975, 39) == pytest.approx(58.120, abs=5e-4)


def test_cdf_and_quantile_agree():
    for dof in (1, 2, 10, 100):
        for probability in (0.001, 0.5, 0.999):
            assert sampling.chi2_cdf(sampling.chi2_quantile(probability, dof), dof) == pytest.approx(probability, rel=1e-9)


def test_interval_of_40_samples():
    low, high = sampling.sigma_interval(1.0, 40)
    assert low == pytest.approx(math.sqrt(39 / 58.120), rel=1e-4)
    assert high == pytest.approx(math.sqrt(39 / 23.654), rel=1e-4)
    assert sampling.sigma_interval(2.0, 40) == pytest.approx((2 * low, 2 * high))


def test_interval_narrows_with_samples():
    low, high = sampling.sigma_interval(1.0, 500)
    assert 0.93 < low < 0.95 and 1.06 < high < 1.07


@pytest.mark.parametrize("predicted, inside", [
    (0.8191, False), (0.8193, True), (1.0, True), (1.2839, True), (1.2842, False),
])
def test_within_just_past_each_bound(predicted, inside):
    holds, (low, high) = sampling.within(predicted, 1.0, 40)
    assert holds == inside
    assert low == pytest.approx(0.81916, abs=1e-5) and high == pytest.approx(1.28404, abs=1e-5)


def test_sigma_by_hand():
    assert sampling.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    assert sampling.sigma([4.0, 1.0, 3.0, 2.0]) == pytest.approx(math.sqrt(5 / 3))
    assert sampling.sigma([-1.0, 1.0]) == pytest.approx(math.sqrt(2))


@pytest.mark.parametrize("values, words", [
    ([], "sample count"),
    ([1.0], "sample count"),
    ([1.0, "2.0"], r"values\[1\]"),
    ([1.0, math.nan], r"values\[1\]"),
    ("1 2 3", "not a list"),
])
def test_bad_samples(values, words):
    with pytest.raises(ModelError, match=words):
        sampling.sigma(values)


@pytest.mark.parametrize("call, words", [
    (lambda: sampling.sigma_interval(-0.1, 40), "estimate"),
    (lambda: sampling.sigma_interval(math.nan, 40), "estimate"),
    (lambda: sampling.sigma_interval(1.0, 1), "samples"),
    (lambda: sampling.sigma_interval(1.0, 40.0), "samples"),
    (lambda: sampling.sigma_interval(1.0, 40, 1.0), "level"),
    (lambda: sampling.chi2_quantile(0.0, 10), "probability"),
    (lambda: sampling.chi2_quantile(0.5, 0), "dof"),
    (lambda: sampling.within("x", 1.0, 40), "predicted"),
])
def test_bad_arguments(call, words):
    with pytest.raises(ModelError, match=words):
        call()


def test_interval_of_many_samples():
    # 1166 samples took the series past its former 200 terms
    low, high = sampling.sigma_interval(1.0, 5000)
    assert low == pytest.approx(math.sqrt(4999 / integrated_quantile(0.975, 4999)), rel=1e-4)
    assert high == pytest.approx(math.sqrt(4999 / integrated_quantile(0.025, 4999)), rel=1e-4)


def test_sigma_of_a_mapping_fails():
    with pytest.raises(ModelError, match="not a list"):
        sampling.sigma({1: 5.0, 2: 9.0})
