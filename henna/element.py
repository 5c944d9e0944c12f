# ============================================================================
# element.py   switch-gate wiring of the element in a run's netlist
# ============================================================================
"""Usage: python3 -m henna.element   (in the project root, after cell_timing)

Reads cells.spice in $SIGNOFF_DIR, the netlist that signoff simulated, and
prints the wiring capacitance on the element's two switch gates, gp and gn,
side by side, with the run's CPU time. A schematic element has no wiring, so
then only the CPU time is printed and stderr says why.
"""

import os
import re
import sys
from pathlib import Path

from henna import netlist
from henna.waves import ngspice_cpu_seconds

CELL = "henna_element"
GATES = ("gp", "gn")

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?f?$")


def spice_value(word):
    """A SPICE number with an optional scale suffix, such as 3.2e-16 or 0.32f."""
    found = VALUE.match(word.lower())
    if not found:
        raise ValueError(f"'{word}' is not a SPICE number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def wiring_ff(text, cell=CELL, nets=GATES):
    """{net: fF} of every capacitor of `cell` that has `net` at one end.

    Coupling to another net counts in full on both nets, as it loads each.
    Returns None when the subckt holds no capacitor at all (its schematic).
    """
    ports, body = netlist.subckt_body(text, cell)
    capacitors = [words for words in body if words[0].startswith("c")]
    if not capacitors:
        return None

    nodes = set(ports)
    for words in body:
        nodes.update(word for word in words[1:] if "=" not in word)
    missing = [net for net in nets if net not in nodes]
    if missing:
        raise ValueError(f"{cell} has no net {', '.join(missing)}")

    totals = dict.fromkeys(nets, 0.0)
    for words in capacitors:
        if len(words) < 4:
            raise ValueError(f"{words[0]}: no value")
        first, second, value = words[1], words[2], words[3].split("=")[-1]
        farads = spice_value(value)
        if farads < 0:
            raise ValueError(f"{words[0]}: negative value {value}")
        for net in nets:
            if net in (first, second) and first != second:
                totals[net] += farads
    return {net: farads * 1e15 for net, farads in totals.items()}


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    print(f"cpu_s = {ngspice_cpu_seconds((run / 'run.log').read_text()):.6g}")
    wiring = wiring_ff((run / "cells.spice").read_text())
    if wiring is None:
        print(f"{CELL} is simulated from its schematic, which has no wiring", file=sys.stderr)
        return
    for net, farads in wiring.items():
        print(f"{net}_wiring_ff = {farads:.6g}")


if __name__ == "__main__":
    main()
