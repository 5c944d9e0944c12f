# ============================================================================
# bench.py   model against the transistors, one corner and sample
# ============================================================================
"""Usage: python3 -m model.bench   (a sign-off command bench, in the root)

Two decks of the analog top at the corner and sample given. The static deck
holds code 64 and reads each element's current from its own drain track at
three load-supply levels (current and output conductance), then runs .noise.
The curve deck, parsed once, steps the thermometer code down from 64 to 0 in
one transient, a clock pulse a code, and reads the settled differential
current of each code. The model predicts that curve from the element data
and is compared with it. The curve deck runs only in the samples from which
a row reads one of its figures.
"""

import os
import re
from pathlib import Path

import numpy as np

from henna import environment, post, stimulus
from henna.environment import figure
from henna.netlist import noise_parts
from henna.power import kit_cells
from henna.waves import ngspice_cpu_seconds, read_wrdata, run_deck
from model import noise, spectrum, transfer
from model.selection import ELEMENTS

ROOT = Path(__file__).resolve().parent.parent
SEL_PORTS = " ".join(f"sel{k}" for k in range(1, ELEMENTS + 1))

SHIFT_V = 0.02                         # load-supply step for the output conductance
STATIC_RELTOL = 1e-6                   # operating points, for 0.1 uA discrimination
CURVE_RELTOL = 1e-3                    # tightened tenfold, the curve moves < 1e-4 LSB
# The step control allows about three times the default truncation error
# (trtol 7), for a third fewer iterations. At 50, a 0.4 ns step across one
# cell's output latch flip found the latch's old state again.
CURVE_TRTOL = 20
PERIOD_NS = 100.0                      # one code a period
CLOCK_HIGH_NS = 10.0
SAMPLE_BEFORE_NS = 0.5                 # plateau read just ahead of the next code
SHUFFLES = 100
SHUFFLE_SEED = 7

# Figures of the curve deck, as the rows name them after "model."
CURVE_FIGURES = ("model_fs_ua", "curve_fs_ua", "model_inl_lsb", "curve_inl_lsb", "inl_gap_lsb",
                 "inl_gap_code", "shuffled_gap_lsb", "gap_ratio", "curve_cpu_s")
SEEDS_A_DRAW = 10000

# The curve's first operating point can print a singular-matrix warning and
# recover by gmin stepping. That is no error here, because every switch pair
# is checked against its code at every plateau.
CURVE_ERRORS = re.compile(r"^(Error|ERROR)\b|[Aa]borted|[Tt]imestep too small", re.MULTILINE)

TOP = """\
.include {header}
.include {netlist}
.include kit_cells.sp
.include {root}/spice/henna_steer.sp
.include {stimulus}
"""

# A device quantity such as a drain track's current is a vector of a sweep
# only when it is saved; otherwise 'let' reads its value at the last point.
# This deck keeps the default solver, because KLU breaks .noise.
STATIC_DECK = """\
henna-steer model: element currents, output conductance and noise at code 64
{top}
vdd     vdd   0      dc {{vdd}} ac 1
vshift  vdd   vload  0
vsensep vload vddlp  0
vsensen vload vddln  0
iref    vdd   iref   10u

xdut vdd 0 vddlp vddln iref clk {sel} outp outn henna_steer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option reltol={reltol}
save {saves}
dc vshift -{shift} {shift} {shift}
{lets}
wrdata static.dat {columns}

* The reference is noiseless here, as in the noise testbench.
noise v(outp,outn) vdd dec 20 20 20k 1
setplot noise1
{noise}
wrdata noise.dat onoise_spectrum {parts}
rusage everything
.endc
.end
"""

# The curve deck factors with KLU. With the default solver, factoring took
# nine tenths of the run and 17 times as long an iteration at the slow corner.
CURVE_DECK = """\
henna-steer model: static transfer curve, codes 64 down to 0, one clock pulse a code
{top}
vdd     vdd   0      {{vdd}}
vsensep vdd   vddlp  0
vsensen vdd   vddln  0
iref    vdd   iref   10u

xdut vdd 0 vddlp vddln iref clk {sel} outp outn henna_steer

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option reltol={reltol} trtol={trtol}
save {saves}
tran 1n {stop}n 0 20n
{lets}
wrdata curve.dat {columns}
rusage everything
.endc
.end
"""


def top(stimulus_file):
    return TOP.format(header=environment.header_path(), netlist=environment.netlist_path(),
                      root=ROOT, stimulus=stimulus_file)


# ----------------------------------------------------------------------------
# Static deck
# ----------------------------------------------------------------------------
def noise_members(netlist):
    """{part: [noise vectors]} of the sinks, cascodes, bias block and loads."""
    members = {part: [] for part in noise.DENSITIES}
    for part, devices in noise_parts(netlist).items():
        for instance, model in devices:
            path = f"xdut.{instance}"
            members[part].append(noise.vector(path, model))
            flicker = noise.flicker_vector(path, model)
            if flicker and part in noise.FLICKER_PARTS:
                members[noise.FLICKER_PARTS[part]].append(flicker)
    return members


def require_columns(data, names, path):
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing[:4])}"
                         + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))


STATIC_COLUMNS = (["idiff", "iload", "supplyp", "supplyn", "voutp", "voutn", "vbn", "vbn_bias"]
                  + [f"gate{k}" for k in range(1, ELEMENTS + 1)]
                  + [f"unit{k}" for k in range(1, ELEMENTS + 1)])


def read_static(run, vdd):
    """Elements, the operating point at the middle level, and the noise split."""
    sweep = read_wrdata(run / "static.dat")
    require_columns(sweep, STATIC_COLUMNS, run / "static.dat")
    if sweep["idiff"].size != 3:
        raise ValueError(f"static.dat: {sweep['idiff'].size} load-supply levels, not 3")
    point = {name: float(values[1]) for name, values in sweep.items()}
    post.check_operating_point(point, ELEMENTS, vdd, prefix="op64")
    post.check_full_scale(point["idiff"] * 1e6)

    # Every element steers to OUTP, so each sees the OUTP level.
    step = sweep["voutp"][2] - sweep["voutp"][0]
    if not abs(step) > SHIFT_V:
        raise ValueError(f"OUTP moved by {step * 1e3:.2f} mV over the load-supply step")
    current = np.array([point[f"unit{k}"] for k in range(1, ELEMENTS + 1)])
    conductance = np.array([(sweep[f"unit{k}"][2] - sweep[f"unit{k}"][0]) / step
                            for k in range(1, ELEMENTS + 1)])
    if not np.any(conductance):
        raise ValueError("no element current moved with its output level")
    elements = transfer.Elements(current, conductance, np.full(ELEMENTS, point["voutp"]))
    load = (point["supplyp"] - point["voutp"]) / point["iload"]

    spectra = read_wrdata(run / "noise.dat")
    require_columns(spectra, ("frequency", "onoise_spectrum") + noise.DENSITIES, run / "noise.dat")
    split = noise.split(spectra["frequency"], spectra["onoise_spectrum"],
                        {part: spectra[part] for part in noise.DENSITIES}, load)
    return elements, point, load, split


def vdd_of(run):
    """The supply of a run, from the first .param line of its header or deck."""
    for name in ("header.spice", "run.sp"):
        if (run / name).exists():
            for line in (run / name).read_text().splitlines():
                if line.startswith(".param vdd="):
                    return float(line.split("=", 1)[1])
    raise ValueError(f"{run}: no supply in its header or deck")


def static_of(run):
    """The model's element data of a finished run, checked at that run's own supply."""
    return read_static(run, vdd_of(run))


# ----------------------------------------------------------------------------
# Curve deck
# ----------------------------------------------------------------------------
def change_ns(step):
    """Step `step` (1 to 64) of the curve is set on SEL and clocked in at this time."""
    return step * PERIOD_NS


def sample_ns(step):
    return (step + 1) * PERIOD_NS - SAMPLE_BEFORE_NS


def stimulus_lines():
    # Code 64 - j is clocked in at step j: SEL of element 65 - j falls with
    # the clock's rising edge, and the cells take it as the clock falls.
    lines = ["* thermometer code 64, then stepped down, one clock pulse a code"]
    clock = []
    for step in range(1, ELEMENTS + 1):
        clock += [(change_ns(step), 1), (change_ns(step) + CLOCK_HIGH_NS, 0)]
    lines += stimulus.pwl_source("clk", "clk", clock, 0)
    for k in range(1, ELEMENTS + 1):
        lines += stimulus.pwl_source(f"sel{k}", f"sel{k}", [(change_ns(ELEMENTS + 1 - k), 0)], 1)
    return lines + stimulus.cell_nodesets(ELEMENTS)


def lets(columns):
    return "\n".join(f"let {name} = {expression}" for name, expression in columns.items())


def write_static(run, netlist):
    (run / "static.inc").write_text("\n".join(stimulus.static_sources(ELEMENTS)) + "\n")
    tracks = [f"@r.xdut.rwd{k}[i]" for k in range(1, ELEMENTS + 1)]
    columns = {"idiff": "i(vsensep) - i(vsensen)", "iload": "i(vsensep)",
               "supplyp": "v(vddlp)", "supplyn": "v(vddln)", "voutp": "v(outp)",
               "voutn": "v(outn)", "vbn": "v(xdut.vbn)", "vbn_bias": "v(xdut.vbn_bias)"}
    columns.update({f"gate{k}": f"v(xdut.xel{k}.gp) - v(xdut.xel{k}.gn)" for k in range(1, ELEMENTS + 1)})
    columns.update({f"unit{k}": track for k, track in enumerate(tracks, 1)})
    # Every vector is kept, because a save list that names only some also
    # drops the noise analysis's vector of each source.
    (run / "static.sp").write_text(STATIC_DECK.format(
        top=top("static.inc"), sel=SEL_PORTS, reltol=STATIC_RELTOL, shift=SHIFT_V,
        saves=f"all {' '.join(tracks)}", lets=lets(columns), columns=" ".join(columns),
        noise="\n".join(noise.control_lines(noise_members(netlist))),
        parts=" ".join(noise.DENSITIES)))


def write_curve(run, reltol=CURVE_RELTOL):
    (run / "curve.inc").write_text("\n".join(stimulus_lines()) + "\n")
    columns = {"idiff": "i(vsensep) - i(vsensen)"}
    columns.update({f"gate{k}": f"v(xdut.xel{k}.gp) - v(xdut.xel{k}.gn)" for k in range(1, ELEMENTS + 1)})
    gates = " ".join(f"v(xdut.xel{k}.gp) v(xdut.xel{k}.gn)" for k in range(1, ELEMENTS + 1))
    (run / "curve.sp").write_text(CURVE_DECK.format(
        top=top("curve.inc"), sel=SEL_PORTS, reltol=reltol, trtol=CURVE_TRTOL,
        saves=f"i(vsensep) i(vsensen) {gates}", lets=lets(columns), columns=" ".join(columns),
        stop=f"{sample_ns(ELEMENTS) + SAMPLE_BEFORE_NS:.4f}"))


def read_curve(run, vdd):
    """Settled differential current at codes 0 to 64, each with its cells checked."""
    wave = read_wrdata(run / "curve.dat")
    require_columns(wave, ["time", "idiff"] + [f"gate{k}" for k in range(1, ELEMENTS + 1)],
                    run / "curve.dat")
    time = wave["time"]
    when = np.array([sample_ns(ELEMENTS - code) for code in range(ELEMENTS + 1)]) * 1e-9
    if np.any(np.diff(time) <= 0):
        raise ValueError("curve.dat: time does not rise")
    if time[0] > when.min() or time[-1] < when.max():
        raise ValueError(f"the run spans {time[0]:.4g} s to {time[-1]:.4g} s, not every plateau")
    half_swing = (vdd - post.CELL_LOW_V) / 2
    for code, moment in enumerate(when):
        gates = np.array([np.interp(moment, time, wave[f"gate{k}"])
                          for k in range(1, ELEMENTS + 1)])
        wanted = np.where(np.arange(1, ELEMENTS + 1) <= code, 1, -1)
        wrong = np.nonzero(gates * wanted < half_swing)[0] + 1
        if wrong.size:
            raise ValueError(f"code {code}: switch pairs {wrong.tolist()} not as the code asks")
    return np.interp(when, time, wave["idiff"])


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def model_curve(elements, point, load):
    # OUTN carries no current at code 64, so its load is taken as equal to
    # OUTP's. Through the output conductance, a 10 % error in it moves the
    # curve by under 1e-5 LSB.
    return transfer.curve(elements, point["supplyp"], point["supplyn"], load, load)


def gaps(elements, point, load, measured):
    """Model against transistor INL, with the real and shuffled unit currents."""
    measured_inl = transfer.inl(measured)
    predicted_inl = transfer.inl(model_curve(elements, point, load))
    gap, code = transfer.largest_gap(predicted_inl, measured_inl)
    generator = np.random.default_rng(SHUFFLE_SEED)
    shuffled = [transfer.largest_gap(transfer.inl(model_curve(
                    elements.shuffled(generator.permutation(ELEMENTS)), point, load)),
                    measured_inl)[0] for _ in range(SHUFFLES)]
    return {"measured_inl": measured_inl, "predicted_inl": predicted_inl, "gap": gap,
            "gap_code": code, "shuffled": float(np.median(shuffled))}


# ----------------------------------------------------------------------------
# Samples that need the curve
# ----------------------------------------------------------------------------
def sample_number(environment):
    """The run's place in its draw of mismatch samples, or None without mismatch.

    Sign-off gives sample n (from 1) of draw d the seed 10000 d + n, and an
    empty seed to a run without mismatch.
    """
    if "SIGNOFF_SEED" not in environment:
        raise ValueError("SIGNOFF_SEED is not set, so the sample is unknown")
    seed = environment["SIGNOFF_SEED"].strip()
    if not seed:
        return None
    if not re.fullmatch(r"\d+", seed) or int(seed) % SEEDS_A_DRAW == 0:
        raise ValueError(f"SIGNOFF_SEED '{seed}' is not the seed of a sample")
    return int(seed) % SEEDS_A_DRAW


def curve_wanted(rows, sample):
    """Whether any row reads a figure of the curve deck from this sample.

    A row with samples = n reads samples 1 to n, and a row without it the run
    without mismatch. The rows' corners are not consulted, because a
    designer's run may put any corner in place of a row's own.
    """
    for row in rows:
        bench, _, name = str(row.get("figure", "")).partition(".")
        if bench != "model" or name not in CURVE_FIGURES:
            continue
        samples = row.get("samples")
        if samples is not None and not (isinstance(samples, int) and samples > 0):
            raise ValueError(f"row {row.get('name')}: samples = {samples!r}")
        if sample is None:
            if samples is None:
                return True
        elif samples is not None and sample <= samples:
            return True
    return False


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    run = environment.folder()
    vdd = environment.supply()
    with_curve = curve_wanted(post.spec_rows(), sample_number(os.environ))
    netlist = environment.netlist_path().read_text()
    (run / "kit_cells.sp").write_text(kit_cells())

    write_static(run, netlist)
    run_deck(run, "static.sp", "static.log")
    elements, point, load, split = read_static(run, vdd)

    # Elements
    figure("mean_ua", elements.mean * 1e6)
    figure("sigma_pct", 100 * elements.errors.std(ddof=1))
    figure("conductance_ns", elements.conductance.mean() * 1e9)
    figure("rload_ohm", load)

    # Static linearity
    if with_curve:
        write_curve(run)
        log = run_deck(run, "curve.sp", "curve.log", CURVE_ERRORS)
        measured = read_curve(run, vdd)
        result = gaps(elements, point, load, measured)
        predicted = model_curve(elements, point, load)
        figure("model_fs_ua", (predicted[-1] - predicted[0]) / 2 * 1e6)
        figure("curve_fs_ua", (measured[-1] - measured[0]) / 2 * 1e6)
        figure("model_inl_lsb", np.max(np.abs(result["predicted_inl"])))
        figure("curve_inl_lsb", np.max(np.abs(result["measured_inl"])))
        figure("inl_gap_lsb", result["gap"])
        figure("inl_gap_code", result["gap_code"])
        figure("shuffled_gap_lsb", result["shuffled"])
        figure("gap_ratio", result["gap"] / result["shuffled"])
        figure("curve_cpu_s", ngspice_cpu_seconds(log))

    # DWA
    figure("dwa_gain_db", spectrum.dwa_gain_db(elements.errors))

    # Noise split at code 64, and the model at codes 0, 32 and 64
    for part in ("sinks", "cascodes", "bias", "reference", "filter", "bias_rest", "loads",
                 "loadp_thermal", "loadp_flicker", "loadn_thermal", "loadn_flicker", "rest"):
        figure(f"{part}_na", split[part] * 1e9)
    figure("noise_total_na", split["total"] * 1e9)
    for code in (0, 32, ELEMENTS):
        figure(f"noise_code{code}_na", noise.at_code(split, code) * 1e9)

    environment.close()


if __name__ == "__main__":
    main()
