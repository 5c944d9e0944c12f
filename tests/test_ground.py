# ============================================================================
# test_ground.py   figures and inputs of the array's ground check
# ============================================================================

import math
import os
import stat
from pathlib import Path

import klayout.db as klayout
import pytest

from conftest import CASES
from henna import ground

TWO_UNITS = (CASES / "ground_two_units.spice").read_text()


def edited(old, new):
    assert old in TWO_UNITS
    return TWO_UNITS.replace(old, new)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Two 8 uA sinks share 10 ohm to the pin, then 0.5 ohm and 25 ohm each:
# 16 uA x 10 + 8 uA x 0.5 = 164 uV and 16 uA x 10 + 8 uA x 25 = 360 uV.
TWO_RESISTOR_SOURCES = (164e-6, 360e-6)


def point(sources, currents=None):
    values = {f"source{k}": volts for k, volts in enumerate(sources, 1)}
    for k in range(1, len(sources) + 1):
        values[f"unit{k}"] = (currents or {}).get(k, 8e-6)
    return values


def test_two_resistor_spread():
    found = ground.figures(point(TWO_RESISTOR_SOURCES), 2)
    assert found["spread_mv"] == pytest.approx(0.196, rel=1e-9)
    assert (found["spread_high"], found["spread_low"]) == (2, 1)


def test_spread_in_both_orders():
    found = ground.figures(point(TWO_RESISTOR_SOURCES[::-1]), 2)
    assert found["spread_mv"] == pytest.approx(0.196, rel=1e-9)
    assert (found["spread_high"], found["spread_low"]) == (1, 2)


def test_spread_of_negative_sources():
    found = ground.figures(point((-50e-6, 30e-6, -10e-6)), 3)
    assert found["spread_mv"] == pytest.approx(0.08, rel=1e-9)
    assert (found["spread_high"], found["spread_low"]) == (2, 1)


def test_deviation_known_answer():
    # Mean 7.9 uA, so the low unit is 0.2 / 7.9 off and the others 0.1 / 7.9
    found = ground.figures(point((0, 0, 0), {1: 8e-6, 2: 8e-6, 3: 7.7e-6}), 3)
    assert found["deviation_pct"] == pytest.approx(100 * 0.2 / 7.9, rel=1e-9)
    assert found["deviation_element"] == 3


def test_deviation_in_both_orders():
    first = ground.figures(point((0, 0, 0), {1: 8.3e-6, 2: 8e-6, 3: 8e-6}), 3)
    assert first["deviation_element"] == 1
    assert first["deviation_pct"] == pytest.approx(100 * 0.2 / 8.1, rel=1e-9)
    last = ground.figures(point((0, 0, 0), {1: 8e-6, 2: 8e-6, 3: 8.3e-6}), 3)
    assert last["deviation_element"] == 3


@pytest.mark.parametrize("key, value, message", [
    ("source2", None, "no source voltage source2"),
    ("source1", math.nan, "source voltage"),
    ("unit2", None, "no current for unit2"),
    ("unit1", 0.0, "not a positive number"),
])
def test_missing_or_garbled_point_fails(key, value, message):
    values = point(TWO_RESISTOR_SOURCES)
    if value is None:
        del values[key]
    else:
        values[key] = value
    with pytest.raises(ValueError, match=message):
        ground.figures(values, 2)


def test_misses():
    largest = {"spread_mv": 0.15, "deviation_pct": 0.1}
    assert ground.misses({"spread_mv": 0.196, "deviation_pct": 0.05}, largest) == ["spread_mv"]
    assert ground.misses({"spread_mv": 0.05, "deviation_pct": 0.196}, largest) == ["deviation_pct"]
    assert ground.misses({"spread_mv": 0.15, "deviation_pct": 0.1}, largest) == []
    assert ground.misses({"spread_mv": math.nan}, largest) == ["spread_mv", "deviation_pct"]


# ----------------------------------------------------------------------------
# Limits and corners
# ----------------------------------------------------------------------------
def test_project_limits():
    assert ground.limits() == {"spread_mv": 0.15, "deviation_pct": 0.1}


@pytest.mark.parametrize("name, message", [
    ("ground_limits_one_row.toml", "no limit on deviation_pct"),
    ("ground_limits_garbled.toml", "numeric max"),
    ("ground_limits_absent.toml", "no file"),
])
def test_bad_limits_fail(name, message):
    with pytest.raises((ValueError, FileNotFoundError), match=message):
        ground.limits(CASES / name)


def test_corners_of_the_array():
    kit, corners = ground.corners()
    assert kit == "ihp-sg13g2"
    assert [corner["name"] for corner in corners] == ["tt", "slow", "fast"]
    styles = [ground.extraction_style(corner) for corner in corners]
    assert styles == ["ngspice()", "ngspice(hrhc)", "ngspice(lrlc)"]


def test_mixed_passive_corner_has_no_style():
    corner = {"name": "odd", "res": "wcs", "cap": "typ"}
    with pytest.raises(ValueError, match="no extraction style"):
        ground.extraction_style(corner)


def fake_kit(folder, sections=("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss")):
    models = folder / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for library in ("cornerMOSlv", "cornerMOShv", "cornerRES", "cornerCAP", "cornerHBT",
                    "cornerDIO"):
        text = "".join(f".LIB {section}\n.ENDL {section}\n" for section in sections)
        (models / f"{library}.lib").write_text(text)
    return folder


def test_header_of_the_slow_corner(tmp_path):
    _, corners = ground.corners()
    slow = corners[1]
    text = ground.header(slow, fake_kit(tmp_path / "kit"))
    assert "cornerMOSlv.lib mos_ss\n" in text
    assert "cornerRES.lib res_wcs\n" in text
    assert ".temp -40\n" in text
    assert ".param vdd=1.08\n" in text
    assert "mismatch" not in text


def test_header_without_the_section_fails(tmp_path):
    _, corners = ground.corners()
    with pytest.raises(ValueError, match="no section mos_ff"):
        ground.header(corners[2], fake_kit(tmp_path / "kit"))


def test_header_of_a_missing_kit_fails(tmp_path):
    _, corners = ground.corners()
    with pytest.raises(FileNotFoundError, match="nokit"):
        ground.header(corners[0], tmp_path / "nokit")


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------
def test_sources_found_by_connections():
    devices, resistors = ground.parse(TWO_UNITS, 2)
    assert len(devices) == 5
    assert len(resistors) == 14
    sources, stacks = ground.sink_sources(devices, 2)
    assert sources == {1: "vss.t3", 2: "vss.t7"}
    assert stacks[2] == (["x3"], ["x2"])


def test_bulks_follow_the_local_rail():
    devices, resistors = ground.parse(TWO_UNITS, 2)
    sources, stacks = ground.sink_sources(devices, 2)
    bulks = ground.bulk_nodes(devices, stacks, sources)
    assert bulks == {"x0": "vss.t3", "x1": "vss.t3", "x2": "vss.t7", "x3": "vss.t7",
                     "x4": "vss.t10"}
    text = ground.netlist(devices, resistors, bulks, 2)
    assert text.startswith(".subckt henna_sinks vss vbn vbc d1 d2\n")
    assert "x3 a_300_200.t1 vbn.t5 vss.t7 vss.t7 sg13_lv_nmos" in text
    assert "r12 " not in text and "r13 " not in text
    assert "r2 vss.n0 vss.t7 25\n" in text


@pytest.mark.parametrize("old, new, message", [
    ("R2 VSS.n0 VSS.t7 25", "R2 VSS.n0 VSS.t7 2x5", "r2: value"),
    ("R2 VSS.n0 VSS.t7 25", "R2 VSS.n0 25", "two-node"),
    ("C0 VBN VSS 1.5f", "L0 VBN VSS 1n", "l0: not a device"),
    ("X4 VSS.t9 VSS.t8 VSS.t10 w_1_1.t4 sg13_lv_nmos", "X4 VSS.t9 VSS.t8 VSS.t10 sg13_lv_nmos",
     "x4: not a sg13_lv_nmos"),
    (".ends", "", "no .ends"),
    (" D1 D2\n", " D1\n", "are not VSS, VBN, VBC and D1 to D2"),
])
def test_garbled_netlist_fails(old, new, message):
    with pytest.raises(ValueError, match=message):
        ground.parse(edited(old, new), 2)


def test_netlist_without_resistors_fails():
    text = "\n".join(line for line in TWO_UNITS.splitlines() if not line.startswith("R"))
    with pytest.raises(ValueError, match="not extracted with resistance"):
        ground.parse(text, 2)


@pytest.mark.parametrize("old, new, elements, message", [
    # a sink's source on the pin node, not on its own piece of VSS
    ("VBN.t5 VSS.t7", "VBN.t5 VSS", 2, "element 2: sink source on the pin node"),
    # three elements asked of a two-unit array
    (None, None, 3, "element 3: no cascode"),
    # a cascode gate on VBN, so element 2 has no cascode
    ("VBC.t4 D2.t0", "VBN.t4 D2.t0", 2, "element 2: no cascode"),
])
def test_sink_sources_of_a_wrong_array_fail(old, new, elements, message):
    devices, _ = ground.parse(edited(old, new) if old else TWO_UNITS, 2)
    with pytest.raises(ValueError, match=message):
        ground.sink_sources(devices, elements)


# ----------------------------------------------------------------------------
# Extraction and runs
# ----------------------------------------------------------------------------
def fake_magic(folder, script):
    tools = folder / "bin"
    tools.mkdir()
    magic = tools / "magic"
    magic.write_text("#!/bin/sh\n" + script)
    magic.chmod(magic.stat().st_mode | stat.S_IEXEC)
    kit = folder / "kit"
    (kit / "libs.tech" / "magic").mkdir(parents=True)
    (kit / "libs.tech" / "magic" / "ihp-sg13g2.magicrc").write_text("")
    return tools, kit


@pytest.mark.parametrize("script", [
    'echo "Extraction style is now \\"ngspice()\\""\necho "EXTRACTION FINISHED"\n',
    'echo "Error: no cell henna_sinks in the GDS"\n',
    "exit 1\n",
])
def test_missing_extraction_fails(tmp_path, monkeypatch, script):
    tools, kit = fake_magic(tmp_path, script)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(RuntimeError, match="Magic extraction failed"):
        ground.extract(run, tmp_path / "untapped.gds", kit, "ngspice()")


def test_wrong_style_fails(tmp_path, monkeypatch):
    script = ('echo "Extraction style is now \\"ngspice()\\""\necho "EXTRACTION FINISHED"\n'
              "touch henna_sinks_rc.spice\n")
    tools, kit = fake_magic(tmp_path, script)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    run = tmp_path / "run"
    run.mkdir()
    assert ground.extract(run, tmp_path / "untapped.gds", kit, "ngspice()") == ""
    with pytest.raises(RuntimeError, match="Magic extraction failed"):
        ground.extract(run, tmp_path / "untapped.gds", kit, "ngspice(hrhc)")


def test_missing_layout_fails(tmp_path, capsys):
    assert ground.main([str(tmp_path / "absent.gds"), str(tmp_path / "run")]) == 1
    assert "ground check failed" in capsys.readouterr().err


def test_layout_without_taps_fails(tmp_path):
    layout = klayout.Layout()
    cell = layout.create_cell("henna_sinks")
    cell.shapes(layout.layer(6, 0)).insert(klayout.Box(0, 0, 160, 160))
    cell.shapes(layout.layer(14, 0)).insert(klayout.Box(1000, 0, 2000, 480))
    layout.write(str(tmp_path / "plain.gds"))
    with pytest.raises(ValueError, match="no tap contacts"):
        ground.strip_taps(tmp_path / "plain.gds", tmp_path / "untapped.gds")


def test_taps_removed_and_child_labels_dropped(tmp_path):
    layout = klayout.Layout()
    top = layout.create_cell("henna_sinks")
    device = layout.create_cell("device")
    contact, implant, text = layout.layer(6, 0), layout.layer(14, 0), layout.layer(8, 25)
    device.shapes(contact).insert(klayout.Box(0, 0, 160, 160))
    device.shapes(text).insert(klayout.Text("S", 80, 80))
    top.insert(klayout.CellInstArray(device.cell_index(), klayout.Trans(0, 0)))
    top.shapes(contact).insert(klayout.Box(1200, 100, 1360, 260))
    top.shapes(implant).insert(klayout.Box(1000, 0, 2000, 480))
    top.shapes(text).insert(klayout.Text("VSS", 1500, 200))
    layout.write(str(tmp_path / "tapped.gds"))
    assert ground.strip_taps(tmp_path / "tapped.gds", tmp_path / "untapped.gds") == 1

    copy = klayout.Layout()
    copy.read(str(tmp_path / "untapped.gds"))
    flat = copy.cell("henna_sinks")
    contacts = [shape.box for shape in flat.each_shape(copy.find_layer(6, 0))]
    assert contacts == [klayout.Box(0, 0, 160, 160)]
    labels = [shape.text_string for shape in flat.each_shape(copy.find_layer(8, 25))]
    assert labels == ["VSS"]


def test_ground_deck_includes_the_bias_and_element_with_their_nodesets():
    text = ground.ground_deck(Path("array.spice"), {1: "s1", 2: "s2"})
    assert "{blocks}" not in text and "{nodesets}" not in text
    assert f".include {ground.BIAS}" in text
    assert f".include {ground.ELEMENT}" in text
    assert "v(xreplica.gp)" in text and "v(xbias.ref_s1)" in text
    assert "rsource2 level d2 {source_ohm}" in text
    assert "v(xdut.s2)" in text
