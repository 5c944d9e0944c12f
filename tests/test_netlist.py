# ============================================================================
# test_netlist.py   element stacks found by their connections
# ============================================================================

import pytest

from conftest import CASES, ROOT
from henna.netlist import element_stacks, subckt_devices, switch_pair


def stacks_of(text, elements):
    _, devices = subckt_devices(text, "henna_sinks")
    return element_stacks(devices, elements)


def edited(old, new):
    text = (CASES / "netlist_extracted.sp").read_text()
    assert old in text
    return text.replace(old, new)


def test_schematic_array():
    stacks = stacks_of((ROOT / "spice" / "henna_sinks.sp").read_text(), 64)
    assert len(stacks) == 64
    assert stacks[1] == (["xsink1"], ["xcasc1"])
    assert stacks[64] == (["xsink64"], ["xcasc64"])


def test_extracted_names_either_order():
    stacks = stacks_of((CASES / "netlist_extracted.sp").read_text(), 2)
    assert stacks == {1: (["x4", "x6"], ["x3"]), 2: (["x2"], ["x1"])}


@pytest.mark.parametrize("old, new, message", [
    ("X1 D2 VBC", "X1 D2 VBN", "element 2: no cascode"),
    ("X2 VSS VBN mid2", "X2 VSS VBC mid2", "element 2: no sink"),
    ("X0 VSS VSS VSS VSS", "X0 D1 VSS VSS VSS", "neither"),
    ("X3 mid1 VBC D1 VSS", "X3 mid1 VBC D1", "3 nodes"),
    ("X3 mid1 VBC D1", "X3 mid2 VBC D1", "element 2 shares"),
])
def test_wrong_array_fails(old, new, message):
    with pytest.raises(ValueError, match=message):
        stacks_of(edited(old, new), 2)


def test_missing_subckt_fails():
    with pytest.raises(ValueError, match="no subckt"):
        subckt_devices(edited("henna_sinks", "other"), "henna_sinks")


def test_missing_ends_fails():
    with pytest.raises(ValueError, match="no .ends"):
        subckt_devices(edited(".ENDS", ""), "henna_sinks")


# ----------------------------------------------------------------------------
# Switch pair of an element
# ----------------------------------------------------------------------------
def pair_of(text):
    _, devices = subckt_devices(text, "henna_element")
    return switch_pair(devices)


def test_schematic_switch_pair():
    assert pair_of((ROOT / "spice" / "henna_element.sp").read_text()) == (["xswp"], ["xswn"])


ELEMENT = """\
.subckt henna_element VDD VSS P SEL D OUTP OUTN
X7 D gn OUTN VSS sg13_lv_nmos w=2u l=0.5u
X8 OUTN gn D VSS sg13_lv_nmos w=2u l=0.5u
X9 OUTP gp D VSS sg13_lv_nmos w=4u l=0.5u
X3 gp gn gpx VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
"""


def test_extracted_switch_fingers_either_order():
    assert pair_of(ELEMENT) == (["x9"], ["x7", "x8"])


@pytest.mark.parametrize("old, new, message", [
    ("X9 OUTP gp D", "X9 OUTN gp D", "gate gp between D and OUTP"),
    ("X7 D gn OUTN", "X7 D gp OUTN", "gate gn between D and OUTN"),
])
def test_missing_switch_fails(old, new, message):
    text = ELEMENT.replace(old, new)
    if "gp OUTN" in new:
        text = text.replace("X8 OUTN gn D", "X8 OUTN gp D")
    with pytest.raises(ValueError, match=message):
        pair_of(text)
