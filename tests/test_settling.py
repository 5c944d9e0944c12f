# ============================================================================
# test_settling.py   settling time and movement before the edge
# ============================================================================

import numpy as np
import pytest

from henna.measure import crossings, largest_excursion, settle_time

EDGE = 100e-9
TAU = 1e-9


def exponential_step(tau=TAU, lsb=16.0):
    time = np.linspace(0, 300e-9, 300001)
    value = np.where(time < EDGE, 0.0, 64 * lsb * (1 - np.exp(-(time - EDGE) / tau)))
    return time, value


def test_exponential_settles_in_tau_ln_128():
    time, value = exponential_step()
    settle = settle_time(time, value, EDGE, EDGE + 150e-9, 1024.0, 16.0)
    assert settle == pytest.approx(TAU * np.log(128), rel=1e-3)


def test_twice_the_time_constant_twice_the_time():
    time, value = exponential_step(tau=2 * TAU)
    settle = settle_time(time, value, EDGE, EDGE + 150e-9, 1024.0, 16.0)
    assert settle == pytest.approx(2 * TAU * np.log(128), rel=1e-3)


def test_late_kick_sets_the_time():
    time, value = exponential_step()
    kick = (time > EDGE + 40e-9) & (time < EDGE + 42e-9)
    value = value + np.where(kick, 10.0, 0.0)
    settle = settle_time(time, value, EDGE, EDGE + 150e-9, 1024.0, 16.0)
    assert settle == pytest.approx(42e-9, abs=2e-11)


def test_falling_step_settles_the_same():
    time, value = exponential_step()
    settle = settle_time(time, 1024.0 - value, EDGE, EDGE + 150e-9, 0.0, 16.0)
    assert settle == pytest.approx(TAU * np.log(128), rel=1e-3)


def test_wrong_final_value_reads_long():
    time, value = exponential_step()
    settle = settle_time(time, value, EDGE, EDGE + 150e-9, 1024.0 + 16.0, 16.0)
    assert settle == pytest.approx(150e-9)


def test_span_outside_the_wave_fails():
    time, value = exponential_step()
    with pytest.raises(ValueError):
        settle_time(time, value, EDGE, 400e-9, 1024.0, 16.0)
    with pytest.raises(ValueError):
        settle_time(time, value, EDGE, EDGE + 1e-9, 1024.0, 0.0)


def test_excursion_before_the_edge():
    time, value = exponential_step()
    early = value + np.where((time > 60e-9) & (time < 61e-9), -9.0, 0.0)
    assert largest_excursion(time, early, 50e-9, EDGE, 0.0) == pytest.approx(9.0)
    assert largest_excursion(time, value, 50e-9, EDGE, 0.0) == pytest.approx(0.0)


def test_crossings_by_direction():
    time = np.linspace(0, 1, 1001)
    value = np.sin(2 * np.pi * 2 * time + 0.1)
    rising = crossings(time, value, 0.0, +1)
    falling = crossings(time, value, 0.0, -1)
    assert len(rising) == 2 and len(falling) == 2
    assert rising[0] == pytest.approx((2 * np.pi - 0.1) / (4 * np.pi), abs=1e-4)
    assert falling[0] == pytest.approx((np.pi - 0.1) / (4 * np.pi), abs=1e-4)
