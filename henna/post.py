# ============================================================================
# post.py   figures of each testbench from what its deck wrote
# ============================================================================
"""Usage: python3 -m henna.post BENCH   (in the project root, after the deck)

The deck's run folder is $SIGNOFF_DIR and its supply $SIGNOFF_VDD. Figures are
printed as 'name = number'. Any missing or garbled input stops with an error,
so the run fails instead of reading a figure that was never measured.
"""

import sys
import tomllib
from pathlib import Path

import numpy as np

from henna import measure, netlist, stimulus
from henna.environment import figure, folder, supply, temperature
from henna.waves import ngspice_cpu_seconds, read_point, read_wrdata
from model import selection
from model.noise import BAND_HZ, PARTS, inband_power

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "henna_steer.toml"
LIMITS = ROOT / "signoff" / "henna_steer.limits.toml"

PERIOD = stimulus.PERIOD_NS * 1e-9
SAMPLE = 0.45 * PERIOD                 # settled level, before the next rising edge
EDGE_TOLERANCE = 2e-9                  # bench edge against its planned time


def cpu_time():
    figure("cpu_s", ngspice_cpu_seconds((folder() / "run.log").read_text()))


def falling_edges(wave, vdd, count):
    """CLK falling edges that take codes 0 to count-1, checked against plan."""
    found = measure.crossings(wave["time"], wave["clk"], vdd / 2, -1)
    edges = []
    for cycle in range(count):
        planned = stimulus.fall_ns(cycle) * 1e-9
        if found.size == 0:
            raise ValueError("no CLK falling edge in the run")
        nearest = found[np.argmin(np.abs(found - planned))]
        if abs(nearest - planned) > EDGE_TOLERANCE:
            raise ValueError(f"no CLK falling edge near {planned * 1e9:.1f} ns")
        edges.append(nearest)
    return np.array(edges)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
def spec_rows(path=None):
    """Every [[spec]] row of a configuration and of the files that it includes."""
    path = Path(path or CONFIG)
    data = tomllib.loads(path.read_text())
    included = data.get("include", [])
    rows = list(data.get("spec", []))
    for name in [included] if isinstance(included, str) else included:
        rows += spec_rows(ROOT / name)
    return rows


def limit_row(name, path=None):
    """The one row called `name` of the limits file."""
    path = Path(path or LIMITS)
    rows = [row for row in spec_rows(path) if row.get("name") == name]
    if len(rows) != 1:
        raise ValueError(f"{path}: {len(rows)} rows named {name}, not one")
    return rows[0]


def check_full_scale(current_ua):
    """Voids a static run whose differential current lies outside the full-scale row."""
    row = limit_row("full_scale")
    if row.get("unit") != "uA" or "min" not in row or "max" not in row:
        raise ValueError("the full-scale row has no limits in uA")
    if not row["min"] <= current_ua <= row["max"]:
        raise ValueError(f"differential current {current_ua:.1f} uA is outside full scale")


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def ramp():
    codes = stimulus.SEQUENCES["ramp"]["codes"]()
    wave = read_wrdata(folder() / "ramp.dat")
    edges = falling_edges(wave, supply(), len(codes))
    levels = measure.value_at(wave["time"], wave["idiff"], edges + SAMPLE) * 1e6
    result = measure.transfer(levels)
    figure("fs_ua", result["fs"])
    figure("lsb_ua", result["lsb"])
    figure("inl_lsb", result["inl_lsb"])
    figure("inl_code", result["inl_code"])
    figure("min_step_lsb", result["min_step_lsb"])
    figure("min_step_code", result["min_step_code"])


def step():
    codes = stimulus.SEQUENCES["step"]["codes"]()
    wave = read_wrdata(folder() / "step.dat")
    edges = falling_edges(wave, supply(), len(codes))
    first = codes.index(64)
    edge = edges[first]
    time, current = wave["time"], wave["idiff"] * 1e6
    before = measure.value_at(time, current, edges[first - 1] + SAMPLE)
    final = measure.value_at(time, current, edge + SAMPLE)
    lsb = (final - before) / selection.ELEMENTS
    if not lsb > 0:
        raise ValueError("the step did not move the output up")

    # The selection is launched half a period ahead of the edge, and the
    # output must hold still until the edge.
    early = measure.largest_excursion(time, current, edges[first - 1] + SAMPLE, edge,
                                      before) / lsb
    figure("early_lsb", early)
    if early > 0.5:
        raise ValueError(f"the output moved {early:.2f} LSB before CLK falling")
    settle = measure.settle_time(time, current, edge, edge + SAMPLE, final, lsb)
    figure("settle_ns", settle * 1e9)
    figure("lsb_ua", lsb)


def function():
    codes = stimulus.SEQUENCES["dwa"]["codes"]()
    wave = read_wrdata(folder() / "dwa.dat")
    edges = falling_edges(wave, supply(), len(codes))
    time = wave["time"]
    samples = edges + SAMPLE
    observed = [set() for _ in codes]
    switch_crossings = []
    for element in range(1, selection.ELEMENTS + 1):
        gate = wave[f"gate{element}"]
        for k, level in enumerate(measure.value_at(time, gate, samples)):
            if level > 0:
                observed[k].add(element)
        switch_crossings.extend(measure.crossings(time, gate))
    currents = measure.value_at(time, wave["idiff"], samples)
    result = measure.judge_cycles(codes, edges, observed, currents, switch_crossings,
                                  span_start=edges[0] - PERIOD / 2)
    for reason in result["reasons"]:
        print(reason)
    figure("wrong_cycles", result["wrong_cycles"])
    figure("worst_lsb", result["worst_lsb"])
    figure("lsb_ua", result["lsb"] * 1e6)


# ----------------------------------------------------------------------------
# Static operating points
# ----------------------------------------------------------------------------
CELL_LOW_V = 0.35                      # switch gate low level of the cell
VBN_RANGE = (0.25, 0.75)
VBN_FILTER_MV = 1.0                    # no current flows in the filter at DC

# Sources outside the parts of the split, by instance name in the analog top
OTHER_GROUPS = [
    ("elements",  "xdut.xel"),
    ("wires",     "xdut.rw"),
]
BOLTZMANN = 1.380649e-23


def read_operating_point(name):
    return read_point(folder() / name)


def check_operating_point(point, code, vdd, prefix="op"):
    """Cells resolved as the code asks, VBN settled at the bias level."""
    half_swing = (vdd - CELL_LOW_V) / 2
    wrong = [k for k in range(1, selection.ELEMENTS + 1)
             if (point[f"gate{k}"] if k <= code else -point[f"gate{k}"]) < half_swing]
    figure(f"{prefix}_unresolved", len(wrong))
    offset = abs(point["vbn"] - point["vbn_bias"]) * 1e3
    figure(f"{prefix}_vbn_v", point["vbn"])
    figure(f"{prefix}_vbn_offset_mv", offset)
    if wrong:
        raise ValueError(f"switch pairs not resolved as code {code} asks: {wrong}")
    if not VBN_RANGE[0] < point["vbn"] < VBN_RANGE[1] or offset > VBN_FILTER_MV:
        raise ValueError(f"VBN at {point['vbn']:.4f} V, {offset:.2f} mV off the bias")


def units():
    code = stimulus.STATIC["units"]
    point = read_operating_point("units.dat")
    check_operating_point(point, code, supply())
    currents = np.array([point[f"unit{k}"] for k in range(1, selection.ELEMENTS + 1)])
    figure("mean_ua", currents.mean() * 1e6)
    figure("sigma_pct", measure.sigma_pct(currents))


def noise_groups(top="xdut."):
    """(group, instance path) of every source, the parts of the split found
    by their connections in the simulated netlist, because an extracted block
    renames its devices. top is the analog top's instance path, empty where
    a bench places the blocks itself."""
    parts = netlist.noise_parts((folder() / "cells.spice").read_text())
    groups = [(part, f"{top}{instance}.") for part, devices in parts.items()
              for instance, _ in devices]
    return groups + OTHER_GROUPS


def noise():
    code = stimulus.STATIC["noise"]
    point = read_operating_point("operating.dat")
    current = point["idiff"] * 1e6
    figure("op_idiff_ua", current)
    check_operating_point(point, code, supply())
    check_full_scale(current)

    rload = point["rload"]
    spectrum = read_wrdata(folder() / "spectrum.dat")
    inband = np.sqrt(inband_power(spectrum["frequency"], spectrum["onoise_spectrum"] ** 2)) / rload
    total, leaves = measure.noise_sources((folder() / "sources.txt").read_text())
    if not np.isclose(total / rload, inband, rtol=0.01):
        raise ValueError(f"band total {total / rload:.4g} A against {inband:.4g} A integrated")
    figure("rload_ohm", rload)
    figure("inband_na", inband * 1e9)

    # Each load must show at least 90 % of its own thermal noise current.
    groups = measure.noise_groups(leaves, noise_groups())
    kelvin = temperature() + 273.15
    thermal = np.sqrt(4 * BOLTZMANN * kelvin / rload * (BAND_HZ[1] - BAND_HZ[0]))
    for group in PARTS + tuple(name for name, _ in OTHER_GROUPS) + ("other",):
        figure(f"{group}_na", groups.get(group, 0.0) / rload * 1e9)
    for load in ("loadp", "loadn"):
        if groups.get(load, 0.0) / rload < 0.9 * thermal:
            raise ValueError(f"{load} shows less noise than its own thermal floor")


def bias_noise():
    """The bias seen through one unit, the reference's flicker apart."""
    rload = read_operating_point("operating.dat")["rload"]
    total, leaves = measure.noise_sources((folder() / "sources.txt").read_text())
    groups = noise_groups(top="")
    parts = measure.noise_groups(leaves, groups)
    flicker = measure.noise_groups([leaf for leaf in leaves if "flicker" in leaf[0]], groups)
    loads = np.hypot(parts.get("loadp", 0.0), parts.get("loadn", 0.0))
    reference = parts.get("reference", 0.0)
    reference_flicker = flicker.get("reference", 0.0)
    if not (reference > 0 and loads > 0):
        raise ValueError("the reference or the loads show no noise")
    unit = np.sqrt(total ** 2 - loads ** 2)
    figure("total_na", total / rload * 1e9)
    figure("unit_na", unit / rload * 1e9)
    figure("load_na", loads / rload * 1e9)
    figure("vbc_branch_na", parts.get("bias_rest", 0.0) / rload * 1e9)
    figure("filter_na", parts.get("filter", 0.0) / rload * 1e9)
    figure("ref_flicker_na", reference_flicker / rload * 1e9)
    figure("ref_thermal_na", np.sqrt(reference ** 2 - reference_flicker ** 2) / rload * 1e9)
    figure("ref_flicker_pct", (reference_flicker / unit) ** 2 * 100)

    # The gate line's noise reaches the output through all 64 units at code 64.
    figure("ref_flicker_array_na", selection.ELEMENTS * reference_flicker / rload * 1e9)


def cell_timing():
    """The deck prints the cell's figures; this adds the switch-gate wiring.

    The wiring capacitance on gp and gn of the element, read from the
    netlist that signoff simulated, is printed side by side. A schematic
    element has no wiring, so then nothing is added and stderr says why.
    """
    wiring = netlist.wiring_ff((folder() / "cells.spice").read_text())
    if wiring is None:
        print("henna_element is simulated from its schematic, which has no wiring",
              file=sys.stderr)
        return
    for net, farads in wiring.items():
        figure(f"{net}_wiring_ff", farads)


def figures_of_deck():
    """A deck that prints all its own figures gets its CPU time only."""


SWITCH_SPAN = (-1e-9, 40e-9)           # judged span around a transition's CLK edge
SWITCH_RUNS = {"outp": "switches_outp.dat", "outn": "switches_outn.dat"}


def switch_drives(wave, probes):
    """{side: Vgs - Vth of the side's strongest finger} from a wrdata file."""
    drives = {}
    for side, paths in probes.items():
        fingers = []
        for path in paths:
            gate, threshold = (f"@{path}[{reading}]" for reading in netlist.SWITCH_READINGS)
            for name in (gate, threshold):
                if name not in wave:
                    raise ValueError(f"the switch file has no column {name}")
            fingers.append(wave[gate] - wave[threshold])
        drives[side] = np.max(fingers, axis=0)
    return drives


def conduction():
    """Switch drive through each transition, with the other units on each side.

    The deck ran twice, with the other 63 units on OUTP and then on OUTN, and
    wrote CLK and, for each switch finger, the PSP model's own Vgs and Vth
    (with body and drain bias) at every step. The element changes side at
    the 2nd and 3rd CLK falling edges of each run; over 1 ns before to 40 ns
    after each, the lowest of the larger drive and the time in which both
    switches are under threshold are printed for each run and as the worst
    of both.
    """
    run = folder()
    probes = netlist.switch_probes((run / "cells.spice").read_text(), "xel")
    lows, offs = [], []
    for side, name in SWITCH_RUNS.items():
        wave = read_wrdata(run / name)
        drives = switch_drives(wave, probes)
        falls = measure.crossings(wave["time"], wave["v(clk)"], supply() / 2, -1)
        if len(falls) != 3:
            raise ValueError(f"{len(falls)} CLK falling edges in {name}, not 3")
        spans = [(edge + SWITCH_SPAN[0], edge + SWITCH_SPAN[1]) for edge in falls[1:]]
        lowest, both_off = measure.worst_conduction(wave["time"], drives["gp"],
                                                    drives["gn"], spans)
        figure(f"overdrive_{side}_v", lowest)
        figure(f"both_off_{side}_ps", both_off * 1e12)
        lows.append(lowest)
        offs.append(both_off)
    figure("overdrive_min_v", min(lows))
    figure("both_off_ps", max(offs) * 1e12)


BENCHES = {"ramp": ramp, "step": step, "dwa": function, "units": units, "noise": noise,
           "bias_noise": bias_noise, "cell_timing": cell_timing,
           "element": figures_of_deck, "conduction": conduction,
           "load": figures_of_deck}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m henna.post {{{'|'.join(BENCHES)}}}")
    cpu_time()
    BENCHES[argv[1]]()


if __name__ == "__main__":
    main(sys.argv)
