# ============================================================================
# ground.py   IR drop of the unit-sink array's ground
# ============================================================================
"""Usage: python3 -m henna.ground GDS RUN   (make ground)

Sign-off extracts capacitance only, and Magic's resistance extraction joins
every p+ tap into one substrate node with no resistance, so a rail contacted
to its tap strip reads as a perfect conductor. The array is therefore
extracted here from a copy without its tap contacts, which carry no current
at DC, and solved at every corner of the array's limits file.
"""

import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from henna.array import BIAS, DECK, ELEMENT, nodesets, unit_currents, worst_deviation
from henna.netlist import MOS, element_stacks, subckt_body
from henna.waves import operating_point_control, read_point, run_deck
from model import selection

ROOT = Path(__file__).resolve().parent.parent
CELL = "henna_sinks"
CORNERS = ROOT / "signoff" / "henna_sinks.limits.toml"
LIMITS = ROOT / "signoff" / "henna_sinks_ground.limits.toml"

# Kit GDS layers
CONTACT = (6, 0)
P_IMPLANT = (14, 0)

# Magic splits a net into pieces NET.tN (device terminals) and NET.nN
PIECE = re.compile(r"\.[tn]\d+$")

EXTRACT = """\
crashbackups stop
if {{[catch {{
    drc off
    gds read {gds}
    if {{[cellname list exists {cell}] eq 0}} {{ error "no cell {cell} in the GDS" }}
    load {cell}
    extract style {style}
    select top cell
    expand
    extract do local
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance {tolerance}
    extresist all
    ext2spice lvs
    ext2spice cthresh infinite
    ext2spice extresist on
    ext2spice subcircuit top on
    ext2spice -o {netlist}
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "EXTRACTION FINISHED" }}
quit -noprompt
"""

# extresist's tolerance decides which nets it splits, so it is set far above
# the default to leave no net lumped. A sink source found on the unsplit pin
# node fails the check all the same.
TOLERANCE = 1e6


# ----------------------------------------------------------------------------
# Limits and corners
# ----------------------------------------------------------------------------
def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no file {path}")
    with path.open("rb") as stream:
        return tomllib.load(stream)


def corners(path=CORNERS):
    """Kit name and corners [{name, process, vdd, temp, res, cap, hbt}] of a limits file."""
    data = read_toml(path)
    found = []
    for corner in data.get("corner", []):
        try:
            found.append({
                "name": str(corner["name"]),
                "process": str(corner["process"]),
                "vdd": float(corner["vdd"]),
                "temp": float(corner["temp"]),
                "res": str(corner.get("res", "typ")),
                "cap": str(corner.get("cap", "typ")),
                "hbt": str(corner.get("hbt", "typ")),
            })
        except KeyError as missing:
            raise ValueError(f"{path}: a corner has no {missing.args[0]}") from None
    if not found:
        raise ValueError(f"{path}: no corners")
    if "kit" not in data:
        raise ValueError(f"{path}: no kit")
    return str(data["kit"]), found


def limits(path=LIMITS):
    """{figure: largest value} of the check's own limits file."""
    found = {}
    for spec in read_toml(path).get("spec", []):
        try:
            value = float(spec["max"])
            figure = str(spec["figure"])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: a row without a figure and a numeric max") from None
        found[figure] = value
    for figure in ("spread_mv", "deviation_pct"):
        if figure not in found:
            raise ValueError(f"{path}: no limit on {figure}")
    return found


def header(corner, kit_path):
    """Model libraries of the kit at one corner, no mismatch."""
    models = Path(kit_path) / "libs.tech" / "ngspice" / "models"
    sections = [
        ("cornerMOSlv", f"mos_{corner['process']}"),
        ("cornerMOShv", f"mos_{corner['process']}"),
        ("cornerRES", f"res_{corner['res']}"),
        ("cornerCAP", f"cap_{corner['cap']}"),
        ("cornerHBT", f"hbt_{corner['hbt']}"),
        ("cornerDIO", f"dio_{corner['process']}"),
    ]
    lines = [f"* {corner['name']}"]
    for library, section in sections:
        path = models / f"{library}.lib"
        if not path.is_file():
            raise FileNotFoundError(f"no model library {path}")
        if not re.search(rf"^\.lib\s+{section}\s*$", path.read_text(errors="replace"),
                         re.IGNORECASE | re.MULTILINE):
            raise ValueError(f"{path}: no section {section}")
        lines.append(f".lib {path} {section}")
    # Tolerances far under a microvolt, because a good mesh spreads the
    # sources by only tens of microvolts
    lines += [".option reltol=1e-6 vntol=1e-9 abstol=1e-15",
              f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Layout copy and extraction
# ----------------------------------------------------------------------------
def strip_taps(gds, out):
    """Flat copy of `gds` without the contacts that land on p+ diffusion.

    The child cells' labels (the device generator's D, G and S) are dropped
    before flattening, because flat they would join every device's terminals
    by name. Returns the number of contacts removed.
    """
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(CELL)
    if top is None:
        raise ValueError(f"{gds}: no cell {CELL}")
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for layer in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(layer).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(layer).erase(shape)
    top.flatten(True)

    contact = layout.find_layer(*CONTACT)
    implant = layout.find_layer(*P_IMPLANT)
    if contact is None or implant is None:
        raise ValueError(f"{gds}: no contact or p+ implant layer")
    contacts = db.Region(top.shapes(contact))
    kept = contacts.not_interacting(db.Region(top.shapes(implant)))
    removed = contacts.count() - kept.count()
    if removed == 0:
        raise ValueError(f"{gds}: no tap contacts found")
    top.shapes(contact).clear()
    top.shapes(contact).insert(kept)
    layout.write(str(out))
    return removed


def extraction_style(corner):
    """Magic's extraction style for the corner's resistor and capacitor corners."""
    variants = {"typ": "", "wcs": "h", "bcs": "l"}
    res, cap = corner["res"], corner["cap"]
    if res not in variants or cap not in variants or (res == "typ") != (cap == "typ"):
        raise ValueError(f"corner {corner['name']}: no extraction style for res {res}, cap {cap}")
    if res == "typ":
        return "ngspice()"
    return f"ngspice({variants[res]}r{variants[cap]}c)"


def extract(run, gds, kit_path, style):
    """rc netlist of the copy `gds` in extraction `style`, written by Magic in folder `run`."""
    run = Path(run)
    rcfile = Path(kit_path) / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        raise FileNotFoundError(f"no Magic start-up file {rcfile}")
    netlist = run / f"{CELL}_rc.spice"
    netlist.unlink(missing_ok=True)
    (run / "extract.tcl").write_text(EXTRACT.format(
        gds=Path(gds).resolve(), cell=CELL, style=style, tolerance=TOLERANCE,
        netlist=netlist.name))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
                          cwd=run, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, check=False)
    (run / "extract.log").write_text(done.stdout)
    if (done.returncode != 0 or "EXTRACTION FINISHED" not in done.stdout
            or f'Extraction style is now "{style}"' not in done.stdout
            or re.search(r"^Error", done.stdout, re.MULTILINE) or not netlist.is_file()):
        raise RuntimeError(f"Magic extraction failed, see {run / 'extract.log'}")
    return netlist.read_text()


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------
def base(net):
    """Net name less Magic's piece suffix."""
    return PIECE.sub("", net)


def ports(elements=selection.ELEMENTS):
    """The cell's ports in the schematic's order."""
    return ["vss", "vbn", "vbc"] + [f"d{k}" for k in range(1, elements + 1)]


def parse(text, elements=selection.ELEMENTS):
    """MOS devices [(name, drain, gate, source, bulk, params)] and resistors
    [(name, a, b, ohms)] of the extracted cell."""
    found_ports, body = subckt_body(text, CELL)
    devices, resistors = [], []
    for words in body:
        kind = words[0][0]
        if kind == "x":
            if len(words) < 6 or words[5] != MOS:
                raise ValueError(f"{words[0]}: not a {MOS} with four nodes")
            devices.append((*words[:5], words[6:]))
        elif kind == "r":
            if len(words) != 4:
                raise ValueError(f"{words[0]}: not a two-node resistor")
            try:
                ohms = float(words[3])
            except ValueError:
                raise ValueError(f"{words[0]}: value {words[3]}") from None
            if not (np.isfinite(ohms) and ohms >= 0):
                raise ValueError(f"{words[0]}: value {words[3]}")
            resistors.append((words[0], words[1], words[2], ohms))
        elif kind != "c":
            raise ValueError(f"{words[0]}: not a device, resistor or capacitor")
    if sorted(found_ports) != sorted(ports(elements)):
        raise ValueError(f"ports {' '.join(found_ports)} are not "
                         f"VSS, VBN, VBC and D1 to D{elements}")
    if not devices:
        raise ValueError(f"no {MOS} in {CELL}")
    if not resistors:
        raise ValueError("no resistors: the netlist was not extracted with resistance")
    return devices, resistors


def sink_sources(devices, elements=selection.ELEMENTS):
    """{k: the piece of VSS at element k's sink source}.

    Elements are found by their connections on the nets less their piece
    suffixes, and each sink's source is its own terminal's piece. Every bulk
    counts as VSS here, because the copy has no taps.
    """
    named = [(name, base(drain), base(gate), base(source), "vss")
             for name, drain, gate, source, _, _ in devices]
    stacks = element_stacks(named, elements)
    by_name = {device[0]: device for device in devices}
    sources = {}
    for k, (sinks, _) in stacks.items():
        if len(sinks) != 1:
            raise ValueError(f"element {k}: {len(sinks)} sinks, not one")
        _, drain, _, source, _, _ = by_name[sinks[0]]
        piece = drain if base(drain) == "vss" else source
        if piece == "vss":
            raise ValueError(f"element {k}: sink source on the pin node, not a piece of VSS")
        sources[k] = piece
    return sources, stacks


def bulk_nodes(devices, stacks, sources):
    """{device: bulk node}: each unit on its own sink's source, a dummy on its own source.

    The substrate carries no DC current, so under the array it sits at the
    local rail that its taps touch, not at the pins.
    """
    bulks = {}
    for k, (sinks, cascodes) in stacks.items():
        for name in sinks + cascodes:
            bulks[name] = sources[k]
    for name, drain, _, source, _, _ in devices:
        if name not in bulks:
            bulks[name] = source if base(source) == "vss" else drain
    return bulks


def netlist(devices, resistors, bulks, elements=selection.ELEMENTS):
    """The rc-extracted cell with the ports in the schematic's order.

    Every bulk is moved, so the substrate's own resistor network would be
    left floating. Resistors on nets that no device terminal or port uses
    are therefore dropped.
    """
    used = set(ports(elements)) | {base(net) for device in devices for net in device[1:4]}
    lines = [f".subckt {CELL} {' '.join(ports(elements))}"]
    for name, drain, gate, source, _, params in devices:
        lines.append(f"{name} {drain} {gate} {source} {bulks[name]} {MOS} {' '.join(params)}")
    for name, a, b, ohms in resistors:
        if base(a) in used or base(b) in used:
            lines.append(f"{name} {a} {b} {ohms:.9g}")
    lines += [f".ends {CELL}", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def spread(point, elements=selection.ELEMENTS):
    """(max less min of the sink-source voltages in mV, highest element, lowest element)."""
    try:
        volts = np.array([point[f"source{k}"] for k in range(1, elements + 1)])
    except KeyError as missing:
        raise ValueError(f"no source voltage {missing.args[0]}") from None
    if not np.all(np.isfinite(volts)):
        raise ValueError("a source voltage is not a number")
    highest, lowest = int(np.argmax(volts)), int(np.argmin(volts))
    return float(volts[highest] - volts[lowest]) * 1e3, highest + 1, lowest + 1


def unit_deviation(point, elements=selection.ELEMENTS):
    """(largest |I - mean| / mean in %, its element) of the unit currents."""
    return worst_deviation(unit_currents(point, elements))


def figures(point, elements=selection.ELEMENTS):
    spread_mv, highest, lowest = spread(point, elements)
    deviation, element = unit_deviation(point, elements)
    return {
        "spread_mv": spread_mv,
        "spread_high": highest,
        "spread_low": lowest,
        "deviation_pct": deviation,
        "deviation_element": element,
    }


def misses(found, largest):
    """Names of the limited figures in `found` that exceed their limit or are missing."""
    failed = []
    for figure, limit in largest.items():
        value = found.get(figure)
        if value is None or not np.isfinite(value) or value > limit:
            failed.append(figure)
    return failed


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def ground_deck(cell_netlist, sources):
    """The array bench's deck on the resistive array, reading each source."""
    columns = {f"unit{k}": f"@rsource{k}[i]" for k in sources}
    columns.update({f"source{k}": f"v(xdut.{piece})" for k, piece in sources.items()})
    return DECK.format(
        header="header.spice", netlist=cell_netlist, root=ROOT,
        blocks="\n".join(f".include {path}" for path in (BIAS, ELEMENT)),
        nodesets=nodesets(),
        drains=" ".join(ports()[3:]),
        sources="\n".join(f"rsource{k} level d{k} {{source_ohm}}" for k in sources),
        control=operating_point_control(columns, "ground.dat"))


def solve(run, corner, kit_path, cell_netlist, sources):
    """Operating point of the array at one corner, as {name: value}."""
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(kit_path) / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise FileNotFoundError(f"no {spiceinit}")
    shutil.copy(spiceinit, run / ".spiceinit")
    (run / "header.spice").write_text(header(corner, kit_path))

    deck = ground_deck(cell_netlist, sources)
    (run / "ground.sp").write_text(deck)
    (run / "ground.dat").unlink(missing_ok=True)

    run_deck(run, "ground.sp", "ground.log")
    return read_point(run / "ground.dat")


def check(gds, run):
    """Figures at every corner and the names of the limits missed."""
    for tool in ("magic", "ngspice"):
        if shutil.which(tool) is None:
            raise FileNotFoundError(f"no {tool} on the path")
    if "PDK_ROOT" not in os.environ:
        raise FileNotFoundError("PDK_ROOT is not set")
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"no layout {gds}")
    kit, found_corners = corners()
    largest = limits()
    kit_path = Path(os.environ["PDK_ROOT"]) / kit

    # The kit's .spiceinit finds its models through PDK
    os.environ["PDK"] = kit

    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    untapped = run / "untapped.gds"
    print(f"tap contacts removed = {strip_taps(gds, untapped)}")

    failed = []
    for corner in found_corners:
        folder = run / corner["name"]
        folder.mkdir(parents=True, exist_ok=True)
        style = extraction_style(corner)
        devices, resistors = parse(extract(folder, untapped, kit_path, style))
        sources, stacks = sink_sources(devices)
        cell_netlist = folder / f"{CELL}_ground.spice"
        cell_netlist.write_text(netlist(devices, resistors, bulk_nodes(devices, stacks, sources)))
        point = solve(folder, corner, kit_path, cell_netlist.resolve(), sources)
        found = figures(point)
        print(f"ground {corner['name']}: spread_mv = {found['spread_mv']:.4f} "
              f"(D{found['spread_high']} over D{found['spread_low']}), "
              f"deviation_pct = {found['deviation_pct']:.4f} (D{found['deviation_element']}), "
              f"{len(devices)} devices, {len(resistors)} resistors")
        failed += [f"{figure} at {corner['name']}" for figure in misses(found, largest)]
    return failed, largest


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    try:
        failed, largest = check(*arguments)
    except (ImportError, OSError, ValueError, RuntimeError) as problem:
        print(f"ground check failed: {problem}", file=sys.stderr)
        return 1
    finally:
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
        print(f"cpu_s = {cpu:.1f}")
    print(f"limits: spread_mv {largest['spread_mv']:g}, deviation_pct {largest['deviation_pct']:g}")
    if failed:
        print("GROUND FAIL: " + ", ".join(failed))
        return 1
    print("GROUND PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
