# ============================================================================
# test_bias.py   deck of the drawn-bias bench
# ============================================================================

import pytest

from henna import array
from henna.bias import missing_nodeset_nets, sink_stacks

SINKS = array.SINKS

SCHEMATIC = (array.ROOT / "spice" / "henna_bias.sp").read_text()


def test_nodesets_at_the_top_level():
    lines = array.nodesets().splitlines()
    assert lines[0].startswith(".nodeset v(xreplica.")
    assert ".nodeset v(xbias.ref_s7)=0.012" in lines
    assert ".nodeset v(vbn)=0.43" in lines
    assert not any("xdut." in line for line in lines)


def test_sinks_found_in_the_schematic():
    sinks = sink_stacks(SINKS.read_text())
    assert sorted(sinks) == list(range(1, 65))
    assert sinks[1] == ["xsink1"] and sinks[64] == ["xsink64"]


def test_netlist_without_the_array_fails():
    with pytest.raises(ValueError, match="no subckt henna_sinks"):
        sink_stacks(".subckt henna_bias VDD VSS IREF VBN VBC\n.ends\n")


def test_deck_takes_the_sinks_in_place_of_the_bias():
    sinks = sink_stacks(SINKS.read_text())
    deck = array.deck(sinks, "/kit/header.lib", "/run/henna_bias.spice",
                      (array.SINKS, array.ELEMENT))
    assert ".include /run/henna_bias.spice\n" in deck
    assert f".include {SINKS}\n" in deck
    assert "spice/henna_bias.sp" not in deck
    assert "xbias vdd 0 iref vbn vbc henna_bias" in deck
    assert "ciref iref 0     100f" in deck
    assert deck.count("\nrsource") == 64
    assert "rsource64 level d64 {source_ohm}" in deck
    assert "@n.xdut.xsink64.nsg13_lv_nmos[vdss]" in deck
    assert "wrdata array.dat" in deck


def test_array_deck_takes_the_bias_schematic():
    sinks = sink_stacks(SINKS.read_text())
    deck = array.deck(sinks, "/kit/header.lib", "/run/henna_sinks.spice")
    assert f".include {array.BIAS}\n" in deck and f".include {SINKS}\n" not in deck


def test_schematic_keeps_every_nodeset_net():
    assert missing_nodeset_nets(SCHEMATIC) == []


def test_renamed_level_nets_are_missing():
    text = SCHEMATIC.replace("ref_s3", "ref_level3").replace("pmirror", "pgate")
    assert missing_nodeset_nets(text) == ["pmirror", "ref_s3"]


def test_netlist_without_the_bias_fails():
    with pytest.raises(ValueError, match="no subckt henna_bias"):
        missing_nodeset_nets(SINKS.read_text())
