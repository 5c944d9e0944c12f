# ============================================================================
# bias.py   unit currents that the drawn bias sets
# ============================================================================
"""Usage: python3 -m henna.bias   (a sign-off command bench, in the root)

The array bench's deck and readers, with the bias under test in place of the
schematic bias and the 64 units from the array's schematic.
"""

from henna import array, environment, stimulus
from henna.netlist import element_stacks, subckt_body, subckt_devices

CELL = "henna_bias"


def sink_stacks(text):
    _, devices = subckt_devices(text, array.CELL)
    return {k: stack[0] for k, stack in element_stacks(devices).items()}


def missing_nodeset_nets(text):
    """Nets of the bias that the DAC benches' nodesets name and the netlist lacks.

    A nodeset whose node is missing can pass without a word in one deck and
    void the run in another, so the names are checked here first.
    """
    ports, body = subckt_body(text, CELL)
    nets = set(ports) | {word for words in body for word in words[1:] if "=" not in word}
    named = {node.split(".", 1)[1] for node in stimulus.BIAS_NODESETS if node.startswith("xbias.")}
    return sorted(named - nets)


def main():
    netlist = environment.netlist_path()
    missing = missing_nodeset_nets(netlist.read_text())
    if missing:
        raise ValueError(f"{CELL} has no net {', '.join(missing)}, which the nodesets name")
    sinks = sink_stacks(array.SINKS.read_text())
    text = array.deck(sinks, environment.header_path(), netlist, (array.SINKS, array.ELEMENT))
    point, _ = environment.static_point(environment.folder(), "array", text)
    environment.close(array.figures(point, sinks).items())


if __name__ == "__main__":
    main()
