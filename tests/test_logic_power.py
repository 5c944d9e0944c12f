# ============================================================================
# test_logic_power.py   code files and expected selection of the power bench
# ============================================================================

import importlib.util
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "benches" / "logic_power.py"
spec = importlib.util.spec_from_file_location("logic_power", SCRIPT)
logic_power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_power)


def test_worked_example():
    # From element 1, 32 selects elements 1 to 32 and 34 then 33 to 64, 1, 2.
    (first, pointer_first), (second, pointer_second) = logic_power.expected_outputs([32, 34])
    assert first == (1 << 32) - 1 and pointer_first == 32
    assert second == ((1 << 64) - 1) ^ ((1 << 32) - 1) | 0b11
    assert pointer_second == 2


def test_codes_clamped_and_wrapped():
    outputs = logic_power.expected_outputs([100, 1, 63])
    assert outputs[0] == ((1 << 64) - 1, 0)
    assert outputs[1] == (1, 1)
    assert outputs[2] == (((1 << 64) - 1) ^ 0b1, 0)


def test_sine_codes_read():
    codes = logic_power.read_codes(CASES / "logic_power_sine.txt")
    assert len(codes) == 64 and codes[:4] == [32, 34, 35, 37]


@pytest.mark.parametrize("name", ["logic_power_garbled.txt", "no_such_file.txt"])
def test_garbled_or_missing_codes_fail(name):
    with pytest.raises(logic_power.Failure):
        logic_power.read_codes(CASES / name)


def test_garbled_codes_fail_the_script(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "logic_power_garbled.txt"), str(tmp_path)],
                          capture_output=True, text=True, check=False)
    assert done.returncode != 0 and "logic_mw" not in done.stdout


def test_sine_costs_more_than_idle(tmp_path):
    # Idle codes leave only the clock and the flip-flops' clock pins moving,
    # about half the power of the sine.
    missing = [tool for tool in logic_power.TOOLS if not shutil.which(tool)]
    assert not missing, f"missing tools: {missing}"
    power = {}
    for case in ("idle", "sine"):
        done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / f"logic_power_{case}.txt"),
                               str(tmp_path / case)], capture_output=True, text=True, check=False)
        assert done.returncode == 0, done.stderr
        power[case] = float(done.stdout.split("=")[1])
    assert 0.005 < power["idle"] < power["sine"] < 0.1
    assert 1.5 < power["sine"] / power["idle"] < 3.5
