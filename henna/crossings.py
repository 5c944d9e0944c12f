# ============================================================================
# crossings.py   benches at the crossing corners and their record
# ============================================================================
"""Usage: python3 -m henna.crossings [--jobs N] [--out FOLDER] [--record FILE]
                                     CONFIG:BENCH[@CROSSING+CROSSING] ...

CONFIG names a configuration in crossings/. Each bench runs once at every
crossing, or at those named after '@', through signoff sim outside CI. The
exit status is 1 when a run failed, a bench is not defined or a figure missed
its limit.
"""

import argparse
import csv
import datetime
import math
import os
import re
import signal
import subprocess
import sys
import textwrap
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG_FOLDER = "crossings"
CORNERS_FILE = "crossings/corners.toml"
COMMAND = "make crossings"

# Columns of each bench's table. Another bench shows the figures that a row
# judges, then those that it prints once, up to EXTRA_COLUMNS in all.
MAIN_FIGURES = {
    "cell_timing": ["cross_ns", "cross_rise_v", "cross_fall_v", "low_v", "off_margin_v",
                    "pulse_min_ns", "write_ns", "settle_ns", "gp_wiring_ff", "gn_wiring_ff",
                    "cell_uw", "cpu_s"],
    "element":     ["settle_ns", "pulse_ns", "write_ns", "pulse_over_write", "cross_rise_v",
                    "cross_fall_v", "final_min_pct", "off_margin_v", "cpu_s"],
    "conduction":  ["overdrive_min_v", "overdrive_outp_v", "overdrive_outn_v", "both_off_ps",
                    "cpu_s"],
    "noise":       ["op_idiff_ua", "op_vbn_v", "inband_na", "reference_na", "sinks_na",
                    "loadp_na", "cpu_s"],
    "units":       ["mean_ua", "op_vbn_v", "op_unresolved", "cpu_s"],
    "step":        ["settle_ns", "early_lsb", "lsb_ua", "cpu_s"],
    "headroom":    ["sink_margin_mv", "cascode_margin_mv", "switch_margin_mv",
                    "off_switch_vgs_mv", "cpu_s"],
    "array":       ["total_ua", "deviation_pct", "sink_margin_mv", "level_v", "cpu_s"],
}
EXTRA_COLUMNS = 8

ABOUT = {
    "cell_timing": "one retiming cell with its switch pair",
    "element":     "the drawn element at the far end of its branch of the write pulse",
    "conduction":  "the drawn element's switch drive with the other 63 units on one side",
    "noise":       "bias, loads and the whole stack at code 64, a .noise estimate of a static code",
    "units":       "the 64 element currents at code 32",
    "step":        "settling of the whole DAC after a 0 to 64 step",
    "headroom":    "operating point of the analog top with sink, cascode and switch margins",
    "array":       "the unit-sink array alone",
    "load":        "the two drawn loads alone with 512 uA in OUTP",
    "bias":        "the drawn bias setting the 64 units of the array's schematic",
}

# Figure lines are read as signoff reads them
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
FAILED_MEASURE = re.compile(
    r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
ERROR_LINE = re.compile(r"error|fatal|exited|aborted|too small|failed", re.I)
LOG_NAMES = ("run.log", "post.log", "command.log")

# signoff sim leaves, in the spec folder of its --out, one value a line of
# each row (values.csv) and each row's verdict (table.md, by the row's about)
VALUES_FILE = "spec/values.csv"
TABLE_FILE = "spec/table.md"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class RecordError(Exception):
    """An input that the record can't be made from."""


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------
@dataclass
class Config:
    name: str
    path: Path
    benches: dict = field(default_factory=dict)
    specs: list = field(default_factory=list)
    cells: list = field(default_factory=list)
    layouts: list = field(default_factory=list)
    corners: list = field(default_factory=list)
    missing: str = ""
    refused: str = ""


def read_toml(path, seen=()):
    """One file with the files that it includes, arrays of tables added up."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(str(path))
    if path.resolve() in seen:
        raise RecordError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from None
    for row in data.get("spec", []):
        row["file"] = path.name
    included = data.pop("include", [])
    merged = {}
    for other in [included] if isinstance(included, str) else included:
        add_up(merged, read_toml(ROOT / other, (*seen, path.resolve())))
    return add_up(merged, data)


def add_up(into, other):
    for key, value in other.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            into[key] = into[key] | value
        else:
            into[key] = value
    return into


def read_config(name, folder=None):
    """The benches, rows, cells and corners of crossings/NAME.toml.

    A configuration whose included file does not exist yet comes back with no
    benches and the reason in missing, so its benches show as not defined.
    """
    path = Path(folder or ROOT / CONFIG_FOLDER) / f"{name}.toml"
    if not path.exists():
        raise RecordError(f"no configuration {path}")
    try:
        data = read_toml(path)
    except FileNotFoundError as error:
        absent = Path(str(error))
        shown = absent.relative_to(ROOT) if absent.is_relative_to(ROOT) else absent
        return Config(name, path, missing=f"{shown} does not exist yet")

    benches = {}
    for entry in data.get("bench", []):
        if "name" not in entry:
            raise RecordError(f"{path}: a [[bench]] without a name")
        benches[entry["name"]] = entry
    library = data.get("library", {})
    cells = list(library.get("cells", []))
    cells += [entry["name"] for entry in data.get("cell", []) if "name" in entry]
    layouts = {cell: bool(library.get("layout")) for cell in cells}
    layouts |= {entry["name"]: bool(entry["layout"]) for entry in data.get("cell", [])
                if "name" in entry and "layout" in entry}
    return Config(name, path, benches, data.get("spec", []), list(dict.fromkeys(cells)),
                  [cell for cell, drawn in layouts.items() if drawn], data.get("corner", []))


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str


def read_crossings(path=None):
    """The crossing corners, in the order of the file."""
    path = Path(path or ROOT / CORNERS_FILE)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from None
    found = []
    for entry in data.get("corner", []):
        try:
            parts = [entry["res"], entry["cap"], entry["hbt"]]
            passives = parts[0] if len(set(parts)) == 1 else \
                f"res {parts[0]}, cap {parts[1]}, hbt {parts[2]}"
            found.append(Crossing(entry["name"], entry["process"], float(entry["vdd"]),
                                  float(entry["temp"]), passives))
        except (KeyError, TypeError, ValueError) as error:
            raise RecordError(f"{path}: corner {entry.get('name', '?')} lacks or garbles "
                              f"{error}") from None
    if not found:
        raise RecordError(f"{path}: no [[corner]] entries")
    if len({crossing.name for crossing in found}) != len(found):
        raise RecordError(f"{path}: a corner name appears twice")
    return found


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
# Stretch rows gate nothing, and rows over mismatch samples judge a statistic
# that one run without mismatch does not have, so neither judges a crossing.
def rows_of(config, bench):
    return [row for row in config.specs if str(row.get("figure", "")).partition(".")[0] == bench]


def judging_rows(config, bench):
    return [row for row in rows_of(config, bench)
            if not row.get("stretch") and not row.get("samples")]


def left_out_rows(config, bench):
    return [row for row in rows_of(config, bench) if row.get("stretch") or row.get("samples")]


def limits_of(config, bench):
    """{figure: [(row, min, max)]} of the rows that judge this bench's figures."""
    found = {}
    for row in judging_rows(config, bench):
        figure = str(row["figure"]).partition(".")[2]
        if figure:
            found.setdefault(figure, []).append((row.get("name", "?"), row.get("min"),
                                                 row.get("max")))
    return found


def owner(row):
    if row.get("file", "").endswith(".limits.toml"):
        return "the specification's"
    return "the project's"


def describe_limit(rows):
    words = []
    for _, low, high in rows:
        if low is not None and high is not None:
            words.append(f"{low:g} to {high:g}")
        elif low is not None:
            words.append(f"at least {low:g}")
        elif high is not None:
            words.append(f"at most {high:g}")
    return ", ".join(dict.fromkeys(words))


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------
@dataclass
class Run:
    config: str
    bench: str
    crossing: Crossing
    folder: Path = None
    status: str = "queued"             # then ran, met, missed, failed or not run
    reason: str = ""
    figures: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    seconds: float = 0.0


def read_figures(run_folder):
    """{name: [values]} of every 'name = number' line in the run's logs.

    A measure that failed, or a value that is not a number, is kept as nan so
    that it can't pass.
    """
    run_folder = Path(run_folder)
    logs = [run_folder / name for name in LOG_NAMES if (run_folder / name).exists()]
    if not logs:
        raise RecordError(f"{run_folder}: no run, post or command log")
    found = {}
    for log in logs:
        for line in log.read_text(errors="replace").split("\n"):
            failed = FAILED_MEASURE.match(line)
            if failed:
                found.setdefault((failed[1] or failed[2]).lower(), []).append(math.nan)
                continue
            match = VALUE_LINE.match(line)
            if not match or match[3].strip() == "bytes.":
                continue
            real = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", match[2])
            found.setdefault(match[1].lower(), []).append(float(real[1]) if real else math.nan)
    return found


def error_lines(run_folder, known="", count=3):
    """The last lines of the run's logs that look like an error and are not in known."""
    lines = []
    for name in LOG_NAMES:
        log = Path(run_folder) / name
        if not log.exists():
            continue
        for line in map(str.strip, log.read_text(errors="replace").split("\n")):
            if ERROR_LINE.search(line) and not re.match(r"Traceback|raise |File ", line) \
                    and not VALUE_LINE.fullmatch(line or "-") and line not in known:
                lines.append(line)
    return list(dict.fromkeys(lines))[-count:]


def read_values(out_folder):
    """{row: [values]} of the run's values file."""
    path = Path(out_folder) / VALUES_FILE
    if not path.exists():
        raise RecordError(f"signoff sim wrote no {VALUES_FILE}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise RecordError(f"{VALUES_FILE} does not begin with {','.join(VALUES_HEADER)}")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise RecordError(f"{VALUES_FILE}:{number}: {len(line)} fields")
        try:
            found.setdefault(line[0], []).append(float(line[2]))
        except ValueError:
            raise RecordError(f"{VALUES_FILE}:{number}: '{line[2]}' is not a number") from None
    return found


def read_verdicts(out_folder, rows):
    """{row name: status} of the rows given, from the run's table, whose
    lines name each row by its about (or its name) and end in its status."""
    path = Path(out_folder) / TABLE_FILE
    if not path.exists():
        raise RecordError(f"signoff sim wrote no {TABLE_FILE}")
    statuses = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise RecordError(f"{TABLE_FILE}: a line of {len(cells)} cells, not 8")
        statuses.setdefault(cells[0].replace(r"\|", "|"), cells[-1])
    found = {}
    for row in rows:
        label = row.get("about") or row.get("name", "?")
        if label in statuses:
            found[row.get("name", "?")] = statuses[label]
    return found


def read_run(run, output, returncode, out_folder, config, columns):
    """Fill in a run from the files that signoff sim wrote.

    The runner compares no figure with a limit itself: a run's status is
    signoff's verdict on the rows that judge the bench, and the figures shown
    must have been printed. output is signoff sim's console text, which
    only a failure's reason quotes.
    """
    out_folder = Path(out_folder)
    run.folder = out_folder
    broken = []
    bench_folder = out_folder / "spec" / run.bench
    name = run.crossing.name
    folders = sorted(folder for folder in bench_folder.glob(f"{name}*")
                     if folder.name == name or folder.name.startswith(f"{name}_"))
    if not folders:
        broken.append(f"no run folder under {bench_folder}")
    rows = judging_rows(config, run.bench)
    verdicts = {}
    try:
        for folder in folders:
            for figure, values in read_figures(folder).items():
                run.figures.setdefault(figure, []).extend(values)
        values = read_values(out_folder)
        verdicts = read_verdicts(out_folder, rows)
    except RecordError as error:
        broken.append(str(error))
    if not broken:
        silent = [row.get("name", "?") for row in rows if row.get("name") not in verdicts]
        if silent:
            broken.append(f"signoff sim gave no verdict on row {', '.join(silent)}")
        unmeasured = [row["name"] for row in rows if row["name"] in verdicts and
                      (verdicts[row["name"]].startswith("not measured")
                       or not values.get(row["name"]))]
        if unmeasured:
            broken.append(f"row {', '.join(unmeasured)} not measured")
    if broken:
        tail = [line for line in output.strip().split("\n") if "SIGNOFF ERROR" in line]
        details = [line for folder in folders for line in error_lines(folder, " ".join(broken))]
        run.status, run.reason = "failed", "; ".join(dict.fromkeys(broken + tail + details))
        return run

    missed = [row for row in rows if not verdicts[row["name"]].startswith("met")]
    if returncode not in (0, 1) or returncode == 1 and not missed:
        why = f"signoff sim exited with {returncode}" + " though no row missed" * (returncode == 1)
        details = [line for folder in folders for line in error_lines(folder, why)]
        run.status, run.reason = "failed", "; ".join([why] + details)
        return run
    for figure in columns:
        found = run.figures.get(figure)
        if not found:
            run.status, run.reason = "failed", f"figure {figure} was not printed"
            return run
        if not all(math.isfinite(value) for value in found):
            run.status, run.reason = "failed", f"figure {figure} is not a number"
            return run
    run.misses = [(str(row["figure"]).partition(".")[2], row["name"]) for row in missed]
    run.status = "missed" if missed else "met" if rows else "ran"
    run.reason = " / ".join(f"row {row['name']}, {verdicts[row['name']]}: "
                            f"{', '.join(f'{value:g}' for value in values[row['name']])}"
                            for row in missed)
    return run


def columns_of(bench, config, figures=()):
    """The table's columns for a bench, given (name, values) of its figures."""
    if bench in MAIN_FIGURES:
        return MAIN_FIGURES[bench]
    judged = list(limits_of(config, bench))
    others = [name for name, values in figures if len(values) == 1 and name not in judged]
    return (judged + others)[:max(EXTRA_COLUMNS, len(judged))]


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------
class Runner:
    """Runs signoff sim and stops what it started."""

    def __init__(self, out, signoff="signoff"):
        self.out, self.signoff = Path(out), signoff
        self.running, self.lock = {}, threading.Lock()

    def command(self, run):
        folder = self.out / run.config / run.bench / run.crossing.name
        # Pinning vdd and temp keeps a row's own 'at' sweep off the crossing.
        return folder, [self.signoff, "sim", f"{CONFIG_FOLDER}/{run.config}.toml", run.bench,
                        "--corner", run.crossing.name, "--samples", "0",
                        "--at", f"vdd={run.crossing.vdd:g}", "--at", f"temp={run.crossing.temp:g}",
                        "-j", "1", "--out", str(folder)]

    def execute(self, run, config, minutes):
        folder, command = self.command(run)
        folder.parent.mkdir(parents=True, exist_ok=True)
        start = time.monotonic()
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, start_new_session=True)
        with self.lock:
            self.running[process.pid] = process
        try:
            output, _ = process.communicate(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            self.stop(process)
            process.communicate()
            run.folder = folder
            run.status, run.reason = "failed", f"no result after {minutes:g} minutes, stopped"
            return run
        finally:
            with self.lock:
                self.running.pop(process.pid, None)
            run.seconds = time.monotonic() - start
        (folder.parent / f"{run.crossing.name}.log").write_text(output)
        return read_run(run, output, process.returncode, folder, config,
                        columns_of(run.bench, config))

    @staticmethod
    def stop(process):
        try:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait(timeout=30)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass

    def stop_all(self):
        with self.lock:
            processes = list(self.running.values())
        for process in processes:
            self.stop(process)


def parse_entry(entry, crossings):
    """CONFIG:BENCH or CONFIG:BENCH@NAME+NAME into (config, bench, [crossings])."""
    match = re.fullmatch(r"(\w+):(\w+)(?:@([\w+]+))?", entry)
    if not match:
        raise RecordError(f"bench entry {entry!r} is not CONFIG:BENCH or "
                          "CONFIG:BENCH@CROSSING+CROSSING")
    known = {crossing.name: crossing for crossing in crossings}
    names = match[3].split("+") if match[3] else list(known)
    if unknown := [name for name in names if name not in known]:
        raise RecordError(f"bench entry {entry!r} names no crossing {', '.join(unknown)}")
    return match[1], match[2], [known[name] for name in names]


def plan(entries, crossings, configs):
    """Every run of the record in table order, and those of them to start."""
    runs, wanted = [], []
    for config_name, bench, chosen in entries:
        config = configs[config_name]
        for crossing in crossings:
            run = Run(config_name, bench, crossing)
            if config.refused:
                run.status = "failed"
                run.reason = f"signoff validate refused {config.path.name}: {config.refused}"
            elif bench not in config.benches:
                run.status = "not run"
                run.reason = "bench not defined" + (f" ({config.missing})" * bool(config.missing))
            elif crossing not in chosen:
                run.status, run.reason = "not run", "left out of this run"
            else:
                wanted.append(run)
            runs.append(run)
    return runs, wanted


def validate(config):
    """signoff's complaint about a configuration, or "" when it accepts it."""
    done = subprocess.run(["signoff", "validate", str(config.path.relative_to(ROOT))], cwd=ROOT,
                          capture_output=True, text=True)
    return (done.stdout + done.stderr).strip() if done.returncode else ""


def bench_minutes(config, bench):
    return float(config.benches[bench].get("minutes", 30))


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def number(value):
    if not math.isfinite(value):
        return "nan"
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def cell_text(run, name):
    values = run.figures.get(name, [])
    if run.status in ("failed", "not run") or not values:
        return ""
    low, high = min(values), max(values)
    text = number(low) if low == high else f"{number(low)} to {number(high)}"
    return text + " *" * any(figure == name for figure, _ in run.misses)


def status_text(run, notes):
    if run.status == "not run":
        return f"not run: {run.reason}"
    if run.status == "failed":
        notes.append(f"{run.crossing.name}: {run.reason}")
        return f"failed, note {len(notes)}"
    return run.status


def rst_table(header, rows):
    widths = [max(len(str(line[i])) for line in [header, *rows]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *map(line, rows), rule]


def paragraph(text, indent=""):
    return textwrap.wrap(text, 78, initial_indent=indent, subsequent_indent=" " * len(indent),
                         break_on_hyphens=False, break_long_words=False) + [""]


def words(names):
    names = list(names)
    if len(names) < 2:
        return "".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


def netlist_sentence(config):
    """Where the bench's figures come from, schematic or extracted layout. The
    runs never ask for the schematics, so every block that the configuration
    gives a layout runs extracted."""
    layout = [cell for cell in config.cells if cell in config.layouts]
    schematic = [cell for cell in config.cells if cell not in config.layouts]
    if not layout:
        return (f"Every figure comes from the schematic ({words(schematic)}), "
                "and no block ran as extracted layout.")
    if not schematic:
        return f"Every figure comes from the extracted layout ({words(layout)})."
    return (f"The figures come from the extracted layout of {words(layout)} "
            f"and the schematic of {words(schematic)}.")


def limit_sentences(config, bench):
    rows = judging_rows(config, bench)
    text = []
    if rows:
        judged = words(f"{str(row['figure']).partition('.')[2]} by {owner(row)} row "
                       f"{row.get('name', '?')}" for row in rows)
        text.append(f"The Limit line gives the limits of the rows that judge its figures "
                    f"({judged}). Each run's status is signoff sim's own verdict on those "
                    "rows, and an asterisk marks a figure whose row it found missed.")
    for row in rows:
        if row.get("corners"):
            text.append(f"The row {row.get('name', '?')} is judged in sign-off at "
                        f"{words(row['corners'])} only, and signoff sim gives its verdict "
                        "here at every crossing.")
    for row in left_out_rows(config, bench):
        why = "is a stretch goal" if row.get("stretch") else \
            "judges mismatch samples, and these runs have none"
        text.append(f"The row {row.get('name', '?')} is not applied, because it {why}.")
    return text


def bench_section(number_text, config, bench, runs):
    title = f"{number_text} {bench}"
    lines = [title, "-" * len(title), ""]
    about = f" ({ABOUT[bench]})" if bench in ABOUT else ""
    where = config.path.relative_to(ROOT)
    if config.refused:
        lines += paragraph(f"The bench {bench}{about} did not run, because signoff validate "
                           f"refused {where} ({config.refused}). The table gives its state at "
                           "each crossing.")
        lines += rst_table(["Crossing", "Status"],
                           [[run.crossing.name, "failed: configuration refused"] for run in runs])
        return lines + [""]
    if bench not in config.benches:
        because = f", because {config.missing}" if config.missing else ""
        lines += paragraph(f"The bench {bench}{about} is not defined in {where}{because}, so it "
                           "was not run. The table gives its state at each crossing.")
        lines += rst_table(["Crossing", "Status"],
                           [[run.crossing.name, status_text(run, [])] for run in runs])
        return lines + [""]

    figures = {}
    for run in runs:
        for name, values in run.figures.items():
            figures.setdefault(name, values)
    columns = columns_of(bench, config, figures.items())
    limits = limits_of(config, bench)
    text = [f"The bench {bench}{about} runs from {where}.", netlist_sentence(config),
            *limit_sentences(config, bench), "The table gives its figures at each crossing."]
    lines += paragraph(" ".join(text))

    rows = []
    if limits:
        rows.append(["Limit", *(describe_limit(limits.get(name, [])) for name in columns), ""])
    notes = []
    for run in runs:
        rows.append([run.crossing.name, *(cell_text(run, name) for name in columns),
                     status_text(run, notes)])
    lines += rst_table(["Crossing", *columns, "Status"], rows)
    if notes:
        lines += ["", "The failed runs stopped for the reasons below.", ""]
        for index, note in enumerate(notes, 1):
            lines += paragraph(note, f"{index}. ")[:-1]
    return lines + [""]


def repeats(crossings, configs):
    """Sentences naming each crossing that is also a sign-off corner."""
    names = {crossing.name for crossing in crossings}
    corners = [corner for config in configs.values() for corner in config.corners
               if corner.get("name") not in names]
    text = []
    for crossing in crossings:
        for corner in corners:
            passives = {corner.get(part) for part in ("res", "cap", "hbt")}
            if corner.get("process") == crossing.process and passives == {crossing.passives} \
                    and math.isclose(float(corner.get("vdd", 0)), crossing.vdd) \
                    and math.isclose(float(corner.get("temp", -273)), crossing.temp):
                text.append(f"The crossing {crossing.name} repeats the sign-off corner "
                            f"{corner['name']} under its own name.")
                break
    return text


def record(runs, configs, crossings, entries, source):
    """The text of the record."""
    stamp, commit = source["date"], source["commit"]
    state = "clean" if source["clean"] else "not clean"
    lines = [f".. Generated by {COMMAND}, which ran", f"   {source['command']}",
             f"   Run of {stamp} at commit {commit}, work tree {state}."]
    if not source["clean"]:
        lines += paragraph(f"Changed or untracked: {', '.join(source['changed'])}.", "   ")[:-1]
    lines.append("   Every run rewrites this file.")

    title = "henna-steer crossings"
    heading = "1. Crossings"
    lines += ["", "=" * len(title), title, "=" * len(title), "", heading, "=" * len(heading), ""]
    lines += paragraph(" ".join([
        "A crossing is a combination of process, supply, temperature and passives corners that "
        "the specification's ranges (1.08 V to 1.32 V, -40 C to 85 C, untrimmed) allow besides "
        "the three sign-off corners. Each bench ran once at each crossing through signoff sim, "
        "outside CI, without mismatch, with one ngspice thread a run and at most "
        f"{source['jobs']} runs at a time.",
        f"Every figure below comes from the run of {stamp} at commit {commit} (work tree {state}).",
        *repeats(crossings, configs), "The crossings are listed in the table below."]))
    lines += rst_table(["Crossing", "Process", "VDD (V)", "Temperature (C)", "res, cap, hbt"],
                       [[crossing.name, crossing.process, f"{crossing.vdd:.2f}",
                         f"{crossing.temp:g}", crossing.passives] for crossing in crossings])
    lines.append("")

    for index, (config_name, bench, _) in enumerate(entries, 1):
        mine = [run for run in runs if run.config == config_name and run.bench == bench]
        lines += bench_section(f"1.{index}", configs[config_name], bench, mine)
    return "\n".join(lines).rstrip() + "\n"


def write_figures(runs, path):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["config", "bench", "crossing", "status", "reason", "figure", "index",
                        "value"])
        for run in runs:
            where = [run.config, run.bench, run.crossing.name, run.status, run.reason]
            if not run.figures:
                table.writerow(where + ["", "", ""])
            for name, values in run.figures.items():
                table.writerows(where + [name, index, repr(value)]
                                for index, value in enumerate(values))


def source_state():
    """Date, commit and work-tree state of this run."""
    def git(*args):
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if done.returncode:
            raise RecordError(f"git {' '.join(args)}: {done.stderr.strip()}")
        return done.stdout

    changed = [line[3:] for line in git("status", "--porcelain").split("\n") if line.strip()]
    return {"date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "commit": git("rev-parse", "--short", "HEAD").strip(),
            "clean": not changed, "changed": changed}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def interrupted(number, frame):
    raise KeyboardInterrupt


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m henna.crossings")
    parser.add_argument("entries", nargs="+", metavar="CONFIG:BENCH[@CROSSING+CROSSING]")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--record", default="doc/crossings.rst")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs takes 1 or more")

    try:
        crossings = read_crossings()
        entries = [parse_entry(entry, crossings) for entry in args.entries]
        names = dict.fromkeys(name for name, _, _ in entries)
        configs = {name: read_config(name) for name in names}
        source = source_state() | {"jobs": args.jobs,
                                   "command": " ".join(["python3 -m henna.crossings", *argv])}
    except RecordError as error:
        sys.exit(f"crossings: {error}")

    # A configuration that signoff refuses would fail every run the same way.
    for config in configs.values():
        if not config.missing:
            config.refused = validate(config)

    runs, wanted = plan(entries, crossings, configs)
    for run in runs:
        if run.status != "queued":
            print(f"{run.config}:{run.bench} {run.crossing.name}: {run.status}: {run.reason}",
                  flush=True)

    # Benches that set their own time-out are the long transients, so they
    # start first and overlap the short ones.
    order = sorted(wanted,
                   key=lambda run: -configs[run.config].benches[run.bench].get("minutes", 0))
    out = ROOT / args.out
    runner = Runner(out)

    def one(run):
        config = configs[run.config]
        try:
            runner.execute(run, config, 2 * bench_minutes(config, run.bench) + 10)
        except Exception as error:        # recorded, never lost with the thread
            run.status, run.reason = "failed", f"{type(error).__name__}: {error}"
        print(f"{run.config}:{run.bench} {run.crossing.name}: {run.status}"
              + f" ({run.reason})" * bool(run.reason) + f", {run.seconds:.0f} s", flush=True)

    # A make that is stopped sends SIGTERM, and the runs live in sessions of
    # their own, so they are stopped here by process group.
    signal.signal(signal.SIGTERM, interrupted)
    pool = ThreadPoolExecutor(max_workers=args.jobs)
    try:
        list(pool.map(one, order))
    except KeyboardInterrupt:
        runner.stop_all()
        pool.shutdown(cancel_futures=True)
        sys.exit("crossings: stopped")
    pool.shutdown()

    out.mkdir(parents=True, exist_ok=True)
    write_figures(runs, out / "figures.csv")
    (ROOT / args.record).write_text(record(runs, configs, crossings, entries, source))

    counts = {}
    for run in runs:
        counts[run.status] = counts.get(run.status, 0) + 1
    print("Crossings: " + ", ".join(f"{count} {status}" for status, count in counts.items())
          + f". Record in {args.record}, every figure in {args.out}/figures.csv.")
    undefined = [run for run in runs if run.reason.startswith("bench not defined")]
    return 1 if undefined or any(run.status in ("failed", "missed") for run in runs) else 0


if __name__ == "__main__":
    sys.exit(main())
