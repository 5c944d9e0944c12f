# ============================================================================
# test_headroom.py   element stacks and their worst margins
# ============================================================================

import pytest

from conftest import CASES, ROOT
from henna.headroom import margins, probes, worst
from henna.netlist import element_stacks, subckt_devices


def stacks_of(text, elements):
    _, devices = subckt_devices(text, "henna_sinks")
    return element_stacks(devices, elements)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def test_schematic_array():
    stacks = stacks_of((ROOT / "spice" / "henna_sinks.sp").read_text(), 64)
    assert len(stacks) == 64
    assert stacks[1] == (["xsink1"], ["xcasc1"])
    assert stacks[64] == (["xsink64"], ["xcasc64"])


def test_extracted_names():
    stacks = stacks_of((CASES / "headroom_extracted.sp").read_text(), 2)
    assert stacks[1] == (["x7", "x9"], ["x5"])
    assert stacks[2] == (["x2"], ["x3"])


def edited(old, new):
    return (CASES / "headroom_extracted.sp").read_text().replace(old, new)


def test_cascode_on_vbn_fails():
    with pytest.raises(ValueError, match="element 2: no cascode"):
        stacks_of(edited("X3 D2 VBC", "X3 D2 VBN"), 2)


def test_sink_on_vbc_fails():
    with pytest.raises(ValueError, match="element 2: no sink"):
        stacks_of(edited("X2 a_40_20# VBN", "X2 a_40_20# VBC"), 2)


def test_stray_device_fails():
    with pytest.raises(ValueError, match="neither"):
        stacks_of(edited("X0 VSS VSS VSS VSS", "X0 D1 VSS VSS VSS"), 2)


def test_garbled_device_fails():
    with pytest.raises(ValueError, match="3 nodes"):
        stacks_of(edited("X5 D1 VBC a_10_20# VSS", "X5 D1 VBC a_10_20#"), 2)


def test_missing_subckt_fails():
    with pytest.raises(ValueError, match="no subckt"):
        subckt_devices(edited("henna_sinks", "other"), "henna_sinks")


def test_missing_ends_fails():
    with pytest.raises(ValueError, match="no .ends"):
        subckt_devices(edited(".ENDS", ""), "henna_sinks")


# ----------------------------------------------------------------------------
# Probes
# ----------------------------------------------------------------------------
def test_on_switch_follows_code():
    stacks = {1: (["xsink1"], ["xcasc1"])}
    high, low = probes(stacks, 64), probes(stacks, 0)
    assert "xsw1.xswp" in high["switch1"] and "xsw1.xswn" in high["offvgs1"]
    assert "xsw1.xswn" in low["switch1"] and "xsw1.xswp" in low["offvgs1"]
    assert high["sink1_0"] == ("@n.xdut.xsinks.xsink1.nsg13_lv_nmos[vds] - "
                               "@n.xdut.xsinks.xsink1.nsg13_lv_nmos[vdss]")


# ----------------------------------------------------------------------------
# Worst margins
# ----------------------------------------------------------------------------
STACKS = {1: (["a", "b"], ["c"]), 2: (["d"], ["e"])}


def point(sink1, sink2, cascode=(0.3, 0.3), switch=(0.0, 0.0), offvgs=(-0.5, -0.5)):
    return {"sink1_0": sink1[0], "sink1_1": sink1[1], "sink2_0": sink2,
            "cascode1_0": cascode[0], "cascode2_0": cascode[1],
            "switch1": switch[0], "switch2": switch[1],
            "offvgs1": offvgs[0], "offvgs2": offvgs[1], "gate1": 1.0, "gate2": 1.0}


def test_worst_in_both_orders():
    assert worst(point((0.09, 0.07), 0.08), "sink", STACKS) == (0.07, 1)
    assert worst(point((0.07, 0.09), 0.06), "sink", STACKS) == (0.06, 2)
    assert worst(point((0.1, 0.1), 0.1, offvgs=(-0.4, -0.6)), "offvgs", STACKS, max) == (-0.4, 1)
    assert worst(point((0.1, 0.1), 0.1, offvgs=(-0.6, -0.4)), "offvgs", STACKS, max) == (-0.4, 2)


def test_margins_pick_the_code():
    first = point((0.09, 0.08), 0.08, cascode=(0.2, 0.3), switch=(-0.01, 0.02))
    second = point((0.07, 0.09), 0.08, cascode=(0.3, 0.25), switch=(0.01, 0.0))
    result = margins({64: first, 0: second}, STACKS)
    assert result["sink"] == (0.07, 1, 0)
    assert result["cascode"] == (0.2, 1, 64)
    assert result["switch"] == (-0.01, 1, 64)
    assert result["offvgs"] == (-0.5, 1, 64)
    swapped = margins({64: second, 0: first}, STACKS)
    assert swapped["sink"] == (0.07, 1, 64)
    assert swapped["cascode"] == (0.2, 1, 0)


def test_missing_margin_fails():
    incomplete = point((0.09, 0.08), 0.08)
    del incomplete["sink2_0"]
    with pytest.raises(ValueError, match="no sink figure for element 2"):
        worst(incomplete, "sink", STACKS)
