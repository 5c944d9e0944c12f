# ============================================================================
# test_noise_sources.py   band totals of each noise source
# ============================================================================

import numpy as np
import pytest

from conftest import ROOT
from henna import post
from henna.measure import noise_groups, noise_sources

# The shape of ngspice's 'print all' of a noise2 plot: a device's own line
# carries a trailing space and does not add up, PSP lists flicker twice (the
# first always zero), and the input-referred lines are ignored.
PRINTOUT = """\
inoise_total = 1.0000000000e+03
inoise_total_n.xdut.xsinks.xsink1.nsg13_lv_nmos_idid = 5.0e-01
onoise_total = {total:.10e}
onoise_total_n.xdut.xsinks.xsink1.nsg13_lv_nmos  = 3.7708595578e-05
onoise_total_n.xdut.xsinks.xsink1.nsg13_lv_nmos_flicker = 0.0000000000e+00
onoise_total_n.xdut.xsinks.xsink1.nsg13_lv_nmos_flicker = 3.0000000000e-06
onoise_total_n.xdut.xsinks.xsink1.nsg13_lv_nmos_idid = 4.0000000000e-06
onoise_total_n.xdut.xload.xloadp.nr1  = 9.9e-03
onoise_total_n.xdut.xload.xloadp.nr1_body 1/f noise = 1.0000000000e-06
onoise_total_n.xdut.xload.xloadp.nr1_body thermal noise = 2.0000000000e-06
onoise_total_r.xdut.rwd1 = 2.0000000000e-06
"""


def printout(total=np.sqrt(9 + 16 + 1 + 4 + 4) * 1e-6):
    return PRINTOUT.format(total=total)


def test_sources_add_up():
    total, leaves = noise_sources(printout())
    assert total == pytest.approx(np.sqrt(34) * 1e-6)
    names = [name for name, _ in leaves]
    assert "n.xdut.xsinks.xsink1.nsg13_lv_nmos" not in names
    assert "n.xdut.xload.xloadp.nr1_body 1/f noise" in names
    assert "r.xdut.rwd1" in names
    assert len(leaves) == 6


def test_groups_take_the_first_match():
    _, leaves = noise_sources(printout())
    groups = noise_groups(leaves, [("sinks", "xsinks.xsink"), ("loads", "xload."),
                                   ("all", "xdut.")])
    assert groups["sinks"] == pytest.approx(5e-6)
    assert groups["loads"] == pytest.approx(np.sqrt(5) * 1e-6)
    assert groups["all"] == pytest.approx(2e-6)
    assert "other" not in groups


def test_unmatched_sources_are_other():
    _, leaves = noise_sources(printout())
    groups = noise_groups(leaves, [("sinks", "xsinks.xsink")])
    assert groups["other"] == pytest.approx(3e-6)


def test_sources_that_do_not_add_up_fail():
    with pytest.raises(ValueError, match="add up"):
        noise_sources(printout(total=2 * np.sqrt(34) * 1e-6))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("onoise_total = ", "onoise_totl = "),
    lambda text: text.replace("= 4.0000000000e-06", "= four"),
    lambda text: text + "a line without a value\n",
    lambda text: text.replace("= 2.0000000000e-06", "= -2e-06", 1),
    lambda text: "",
])
def test_garbled_printout_fails(change):
    with pytest.raises(ValueError):
        noise_sources(change(printout()))


# ----------------------------------------------------------------------------
# Sinks and cascodes by connection
# ----------------------------------------------------------------------------
def test_array_groups_by_connection(tmp_path, monkeypatch):
    netlist = (ROOT / "spice" / "henna_sinks.sp").read_text()
    (tmp_path / "cells.spice").write_text(netlist.replace("xsink1 ", "x43 ").replace("xcasc1 ", "x190 "))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    leaves = [("n.xdut.xsinks.x43.nsg13_lv_nmos_idid", 3e-6),
              ("n.xdut.xsinks.x190.nsg13_lv_nmos_flicker", 4e-6),
              ("n.xdut.xsinks.x4.nsg13_lv_nmos_idid", 1e-6)]
    groups = noise_groups(leaves, post.array_groups() + post.NOISE_GROUPS)
    assert groups["sinks"] == pytest.approx(3e-6)
    assert groups["cascodes"] == pytest.approx(4e-6)
    assert groups["other"] == pytest.approx(1e-6)


def test_array_groups_need_the_array(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(".subckt henna_load a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="no subckt henna_sinks"):
        post.array_groups()
