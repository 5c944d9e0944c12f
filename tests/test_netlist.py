# ============================================================================
# test_netlist.py   element stacks found by their connections
# ============================================================================

import pytest

from conftest import CASES, ROOT
from henna.netlist import element_stacks, subckt_devices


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
