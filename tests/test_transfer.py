# ============================================================================
# test_transfer.py   full scale, end-point INL and smallest step
# ============================================================================

import numpy as np
import pytest

from henna.measure import transfer


def ladder(step_code=None, step=0):
    """Ideal 65-level ladder in LSB with one extra step at step_code."""
    levels = np.arange(65, dtype=float)
    if step_code is not None:
        levels[step_code:] += step
    return levels


def test_ideal_ladder_of_512_ua():
    result = transfer(16.0 * np.arange(65) - 512)
    assert result["fs"] == pytest.approx(512)
    assert result["lsb"] == pytest.approx(16)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["min_step_lsb"] == pytest.approx(1)


def test_gain_does_not_count_as_inl():
    result = transfer(1.08 * (16.0 * np.arange(65) - 512))
    assert result["fs"] == pytest.approx(552.96)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-12)


def test_plus_one_lsb_step_at_code_20():
    # End points move the LSB to 65/64; the worst code is 20, at 44/65.
    result = transfer(ladder(20, +1))
    assert result["inl_lsb"] == pytest.approx(44 / 65)
    assert result["inl_code"] == 20
    assert result["min_step_lsb"] == pytest.approx(64 / 65)


def test_minus_one_lsb_step_at_code_20():
    result = transfer(ladder(20, -1))
    assert result["inl_lsb"] == pytest.approx(44 / 63)
    assert result["inl_code"] == 20
    assert result["min_step_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["min_step_code"] == 20


def test_step_late_in_the_ladder_mirrors():
    result = transfer(ladder(45, +1))
    assert result["inl_lsb"] == pytest.approx(44 / 65)
    assert result["inl_code"] == 44


def test_non_monotonic_step_is_negative():
    result = transfer(ladder(33, -1.5))
    assert result["min_step_lsb"] == pytest.approx(-0.5 / (62.5 / 64))
    assert result["min_step_code"] == 33


@pytest.mark.parametrize("levels", [
    np.arange(64.0),
    np.append(np.arange(64.0), np.nan),
    np.arange(65.0)[::-1],
    [],
])
def test_bad_curves_fail(levels):
    with pytest.raises(ValueError):
        transfer(levels)
