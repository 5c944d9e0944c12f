# ============================================================================
# test_logic.py   vectors and summaries of the select logic bench
# ============================================================================

import pytest

from henna import logic

FULL = (1 << 64) - 1


# ----------------------------------------------------------------------------
# Vectors
# ----------------------------------------------------------------------------
def test_worked_example():
    # From element 1, 32 selects elements 1 to 32, then 34 selects 33 to 64, 1 and 2.
    rows = logic.expected([(0, 0, 0), (1, 0, 32), (1, 0, 34)])
    assert rows == [(0, 0, 0, 0, 0),
                    (1, 0, 32, 0x00000000ffffffff, 32),
                    (1, 0, 34, 0xffffffff00000003, 2)]
    assert logic.vector_line(rows[2]) == "1 0 34 ffffffff00000003 2\n"


def test_wrap_clamp_freeze_and_reset():
    steps = [(1, 0, 62), (1, 0, 3), (1, 0, 100), (1, 1, 5), (1, 1, 5), (0, 1, 9), (1, 0, 1)]
    assert [row[3:] for row in logic.expected(steps)] == [
        (FULL >> 2, 62),
        ((1 << 63) | (1 << 62) | 1, 1),
        (FULL, 1),
        (0b111110, 1),
        (0b111110, 1),
        (0, 0),
        (1, 1),
    ]


def test_directed_steps_cover_the_rules():
    steps = logic.directed_steps()
    running = [code for rst_n, _, code in steps if rst_n]
    assert set(running) == set(range(logic.CODE_MAX + 1))
    assert steps[:4] == [(0, 0, 0), (0, 0, 0), (1, 0, 32), (1, 0, 34)]
    assert any(rst_n and freeze for rst_n, freeze, _ in steps)
    assert any(not rst_n for rst_n, _, _ in steps[4:])


def test_random_steps_repeat():
    assert logic.random_steps(500) == logic.random_steps(500)
    assert logic.random_steps(500) != logic.random_steps(500, seed=logic.SEED + 1)


def test_vectors_written(tmp_path):
    rows = logic.expected(logic.directed_steps())
    assert logic.write_vectors(tmp_path / "vectors.txt", rows) == len(rows)
    lines = (tmp_path / "vectors.txt").read_text().splitlines()
    assert len(lines) == len(rows) and lines[3] == "1 0 34 ffffffff00000003 2"


# ----------------------------------------------------------------------------
# Summaries
# ----------------------------------------------------------------------------
def test_summaries_read():
    log = "vector 2 after the rising edge: ...\nchecked 3 cycles, 1 failures\n- Verilog $finish\n"
    assert logic.read_bench_summary(log, 3) == 1
    assert logic.read_reset_summary("sampled 18 times, unknown output bits = 70\n") == 70


@pytest.mark.parametrize("log", [
    "",
    "checked 3 cycles\n",
    "checked 3 cycles, many failures\n",
    "checked 3.0 cycles, 0 failures\n",
    "checked 3 cycles, -1 failures\n",
    "checked 2 cycles, 0 failures\n",
    "checked 4 cycles, 0 failures\n",
    "checked 3 cycles, 4 failures\n",
    "checked 3 cycles, 0 failures\nchecked 3 cycles, 0 failures\n",
])
def test_bad_bench_summary_fails(log):
    with pytest.raises(ValueError):
        logic.read_bench_summary(log, 3)


@pytest.mark.parametrize("log", [
    "",
    "sampled 18 times\n",
    "sampled 18 times, unknown output bits = x\n",
    "sampled 0 times, unknown output bits = 0\n",
])
def test_bad_reset_summary_fails(log):
    with pytest.raises(ValueError):
        logic.read_reset_summary(log)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def test_missing_folder_or_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        logic.main()
    assert stop.value.code != 0

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "TOOLS", logic.TOOLS + ("no_such_simulator",))
    with pytest.raises(SystemExit) as stop:
        logic.main()
    assert stop.value.code != 0 and "failures" not in capsys.readouterr().out
