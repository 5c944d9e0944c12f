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

import os
import re
import resource
import subprocess
from pathlib import Path

from henna import dwa, post, stimulus
from henna.netlist import MOS, element_stacks, subckt_devices
from henna.power import kit_cells
from henna.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
ERRORS = re.compile(r"^(Error|ERROR)\b|[Aa]borted|[Tt]imestep too small|singular matrix",
                    re.MULTILINE)
SEL_PORTS = " ".join(f"sel{k}" for k in range(1, dwa.ELEMENTS + 1))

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

.control
set num_threads=1
op
{lets}
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata code{code}.dat {columns}
rusage everything
.endc
.end
"""


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def probes(stacks, code):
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
        on, off = ("xswp", "xswn") if code == dwa.ELEMENTS else ("xswn", "xswp")
        columns[f"switch{k}"] = (f"{device(f'xsw{k}.{on}', 'vds')} - "
                                 f"{device(f'xsw{k}.{on}', 'vdss')}")
        columns[f"offvgs{k}"] = device(f"xsw{k}.{off}", "vgs")
        columns[f"gate{k}"] = f"v(xdut.gp{k}) - v(xdut.gn{k})"
    return columns


def write_deck(run, stacks, code):
    (run / f"code{code}.inc").write_text("\n".join(stimulus.static_sources(code)) + "\n")
    columns = probes(stacks, code)
    lets = "\n".join(f"let {name} = {expression}" for name, expression in columns.items())
    (run / f"code{code}.sp").write_text(DECK.format(
        code=code, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        root=ROOT, sel=SEL_PORTS, lets=lets, columns=" ".join(columns)))


def simulate(run, code):
    done = subprocess.run(["ngspice", "-b", f"code{code}.sp"], cwd=run, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, check=False)
    (run / f"code{code}.log").write_text(done.stdout)
    if done.returncode != 0 or ERRORS.search(done.stdout):
        raise RuntimeError(f"ngspice failed, see {run / f'code{code}.log'}")
    point = read_wrdata(run / f"code{code}.dat")
    if len(point["idiff"]) != 1:
        raise ValueError(f"code{code}.dat: not one operating point")
    return {name: float(values[0]) for name, values in point.items()}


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
    run = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    _, devices = subckt_devices(netlist, "henna_sinks")
    stacks = element_stacks(devices)

    (run / "kit_cells.sp").write_text(kit_cells())
    points = {}
    for code in (dwa.ELEMENTS, 0):
        write_deck(run, stacks, code)
        points[code] = simulate(run, code)
        post.check_operating_point(points[code], code, prefix=f"op{code}")

    names = {"sink": "sink_margin", "cascode": "cascode_margin",
             "switch": "switch_margin", "offvgs": "off_switch_vgs"}
    for kind, (value, element, code) in margins(points, stacks).items():
        print(f"{names[kind]}_mv = {value * 1e3:.6g}")
        print(f"{names[kind]}_element = {element}")
        print(f"{names[kind]}_code = {code}")
    child = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {child.ru_utime + child.ru_stime:.6g}")


if __name__ == "__main__":
    main()
