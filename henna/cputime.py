# ============================================================================
# cputime.py   CPU time of every bench run of a sign-off
# ============================================================================
"""Usage: python3 -m henna.cputime FOLDER

Sums the 'cpu_s' figure that each run printed in FOLDER (a sign-off output
folder), bench by bench. A deck's run folder holds run.log and post.log, a
command bench's command.log. A run folder with a log but no figure is an
error, because its time would be missing from the sum.

The last line is the sum over the ramp runs' own sum. Machines of the same
kind differ by a factor of 2 in speed, so the run time is budgeted as this
ratio, which holds from one machine to the next.
"""

import sys
from collections import defaultdict
from pathlib import Path

from henna.waves import cpu_figures

RAMP = "ramp"
RAMP_RUNS = 3                          # one at each corner


def run_times(folder):
    """{run folder: seconds} for every folder holding a run or command log."""
    times = {}
    # A bench run is a folder spec/BENCH/RUN. The tool's own logs elsewhere,
    # such as a planted fault's run.log, hold no figures.
    runs = {log.parent for name in ("run.log", "command.log") for log in Path(folder).rglob(name)
            if log.parent.parent.parent.name == "spec"}
    for run in sorted(runs):
        values = []
        for name in ("run.log", "post.log", "command.log"):
            if (run / name).exists():
                values += cpu_figures((run / name).read_text(errors="replace"))
        if len(values) != 1:
            raise ValueError(f"{run}: {len(values)} cpu_s figures, not one")
        times[run] = values[0]
    if not times:
        raise ValueError(f"{folder}: no run logs")
    return times


def bench_of(run, folder):
    """The bench is the folder under spec/, after the fault's name if any."""
    parts = run.relative_to(folder).parts
    bench = parts[-2]
    if "faults" in parts[:-3]:
        return f"{bench}, fault {parts[parts.index('faults') + 1]}"
    return bench


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m henna.cputime FOLDER")
    folder = Path(argv[1])
    per_bench = defaultdict(list)
    for run, seconds in run_times(folder).items():
        per_bench[bench_of(run, folder)].append(seconds)
    width = max(len(name) for name in per_bench) + 2
    print(f"{'Bench':<{width}}{'Runs':>6}{'CPU s':>12}{'longest s':>12}")
    for bench, values in sorted(per_bench.items()):
        print(f"{bench:<{width}}{len(values):>6}{sum(values):>12.1f}{max(values):>12.1f}")
    total = sum(sum(values) for values in per_bench.values())
    print(f"{'total':<{width}}{sum(len(v) for v in per_bench.values()):>6}{total:>12.1f}")
    print(f"ratio to the ramp runs = {ramp_ratio(per_bench):.2f}")


def ramp_ratio(per_bench):
    """The whole sign-off's CPU time over that of the three ramp runs."""
    ramps = per_bench.get(RAMP, [])
    if len(ramps) != RAMP_RUNS:
        raise ValueError(f"{len(ramps)} ramp runs, not {RAMP_RUNS}")
    return sum(sum(values) for values in per_bench.values()) / sum(ramps)


if __name__ == "__main__":
    main(sys.argv)
