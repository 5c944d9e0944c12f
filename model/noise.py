# ============================================================================
# noise.py   output noise split among the DAC's parts
# ============================================================================

import numpy as np

BAND_HZ = (20.0, 20e3)

# Noise vector of each kit device in ngspice's .noise, by its instance path.
# The kit's devices are subcircuits around one noisy element.
KIT_NOISE = {
    "sg13_lv_nmos": "onoise_n.{path}.nsg13_lv_nmos",
    "sg13_lv_pmos": "onoise_n.{path}.nsg13_lv_pmos",
    "rppd":         "onoise_n.{path}.nr1",
    "cap_cmim":     "onoise_r.{path}.r1",
}

# Flicker source of a kit device, quoted because ngspice names it with spaces
KIT_FLICKER = {
    "rppd": '"onoise_n.{path}.nr1_body 1/f noise"',
}

# Parts of the split, in the order of the datasheet. The flicker of each load
# is a share of that load's part, not a part of its own.
PARTS = ("sinks", "cascodes", "reference", "filter", "bias_rest", "loadp", "loadn")
BIAS_PARTS = ("reference", "filter", "bias_rest")
LOAD_PARTS = ("loadp", "loadn")
FLICKER_PARTS = {"loadp": "loadp_flicker", "loadn": "loadn_flicker"}
DENSITIES = PARTS + tuple(FLICKER_PARTS.values())


def vector(path, model):
    return KIT_NOISE[model].format(path=path)


def flicker_vector(path, model):
    """The device's flicker source, or None for a device that has none."""
    pattern = KIT_FLICKER.get(model)
    return pattern.format(path=path) if pattern else None


def control_lines(members):
    """ngspice lines that sum the noise power density of each part.

    members is {part: [noise vector names]} for every name in DENSITIES. The
    lines run in the noise1 plot and leave one power-density vector a part,
    named as the part.
    """
    lines = []
    for part in DENSITIES:
        names = members.get(part, [])
        if not names:
            raise ValueError(f"part {part} has no device")
        lines.append(f"let {part} = 0 * frequency")
        lines += [f"let {part} = {part} + {name}^2" for name in names]
    return lines


# ----------------------------------------------------------------------------
# Band integration
# ----------------------------------------------------------------------------
def inband_power(frequency, power_density, band=BAND_HZ):
    """Power of a density (per hertz) from band[0] to band[1].

    The trapezoid rule over log frequency suits a density sampled at equal
    steps a decade, so each point weighs f df/f.
    """
    frequency = np.asarray(frequency, dtype=float)
    power_density = np.asarray(power_density, dtype=float)
    if frequency.shape != power_density.shape or frequency.size < 2:
        raise ValueError("frequency and density differ in length or are too short")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power_density))):
        raise ValueError("frequency or density not finite")
    if np.any(np.diff(frequency) <= 0) or np.any(power_density < 0):
        raise ValueError("frequency not rising, or a negative density")
    if frequency[0] > band[0] * (1 + 1e-6) or frequency[-1] < band[1] * (1 - 1e-6):
        raise ValueError(f"the data span {frequency[0]:g} to {frequency[-1]:g} Hz, not the band")
    inside = (frequency >= band[0] * (1 - 1e-6)) & (frequency <= band[1] * (1 + 1e-6))
    f = frequency[inside]
    return float(np.trapezoid(power_density[inside] * f, np.log(f)))


def split(frequency, total_density, part_densities, load_ohm):
    """In-band output noise current of each part, and of the rest, in A rms.

    total_density is the output voltage density (V per root hertz) of the
    whole circuit and part_densities the power density (V^2/Hz) of each name
    in DENSITIES. The rest (switches, cells, clock and array dummies) is the
    total less the parts, and must not come out negative. Each load is also
    split into its flicker and the remainder, which is thermal.
    """
    if not load_ohm > 0:
        raise ValueError("load resistance is not positive")
    total = inband_power(frequency, np.asarray(total_density, dtype=float) ** 2)
    parts = {part: inband_power(frequency, part_densities[part]) for part in PARTS}
    rest = total - sum(parts.values())
    if rest < -1e-3 * total:
        raise ValueError(f"the parts hold {sum(parts.values()) / total:.4f} of the total")
    parts["rest"] = max(rest, 0.0)

    for load, name in FLICKER_PARTS.items():
        flicker = inband_power(frequency, part_densities[name])
        if flicker > parts[load] * (1 + 1e-6):
            raise ValueError(f"{load} has more flicker noise than noise")
        parts[name] = min(flicker, parts[load])
        parts[f"{load}_thermal"] = parts[load] - parts[name]

    currents = {part: float(np.sqrt(power)) / load_ohm for part, power in parts.items()}
    currents["bias"] = float(np.sqrt(sum(parts[p] for p in BIAS_PARTS))) / load_ohm
    currents["loads"] = float(np.sqrt(sum(parts[p] for p in LOAD_PARTS))) / load_ohm
    currents["total"] = float(np.sqrt(total)) / load_ohm
    return currents


# ----------------------------------------------------------------------------
# Other codes
# ----------------------------------------------------------------------------
def at_code(currents, code, elements=64):
    """In-band noise at another static code, from the split at code 64.

    The gate lines are shared, so the bias noise reaches the output in
    proportion to the elements on OUTP less those on OUTN, (2 code - 64) / 64,
    and cancels at code 32. Each sink and cascode and the rest are seen whole
    at any code, as is each load's thermal noise. A load's flicker power
    follows the square of its current, code / 64 of full scale on OUTP and
    (64 - code) / 64 on OUTN. OUTN carries no current at code 64, so both
    loads take the flicker of the OUTP load there.
    """
    if not 0 <= code <= elements:
        raise ValueError(f"code {code} outside 0 to {elements}")
    share = (2 * code - elements) / elements
    power = (currents["bias"] * share) ** 2
    power += sum(currents[part] ** 2 for part in ("sinks", "cascodes", "rest",
                                                   "loadp_thermal", "loadn_thermal"))
    carried = (code / elements) ** 2 + ((elements - code) / elements) ** 2
    power += currents["loadp_flicker"] ** 2 * carried
    return float(np.sqrt(power))
