# ============================================================================
# test_cputime.py   CPU time of runs and its sum
# ============================================================================

import pytest

from henna.cputime import main, run_times
from henna.waves import ngspice_cpu_seconds

RUSAGE = """\
Total elapsed time (seconds) = 75.2
Netlist loading time = 11.5
Subckt and Param expansion time = 0.25
Netlist parsing time = 0.25
Total analysis time (seconds) = 48
Matrix load time = 30
"""


def test_rusage_sum():
    assert ngspice_cpu_seconds(RUSAGE) == pytest.approx(60.0)


@pytest.mark.parametrize("text", [
    RUSAGE.replace("Netlist parsing time = 0.25\n", ""),
    RUSAGE + "Total analysis time (seconds) = 48\n",
    RUSAGE.replace("= 48", "= nan"),
    "",
])
def test_rusage_missing_or_garbled(text):
    with pytest.raises(ValueError):
        ngspice_cpu_seconds(text)


def make_run(folder, bench, corner, seconds, where="post.log"):
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True)
    if where != "command.log":
        (run / "run.log").write_text("ngspice output\n")
    if seconds is not None:
        (run / where).write_text(f"fs_ua = 512\ncpu_s = {seconds}\n")
    return run


def test_sum_over_benches(tmp_path, capsys):
    make_run(tmp_path, "ramp", "tt", 100.0)
    make_run(tmp_path, "ramp", "slow", 140.0)
    make_run(tmp_path, "ramp", "fast", 60.0)
    make_run(tmp_path, "power", "tt", 30.5, where="command.log")
    make_run(tmp_path / "faults" / "narrow_loads", "ramp", "tt", 9.5)
    times = run_times(tmp_path)
    assert sorted(times.values()) == [9.5, 30.5, 60.0, 100.0, 140.0]
    main(["cputime", str(tmp_path)])
    out = capsys.readouterr().out.splitlines()
    assert out[-2].split() == ["total", "5", "340.0"]
    assert out[-1] == "ratio to the ramp runs = 1.13"
    ramp = next(line for line in out if line.startswith("ramp "))
    assert ramp.split() == ["ramp", "3", "300.0", "140.0"]


@pytest.mark.parametrize("corners", [("tt", "slow"), ("tt", "slow", "fast", "extra")])
def test_ratio_needs_three_ramp_runs(tmp_path, corners):
    for corner in corners:
        make_run(tmp_path, "ramp", corner, 100.0)
    with pytest.raises(ValueError, match="ramp runs"):
        main(["cputime", str(tmp_path)])


@pytest.mark.parametrize("where", ["post.log", "command.log"])
def test_run_without_figure_fails(tmp_path, where):
    make_run(tmp_path, "ramp", "tt", 100.0)
    run = make_run(tmp_path, "dwa", "tt", None)
    (run / where).write_text("wrong_cycles = 0\n")
    with pytest.raises(ValueError):
        run_times(tmp_path)


def test_run_with_two_figures_fails(tmp_path):
    run = make_run(tmp_path, "ramp", "tt", 100.0)
    (run / "run.log").write_text("cpu_s = 80\n")
    with pytest.raises(ValueError):
        run_times(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        run_times(tmp_path)


def test_fault_runs_counted_apart(tmp_path, capsys):
    make_run(tmp_path, "dwa", "tt", 400.0)
    fault = tmp_path / "faults" / "clock_inverted"
    fault.mkdir(parents=True)
    (fault / "run.log").write_text("signoff log of the planted run\n")
    make_run(fault / "run", "dwa", "tt", 380.0)
    for corner in ("tt", "slow", "fast"):
        make_run(tmp_path, "ramp", corner, 100.0)
    main(["cputime", str(tmp_path)])
    out = capsys.readouterr().out.splitlines()
    assert out[-2].split() == ["total", "5", "1080.0"]
    assert out[-1] == "ratio to the ramp runs = 3.60"
    assert any(line.startswith("dwa, fault clock_inverted") for line in out)
