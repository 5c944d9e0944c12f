# ============================================================================
# power.py   supply power of the DAC with its logic
# ============================================================================
"""Usage: python3 -m henna.power   (a sign-off command bench, in the root)

The transistors run through the logic on a -6 dBFS sine-like code sequence
with rotation on, and their supply power is averaged over the coded cycles.
The logic's own share comes from Yosys and OpenSTA on the same sequence.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from henna import environment, stimulus
from henna.waves import read_wrdata, run_deck

ROOT = Path(__file__).resolve().parent.parent
CODE_LINES = " ".join(f"code{bit}" for bit in range(stimulus.CODE_BITS))
ERRORS = re.compile(r"^(Error|ERROR)\b|failed to load|[Aa]borted|[Tt]imestep too small",
                    re.MULTILINE)

DECK = """\
henna-steer power: the DAC with its logic on a sine-like sequence
.include {header}
.include {netlist}
.include kit_cells.sp
.include {root}/spice/henna_steer.sp
.include henna_dac.sp
.include power.inc

vdd     vdd   0      {{vdd}}
vsensep vdd   vddlp  0
vsensen vdd   vddln  0
iref    vdd   iref   10u
ciref   iref  0      100f

xdut vdd 0 vddlp vddln iref clk rst_n freeze {codes} outp outn henna_dac

* XSPICE lowers the truncation-error tolerance to 1, so it is set back to 7.
.option klu reltol=1e-3

.control
save i(vdd)
set xtrtol=7
tran 1n $&stop_time 0 10n
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata power.dat supply
rusage everything
.endc
.end
"""


def kit_cells():
    """The kit's standard cells that the project's subcircuits instantiate, as SPICE.

    The sign-off tool adds kit cells to decks only, so a command bench takes
    them from the kit's own cell netlist.
    """
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
    text = (library / "sg13g2_stdcell.spice").read_text()
    names = set()
    for path in sorted((ROOT / "spice").glob("*.sp")):
        names |= set(re.findall(r"^x\S*\s.*\s(sg13g2_\w+)\s*$", path.read_text(),
                                re.MULTILINE | re.IGNORECASE))
    cells = []
    for name in sorted(names):
        found = re.search(rf"^\.subckt {name}\s.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL)
        if not found:
            raise RuntimeError(f"the kit has no cell {name}")
        cells.append(found[0])
    if not cells:
        raise RuntimeError("no subcircuit instantiates a kit cell")
    return "\n\n".join(cells) + "\n"


def simulate(run, codes):
    # The top with logic names its library by $ROOT, which the sign-off tool
    # fills in for decks only, so this bench fills it in itself.
    dac = (ROOT / "spice" / "henna_dac.sp").read_text().replace("$ROOT", str(ROOT))
    (run / "henna_dac.sp").write_text(dac)
    (run / "kit_cells.sp").write_text(kit_cells())
    (run / "power.inc").write_text("\n".join(stimulus.sources(codes, freeze=False)) + "\n")
    (run / "power.sp").write_text(DECK.format(
        header=environment.header_path(), netlist=environment.netlist_path(),
        root=ROOT, codes=CODE_LINES))
    run_deck(run, "power.sp", "power.log", ERRORS)
    wave = read_wrdata(run / "power.dat")
    start = stimulus.rise_ns(0) * 1e-9
    stop = start + len(codes) * stimulus.PERIOD_NS * 1e-9
    if wave["time"][-1] < stop * (1 - 1e-9):
        raise RuntimeError(f"the run ended at {wave['time'][-1]:.4g} s, before {stop:.4g} s")
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    time = np.concatenate(([start], wave["time"][inside], [stop]))
    current = np.interp(time, wave["time"], wave["supply"])
    return environment.supply() * np.trapezoid(current, time) / (stop - start)


def logic_power(run, codes):
    (run / "codes.txt").write_text("".join(f"{code}\n" for code in codes))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic_power.py"),
                           "codes.txt", "logic"], cwd=run, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, check=False)
    (run / "logic_power.log").write_text(done.stdout)
    found = re.findall(r"^logic_mw = (\S+)$", done.stdout, re.MULTILINE)
    if done.returncode != 0 or len(found) != 1:
        raise RuntimeError(f"the logic power failed, see {run / 'logic_power.log'}")
    return float(found[0]) * 1e-3


def main():
    run = environment.folder()
    codes = stimulus.SEQUENCES["power"]["codes"]()
    analog = simulate(run, codes)
    logic = logic_power(run, codes)
    environment.close([("analog_mw", analog * 1e3), ("logic_mw", logic * 1e3),
                       ("total_mw", (analog + logic) * 1e3)])


if __name__ == "__main__":
    main()
