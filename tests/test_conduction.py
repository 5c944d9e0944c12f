# ============================================================================
# test_conduction.py   switch drive through a transition
# ============================================================================

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from henna import measure, netlist, post
from test_cputime import RUSAGE

NS = 1e-9
VDD = 1.2


def ramps(off_at, on_at, step=0.02 * NS, stop=4 * NS):
    """The falling switch's drive crosses zero at off_at, the rising one's at on_at.

    Both slope 0.1 V/ns, so with off_at < on_at both are under threshold
    for on_at - off_at and the larger drive bottoms out at half that gap
    times the slope, below zero.
    """
    time = np.arange(0, stop + step / 2, step)
    falling = 0.1 * (off_at - time) / NS
    rising = 0.1 * (time - on_at) / NS
    return time, falling, rising


def test_gap_known_answer():
    time, falling, rising = ramps(1.5 * NS, 2.5 * NS)
    lowest, off = measure.switch_conduction(time, falling, rising, 0.5 * NS, 3.5 * NS)
    assert lowest == pytest.approx(-0.05, abs=1e-9)
    assert off == pytest.approx(1.0 * NS, abs=1e-15)


def test_gap_between_samples_known_answer():
    # Crossings at 1.513 and 2.507 ns lie between the 20 ps samples
    time, falling, rising = ramps(1.513 * NS, 2.507 * NS)
    lowest, off = measure.switch_conduction(time, falling, rising, 0.5 * NS, 3.5 * NS)
    assert lowest == pytest.approx(-0.0497, abs=1e-9)
    assert off == pytest.approx(0.994 * NS, abs=1e-15)


def test_twice_the_gap_twice_the_time():
    time, falling, rising = ramps(1.0 * NS, 3.0 * NS)
    lowest, off = measure.switch_conduction(time, falling, rising, 0.5 * NS, 3.5 * NS)
    assert lowest == pytest.approx(-0.10, abs=1e-9)
    assert off == pytest.approx(2.0 * NS, abs=1e-15)


def test_overlap_reads_positive_and_no_time():
    time, falling, rising = ramps(2.5 * NS, 1.5 * NS)
    lowest, off = measure.switch_conduction(time, falling, rising, 0.5 * NS, 3.5 * NS)
    assert lowest == pytest.approx(+0.05, abs=1e-9)
    assert off == 0.0


def test_either_direction_the_same():
    time, falling, rising = ramps(1.5 * NS, 2.5 * NS)
    forward = measure.switch_conduction(time, falling, rising, 0.5 * NS, 3.5 * NS)
    backward = measure.switch_conduction(time, rising, falling, 0.5 * NS, 3.5 * NS)
    assert forward == pytest.approx(backward)


def test_worst_of_two_spans_in_both_orders():
    # A 0.6 ns gap before 5 ns, a 1.0 ns gap after it
    first = ramps(1.7 * NS, 2.3 * NS, stop=10 * NS)
    second = ramps(6.5 * NS, 7.5 * NS, stop=10 * NS)
    time = first[0]
    late = time > 5 * NS
    gp = np.where(late, second[2], first[1])
    gn = np.where(late, second[1], first[2])
    spans = [(0.5 * NS, 4.5 * NS), (5.5 * NS, 9.5 * NS)]
    for order in (spans, spans[::-1]):
        lowest, off = measure.worst_conduction(time, gp, gn, order)
        assert lowest == pytest.approx(-0.05, abs=1e-9)
        assert off == pytest.approx(1.0 * NS, abs=1e-15)


def test_span_without_a_transition_fails():
    time, falling, rising = ramps(1.5 * NS, 2.5 * NS)
    with pytest.raises(ValueError, match="no transition"):
        measure.switch_conduction(time, falling, rising, 0.5 * NS, 1.5 * NS)


@pytest.mark.parametrize("start, stop", [(-1 * NS, 3 * NS), (1 * NS, 5 * NS), (3 * NS, 1 * NS)])
def test_span_outside_the_wave_fails(start, stop):
    time, falling, rising = ramps(1.5 * NS, 2.5 * NS)
    with pytest.raises(ValueError, match="outside"):
        measure.switch_conduction(time, falling, rising, start, stop)


def test_garbled_drive_fails():
    time, falling, rising = ramps(1.5 * NS, 2.5 * NS)
    with pytest.raises(ValueError, match="length"):
        measure.switch_conduction(time, falling[:-1], rising, 0.5 * NS, 3.5 * NS)
    falling[10] = np.nan
    with pytest.raises(ValueError):
        measure.switch_conduction(time, falling, rising, 0.5 * NS, 3.5 * NS)
    with pytest.raises(ValueError, match="no span"):
        measure.worst_conduction(time, rising, rising, [])


# ----------------------------------------------------------------------------
# Probes and the element bench's post script
# ----------------------------------------------------------------------------
ELEMENT = """\
.subckt henna_element VDD VSS P SEL D OUTP OUTN
X3 OUTN gn D VSS sg13_lv_nmos w=2u l=0.5u
X8 D gn OUTN VSS sg13_lv_nmos w=2u l=0.5u
X12 OUTP gp D VSS sg13_lv_nmos w=2u l=0.5u
X16 gp gn gpx VSS sg13_lv_nmos w=0.3u l=0.13u
.ends henna_element
"""

PROBES = {"gp": ["n.xel.x12.nsg13_lv_nmos"],
          "gn": ["n.xel.x3.nsg13_lv_nmos", "n.xel.x8.nsg13_lv_nmos"]}


def test_probes_by_connection():
    assert netlist.switch_probes(ELEMENT, "XEL") == PROBES


def test_probes_command_prints_vectors(tmp_path):
    (tmp_path / "cells.spice").write_text(ELEMENT)
    done = subprocess.run([sys.executable, "-m", "henna.netlist", "probes",
                           str(tmp_path / "cells.spice"), "xel"], cwd=ROOT,
                          capture_output=True, text=True, check=True)
    assert done.stdout.split() == [
        "@n.xel.x12.nsg13_lv_nmos[vgs]", "@n.xel.x12.nsg13_lv_nmos[vth]",
        "@n.xel.x3.nsg13_lv_nmos[vgs]", "@n.xel.x3.nsg13_lv_nmos[vth]",
        "@n.xel.x8.nsg13_lv_nmos[vgs]", "@n.xel.x8.nsg13_lv_nmos[vth]"]


def test_probes_command_without_a_switch_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(ELEMENT.replace("X12 OUTP gp D", "X12 OUTP gn D"))
    done = subprocess.run([sys.executable, "-m", "henna.netlist", "probes",
                           str(tmp_path / "cells.spice"), "xel"], cwd=ROOT,
                          capture_output=True, text=True, check=False)
    assert done.returncode != 0 and not done.stdout


def switch_wave(gaps, falls):
    """Columns of one run whose element changes side at CLK falls 2 and 3.

    GP rises at fall 2 and falls at fall 3. Each transition leaves both
    switches under threshold for its gap. The two GN fingers differ by
    10 mV, so the side's drive is that of the stronger one.
    """
    period = 195.3125 * NS
    time = np.arange(0, 595 * NS, 0.02 * NS)
    edges = [10 * NS + k * period for k in range(falls)]
    clk = np.full(time.size, VDD)
    for edge in edges:
        clk = np.where((time > edge) & (time < edge + period / 2), 0.0, clk)
    gp = np.full(time.size, -0.3)
    gn = np.full(time.size, 0.05)
    for edge, gap, rising in zip(edges[1:3], gaps, (True, False)):
        middle = edge + 1 * NS
        on = 0.1 * (time - (middle + gap / 2)) / NS
        off = 0.1 * ((middle - gap / 2) - time) / NS
        near = (time > middle - 3.5 * NS) & (time < middle + 3.5 * NS)
        after = time >= middle + 3.5 * NS
        if rising:
            gp = np.where(near, np.clip(on, -0.3, 0.05), np.where(after, 0.05, gp))
            gn = np.where(near, np.clip(off, -0.3, 0.05), np.where(after, -0.3, gn))
        else:
            gp = np.where(near, np.clip(off, -0.3, 0.05), np.where(after, -0.3, gp))
            gn = np.where(near, np.clip(on, -0.3, 0.05), np.where(after, 0.05, gn))
    vth = 0.35
    return {"time": time, "v(clk)": clk,
            "@n.xel.x12.nsg13_lv_nmos[vgs]": gp + vth,
            "@n.xel.x12.nsg13_lv_nmos[vth]": np.full(time.size, vth),
            "@n.xel.x3.nsg13_lv_nmos[vgs]": gn + vth - 0.01,
            "@n.xel.x3.nsg13_lv_nmos[vth]": np.full(time.size, vth),
            "@n.xel.x8.nsg13_lv_nmos[vgs]": gn + vth,
            "@n.xel.x8.nsg13_lv_nmos[vth]": np.full(time.size, vth)}


def conduction_run(folder, monkeypatch, gaps_p=(0.2 * NS, 0.3 * NS),
                   gaps_n=(0.1 * NS, 0.1 * NS), falls=3, drop=None):
    """A run folder of the conduction deck: one file a side of the other units."""
    for name, gaps in (("switches_outp.dat", gaps_p), ("switches_outn.dat", gaps_n)):
        columns = switch_wave(gaps, falls)
        if drop:
            del columns[drop]
        names = list(columns)
        rows = np.column_stack([columns[n] for n in names])
        text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row)
                                                  for row in rows)
        (folder / name).write_text(text + "\n")
    (folder / "cells.spice").write_text(ELEMENT)
    (folder / "run.log").write_text(RUSAGE)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def printed(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


@pytest.mark.parametrize("gaps", [(0.2 * NS, 0.3 * NS), (0.3 * NS, 0.2 * NS)])
def test_conduction_worst_transition(tmp_path, monkeypatch, capsys, gaps):
    conduction_run(tmp_path, monkeypatch, gaps_p=gaps)
    post.conduction()
    found = printed(capsys.readouterr().out)
    assert found["overdrive_outp_v"] == pytest.approx(-0.015, abs=1e-6)
    assert found["both_off_outp_ps"] == pytest.approx(300.0, abs=0.01)
    assert found["overdrive_outn_v"] == pytest.approx(-0.005, abs=1e-6)
    assert found["both_off_outn_ps"] == pytest.approx(100.0, abs=0.01)


@pytest.mark.parametrize("first, second", [((0.4 * NS, 0.1 * NS), (0.1 * NS, 0.2 * NS)),
                                           ((0.1 * NS, 0.2 * NS), (0.4 * NS, 0.1 * NS))])
def test_conduction_worst_side_in_both_orders(tmp_path, monkeypatch, capsys, first, second):
    conduction_run(tmp_path, monkeypatch, gaps_p=first, gaps_n=second)
    post.conduction()
    found = printed(capsys.readouterr().out)
    assert found["overdrive_min_v"] == pytest.approx(-0.02, abs=1e-6)
    assert found["both_off_ps"] == pytest.approx(400.0, abs=0.01)


def test_conduction_missing_finger_fails(tmp_path, monkeypatch):
    conduction_run(tmp_path, monkeypatch, drop="@n.xel.x8.nsg13_lv_nmos[vth]")
    with pytest.raises(ValueError, match=r"no column @n.xel.x8.nsg13_lv_nmos\[vth\]"):
        post.conduction()


def test_conduction_wrong_clock_count_fails(tmp_path, monkeypatch):
    conduction_run(tmp_path, monkeypatch, falls=2)
    with pytest.raises(ValueError, match="2 CLK falling edges"):
        post.conduction()


def test_conduction_missing_run_fails(tmp_path, monkeypatch):
    conduction_run(tmp_path, monkeypatch)
    (tmp_path / "switches_outn.dat").unlink()
    with pytest.raises(OSError):
        post.conduction()


def test_conduction_garbled_data_fails(tmp_path, monkeypatch):
    conduction_run(tmp_path, monkeypatch)
    data = tmp_path / "switches_outp.dat"
    data.write_text(data.read_text().replace("e-", "x-", 1))
    with pytest.raises(ValueError):
        post.conduction()
