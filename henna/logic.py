# ============================================================================
# logic.py   element-select logic against the reference rule
# ============================================================================
"""Usage: python3 -m henna.logic   (a sign-off command bench, in the root)

The RTL of henna_select runs in Verilator on vectors that the clocked rule of
model.selection writes, and in Icarus through a reset with every input
defined. Prints failures (cycles whose sel or ptr differ from the rule) and
reset_unknowns (output bits that are x or z in the reset test).
"""

import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

from henna import environment
from model.selection import ELEMENTS, Selector

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "henna_select.sv"
BENCH = ROOT / "benches" / "henna_select_tb.sv"
RESET_BENCH = ROOT / "benches" / "henna_select_reset_tb.sv"
TOOLS = ("verilator", "iverilog", "vvp")

SEED = 6502
RANDOM_CYCLES = 2000
CODE_MAX = 127

SUMMARY = re.compile(r"^checked (\S+) cycles, (\S+) failures$", re.MULTILINE)
RESET_SUMMARY = re.compile(r"^sampled (\S+) times, unknown output bits = (\S+)$", re.MULTILINE)


# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------
def directed_steps():
    """(rst_n, freeze, code) of the directed part, from reset."""
    steps = [(0, 0, 0), (0, 0, 0)]

    # worked example, then the pointer on to 0 exactly and a wrapping run
    steps += [(1, 0, 32), (1, 0, 34), (1, 0, 62), (1, 0, 63), (1, 0, 3)]

    # every code, then the codes that clamp to 64
    steps += [(1, 0, code) for code in range(ELEMENTS + 1)]
    steps += [(1, 0, 5)]
    steps += [(1, 0, code) for code in range(ELEMENTS + 1, CODE_MAX + 1)]

    # rotation frozen and released
    steps += [(1, 0, 20)]
    steps += [(1, 1, code) for code in (0, 7, 64, 100, 45, 1)]
    steps += [(1, 0, 9), (1, 0, 50)]

    # reset in the middle of a run, with codes and freeze still moving
    steps += [(0, 0, 17), (0, 1, 64), (0, 0, 127)]
    steps += [(1, 0, 32), (1, 0, 34)]
    return steps


def random_steps(count, seed=SEED):
    """Random codes, with freeze and reset now and then, from a fixed seed."""
    generator = random.Random(seed)
    steps, freeze, reset_left = [], 0, 0
    for _ in range(count):
        if reset_left == 0 and generator.random() < 0.01:
            reset_left = generator.randint(1, 3)
        if generator.random() < 0.05:
            freeze ^= 1
        rst_n = 0 if reset_left else 1
        reset_left = max(reset_left - 1, 0)
        steps.append((rst_n, freeze, generator.randint(0, CODE_MAX)))
    return steps


def expected(steps):
    """(rst_n, freeze, code, sel, ptr) for each step, sel and ptr after its rising edge."""
    selector, rows = Selector(), []
    for rst_n, freeze, code in steps:
        if rst_n:
            selector.clock(code, freeze)
        else:
            selector.reset()
        rows.append((rst_n, freeze, code, selector.word(), selector.pointer))
    return rows


# ----------------------------------------------------------------------------
# Vector file
# ----------------------------------------------------------------------------
def vector_line(row):
    rst_n, freeze, code, sel, ptr = row
    return f"{rst_n} {freeze} {code} {sel:016x} {ptr}\n"


def write_vectors(path, rows):
    Path(path).write_text("".join(vector_line(row) for row in rows))
    return len(rows)


# ----------------------------------------------------------------------------
# Summaries
# ----------------------------------------------------------------------------
def count(word, what):
    if not re.fullmatch(r"\d+", word):
        raise ValueError(f"{what} '{word}' is not a count")
    return int(word)


def one_summary(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} {what} summary lines, not one")
    return found[0]


def read_bench_summary(text, vectors):
    """Failures from the testbench's log, which must have checked every vector."""
    cycles, failures = one_summary(SUMMARY, text, "testbench")
    cycles = count(cycles, "cycle count")
    failures = count(failures, "failure count")
    if cycles != vectors:
        raise ValueError(f"the testbench checked {cycles} cycles of {vectors} vectors")
    if failures > cycles:
        raise ValueError(f"{failures} failures in {cycles} cycles")
    return failures


def read_reset_summary(text):
    """Unknown output bits from the reset test's log."""
    samples, unknowns = one_summary(RESET_SUMMARY, text, "reset test")
    if count(samples, "sample count") == 0:
        raise ValueError("the reset test took no samples")
    return count(unknowns, "unknown bit count")


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------
def run_tool(command, run, log):
    done = subprocess.run(command, cwd=run, text=True, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, check=False)
    (Path(run) / log).write_text(done.stdout)
    if done.returncode != 0:
        raise RuntimeError(f"{Path(command[0]).name} failed (exit {done.returncode}), see {Path(run) / log}")
    return done.stdout


def verilator_bench(run, vectors):
    # One thread for the model and one job for its C++ build, because other
    # simulations share the machine. The model runs for milliseconds, so its
    # C++ is compiled without optimisation, which saves a third of the CPU
    # time. Lint warnings are logged but not fatal, so that a logic slip such
    # as an unread input is simulated and counted instead of voiding the run.
    build = run / "verilator"
    run_tool(["verilator", "--binary", "-Wall", "-Wno-fatal", "--threads", "1", "-j", "1",
              "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
              "--top-module", "henna_select_tb", "--Mdir", str(build), "-o", "henna_select_tb",
              f"-I{BENCH.parent}",
              str(BENCH), str(RTL)], run, "verilator.log")
    log = run_tool([str(build / "henna_select_tb"), "+vectors=vectors.txt"], run, "bench.log")
    return read_bench_summary(log, vectors)


def reset_test(run):
    run_tool(["iverilog", "-g2012", f"-I{RESET_BENCH.parent}", "-o", "reset.vvp", str(RESET_BENCH),
              str(RTL)], run, "iverilog.log")
    log = run_tool(["vvp", "-n", "reset.vvp"], run, "reset.log")
    return read_reset_summary(log)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    try:
        run = environment.folder()
        missing = [tool for tool in TOOLS if not shutil.which(tool)]
        if missing:
            raise RuntimeError(f"missing tools: {' '.join(missing)}")
        vectors = write_vectors(run / "vectors.txt",
                                expected(directed_steps() + random_steps(RANDOM_CYCLES)))
        failures = verilator_bench(run, vectors)
        unknowns = reset_test(run)
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"logic: {error}")

    environment.close([("failures", failures), ("reset_unknowns", unknowns)])


if __name__ == "__main__":
    main()
