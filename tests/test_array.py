# ============================================================================
# test_array.py   figures of the array bench
# ============================================================================

import math

import pytest

from henna.array import figures, probes, worst_margin


def test_probes_name_the_device():
    columns = probes({1: ["x4", "x6"]})
    assert columns["unit1"] == "@rsource1[i]"
    assert columns["vdss1_1"] == "@n.xdut.x6.nsg13_lv_nmos[vdss]"
    assert columns["vds1_0"] == "@n.xdut.x4.nsg13_lv_nmos[vds]"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
SINKS = {k: [f"x{k}"] for k in range(1, 65)}


def point(currents=None, margins=None):
    """An operating point of 8 uA units with Vdsat 0.2 V and 80 mV margins."""
    result = {"level": 0.76, "vbn": 0.42, "vbc": 0.69}
    for k in range(1, 65):
        result[f"unit{k}"] = (currents or {}).get(k, 8e-6)
        result[f"vdss{k}_0"] = 0.2
        result[f"vds{k}_0"] = 0.2 + (margins or {}).get(k, 0.08)
    return result


def test_known_answer():
    found = figures(point({5: 8.4e-6}), SINKS)
    assert found["total_ua"] == pytest.approx(512.4)
    assert found["deviation_pct"] == pytest.approx(100 * (8.4 - 512.4 / 64) / (512.4 / 64))
    assert found["deviation_element"] == 5
    assert found["sink_margin_mv"] == pytest.approx(80)


def test_worst_deviation_in_both_orders():
    assert figures(point({3: 8.3e-6, 9: 7.6e-6}), SINKS)["deviation_element"] == 9
    assert figures(point({3: 7.6e-6, 9: 8.3e-6}), SINKS)["deviation_element"] == 3


def test_worst_margin_in_both_orders():
    first = figures(point(margins={2: 0.05, 7: 0.03}), SINKS)
    assert (first["sink_margin_mv"], first["sink_margin_element"]) == (pytest.approx(30), 7)
    second = figures(point(margins={2: 0.03, 7: 0.05}), SINKS)
    assert (second["sink_margin_mv"], second["sink_margin_element"]) == (pytest.approx(30), 2)


def test_negative_margin_is_worst():
    found = figures(point(margins={4: -0.02, 6: 0.01}), SINKS)
    assert found["sink_margin_mv"] == pytest.approx(-20)
    assert found["sink_margin_element"] == 4


def test_parallel_sinks_take_the_smaller():
    sinks = {1: ["x4", "x6"]}
    values = {"vds1_0": 0.30, "vdss1_0": 0.2, "vds1_1": 0.26, "vdss1_1": 0.2}
    assert worst_margin(values, sinks) == (pytest.approx(0.06), 1)
    values = {"vds1_0": 0.26, "vdss1_0": 0.2, "vds1_1": 0.30, "vdss1_1": 0.2}
    assert worst_margin(values, sinks) == (pytest.approx(0.06), 1)


def test_missing_margin_fails():
    values = point()
    del values["vdss12_0"]
    with pytest.raises(ValueError, match="no margin for element 12"):
        figures(values, SINKS)


@pytest.mark.parametrize("vdss", [0.0, -0.1, math.nan])
def test_unread_vdsat_fails(vdss):
    values = point()
    values["vdss30_0"] = vdss
    with pytest.raises(ValueError, match="element 30"):
        figures(values, SINKS)


def test_missing_current_fails():
    values = point()
    del values["unit64"]
    with pytest.raises(ValueError, match="unit64"):
        figures(values, SINKS)


def test_reversed_current_fails():
    with pytest.raises(ValueError, match="not a positive"):
        figures(point({17: -8e-6}), SINKS)
