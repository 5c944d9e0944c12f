# ============================================================================
# environment.py   sign-off run settings and figure lines
# ============================================================================
"""A bench runs in the folder $SIGNOFF_DIR at the corner that the sign-off
tool sets in its environment, and prints its figures as 'name = number'."""

import os
import resource
from pathlib import Path

from henna.waves import read_point, run_deck


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise RuntimeError(f"SIGNOFF_{name} is not set")
    return value


def folder():
    return Path(setting("DIR"))


def supply():
    return float(setting("VDD"))


def temperature():
    return float(setting("TEMP"))


def netlist_path():
    return Path(setting("NETLIST"))


def header_path():
    return Path(setting("HEADER"))


# ----------------------------------------------------------------------------
# Static runs
# ----------------------------------------------------------------------------
def static_point(run, name, deck):
    """Writes deck as NAME.sp in run, simulates it and reads the one operating
    point that it writes to NAME.dat. Returns (point, log)."""
    (run / f"{name}.sp").write_text(deck)
    log = run_deck(run, f"{name}.sp", f"{name}.log")
    return read_point(run / f"{name}.dat"), log


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figure(name, value):
    print(f"{name} = {value:.6g}")


def child_cpu_seconds():
    child = resource.getrusage(resource.RUSAGE_CHILDREN)
    return child.ru_utime + child.ru_stime


def close(figures=()):
    """The closing lines of a command bench: its figures, given as (name,
    value) pairs, then the CPU time of every finished child process as cpu_s."""
    for name, value in figures:
        figure(name, value)
    figure("cpu_s", child_cpu_seconds())
