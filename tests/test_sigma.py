# ============================================================================
# test_sigma.py   unit mismatch sigma
# ============================================================================

import numpy as np
import pytest

from henna.measure import sigma_pct


def test_known_sample_sigma():
    # Sample standard deviation of 1..4 is 1.29099, over a mean of 2.5.
    assert sigma_pct([1, 2, 3, 4]) == pytest.approx(51.6398, rel=1e-5)


def test_order_does_not_matter():
    values = [8.02, 7.97, 8.00, 8.05, 7.96]
    assert sigma_pct(values) == pytest.approx(sigma_pct(values[::-1]))


def test_equal_units_have_no_spread():
    assert sigma_pct(np.full(64, 8e-6)) == pytest.approx(0, abs=1e-9)


def test_scale_free():
    rng = np.random.default_rng(5)
    units = 8e-6 * (1 + 0.004 * rng.standard_normal(64))
    assert sigma_pct(units) == pytest.approx(sigma_pct(units * 1e6))
    assert 0.3 < sigma_pct(units) < 0.5


@pytest.mark.parametrize("values", [[], [8e-6], [8e-6, np.nan], [-1, -2, -3]])
def test_bad_input_fails(values):
    with pytest.raises(ValueError):
        sigma_pct(values)
