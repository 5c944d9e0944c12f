# ============================================================================
# netlist.py   devices found by their connections
# ============================================================================

import re
import sys
from pathlib import Path

from model import selection
from model.noise import PARTS

MOS = "sg13_lv_nmos"


def subckt_body(text, name):
    """Ports and instance lines (as lists of lower-case words) of a subckt."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body = None
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            if body is not None:
                raise ValueError(f"subckt {name} defined twice")
            ports = words[2:]
            body = []
        elif body is not None and words[0] == ".ends":
            break
        elif body is not None:
            body.append(words)
    else:
        if body is None:
            raise ValueError(f"no subckt {name}")
        raise ValueError(f"subckt {name} has no .ends")
    return ports, body


def subckt_devices(text, name):
    """Ports and MOS instances [(instance, drain, gate, source, bulk)] of a subckt."""
    ports, body = subckt_body(text, name)
    devices = []
    for words in body:
        if words[0][0] != "x" or MOS not in words:
            continue
        position = words.index(MOS)
        if position != 5:
            raise ValueError(f"{words[0]}: {position - 1} nodes before {MOS}, not 4")
        devices.append(tuple(words[:5]))
    if not devices:
        raise ValueError(f"subckt {name} has no {MOS}")
    return ports, devices


def kit_instances(text, name, models):
    """[(instance, model, nodes)] of the subckt's instances of the kit devices `models`.

    An instance of a subckt that is not among them is an error, so that no
    device is left out of a list that must be whole.
    """
    _, body = subckt_body(text, name)
    found = []
    for words in body:
        if words[0][0] != "x":
            continue
        params = [word for word in words[1:] if "=" not in word]
        if not params or params[-1] not in models:
            raise ValueError(f"{name}: {words[0]} is not one of {sorted(models)}")
        found.append((words[0], params[-1], params[:-1]))
    if not found:
        raise ValueError(f"subckt {name} has no instance of {sorted(models)}")
    return found


# ----------------------------------------------------------------------------
# Noise parts
# ----------------------------------------------------------------------------
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")



def bias_part(model, nodes):
    """The reference device has its gate on IREF, the VBN filter is the
    resistor from IREF to VBN and the capacitors on VBN."""
    if model == "sg13_lv_nmos" and nodes[1] == "iref":
        return "reference"
    if model == "rppd" and set(nodes[:2]) == {"iref", "vbn"}:
        return "filter"
    if model == "cap_cmim" and "vbn" in nodes[:2]:
        return "filter"
    return "bias_rest"


def load_sides(devices):
    """{instance: "loadp", "loadn" or None} of the load block's devices.

    A device belongs to the side whose output it reaches through the block's
    own nets, supplies and ground excepted, so a load drawn in segments is
    one side. A dummy that reaches neither output belongs to none.
    """
    group = {}

    def root(net):
        while group.setdefault(net, net) != net:
            net = group[net]
        return net

    rails = {"vss", "vddlp", "vddln"}
    for _, _, nodes in devices:
        inner = [net for net in nodes[:2] if net not in rails]
        for net in inner[1:]:
            group[root(net)] = root(inner[0])
    sides = {}
    for instance, _, nodes in devices:
        reached = {root(net) for net in nodes[:2] if net not in rails}
        found = [part for part, output in (("loadp", "outp"), ("loadn", "outn"))
                 if root(output) in reached]
        if len(found) > 1:
            raise ValueError(f"load device {instance} belongs to {len(found)} sides, not one")
        sides[instance] = found[0] if found else None
    return sides


def noise_parts(text):
    """{part: [(instance path in the analog top, kit model)]} of every part.

    Each device is told by its connections in the netlist given, so the
    split reads the schematic and the extracted blocks alike, whose device
    names differ.
    """
    parts = {part: [] for part in PARTS}
    _, devices = subckt_devices(text, "henna_sinks")
    for sinks, cascodes in element_stacks(devices).values():
        parts["sinks"] += [(f"xsinks.{name}", MOS) for name in sinks]
        parts["cascodes"] += [(f"xsinks.{name}", MOS) for name in cascodes]
    for instance, model, nodes in kit_instances(text, "henna_bias", KIT_DEVICES):
        parts[bias_part(model, nodes)].append((f"xbias.{instance}", model))
    devices = kit_instances(text, "henna_load", KIT_DEVICES)
    sides = load_sides(devices)
    for instance, model, _ in devices:
        if sides[instance]:
            parts[sides[instance]].append((f"xload.{instance}", model))
    for part, members in parts.items():
        if not members:
            raise ValueError(f"no device of the part {part}")
    return parts


def element_stacks(devices, elements=selection.ELEMENTS):
    """{k: (sink instances, cascode instances)} of elements 1 to `elements`.

    Extraction lists a device's diffusions in either order, so drain and
    source are matched as a pair. A cascode has its gate on VBC and a
    diffusion on Dk, a sink its gate on VBN and its diffusions on VSS and on
    the cascode's other side. Dummies have every terminal on VSS. Any other
    device is an error, because a margin that is not read must not pass for
    one that is good.
    """
    claimed = set()
    stacks = {}
    for k in range(1, elements + 1):
        drain = f"d{k}"
        cascodes = [d for d in devices if d[2] == "vbc" and drain in (d[1], d[3])]
        if not cascodes:
            raise ValueError(f"element {k}: no cascode with gate VBC on D{k}")
        middles = {d[3] if d[1] == drain else d[1] for d in cascodes}
        if len(middles) != 1 or middles & {"vss", "vbn", "vbc"}:
            raise ValueError(f"element {k}: cascode sources {sorted(middles)}")
        middle = middles.pop()
        sinks = [d for d in devices if d[2] == "vbn" and {d[1], d[3]} == {middle, "vss"}]
        if not sinks:
            raise ValueError(f"element {k}: no sink with gate VBN under its cascode")
        stacks[k] = ([d[0] for d in sinks], [d[0] for d in cascodes])
        shared = claimed & {d[0] for d in cascodes + sinks}
        if shared:
            raise ValueError(f"element {k} shares {sorted(shared)} with another element")
        claimed |= {d[0] for d in cascodes + sinks}
    for device in devices:
        if device[0] not in claimed and set(device[1:]) != {"vss"}:
            raise ValueError(f"{device[0]}: neither a unit device nor a dummy")
    return stacks


def switch_pair(devices):
    """(OUTP instances, OUTN instances) of an element's switch pair.

    A switch has its gate on gp (or gn) and its diffusions on D and OUTP (or
    OUTN), in either order. A layout may draw a switch as several devices.
    """
    pair = []
    for gate, output in (("gp", "outp"), ("gn", "outn")):
        found = [d[0] for d in devices if d[2] == gate and {d[1], d[3]} == {"d", output}]
        if not found:
            raise ValueError(f"no switch with gate {gate} between D and {output.upper()}")
        pair.append(found)
    return tuple(pair)


# ----------------------------------------------------------------------------
# Wiring capacitance of an extracted cell
# ----------------------------------------------------------------------------
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?f?$")


def spice_value(word):
    """A SPICE number with an optional scale suffix, such as 3.2e-16 or 0.32f."""
    found = VALUE.match(word.lower())
    if not found:
        raise ValueError(f"'{word}' is not a SPICE number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def wiring_ff(text, cell="henna_element", nets=("gp", "gn")):
    """{net: fF} of every capacitor of `cell` that has `net` at one end.

    Coupling to another net counts in full on both nets, as it loads each.
    Returns None when the subckt holds no capacitor at all (its schematic).
    """
    ports, body = subckt_body(text, cell)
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


# ----------------------------------------------------------------------------
# Switch probes of an element
# ----------------------------------------------------------------------------
# The kit's MOS is a subcircuit around one PSP device, named after the model
DEVICE = "n" + MOS
SWITCH_READINGS = ("vgs", "vth")


def switch_probes(text, instance, cell="henna_element"):
    """{side: [device path]} of the switch fingers of `instance`, a `cell`.

    The paths are those of ngspice's @ vectors, such as n.xel.x12.nsg13_lv_nmos
    for instance xel: @PATH[vgs] and @PATH[vth] read a finger's gate drive
    and threshold. The sides are gp (the OUTP switch) and gn.
    """
    _, devices = subckt_devices(text, cell)
    fingers_p, fingers_n = switch_pair(devices)
    return {side: [f"n.{instance.lower()}.{name}.{DEVICE}" for name in names]
            for side, names in (("gp", fingers_p), ("gn", fingers_n))}


def main(argv):
    """python3 -m henna.netlist probes NETLIST INSTANCE

    Prints the @ vectors that read the gate drive and threshold of every
    switch finger of the element INSTANCE, for a deck's save and wrdata.
    """
    if len(argv) != 4 or argv[1] != "probes":
        sys.exit("usage: python3 -m henna.netlist probes NETLIST INSTANCE")
    probes = switch_probes(Path(argv[2]).read_text(), argv[3])
    print(" ".join(f"@{path}[{reading}]" for paths in probes.values()
                   for path in paths for reading in SWITCH_READINGS))


if __name__ == "__main__":
    main(sys.argv)
