# ============================================================================
# test_headroom.py   worst margins of the element stacks
# ============================================================================

import pytest

from henna.headroom import margins, probes, worst


# ----------------------------------------------------------------------------
# Probes
# ----------------------------------------------------------------------------
def test_on_switch_follows_code():
    stacks = {1: (["xsink1"], ["xcasc1"])}
    switches = (["xswp"], ["xswn", "xswn2"])
    high, low = probes(stacks, switches, 64), probes(stacks, switches, 0)
    assert "xel1.xswp" in high["switch1_0"] and "xel1.xswn" in high["offvgs1_0"]
    assert "xel1.xswn2" in high["offvgs1_1"] and "switch1_1" not in high
    assert "xel1.xswn" in low["switch1_0"] and "xel1.xswn2" in low["switch1_1"]
    assert "xel1.xswp" in low["offvgs1_0"]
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
