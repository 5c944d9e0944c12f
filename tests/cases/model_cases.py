# ============================================================================
# model_cases.py   synthetic model run with known figures
# ============================================================================
"""Usage: python3 tests/cases/model_cases.py [FOLDER]

Writes the files of one model run (static.dat, noise.dat, curve.dat and
header.spice) to FOLDER, by default tests/cases/model_run. Every figure that
the bench reads from them is set here in closed form, independently of the
model's own code.
"""

import sys
from pathlib import Path

import numpy as np

ELEMENTS = 64
FOLDER = Path(__file__).resolve().parent / "model_run"

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------
VDD = 1.2
UNIT_A = 8e-6
STEP_ELEMENT = 20                      # carries 10 % more than the others
STEP_ERROR = 0.1
LOAD_OHM = 612.5
SHIFT_V = 0.02
GATE_V = 0.6
VBN_V = 0.45
VBN_BIAS_V = 0.4503


def unit_currents():
    current = np.full(ELEMENTS, UNIT_A)
    current[STEP_ELEMENT - 1] *= 1 + STEP_ERROR
    return current


def conductances():
    """Output conductance of element k, 1 nS (1 + k/64)."""
    return 1e-9 * (1 + np.arange(1, ELEMENTS + 1) / ELEMENTS)


def output_levels():
    """OUTP at the three load-supply levels, with every element on OUTP.

    I = A + G (V - V1) and V = S - R I give V1 = S1 - R A at the middle level
    and V = V1 + (S - S1) / (1 + R G) at the others.
    """
    supplies = VDD + np.array([-SHIFT_V, 0.0, SHIFT_V])
    middle = VDD - LOAD_OHM * unit_currents().sum()
    return supplies, middle + (supplies - VDD) / (1 + LOAD_OHM * conductances().sum())


# ----------------------------------------------------------------------------
# Noise at code 64, as output current in band (A rms)
# ----------------------------------------------------------------------------
BAND_HZ = (20.0, 20e3)
FLICKER = {"sinks": 3.0e-9, "reference": 2.0e-9, "loadp_flicker": 1.06e-9}
WHITE = {"cascodes": 0.5e-9, "filter": 1.0e-9, "bias_rest": 0.5e-9,
         "loadp_thermal": 0.74e-9, "loadn_thermal": 0.74e-9, "rest": 1.5e-9}


def density(inband, shape, frequency):
    """Output voltage power density (V^2/Hz) that holds `inband` A rms in the band."""
    low, high = BAND_HZ
    if shape == "flicker":
        return (inband * LOAD_OHM) ** 2 / np.log(high / low) / frequency
    return np.full(frequency.size, (inband * LOAD_OHM) ** 2 / (high - low))


def noise_columns():
    frequency = np.logspace(np.log10(20), np.log10(20e3), 61)
    parts = {name: density(value, "flicker", frequency) for name, value in FLICKER.items()}
    parts.update({name: density(value, "white", frequency) for name, value in WHITE.items()})
    columns = {
        "frequency": frequency,
        "sinks": parts["sinks"],
        "cascodes": parts["cascodes"],
        "reference": parts["reference"],
        "filter": parts["filter"],
        "bias_rest": parts["bias_rest"],
        "loadp": parts["loadp_thermal"] + parts["loadp_flicker"],
        "loadn": parts["loadn_thermal"],
        "loadp_flicker": parts["loadp_flicker"],
        "loadn_flicker": np.zeros(frequency.size),
    }
    columns["onoise_spectrum"] = np.sqrt(sum(parts.values()))
    return columns


# ----------------------------------------------------------------------------
# Transistor curve
# ----------------------------------------------------------------------------
PERIOD_NS = 100.0
SAMPLE_BEFORE_NS = 0.5
BUMP_CODE = 40
BUMP_LSB = 0.05


def side_current(chosen, supply, load):
    """Current of the chosen elements into one load, I_k + g_k (V - V_k) each."""
    _, levels = output_levels()
    current = unit_currents()[chosen].sum() + conductances()[chosen].sum() * (supply - levels[1])
    return current / (1 + load * conductances()[chosen].sum())


def transistor_levels():
    """The model's own curve, with code BUMP_CODE moved by BUMP_LSB."""
    levels = []
    for code in range(ELEMENTS + 1):
        chosen = np.arange(ELEMENTS) < code
        levels.append(side_current(chosen, VDD, LOAD_OHM) - side_current(~chosen, VDD, LOAD_OHM))
    levels = np.array(levels)
    lsb = (levels[-1] - levels[0]) / ELEMENTS
    levels[BUMP_CODE] += BUMP_LSB * lsb
    return levels


def curve_columns():
    """Plateaus of codes 64 down to 0, one a period.

    Each code's switch pairs change 5 ns into its period and its current 60 ns
    into it, so only a plateau read late in the period is the code's own.
    """
    levels = transistor_levels()
    time, idiff, codes = [], [], []
    for step in range(ELEMENTS + 1):
        code = ELEMENTS - step
        start = step * PERIOD_NS
        points = [(start + 5, levels[min(code + 1, ELEMENTS)]), (start + 60, levels[code]),
                  (start + PERIOD_NS - SAMPLE_BEFORE_NS / 2, levels[code])]
        if step == 0:
            points[0] = (0.0, levels[code])
        for moment, level in points:
            time.append(moment * 1e-9)
            idiff.append(level)
            codes.append(code)
    columns = {"time": np.array(time), "idiff": np.array(idiff)}
    for k in range(1, ELEMENTS + 1):
        columns[f"gate{k}"] = np.where(np.array(codes) >= k, GATE_V, -GATE_V)
    return columns


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
def static_columns():
    supplies, outputs = output_levels()
    units = [unit_currents() + conductances() * (level - outputs[1]) for level in outputs]
    load = np.array([unit.sum() for unit in units])
    columns = {"idiff": load, "iload": load, "supplyp": supplies, "supplyn": supplies,
               "voutp": outputs, "voutn": supplies, "vbn": np.full(3, VBN_V),
               "vbn_bias": np.full(3, VBN_BIAS_V)}
    columns.update({f"gate{k}": np.full(3, GATE_V) for k in range(1, ELEMENTS + 1)})
    columns.update({f"unit{k}": np.array([unit[k - 1] for unit in units])
                    for k in range(1, ELEMENTS + 1)})
    return columns


def wrdata_text(columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    # The shortest text that reads back as the same float
    return "\n".join([" ".join(names)] + [" ".join(repr(float(value)) for value in row)
                                          for row in rows]) + "\n"


def write(folder=FOLDER):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "static.dat").write_text(wrdata_text(static_columns()))
    (folder / "noise.dat").write_text(wrdata_text(noise_columns()))
    (folder / "curve.dat").write_text(wrdata_text(curve_columns()))
    (folder / "header.spice").write_text(f"* tt sample 1\n.param vdd={VDD}\n")
    (folder / "generated.txt").write_text(
        "The files in this folder are generated by tests/cases/model_cases.py. Do not edit.\n")


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else FOLDER)
