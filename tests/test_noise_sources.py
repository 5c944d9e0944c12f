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
def schematics():
    return "\n".join((ROOT / "spice" / f"{cell}.sp").read_text()
                     for cell in ("henna_sinks", "henna_bias", "henna_load"))


def renamed(text, names):
    for old, new in names.items():
        assert f"\n{old} " in text
        text = text.replace(f"\n{old} ", f"\n{new} ")
    return text


def test_groups_by_connection(tmp_path, monkeypatch):
    # Names as an extraction gives them, none of them the schematic's
    netlist = renamed(schematics(), {"xsink1": "x43", "xcasc1": "x190", "xref3": "x7",
                                     "xrfilt": "x2", "xcgen1": "x9", "xloadn1": "x5",
                                     "xcapp": "x6"})
    (tmp_path / "cells.spice").write_text(netlist)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    leaves = [("n.xdut.xsinks.x43.nsg13_lv_nmos_idid", 3e-6),
              ("n.xdut.xsinks.x190.nsg13_lv_nmos_flicker", 4e-6),
              ("n.xdut.xbias.x7.nsg13_lv_nmos_idid", 5e-6),
              ("n.xdut.xbias.x2.nr1_body thermal noise", 6e-6),
              ("n.xdut.xbias.x9.nsg13_lv_nmos_idid", 7e-6),
              ("n.xdut.xload.x5.nr1_body 1/f noise", 8e-6),
              ("r.xdut.xload.x6.r1", 9e-6),
              ("n.xdut.xel3.nsg13_lv_nmos_idid", 2e-6),
              ("n.xdut.xsinks.x4.nsg13_lv_nmos_idid", 1e-6)]
    groups = noise_groups(leaves, post.noise_groups())
    assert groups == pytest.approx({"sinks": 3e-6, "cascodes": 4e-6, "reference": 5e-6,
                                    "filter": 6e-6, "bias_rest": 7e-6, "loadn": 8e-6,
                                    "loadp": 9e-6, "elements": 2e-6, "other": 1e-6})


def test_groups_need_every_block(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(schematics().replace(".subckt henna_load", ".subckt other"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="no subckt henna_load"):
        post.noise_groups()


def test_groups_need_every_part(tmp_path, monkeypatch):
    text = schematics().replace("MIDN  OUTN VSS rppd", "MIDN  OUTP VSS rppd")
    (tmp_path / "cells.spice").write_text(text.replace("xcapn OUTN VSS", "xcapn OUTP VSS"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="no device of the part loadn"):
        post.noise_groups()


def test_load_device_on_both_sides_fails(tmp_path, monkeypatch):
    text = schematics().replace("xcapp OUTP VSS", "xcapp OUTP OUTN")
    (tmp_path / "cells.spice").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="2 sides"):
        post.noise_groups()


def test_load_in_segments_and_dummies(tmp_path, monkeypatch):
    load = """\
.subckt henna_load VDDLP VDDLN OUTP OUTN VSS
x1 VSS VSS VSS rppd w=10u l=5u b=0
x2 VDDLP pmid VSS rppd w=10u l=11u b=0
x3 VDDLN nmid VSS rppd w=10u l=11u b=0
x4 OUTP pmid VSS rppd w=10u l=11u b=0
x5 nmid OUTN VSS rppd w=10u l=11u b=0
x6 VDDLP VDDLP VSS rppd w=10u l=5u b=0
x7 OUTP VSS cap_cmim w=25u l=25u
x8 OUTN VSS cap_cmim w=25u l=25u
.ends
"""
    text = "\n".join((ROOT / "spice" / f"{cell}.sp").read_text()
                     for cell in ("henna_sinks", "henna_bias")) + load
    (tmp_path / "cells.spice").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loads = [(group, path) for group, path in post.noise_groups() if "xload" in path]
    assert sorted(loads) == [("loadn", "xdut.xload.x3."), ("loadn", "xdut.xload.x5."),
                             ("loadn", "xdut.xload.x8."), ("loadp", "xdut.xload.x2."),
                             ("loadp", "xdut.xload.x4."), ("loadp", "xdut.xload.x7.")]

    # A segment that joins the two sides makes every load device ambiguous
    (tmp_path / "cells.spice").write_text(text.replace("x5 nmid OUTN", "x5 pmid OUTN"))
    with pytest.raises(ValueError, match="2 sides"):
        post.noise_groups()
