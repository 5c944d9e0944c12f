# ============================================================================
# test_wiring.py   switch-gate wiring read from a run's netlist, and the
#                  write-pulse wire estimated alike in the decks
# ============================================================================

import re

import pytest

from conftest import CASES, ROOT
from henna import post
from henna.netlist import spice_value, wiring_ff
from henna.waves import RUSAGE_LINES


def case():
    return (CASES / "element_cells.spice").read_text()


def test_known_wiring():
    found = wiring_ff(case())
    assert found["gp"] == pytest.approx(3.75)
    assert found["gn"] == pytest.approx(5.5)


def test_nets_in_either_order_give_their_own_totals():
    swapped = case().replace("Cw1 gp VSS 2.5e-15", "Cw1 gn VSS 2.5e-15") \
                    .replace("Cw4 gn VSS 4e-15", "Cw4 gp VSS 4e-15")
    found = wiring_ff(swapped)
    assert found["gp"] == pytest.approx(5.25)
    assert found["gn"] == pytest.approx(4.0)


def test_other_cells_are_not_counted():
    text = case().replace("C0 Y VSS 9f", "C0 gp VSS 9f")
    assert wiring_ff(text)["gp"] == pytest.approx(3.75)


@pytest.mark.parametrize("word, farads", [
    ("3.2e-16", 3.2e-16), ("0.32f", 3.2e-16), ("1.5p", 1.5e-12), ("2fF", 2e-15), ("7", 7.0)])
def test_spice_values(word, farads):
    assert spice_value(word) == pytest.approx(farads)


def test_schematic_has_no_wiring():
    text = (ROOT / "spice" / "henna_element.sp").read_text()
    assert wiring_ff(text) is None


@pytest.mark.parametrize("old, new, message", [
    ("Cw4 gn VSS 4e-15", "Cw4 gn VSS four", "not a SPICE number"),
    ("Cw4 gn VSS 4e-15", "Cw4 gn VSS", "no value"),
    ("Cw4 gn VSS 4e-15", "Cw4 gn VSS -4e-15", "negative"),
    (".subckt henna_element", ".subckt henna_elem", "no subckt henna_element"),
    ("gn", "gx", "no net gn"),
])
def test_garbled_netlist_fails(old, new, message):
    text = case().replace(old, new)
    with pytest.raises(ValueError, match=message):
        wiring_ff(text)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises((FileNotFoundError, ValueError)):
        post.main(["post", "cell_timing"])


def test_cell_timing_prints_both_gates(tmp_path, monkeypatch, capsys):
    log = "\n".join(f"{label} = 1.5" for label in RUSAGE_LINES)
    (tmp_path / "run.log").write_text(log + "\n")
    (tmp_path / "cells.spice").write_text(case())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main(["post", "cell_timing"])
    printed = capsys.readouterr().out
    assert "cpu_s = 6" in printed
    assert "gp_wiring_ff = 3.75" in printed
    assert "gn_wiring_ff = 5.5" in printed


def test_cell_timing_on_schematic_prints_no_wiring(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("\n".join(f"{label} = 1" for label in RUSAGE_LINES) + "\n")
    (tmp_path / "cells.spice").write_text((ROOT / "spice" / "henna_element.sp").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main(["post", "cell_timing"])
    captured = capsys.readouterr()
    assert "cpu_s = 4" in captured.out
    assert "wiring" not in captured.out
    assert "schematic" in captured.err


# The write-pulse wire is estimated in the analog top and copied, with its
# other elements lumped, into the cell, element and conduction benches. The
# branch resistance and the feed capacitance must be the same numbers in all
# of them.
BRANCHES = "abcd"


def top_p_wire():
    text = (ROOT / "spice" / "henna_steer.sp").read_text().lower()
    resistance = dict(re.findall(r"^rwp_([a-d]) p_drv p_\1 (\S+)$", text, re.M))
    feed = dict(re.findall(r"^cwf_([a-d]) p_\1 vss (\S+)$", text, re.M))
    assert set(resistance) == set(BRANCHES), "analog top: a branch resistor is missing"
    assert set(feed) == set(BRANCHES), "analog top: a feed capacitor is missing"
    return ({k: spice_value(v) for k, v in resistance.items()},
            {k: spice_value(v) for k, v in feed.items()})


def bench_p_wire(name):
    text = (ROOT / "benches" / name).read_text().lower()
    resistance = dict(re.findall(r"^rwp_([a-d])\s+p_drv\s+p_\1\s+(\S+)$", text, re.M))
    feed = re.findall(r"^\.param pfeed = (\S+)$", text, re.M)
    loads = re.findall(r"^cwp_([a-d])\s+p_\1\s+0\s+\{pfeed \+ 1[56] \* prail\}$", text, re.M)
    assert set(resistance) == set(BRANCHES), f"{name}: a branch resistor is missing"
    assert len(feed) == 1, f"{name}: no single pfeed"
    assert sorted(loads) == list(BRANCHES), f"{name}: a branch does not carry pfeed"
    return {k: spice_value(v) for k, v in resistance.items()}, spice_value(feed[0])


@pytest.mark.parametrize("bench", ["cell_timing.sp", "element.sp", "conduction.sp"])
def test_benches_load_the_p_wire_as_the_analog_top(bench):
    top_r, top_c = top_p_wire()
    bench_r, bench_c = bench_p_wire(bench)
    assert bench_r == top_r
    assert set(top_c.values()) == {bench_c}
    assert bench_c == pytest.approx(21.5e-15)
