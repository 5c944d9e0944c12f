# ============================================================================
# test_noise.py   in-band noise integration
# ============================================================================

import numpy as np
import pytest

from model.noise import inband_power


def inband_rms(frequency, density):
    return np.sqrt(inband_power(frequency, np.asarray(density) ** 2))


def band(points_per_decade=20, low=20.0, high=20e3):
    decades = np.log10(high / low)
    return np.logspace(np.log10(low), np.log10(high), int(points_per_decade * decades) + 1)


def test_white_density():
    f = band()
    assert inband_rms(f, np.full(f.size, 1e-9)) == pytest.approx(1e-9 * np.sqrt(19980), rel=2e-3)


def test_flicker_density():
    f = band()
    assert inband_rms(f, 1e-8 / np.sqrt(f)) == pytest.approx(1e-8 * np.sqrt(np.log(1000)), rel=1e-6)


def test_only_the_band_counts():
    f = band(low=1.0, high=1e6)
    density = np.where((f >= 20) & (f <= 20e3), 1.0, 1e3)
    total = inband_rms(f, density)
    assert total == pytest.approx(np.sqrt(19980), rel=2e-2)


def test_twice_the_density_twice_the_rms():
    f = band()
    assert inband_rms(f, 2 / np.sqrt(f)) == pytest.approx(2 * inband_rms(f, 1 / np.sqrt(f)))


@pytest.mark.parametrize("frequency, density", [
    (band(low=100.0), None),
    (band(high=10e3), None),
    (band(), "negative"),
    (band(), "nan"),
    (band()[::-1], None),
])
def test_bad_data_fails(frequency, density):
    values = np.ones(frequency.size)
    if density == "negative":
        values[3] = -1
    if density == "nan":
        values[3] = np.nan
    with pytest.raises(ValueError):
        inband_power(frequency, values)
