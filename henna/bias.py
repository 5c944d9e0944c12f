# ============================================================================
# bias.py   unit currents that the drawn bias sets
# ============================================================================
"""Usage: python3 -m henna.bias   (a sign-off command bench, in the root)

The array bench's deck and readers, with the bias under test in place of the
schematic bias and the 64 units from the array's schematic.
"""

import os
from pathlib import Path

from henna import array, stimulus
from henna.netlist import element_stacks, subckt_body, subckt_devices
from henna.waves import ngspice_cpu_seconds, operating_point_control

CELL = "henna_bias"
SINKS = array.ROOT / "spice" / "henna_sinks.sp"

# The array deck's lines that change: the sinks' schematic takes the place of
# the schematic bias, and IREF gets the 100 fF of the transient benches.
CHANGES = {
    ".include {root}/spice/henna_bias.sp\n": ".include {sinks}\n",
    "iref vdd   iref  10u\n":                "iref vdd   iref  10u\nciref iref 0 100f\n",
}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def deck_text(template=array.DECK):
    for line, replacement in CHANGES.items():
        if template.count(line) != 1:
            raise ValueError(f"the array deck does not hold '{line.strip()}' once")
        template = template.replace(line, replacement)
    return template


def nodesets():
    """The array deck's replica state and the bias nodesets at the top level."""
    state = " ".join(f"v(xreplica.{node})={volts}" for node, volts in stimulus.CELL_ON.items())
    return "\n".join([".nodeset " + state] + stimulus.bias_nodesets(""))


def write_deck(run, sinks, header, netlist):
    sources = "\n".join(f"rsource{k} level d{k} {{source_ohm}}" for k in sinks)
    (run / "array.sp").write_text(deck_text().format(
        header=header, netlist=netlist, sinks=SINKS, root=array.ROOT, drains=array.DRAINS,
        sources=sources, replica_state=nodesets(),
        control=operating_point_control(array.probes(sinks), "array.dat")))


def sink_stacks(text):
    _, devices = subckt_devices(text, array.CELL)
    return {k: stack[0] for k, stack in element_stacks(devices).items()}


def missing_nodeset_nets(text):
    """Nets of the bias that the DAC benches' nodesets name and the netlist lacks.

    ngspice runs on without a nodeset whose node is missing, so the names are
    checked here.
    """
    ports, body = subckt_body(text, CELL)
    nets = set(ports) | {word for words in body for word in words[1:] if "=" not in word}
    named = {node.split(".", 1)[1] for node in stimulus.BIAS_NODESETS if node.startswith("xbias.")}
    return sorted(named - nets)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    missing = missing_nodeset_nets(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    if missing:
        raise ValueError(f"{CELL} has no net {', '.join(missing)}, which the nodesets name")
    sinks = sink_stacks(SINKS.read_text())
    write_deck(run, sinks, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    point, log = array.simulate(run)
    for name, value in array.figures(point, sinks).items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {ngspice_cpu_seconds(log):.6g}")


if __name__ == "__main__":
    main()
