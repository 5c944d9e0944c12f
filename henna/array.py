# ============================================================================
# array.py   unit currents and sink margins of the array
# ============================================================================
"""Usage: python3 -m henna.array   (a sign-off command bench, in the root)

Each element's sink is found by its connections in the netlist that the
sign-off tool gives, so the same bench reads the schematic and the extracted
layout, whose device names differ.
"""

from pathlib import Path

import numpy as np

from henna import environment, stimulus
from henna.netlist import MOS, element_stacks, subckt_devices
from henna.waves import operating_point_control
from model import selection

ROOT = Path(__file__).resolve().parent.parent
CELL = "henna_sinks"
DRAINS = " ".join(f"d{k}" for k in range(1, selection.ELEMENTS + 1))

# Blocks that the deck takes from their schematics, unless the sign-off tool
# supplies them as listed cells
BIAS = ROOT / "spice" / "henna_bias.sp"
SINKS = ROOT / "spice" / "henna_sinks.sp"
ELEMENT = ROOT / "spice" / "henna_element.sp"

DECK = """\
henna-steer array: unit currents of henna_sinks at the switch common-node level
.include {header}
.include {netlist}
{blocks}

* Full-scale output: 512 uA in the 600 ohm load
.param full_scale_drop = {{512u * 600}}
.param source_ohm      = 100

vdd   vdd  0     {{vdd}}
iref  vdd  iref  10u
ciref iref 0     100f
xbias vdd 0 iref vbn vbc henna_bias

* Switch common-node level, from an element on OUTP that carries one unit
ireplica common 0 8u
voutp    vdd outp {{full_scale_drop}}
xreplica vdd 0 0 vdd common outp vdd henna_element
elevel   level 0 common 0 1

* Without the bias nodesets the operating point needs gmin stepping, which
* leaves the replica's low switch gate half way.
{nodesets}

xdut 0 vbn vbc {drains} henna_sinks
{sources}

{control}
.end
"""


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def probes(sinks):
    """ngspice vectors to write: {column: expression}."""
    def device(name, quantity):
        return f"@n.xdut.{name}.n{MOS}[{quantity}]"

    columns = {"level": "v(level)", "vbn": "v(vbn)", "vbc": "v(vbc)"}
    for k in sinks:
        columns[f"unit{k}"] = f"@rsource{k}[i]"
    for k, names in sinks.items():
        for j, name in enumerate(names):
            columns[f"vds{k}_{j}"] = device(name, "vds")
            columns[f"vdss{k}_{j}"] = device(name, "vdss")
    return columns


def nodesets():
    """The replica element on OUTP and the bias nodes at the top level."""
    state = " ".join(f"v(xreplica.{node})={volts}" for node, volts in stimulus.CELL_ON.items())
    return "\n".join([".nodeset " + state] + stimulus.bias_nodesets(""))


def deck(sinks, header, netlist, blocks=(BIAS, ELEMENT)):
    sources = "\n".join(f"rsource{k} level d{k} {{source_ohm}}" for k in sinks)
    return DECK.format(header=header, netlist=netlist, drains=DRAINS, sources=sources,
                       blocks="\n".join(f".include {path}" for path in blocks),
                       nodesets=nodesets(),
                       control=operating_point_control(probes(sinks), "array.dat"))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def unit_currents(point, elements=selection.ELEMENTS):
    try:
        currents = np.array([point[f"unit{k}"] for k in range(1, elements + 1)])
    except KeyError as missing:
        raise ValueError(f"no current for {missing.args[0]}") from None
    if not np.all(np.isfinite(currents)) or not np.all(currents > 0):
        raise ValueError("a unit current is not a positive number")
    return currents


def worst_deviation(currents):
    """(largest |I - mean| / mean in %, its element)."""
    mean = currents.mean()
    deviation = np.abs(currents - mean) / mean * 100
    element = int(np.argmax(deviation))
    return float(deviation[element]), element + 1


def worst_margin(point, sinks):
    """(smallest sink Vds less Vdsat in V, its element) over every sink device."""
    margins = {}
    for k, names in sinks.items():
        for j in range(len(names)):
            vds, vdss = point.get(f"vds{k}_{j}"), point.get(f"vdss{k}_{j}")
            if vds is None or vdss is None:
                raise ValueError(f"no margin for element {k}")
            if not (np.isfinite(vds) and np.isfinite(vdss) and vdss > 0):
                raise ValueError(f"element {k}: Vds {vds} and Vdsat {vdss} are not a margin")
            margins[k] = min(margins.get(k, np.inf), vds - vdss)
    if not margins:
        raise ValueError("no sinks")
    element = min(margins, key=margins.get)
    return margins[element], element


def figures(point, sinks):
    currents = unit_currents(point, len(sinks))
    deviation, deviation_element = worst_deviation(currents)
    margin, margin_element = worst_margin(point, sinks)
    return {
        "total_ua": currents.sum() * 1e6,
        "mean_ua": currents.mean() * 1e6,
        "deviation_pct": deviation,
        "deviation_element": deviation_element,
        "sink_margin_mv": margin * 1e3,
        "sink_margin_element": margin_element,
        "level_v": point["level"],
        "vbn_v": point["vbn"],
        "vbc_v": point["vbc"],
    }


def main():
    netlist = environment.netlist_path()
    _, devices = subckt_devices(netlist.read_text(), CELL)
    sinks = {k: stack[0] for k, stack in element_stacks(devices).items()}
    point, _ = environment.static_point(environment.folder(), "array",
                                        deck(sinks, environment.header_path(), netlist))
    environment.close(figures(point, sinks).items())


if __name__ == "__main__":
    main()
