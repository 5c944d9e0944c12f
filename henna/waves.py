# ============================================================================
# waves.py   ngspice runs, wrdata files and logs
# ============================================================================

import math
import re
import subprocess
from pathlib import Path

import numpy as np


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{path}: no rows of data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number row") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    columns = {name: data[:, i] for i, name in enumerate(names)}
    if len(columns) != len(names):
        raise ValueError(f"{path}: a column name appears twice")
    return columns


def read_point(path):
    """The one row of an operating point written by wrdata, as {name: value}."""
    point = read_wrdata(path)
    if any(len(values) != 1 for values in point.values()):
        raise ValueError(f"{path}: not one operating point")
    return {name: float(values[0]) for name, values in point.items()}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
ERRORS = re.compile(r"^(Error|ERROR)\b|[Aa]borted|[Tt]imestep too small|singular matrix",
                    re.MULTILINE)


def run_deck(run, deck, log, errors=ERRORS):
    """ngspice on `deck` in folder `run`, its output kept in `log` and returned.

    A non-zero exit or any line that `errors` matches fails the run, because
    ngspice goes on after many errors and still writes its output files.
    """
    done = subprocess.run(["ngspice", "-b", deck], cwd=run, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, check=False)
    (Path(run) / log).write_text(done.stdout)
    if done.returncode != 0 or errors.search(done.stdout):
        raise RuntimeError(f"ngspice failed, see {Path(run) / log}")
    return done.stdout


def operating_point_control(columns, data):
    """A control block that writes the vectors `columns` {name: expression} at one op."""
    lets = "\n".join(f"let {name} = {expression}" for name, expression in columns.items())
    return "\n".join([".control", "set num_threads=1", "op", lets, "set wr_singlescale",
                      "set wr_vecnames", "option numdgt=9", f"wrdata {data} {' '.join(columns)}",
                      "rusage everything", ".endc"])


# ----------------------------------------------------------------------------
# CPU time
# ----------------------------------------------------------------------------
RUSAGE_LINES = (
    "Netlist loading time",
    "Subckt and Param expansion time",
    "Netlist parsing time",
    "Total analysis time (seconds)",
)


def ngspice_cpu_seconds(text):
    """CPU seconds of one ngspice run from the output of 'rusage everything'.

    Loading, expansion, parsing and analysis are each timed by ngspice from
    the process's own CPU clock, and every one must be present exactly once.
    """
    total = 0.0
    for label in RUSAGE_LINES:
        found = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"'{label}' appears {len(found)} times, not once")
        value = float(found[0])
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"'{label}' is {found[0]}")
        total += value
    return total


CPU_FIGURE = re.compile(r"^cpu_s\s*=\s*(\S+)\s*$", re.MULTILINE)


def cpu_figures(text):
    """Every 'cpu_s = N' figure that a bench printed."""
    values = []
    for word in CPU_FIGURE.findall(text):
        value = float(word)
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"cpu_s = {word}")
        values.append(value)
    return values
