# ============================================================================
# test_post.py   bench figures from synthetic deck output
# ============================================================================

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from henna import environment, post, stimulus, waves
from model import selection
from test_cputime import RUSAGE

VDD = 1.2
PERIOD = stimulus.PERIOD_NS * 1e-9
LSB = 16e-6


def clock(time):
    phase = (time - stimulus.FIRST_RISE_NS * 1e-9) % PERIOD
    return np.where((time >= stimulus.FIRST_RISE_NS * 1e-9) & (phase < PERIOD / 2), VDD, 0.0)


def timeline(count, step=0.05e-9):
    stop = stimulus.stop_ns(count) * 1e-9
    time = np.arange(0, stop, step)
    # Clock edges fall between grid points so that crossings interpolate.
    return time


def staircase(time, levels, delay=1e-9, tau=None):
    """Output that takes level k at fall(k) + delay, optionally with a lag."""
    value = np.full(time.size, levels[0] if len(levels) else 0.0)
    for k, level in enumerate(levels):
        start = stimulus.fall_ns(k) * 1e-9 + delay
        later = time >= start
        if tau is None:
            value[later] = level
        else:
            previous = value[np.searchsorted(time, start) - 1]
            value[later] = level + (previous - level) * np.exp(-(time[later] - start) / tau)
    return value


def write(folder, name, columns, monkeypatch):
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows)
    (folder / name).write_text(text + "\n")
    (folder / "run.log").write_text(RUSAGE)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_ramp_with_a_step_error(tmp_path, monkeypatch, capsys):
    ladder = np.arange(65, dtype=float)
    ladder[40:] += 0.5
    levels = LSB * (ladder - 32)
    time = timeline(65, step=0.5e-9)
    write(tmp_path, "ramp.dat", {"time": time, "idiff": staircase(time, levels),
                                 "clk": clock(time)}, monkeypatch)
    post.main(["post", "ramp"])
    found = figures(capsys.readouterr().out)
    lsb = 64.5 / 64
    assert found["fs_ua"] == pytest.approx(16 * 64.5 / 2, rel=1e-6)
    # The end-point line runs 0.5 LSB over 64 codes, so code 39 lies lowest.
    assert found["inl_lsb"] == pytest.approx(39 * (lsb - 1) / lsb, rel=1e-4)
    assert found["inl_code"] == 39
    assert found["min_step_lsb"] == pytest.approx(1 / lsb, rel=1e-4)
    assert found["cpu_s"] == pytest.approx(60)


def test_ramp_missing_file_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(RUSAGE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(FileNotFoundError):
        post.main(["post", "ramp"])


def test_ramp_garbled_file_fails(tmp_path, monkeypatch):
    time = timeline(65, step=1e-9)
    write(tmp_path, "ramp.dat", {"time": time, "idiff": 0 * time, "clk": clock(time)},
          monkeypatch)
    text = (tmp_path / "ramp.dat").read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    (tmp_path / "ramp.dat").write_text("\n".join(text))
    with pytest.raises(ValueError):
        post.main(["post", "ramp"])


def test_ramp_without_clock_fails(tmp_path, monkeypatch):
    time = timeline(65, step=1e-9)
    write(tmp_path, "ramp.dat", {"time": time, "idiff": 0 * time, "clk": 0 * time},
          monkeypatch)
    with pytest.raises(ValueError):
        post.main(["post", "ramp"])


def test_step_settles_in_tau_ln_128(tmp_path, monkeypatch, capsys):
    codes = stimulus.SEQUENCES["step"]["codes"]()
    levels = LSB * (np.array(codes) - 32)
    time = timeline(len(codes), step=0.02e-9)
    tau = 1.5e-9
    wave = staircase(time, levels, delay=2e-9, tau=tau)
    write(tmp_path, "step.dat", {"time": time, "idiff": wave, "clk": clock(time)}, monkeypatch)
    post.main(["post", "step"])
    found = figures(capsys.readouterr().out)
    assert found["settle_ns"] == pytest.approx(2 + 1.5 * np.log(128), abs=0.02)
    assert found["lsb_ua"] == pytest.approx(16, rel=1e-4)
    assert found["early_lsb"] == pytest.approx(0, abs=1e-6)


def test_step_moving_before_the_edge_fails(tmp_path, monkeypatch):
    codes = stimulus.SEQUENCES["step"]["codes"]()
    levels = LSB * (np.array(codes) - 32)
    time = timeline(len(codes), step=0.05e-9)
    wave = staircase(time, levels, delay=-PERIOD / 2 + 3e-9)
    write(tmp_path, "step.dat", {"time": time, "idiff": wave, "clk": clock(time)}, monkeypatch)
    with pytest.raises(ValueError, match="before CLK falling"):
        post.main(["post", "step"])


def dwa_wave(codes, time, swap=None):
    columns = {"time": time, "clk": clock(time)}
    chosen = [set(s) for s in selection.selections(codes)]
    if swap is not None:
        cycle, out, into = swap
        chosen[cycle] = (chosen[cycle] - {out}) | {into}
    for element in range(1, 65):
        states = [0.6 if element in s else -0.6 for s in chosen]
        columns[f"gate{element}"] = staircase(time, np.array(states), delay=1.5e-9)
    levels = 1.08 * LSB * (np.array([min(c, 64) for c in codes]) - 32)
    columns["idiff"] = staircase(time, levels, delay=3e-9)
    return columns


def test_dwa_clean_run(tmp_path, monkeypatch, capsys):
    codes = stimulus.SEQUENCES["dwa"]["codes"]()
    time = timeline(len(codes), step=0.5e-9)
    # Every gate starts out low, as under reset.
    write(tmp_path, "dwa.dat", dwa_wave(codes, time), monkeypatch)
    post.main(["post", "dwa"])
    found = figures(capsys.readouterr().out)
    assert found["wrong_cycles"] == 0
    assert found["lsb_ua"] == pytest.approx(1.08 * 16, rel=1e-6)


def test_dwa_swapped_element(tmp_path, monkeypatch, capsys):
    codes = stimulus.SEQUENCES["dwa"]["codes"]()
    time = timeline(len(codes), step=0.5e-9)
    write(tmp_path, "dwa.dat", dwa_wave(codes, time, swap=(3, 2, 3)), monkeypatch)
    post.main(["post", "dwa"])
    found = figures(capsys.readouterr().out)
    assert found["wrong_cycles"] == 1


# ----------------------------------------------------------------------------
# Static operating points
# ----------------------------------------------------------------------------
def operating_point(idiff=512e-6, gate=0.6):
    point = {"idiff": idiff, "vbn": 0.45, "vbn_bias": 0.4502, "rload": 600.0}
    point.update({f"gate{k}": gate for k in range(1, 65)})
    return point


def test_operating_point_takes_its_supply(capsys):
    # Half the cell's swing is 0.425 V at 1.2 V and 0.585 V at 1.52 V.
    post.check_operating_point(operating_point(gate=0.5), 64, 1.2)
    with pytest.raises(ValueError, match="not resolved"):
        post.check_operating_point(operating_point(gate=0.5), 64, 1.52)
    assert figures(capsys.readouterr().out)["op_unresolved"] == 64


def test_operating_point_at_code_0_wants_every_pair_low():
    post.check_operating_point(operating_point(gate=-0.6), 0, 1.2)
    with pytest.raises(ValueError, match=r"\[1, 2, 3"):
        post.check_operating_point(operating_point(gate=0.6), 0, 1.2)


@pytest.mark.parametrize("current, fails", [(471.0, True), (471.1, False), (552.9, False),
                                            (553.0, True), (-512.0, True)])
def test_full_scale_limits_from_the_limits_file(current, fails):
    if fails:
        with pytest.raises(ValueError, match="outside full scale"):
            post.check_full_scale(current)
    else:
        post.check_full_scale(current)


def limits_file(folder, text):
    path = folder / "limits.toml"
    path.write_text(text)
    return path


def test_full_scale_follows_a_changed_row(tmp_path, monkeypatch):
    monkeypatch.setattr(post, "LIMITS", limits_file(tmp_path, (
        '[[spec]]\nname = "full_scale"\nfigure = "ramp.fs_ua"\nmin = 520\nmax = 530\n'
        'unit = "uA"\n')))
    post.check_full_scale(525.0)
    with pytest.raises(ValueError, match="outside full scale"):
        post.check_full_scale(512.0)


@pytest.mark.parametrize("text, match", [
    ('[[spec]]\nname = "inl"\nfigure = "ramp.inl_lsb"\nmax = 0.5\n', "0 rows named full_scale"),
    ('[[spec]]\nname = "full_scale"\nfigure = "ramp.fs_ua"\nmin = 471.04\nunit = "uA"\n',
     "no limits"),
    ('[[spec]]\nname = "full_scale"\nfigure = "ramp.fs_ua"\nmin = 0.471\nmax = 0.553\n'
     'unit = "mA"\n', "no limits"),
    ('[[spec]]\nname = "full_scale"\nmin = 1\n\n[[spec]]\nname = "full_scale"\nmin = 2\n',
     "2 rows"),
    ('[[spec]\nname = "full_scale"\n', None),
])
def test_full_scale_without_a_good_row_fails(tmp_path, monkeypatch, text, match):
    monkeypatch.setattr(post, "LIMITS", limits_file(tmp_path, text))
    with pytest.raises(ValueError, match=match):
        post.check_full_scale(512.0)


def test_full_scale_without_the_limits_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(post, "LIMITS", tmp_path / "none.toml")
    with pytest.raises(FileNotFoundError):
        post.check_full_scale(512.0)


# ----------------------------------------------------------------------------
# Noise testbench
# ----------------------------------------------------------------------------
SOURCES = """\
onoise_total = {total:.10e}
onoise_total_n.xdut.xsinks.xsink1.nsg13_lv_nmos_idid = 1.0000000000e-06
onoise_total_n.xdut.xload.xloadp2.nr1_body thermal noise = 4.5000000000e-07
onoise_total_n.xdut.xload.xloadn1.nr1_body thermal noise = 4.5000000000e-07
"""


def noise_run(folder, monkeypatch, idiff):
    total = np.sqrt(1e-12 + 2 * 4.5e-7 ** 2)
    frequency = np.logspace(np.log10(20), np.log10(20e3), 61)
    density = np.full(61, total / np.sqrt(20e3 - 20))
    write(folder, "spectrum.dat", {"frequency": frequency, "onoise_spectrum": density},
          monkeypatch)
    point = operating_point(idiff)
    write(folder, "operating.dat", {name: [value] for name, value in point.items()},
          monkeypatch)
    (folder / "sources.txt").write_text(SOURCES.format(total=total))
    (folder / "cells.spice").write_text("\n".join(
        (ROOT / "spice" / f"{cell}.sp").read_text() for cell in ("henna_sinks", "henna_bias",
                                                                 "henna_load")))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return total / 600


def test_noise_of_a_checked_point(tmp_path, monkeypatch, capsys):
    inband = noise_run(tmp_path, monkeypatch, 512e-6)
    post.main(["post", "noise"])
    found = figures(capsys.readouterr().out)
    assert found["inband_na"] == pytest.approx(inband * 1e9, rel=2e-3)
    assert found["sinks_na"] == pytest.approx(1e-6 / 600 * 1e9, rel=1e-5)
    assert found["loadp_na"] == pytest.approx(4.5e-7 / 600 * 1e9, rel=1e-5)


@pytest.mark.parametrize("idiff", [470e-6, 560e-6])
def test_noise_outside_full_scale_prints_no_noise(tmp_path, monkeypatch, capsys, idiff):
    noise_run(tmp_path, monkeypatch, idiff)
    with pytest.raises(ValueError, match="outside full scale"):
        post.main(["post", "noise"])
    found = figures(capsys.readouterr().out)
    assert found["op_idiff_ua"] == pytest.approx(idiff * 1e6)
    assert "inband_na" not in found


# ----------------------------------------------------------------------------
# Bias noise testbench
# ----------------------------------------------------------------------------
BIAS_SOURCES = """\
onoise_total = {total:.10e}
onoise_total_n.xbias.xref2.nsg13_lv_nmos_flicker = 0.0000000000e+00
onoise_total_n.xbias.xref2.nsg13_lv_nmos_flicker = 3.0000000000e-06
onoise_total_n.xbias.xref5.nsg13_lv_nmos_idid = 4.0000000000e-06
onoise_total_n.xbias.xrfilt.nr1_body thermal noise = 1.2000000000e-06
onoise_total_n.xbias.xcgen1.nsg13_lv_nmos_idid = 0.5000000000e-06
onoise_total_n.xload.xloadp1.nr1_body thermal noise = 2.0000000000e-06
onoise_total_n.xsinks.xsink1.nsg13_lv_nmos_idid = 1.0000000000e-06
"""


def bias_noise_run(folder, monkeypatch, sources=BIAS_SOURCES):
    total = np.sqrt(9 + 16 + 1.44 + 0.25 + 4 + 1) * 1e-6
    write(folder, "operating.dat", {"rload": [600.0]}, monkeypatch)
    (folder / "sources.txt").write_text(sources.format(total=total))
    (folder / "cells.spice").write_text("\n".join(
        (ROOT / "spice" / f"{cell}.sp").read_text() for cell in ("henna_sinks", "henna_bias",
                                                                 "henna_load")))
    return total


def test_bias_noise_splits_the_reference(tmp_path, monkeypatch, capsys):
    total = bias_noise_run(tmp_path, monkeypatch)
    post.main(["post", "bias_noise"])
    found = figures(capsys.readouterr().out)
    nano = 1e9 / 600
    assert found["total_na"] == pytest.approx(total * nano, rel=1e-5)
    assert found["load_na"] == pytest.approx(2e-6 * nano, rel=1e-5)
    assert found["unit_na"] == pytest.approx(np.sqrt(total ** 2 - 4e-12) * nano, rel=1e-5)
    assert found["ref_flicker_na"] == pytest.approx(3e-6 * nano, rel=1e-5)
    assert found["ref_thermal_na"] == pytest.approx(4e-6 * nano, rel=1e-5)
    assert found["ref_flicker_array_na"] == pytest.approx(64 * 3e-6 * nano, rel=1e-5)
    assert found["filter_na"] == pytest.approx(1.2e-6 * nano, rel=1e-5)
    assert found["vbc_branch_na"] == pytest.approx(0.5e-6 * nano, rel=1e-5)


def test_bias_noise_without_the_reference_fails(tmp_path, monkeypatch):
    sources = "\n".join(line for line in BIAS_SOURCES.splitlines() if "xref" not in line)
    bias_noise_run(tmp_path, monkeypatch, sources.replace(
        "onoise_total = {total:.10e}", "onoise_total = " + f"{np.sqrt(1.44 + 0.25 + 4 + 1) * 1e-6:.10e}"))
    with pytest.raises(ValueError, match="reference or the loads"):
        post.main(["post", "bias_noise"])


# ----------------------------------------------------------------------------
# CPU time of a command bench
# ----------------------------------------------------------------------------
def test_cpu_seconds_of_the_children(capsys):
    subprocess.run([sys.executable, "-c", "sum(range(3000000))"], check=True)
    environment.close([("total_mw", 1.5)])
    printed = capsys.readouterr().out
    assert printed.startswith("total_mw = 1.5\n")
    values = waves.cpu_figures(printed)
    assert len(values) == 1 and values[0] > 0
