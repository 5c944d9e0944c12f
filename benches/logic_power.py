#!/usr/bin/env python3
# ============================================================================
# logic_power.py   select logic power from a code sequence
# ============================================================================
"""Power of henna_select at the typical Liberty, for a sequence of codes.

Usage: python3 benches/logic_power.py CODES WORK

CODES has one decimal code a line (# starts a comment). The logic is
synthesised to the kit's cells, simulated at gate level from reset with
rotation on, and its activity is read into OpenSTA. Prints logic_mw = N and
exits non-zero on any failure.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.selection import Selector  # noqa: E402

RTL = ROOT / "rtl" / "henna_select.sv"
TESTBENCH = ROOT / "benches" / "logic_power_tb.sv"
STA_SCRIPT = ROOT / "benches" / "logic_power.tcl"
SCOPE = "logic_power_tb/dut"
TOOLS = ("yosys", "iverilog", "vvp", "sta")


class Failure(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def kit_paths():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise Failure("PDK_ROOT is not set")
    cells = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    paths = {
        "liberty": cells / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
        "models": cells / "verilog" / "sg13g2_stdcell.v",
        "primitives": cells / "verilog" / "sg13g2_udp.v",
    }
    for path in paths.values():
        if not path.is_file():
            raise Failure(f"missing kit file {path}")
    return paths


def read_codes(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Failure(f"cannot read codes: {error}") from None
    codes = []
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if not re.fullmatch(r"\d+", text) or int(text) > 127:
            raise Failure(f"{path}:{number}: '{text}' is not a code from 0 to 127")
        codes.append(int(text))
    if not codes:
        raise Failure(f"{path}: no codes")
    return codes


def expected_outputs(codes):
    """sel and ptr after each code, from reset, with rotation on."""
    selector, outputs = Selector(), []
    for code in codes:
        selector.clock(code, freeze=False)
        outputs.append((selector.word(), selector.pointer))
    return outputs


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------
def run(command, work, log, env=None):
    done = subprocess.run(command, cwd=work, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, check=False)
    (work / log).write_text(done.stdout)
    if done.returncode != 0:
        tail = "\n".join(done.stdout.strip().splitlines()[-5:])
        raise Failure(f"{command[0]} failed (exit {done.returncode}), see {work / log}:\n{tail}")
    return done.stdout


def synthesise(work, liberty):
    script = "; ".join([
        f"read_slang {RTL}",
        "hierarchy -top henna_select",
        "synth -top henna_select -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "setundef -zero",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        f"tee -o cells.txt stat -liberty {liberty}",
        "write_verilog -noattr -noexpr -nohex -nodec netlist.v",
    ])
    # abc writes its scratch files under TMPDIR.
    run(["yosys", "-q", "-p", script], work, "yosys.log", env=os.environ | {"TMPDIR": "/tmp"})
    netlist = (work / "netlist.v").read_text() if (work / "netlist.v").is_file() else ""
    if "module henna_select" not in netlist or not re.search(r"\bsg13g2_dfrbp\w*", netlist):
        raise Failure("yosys wrote no netlist of henna_select with the kit's flip-flops")


def simulation_models(work, models):
    """The kit's cell models without specify blocks, which Icarus cannot read.

    The flip-flops take their data through delayed_* nets that only the
    specify block drives, so each is tied to its pin instead.
    """
    text = re.sub(r"(?s)\bspecify\b.*?\bendspecify\b", "", models.read_text())

    def tie(match):
        body = match[0]
        names = sorted(set(re.findall(r"\bdelayed_(\w+)", body)))
        ties = "".join(f"    assign delayed_{name} = {name};\n" for name in names)
        return body[:-len("endmodule")] + ties + "endmodule"

    text = re.sub(r"(?s)\bmodule\b.*?\bendmodule\b", tie, text)
    (work / "cells.v").write_text(text)


def simulate(work, codes, primitives):
    (work / "codes.txt").write_text("".join(f"{code}\n" for code in codes))
    run(["iverilog", "-g2012", f"-I{TESTBENCH.parent}", "-o", "logic_power.vvp", str(TESTBENCH),
         "netlist.v", "cells.v", str(primitives)],
        work, "iverilog.log")
    log = run(["vvp", "-n", "logic_power.vvp", "+codes=codes.txt", "+vcd=activity.vcd"], work, "vvp.log")
    seen = [(int(sel, 16), int(ptr)) for sel, ptr in re.findall(r"(?m)^cycle \d+ code \d+ sel ([0-9a-f]{16}) ptr (\d+)$", log)]
    if len(seen) != len(codes):
        raise Failure(f"the gate-level run printed {len(seen)} cycles for {len(codes)} codes, see {work / 'vvp.log'}")
    wrong = [cycle for cycle, (got, want) in enumerate(zip(seen, expected_outputs(codes))) if got != want]
    if wrong:
        raise Failure(f"the synthesised logic selects wrongly in {len(wrong)} cycles, first {wrong[0]}")


def power(work, liberty):
    environment = os.environ | {"LOGIC_POWER_LIBERTY": str(liberty), "LOGIC_POWER_NETLIST": "netlist.v",
                                "LOGIC_POWER_VCD": "activity.vcd", "LOGIC_POWER_SCOPE": SCOPE}
    report = run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], work, "sta.log", env=environment)
    if re.search(r"(?m)^(Error|Warning)\b", report):
        raise Failure(f"OpenSTA reported a problem, see {work / 'sta.log'}")
    # report_activity_annotation leaves out a source that annotated nothing.
    counts = dict(re.findall(r"(?m)^(vcd|unannotated)\s+(\d+)\s*$", report))
    if not counts:
        raise Failure(f"no activity annotation in {work / 'sta.log'}")
    annotated, unannotated = int(counts.get("vcd", 0)), int(counts.get("unannotated", 0))
    if annotated == 0 or unannotated > 0:
        raise Failure(f"{annotated} pins annotated from the VCD, {unannotated} left without activity")
    total = re.search(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", report)
    try:
        watts = float(total[4])
    except (TypeError, ValueError):
        raise Failure(f"no total power in {work / 'sta.log'}") from None
    if not watts > 0:
        raise Failure(f"total power {watts} W")
    return watts * 1e3


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().split("\n\n")[1])
    try:
        missing = [tool for tool in TOOLS if not shutil.which(tool)]
        if missing:
            raise Failure(f"missing tools: {', '.join(missing)}")
        codes = read_codes(argv[1])
        kit = kit_paths()
        work = Path(argv[2]).resolve()
        work.mkdir(parents=True, exist_ok=True)
        synthesise(work, kit["liberty"])
        simulation_models(work, kit["models"])
        simulate(work, codes, kit["primitives"])
        milliwatts = power(work, kit["liberty"])
    except Failure as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1
    print(f"logic_mw = {milliwatts:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
