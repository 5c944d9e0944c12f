# ============================================================================
# stimulus.py   clock, reset and code sources for the testbenches
# ============================================================================
"""Writes the bench's digital sources as an ngspice include.

Usage: python3 -m henna.stimulus NAME OUTPUT
"""

import math
import sys
from pathlib import Path

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
PERIOD_NS = 1e3 / 5.12                 # 195.3125 ns
EDGE_NS = 0.2                          # 10 to 90 % of every bench edge
SOURCE_OHM = 100                       # source resistance of each line
RESET_CYCLES = 2                       # rising edges seen under reset
FIRST_RISE_NS = PERIOD_NS / 2
CODE_BITS = 7

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"


def rise_ns(cycle):
    """Rising edge that samples code number `cycle` (0 is the first code)."""
    return FIRST_RISE_NS + (cycle + RESET_CYCLES) * PERIOD_NS


def fall_ns(cycle):
    """Falling edge at which the cells take the selection of code `cycle`."""
    return rise_ns(cycle) + PERIOD_NS / 2


def change_ns(cycle):
    """Code lines move a quarter period ahead of the sampling edge."""
    return rise_ns(cycle) - PERIOD_NS / 4


def stop_ns(count):
    return fall_ns(count - 1) + PERIOD_NS


# ----------------------------------------------------------------------------
# Code sequences
# ----------------------------------------------------------------------------
def read_codes(path):
    """Codes from a case file: integers separated by white space, # comments."""
    codes = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        for word in text.split():
            if not word.isdigit():
                raise ValueError(f"{path}:{number}: '{word}' is not a code")
            codes.append(int(word))
    if not codes:
        raise ValueError(f"{path}: no codes")
    return codes


def sine_codes(count, amplitude_dbfs=-6.0, cycles=1):
    """A -6 dBFS sine over `count` clocks, quantised to 65 levels."""
    amplitude = 32 * 10 ** (amplitude_dbfs / 20)
    return [int(round(32 + amplitude * math.sin(2 * math.pi * cycles * n / count)))
            for n in range(count)]


SEQUENCES = {
    "ramp":  dict(codes=lambda: list(range(65)),                     freeze=True),
    "step":  dict(codes=lambda: [0, 0, 64, 64, 64],                  freeze=True),
    "dwa":   dict(codes=lambda: read_codes(CASES / "dwa_codes.txt"), freeze=False),
    "power": dict(codes=lambda: sine_codes(64),                      freeze=False),
}


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------
def pwl_source(name, node, events, initial):
    """A PWL source with steps of EDGE_NS at the listed (time_ns, level) events."""
    points = [(0.0, initial)]
    level = initial
    for time, new in events:
        if new == level:
            continue
        points.append((time, level))
        points.append((time + EDGE_NS / 0.8, new))
        level = new
    body = " ".join(f"{t:.4f}n {'{vdd}' if v else '0'}" for t, v in points)
    return [f"v{name} {node}_source 0 pwl({body})",
            f"r{name} {node}_source {node} {SOURCE_OHM}"]


def sources(codes, freeze):
    # The clock is a PWL with every edge listed. With a PULSE clock, ngspice
    # stopped at the 25th rising edge with 'timestep too small' and a step of
    # 1e-20 s, in decks with different circuits.
    lines = ["* bench clock, reset, freeze and code lines"]
    stop = stop_ns(len(codes))
    clock = []
    cycle = 0
    while FIRST_RISE_NS + cycle * PERIOD_NS < stop:
        rise = FIRST_RISE_NS + cycle * PERIOD_NS
        clock += [(rise, 1), (rise + PERIOD_NS / 2, 0)]
        cycle += 1
    lines += pwl_source("clk", "clk", clock, 0)
    lines += pwl_source("rst", "rst_n", [(change_ns(0), 1)], 0)
    lines += pwl_source("freeze", "freeze", [], 1 if freeze else 0)
    for bit in range(CODE_BITS):
        events = [(change_ns(n), (code >> bit) & 1) for n, code in enumerate(codes)]
        lines += pwl_source(f"code{bit}", f"code{bit}", events, 0)
    lines.append(f".csparam stop_time={stop:.4f}e-9")

    # The run starts in reset, every cell on OUTN, so that its first operating
    # point needs no gmin stepping.
    return lines + cell_nodesets(0, instance=TOP_WITH_LOGIC)


# ----------------------------------------------------------------------------
# Static select levels
# ----------------------------------------------------------------------------
STATIC = {"units": 32, "noise": 64}

# The analog top inside the top with logic, as the transient benches name it
TOP_WITH_LOGIC = "xdut.xsteer"

# State of a retiming cell on OUTP and on OUTN, with CLK held: every node of
# the cell in element k of the analog top. A complete set lets the
# operating point converge without gmin stepping, which would otherwise
# release the cells to fall either way. With CLK held the write pulse is
# off, so the nodesets, not the static SEL level, decide the cell.
HIGH = "{vdd}"
CELL_ON = {"selb": 0, "sp": 0, "sn": HIGH, "gpx": 0, "gnx": 0, "gp": HIGH, "gn": 0}
CELL_OFF = {"selb": HIGH, "sp": HIGH, "sn": 0, "gpx": 0, "gnx": 0, "gp": 0, "gn": HIGH}

# Start values near the bias point, an aid to the operating point only. The
# inner nodes of the series reference device matter most: without them the
# first Newton pass took 199 iterations at tt and -40 C, and where it fails,
# the gmin stepping that follows loses every cell's state.
BIAS_NODESETS = {"vbn": 0.43, "vbc": 0.69, "xbias.vbc_gen": 0.69, "xbias.pmirror": "{vdd-0.6}",
                 "xbias.ref_drain": 0.27, "xbias.ref_s1": 0.13, "xbias.ref_s2": 0.095,
                 "xbias.ref_s3": 0.072, "xbias.ref_s4": 0.053, "xbias.ref_s5": 0.038,
                 "xbias.ref_s6": 0.024, "xbias.ref_s7": 0.012}


def bias_nodesets(instance="xdut"):
    """Nodesets of the bias nodes, under `instance` or at the top if empty."""
    prefix = f"{instance}." if instance else ""
    return [f".nodeset v({prefix}{node})={volts}" for node, volts in BIAS_NODESETS.items()]


# Write-pulse driver and wire with CLK held low: no pulse. Every net of the
# driver is named: without clkd1, between its two delay gates, the first
# Newton pass fails and gmin stepping takes over 2,000 iterations (105 CPU s
# of a ramp run at tt). Nodes inside the kit's cells are left out, because
# a planted fault that swaps a cell removes them and ngspice stops on a
# nodeset of a missing node.
CLOCK_LOW = {"p_drv": 0, "p_a": 0, "p_b": 0, "p_c": 0, "p_d": 0,
             "xclock.clki": 0, "xclock.clkd1": 0, "xclock.clkd": 0, "xclock.clkdb": HIGH,
             "xclock.pulse": 0}


def clock_nodesets(instance="xdut"):
    values = [f"v({instance}.{node})={volts}" for node, volts in CLOCK_LOW.items()]
    return [".nodeset " + " ".join(values)]


def cell_nodesets(code, instance="xdut"):
    """Nodesets of the bias nodes, the clock wires, and of cells 1 to `code`
    on OUTP, the rest on OUTN."""
    lines = bias_nodesets(instance) + clock_nodesets(instance)
    for element in range(1, 65):
        on = element <= code
        state = CELL_ON if on else CELL_OFF
        values = [f"v({instance}.xel{element}.{node})={volts}" for node, volts in state.items()]
        lines.append(".nodeset " + " ".join(values))
    return lines


def static_sources(code, instance="xdut"):
    """Thermometer code held on SEL1..SEL64 with CLK low, and nodesets."""
    lines = [f"* static code {code}: elements 1 to {code} to OUTP, CLK held low"]
    lines.append("vclk clk_source 0 0")
    lines.append(f"rclk clk_source clk {SOURCE_OHM}")
    lines.append("vselhigh sel_high 0 {vdd}")
    lines.append("vsellow sel_low 0 0")
    for element in range(1, 65):
        level = "high" if element <= code else "low"
        lines.append(f"rsel{element} sel_{level} sel{element} {SOURCE_OHM}")
    return lines + cell_nodesets(code, instance)


def main(argv):
    names = list(SEQUENCES) + list(STATIC) + ["bias"]
    if len(argv) != 3 or argv[1] not in names:
        sys.exit(f"usage: python3 -m henna.stimulus {{{'|'.join(names)}}} OUTPUT")
    name, output = argv[1], Path(argv[2])
    text = [f"* generated by henna/stimulus.py ({name}); do not edit"]
    if name == "bias":
        text += ["* bias nodes of henna_bias instantiated as xbias at the top"]
        text += bias_nodesets(instance="")
    elif name in STATIC:
        text += static_sources(STATIC[name])
    else:
        case = SEQUENCES[name]
        text += sources(case["codes"](), case["freeze"])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main(sys.argv)
