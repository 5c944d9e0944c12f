# ============================================================================
# test_function.py   selection rule and wrong-cycle checker
# ============================================================================

import numpy as np
import pytest

from conftest import CASES
from henna.measure import judge_cycles
from henna.stimulus import read_codes
from model import selection

PERIOD = 195.3125e-9
LSB = 16e-6


def test_worked_example_of_the_rule():
    first, second = selection.selections([32, 34])
    assert first == frozenset(range(1, 33))
    assert second == frozenset(list(range(33, 65)) + [1, 2])
    assert selection.selections([32, 34, 1])[2] == frozenset([3])


def test_freeze_keeps_the_thermometer():
    chosen = selection.selections([5, 7, 64, 0], freeze=True)
    assert chosen[1] == frozenset(range(1, 8))
    assert chosen[2] == frozenset(range(1, 65))
    assert chosen[3] == frozenset()


def test_codes_above_64_clamp():
    assert selection.selections([100, 3]) == selection.selections([64, 3])


def record(codes, scale=1.0):
    """An ideal run: exact selections and currents on a line of gain scale."""
    count = len(codes)
    falls = PERIOD * (np.arange(count) + 2.5)
    observed = [set(s) for s in selection.selections(codes)]
    currents = scale * LSB * (np.array([min(c, 64) for c in codes]) - 32)
    switch_crossings = list(falls + 1.5e-9)
    return dict(codes=codes, falls=falls, observed=observed, currents=currents,
                switch_crossings=switch_crossings, span_start=falls[0] - PERIOD / 2)


@pytest.fixture
def codes():
    return read_codes(CASES / "dwa_codes.txt")


def test_gain_of_1_08_is_no_wrong_cycle(codes):
    result = judge_cycles(**record(codes, scale=1.08))
    assert result["wrong_cycles"] == 0
    assert result["worst_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["lsb"] == pytest.approx(1.08 * LSB)


def test_swapped_element_is_one_wrong_cycle(codes):
    run = record(codes)
    run["observed"][3] = (run["observed"][3] - {2}) | {3}
    result = judge_cycles(**run)
    assert result["wrong_cycles"] == 1
    assert "cycle 3" in result["reasons"][0]


def test_current_off_by_0_6_lsb(codes):
    run = record(codes)
    run["currents"][5] += 0.6 * LSB
    result = judge_cycles(**run)
    assert result["wrong_cycles"] == 1
    assert result["worst_lsb"] == pytest.approx(0.6)


def test_worst_error_in_both_orders(codes):
    for first, second in ((0.3, -0.45), (-0.45, 0.3)):
        run = record(codes)
        run["currents"][4] += first * LSB
        run["currents"][6] += second * LSB
        result = judge_cycles(**run)
        assert result["worst_lsb"] == pytest.approx(0.45)
        assert result["wrong_cycles"] == 0


def test_crossing_late_or_early_is_wrong(codes):
    run = record(codes)
    run["switch_crossings"].append(run["falls"][7] + 6e-9)
    run["switch_crossings"].append(run["falls"][9] - 1e-9)
    result = judge_cycles(**run)
    assert result["wrong_cycles"] == 2


def test_crossing_at_the_rising_edge_is_wrong(codes):
    # A cell clocked on the wrong edge moves its switches half a period early.
    # The crossing ahead of the first edge and the one inside the first cycle
    # both land in cycle 0, so every cycle but the last is wrong.
    run = record(codes)
    run["switch_crossings"] = list(run["falls"] - PERIOD / 2 + 1.5e-9)
    result = judge_cycles(**run)
    assert result["wrong_cycles"] == len(codes) - 1


def test_crossings_under_reset_are_not_judged(codes):
    run = record(codes)
    run["switch_crossings"].append(run["span_start"] - 10e-9)
    assert judge_cycles(**run)["wrong_cycles"] == 0


def test_missing_end_codes_fail():
    run = record([0, 32, 34])
    with pytest.raises(ValueError):
        judge_cycles(**run)


def test_counts_must_agree(codes):
    run = record(codes)
    run["observed"] = run["observed"][:-1]
    with pytest.raises(ValueError):
        judge_cycles(**run)
