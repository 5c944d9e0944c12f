# ============================================================================
# test_post.py   bench figures from synthetic deck output
# ============================================================================

import numpy as np
import pytest

from henna import post, stimulus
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
