# ============================================================================
# headroom.py   stack margins of the 64 elements
# ============================================================================
"""Usage: python3 -m henna.headroom   (a sign-off command bench, in the root)

Two operating points of the analog top, code 64 (every element on OUTP) and
code 0 (every element on OUTN). Each element's sink and cascode are found by
their connections in the henna_sinks netlist that the sign-off tool gives, so
the same bench reads the schematic and the extracted array. Margins are the
PSP device's own Vds less its vdss.
"""

from pathlib import Path

from henna import environment, post, stimulus
from henna.netlist import MOS, element_stacks, subckt_devices, switch_pair
from henna.power import kit_cells
from henna.waves import operating_point_control
from model import selection

ROOT = Path(__file__).resolve().parent.parent
SEL_PORTS = " ".join(f"sel{k}" for k in range(1, selection.ELEMENTS + 1))

DECK = """\
henna-steer headroom: element stacks at static code {code}
.include {header}
.include {netlist}
.include kit_cells.sp
.include {root}/spice/henna_steer.sp
.include code{code}.inc

vdd     vdd   0      {{vdd}}
vsensep vdd   vddlp  0
vsensen vdd   vddln  0
iref    vdd   iref   10u

xdut vdd 0 vddlp vddln iref clk {sel} outp outn henna_steer

{control}
.end
"""


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def probes(stacks, switches, code):
    """ngspice vectors to write: {column: expression}."""
    def device(path, quantity):
        return f"@n.xdut.{path}.n{MOS}[{quantity}]"

    columns = {"idiff": "i(vsensep) - i(vsensen)", "vbn": "v(xdut.vbn)",
               "vbn_bias": "v(xdut.vbn_bias)"}
    for k, (sinks, cascodes) in stacks.items():
        for j, name in enumerate(sinks):
            columns[f"sink{k}_{j}"] = (f"{device('xsinks.' + name, 'vds')} - "
                                       f"{device('xsinks.' + name, 'vdss')}")
        for j, name in enumerate(cascodes):
            columns[f"cascode{k}_{j}"] = (f"{device('xsinks.' + name, 'vds')} - "
                                          f"{device('xsinks.' + name, 'vdss')}")
        on, off = switches if code == selection.ELEMENTS else switches[::-1]
        for j, name in enumerate(on):
            columns[f"switch{k}_{j}"] = (f"{device(f'xel{k}.{name}', 'vds')} - "
                                         f"{device(f'xel{k}.{name}', 'vdss')}")
        for j, name in enumerate(off):
            columns[f"offvgs{k}_{j}"] = device(f"xel{k}.{name}", "vgs")
        columns[f"gate{k}"] = f"v(xdut.xel{k}.gp) - v(xdut.xel{k}.gn)"
    return columns


def deck(run, stacks, switches, code):
    (run / f"code{code}.inc").write_text("\n".join(stimulus.static_sources(code)) + "\n")
    control = operating_point_control(probes(stacks, switches, code), f"code{code}.dat")
    return DECK.format(code=code, header=environment.header_path(),
                       netlist=environment.netlist_path(), root=ROOT, sel=SEL_PORTS,
                       control=control)


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
def worst(point, kind, stacks, pick=min):
    """(value, element) of the smallest (or largest) `kind` over the elements."""
    values = {}
    for k in stacks:
        found = [value for name, value in point.items()
                 if name == f"{kind}{k}" or name.startswith(f"{kind}{k}_")]
        if not found:
            raise ValueError(f"no {kind} figure for element {k}")
        values[k] = pick(found)
    element = pick(values, key=values.get)
    return values[element], element


def margins(points, stacks):
    """Worst margins over both codes: {figure: (value, element, code)}."""
    result = {}
    for kind, pick in (("sink", min), ("cascode", min), ("switch", min), ("offvgs", max)):
        found = [worst(point, kind, stacks, pick) + (code,) for code, point in points.items()]
        result[kind] = pick(found, key=lambda item: item[0])
    return result


def main():
    run = environment.folder()
    vdd = environment.supply()
    netlist = environment.netlist_path().read_text()
    _, devices = subckt_devices(netlist, "henna_sinks")
    stacks = element_stacks(devices)
    _, devices = subckt_devices(netlist, "henna_element")
    switches = switch_pair(devices)

    (run / "kit_cells.sp").write_text(kit_cells())
    points = {}
    for code in (selection.ELEMENTS, 0):
        points[code], _ = environment.static_point(run, f"code{code}",
                                                   deck(run, stacks, switches, code))
        post.check_operating_point(points[code], code, vdd, prefix=f"op{code}")

    names = {"sink": "sink_margin", "cascode": "cascode_margin",
             "switch": "switch_margin", "offvgs": "off_switch_vgs"}
    figures = []
    for kind, (value, element, code) in margins(points, stacks).items():
        figures += [(f"{names[kind]}_mv", value * 1e3), (f"{names[kind]}_element", element),
                    (f"{names[kind]}_code", code)]
    environment.close(figures)


if __name__ == "__main__":
    main()
