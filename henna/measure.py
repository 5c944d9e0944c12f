# ============================================================================
# measure.py   figures of the DAC testbenches
# ============================================================================

import numpy as np

from model import selection
from model.transfer import finite, inl


# ----------------------------------------------------------------------------
# Static transfer curve
# ----------------------------------------------------------------------------
def transfer(levels):
    """Full scale, end-point INL and smallest step of a 65-level curve.

    levels are the settled differential currents for codes 0 to 64. The LSB
    is (I(64) - I(0)) / 64 of the same curve, and full scale is half the
    change from code 0 to code 64.
    """
    error = inl(levels)
    levels = np.asarray(levels, dtype=float)
    lsb = (levels[-1] - levels[0]) / selection.ELEMENTS
    steps = np.diff(levels) / lsb
    return {
        "fs": (levels[-1] - levels[0]) / 2,
        "lsb": lsb,
        "inl_lsb": float(np.max(np.abs(error))),
        "inl_code": int(np.argmax(np.abs(error))),
        "min_step_lsb": float(np.min(steps)),
        "min_step_code": int(np.argmin(steps)) + 1,
    }


# ----------------------------------------------------------------------------
# Unit mismatch
# ----------------------------------------------------------------------------
def sigma_pct(currents):
    """Sample standard deviation of the unit currents as a share of their mean."""
    currents = finite(currents, "unit currents")
    if currents.size < 2:
        raise ValueError("unit currents: fewer than two")
    mean = currents.mean()
    if not mean > 0:
        raise ValueError("unit currents: mean is not positive")
    return float(100 * currents.std(ddof=1) / mean)


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
def crossings(time, value, level=0.0, direction=0):
    """Times at which value crosses level (+1 rising, -1 falling, 0 both)."""
    time = finite(time, "time")
    value = finite(value, "value") - level
    if time.shape != value.shape:
        raise ValueError("time and value differ in length")
    above = value > 0
    change = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for i in change:
        rising = bool(above[i + 1])
        if direction and (direction > 0) != rising:
            continue
        fraction = value[i] / (value[i] - value[i + 1])
        found.append(time[i] + fraction * (time[i + 1] - time[i]))
    return np.array(found)


def value_at(time, value, when):
    time = finite(time, "time")
    value = finite(value, "value")
    when = np.asarray(when, dtype=float)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise ValueError("a sample time lies outside the waveform")
    return np.interp(when, time, value)


def settle_time(time, value, edge, stop, final, lsb, band=0.5):
    """Time from edge to the last exit of value from final +- band LSB.

    Only the span from edge to stop is judged. Returns 0 when the value never
    leaves the band.
    """
    time = finite(time, "time")
    value = finite(value, "value")
    if not lsb > 0:
        raise ValueError("LSB is not positive")
    if not time[0] <= edge < stop <= time[-1]:
        raise ValueError("the judged span lies outside the waveform")
    inside = (time >= edge) & (time <= stop)
    t = np.concatenate(([edge], time[inside]))
    v = np.concatenate(([value_at(time, value, edge)], value[inside]))
    error = np.abs(v - final) - band * lsb
    out = np.nonzero(error > 0)[0]
    if out.size == 0:
        return 0.0
    last = out[-1]
    if last == len(t) - 1:
        return float(t[-1] - edge)
    fraction = error[last] / (error[last] - error[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - edge)


def largest_excursion(time, value, start, stop, reference):
    """Largest |value - reference| over start to stop."""
    time = finite(time, "time")
    value = finite(value, "value")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the judged span lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    ends = value_at(time, value, [start, stop])
    return float(np.max(np.abs(np.concatenate((value[inside], ends)) - reference)))


def switch_conduction(time, drive_p, drive_n, start, stop):
    """Lowest larger switch drive over start to stop, and the time both are off.

    drive_p and drive_n are the two switches' Vgs - Vth, read as straight
    lines between samples. The larger of the two is the drive of whichever
    switch conducts more; it is below zero only while both are under
    threshold. The span must hold one transition: the leading switch at
    stop is not the one at start, so a span in which nothing changed gives
    no figure.
    Returns (lowest larger drive, time below zero).
    """
    time = finite(time, "time")
    drive_p = finite(drive_p, "GP drive")
    drive_n = finite(drive_n, "GN drive")
    if not time.shape == drive_p.shape == drive_n.shape:
        raise ValueError("time and drives differ in length")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the judged span lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    p = np.concatenate((value_at(time, drive_p, [start]), drive_p[inside],
                        value_at(time, drive_p, [stop])))
    n = np.concatenate((value_at(time, drive_n, [start]), drive_n[inside],
                        value_at(time, drive_n, [stop])))
    if (p[0] > n[0]) == (p[-1] > n[-1]):
        raise ValueError("the same switch leads at both ends of the span: no transition")
    # Where the drives cross, the larger one turns a corner between samples
    meet = crossings(t, p - n)
    order = np.argsort(np.concatenate((t, meet)), kind="stable")
    p = np.concatenate((p, np.interp(meet, t, p)))[order]
    n = np.concatenate((n, np.interp(meet, t, n)))[order]
    t = np.concatenate((t, meet))[order]
    larger = np.maximum(p, n)
    step = np.diff(t)
    first, second = larger[:-1], larger[1:]
    under = np.where((first < 0) & (second < 0), step, 0.0)
    crossing = (first < 0) != (second < 0)
    negative = np.where(first < 0, first, second)
    positive = np.where(first < 0, second, first)
    with np.errstate(divide="ignore", invalid="ignore"):
        part = np.where(crossing, step * -negative / (positive - negative), 0.0)
    return float(larger.min()), float(np.sum(under + part))


def worst_conduction(time, drive_p, drive_n, spans):
    """Lowest larger drive and longest time both are off, over several spans."""
    if not spans:
        raise ValueError("no span to judge")
    figures = [switch_conduction(time, drive_p, drive_n, start, stop)
               for start, stop in spans]
    return min(low for low, _ in figures), max(off for _, off in figures)


# ----------------------------------------------------------------------------
# Function with rotation
# ----------------------------------------------------------------------------
def judge_cycles(codes, falls, observed, currents, switch_crossings, span_start,
                 window=5e-9, band=0.5):
    """Wrong cycles of a rotating run.

    codes are the codes played after reset, falls the CLK falling edge at which
    each code's selection is taken, observed the elements seen steered to OUTP
    at the end of each cycle, currents the settled differential current then,
    and switch_crossings every time at which a switch pair's gates crossed
    after span_start. A cycle is wrong when its selection is not the rule's,
    when its current is more than band LSB off the line through the codes 0
    and 64 of the same run, or when a crossing falls in it outside the window
    after its falling edge.
    """
    count = len(codes)
    falls = finite(falls, "falling edges")
    currents = finite(currents, "currents")
    if not (falls.size == len(observed) == currents.size == count):
        raise ValueError("codes, edges, selections and currents differ in number")
    if np.any(np.diff(falls) <= 0) or span_start > falls[0]:
        raise ValueError("falling edges out of order")
    try:
        zero = [selection.clamp(code) for code in codes].index(0)
        full = [selection.clamp(code) for code in codes].index(selection.ELEMENTS)
    except ValueError:
        raise ValueError("the run has no code 0 or no code 64") from None
    lsb = (currents[full] - currents[zero]) / selection.ELEMENTS
    if not lsb > 0:
        raise ValueError("code 64 does not lie above code 0")

    expected = selection.selections(codes)
    line = currents[zero] + lsb * np.array([selection.clamp(code) for code in codes])
    error = (currents - line) / lsb

    wrong = set()
    reasons = []
    for k in range(count):
        if set(observed[k]) != set(expected[k]):
            wrong.add(k)
            reasons.append(f"cycle {k}: selection differs in elements "
                           f"{sorted(set(observed[k]) ^ set(expected[k]))}")
        if abs(error[k]) > band:
            wrong.add(k)
            reasons.append(f"cycle {k}: current {error[k]:+.3f} LSB off the line")
    for when in np.asarray(switch_crossings, dtype=float):
        if when < span_start:
            continue
        k = int(np.searchsorted(falls, when, side="right")) - 1
        if k < 0 or when > falls[k] + window:
            cycle = max(k, 0)
            wrong.add(cycle)
            reasons.append(f"cycle {cycle}: a switch pair crossed at {when * 1e9:.2f} ns")
    return {
        "wrong_cycles": len(wrong),
        "worst_lsb": float(np.max(np.abs(error))),
        "lsb": float(lsb),
        "reasons": reasons,
    }


# ----------------------------------------------------------------------------
# Noise contributions
# ----------------------------------------------------------------------------
def noise_sources(text):
    """Band-integrated output noise of each source, from ngspice's noise2 plot.

    text is 'print all' of the plot of a noise analysis run with one point per
    summary. Lines read 'onoise_total_<device>_<source> = <V rms>'. A device's
    own line and ngspice's single-source input-referred lines are left out,
    because they do not add up to the output total; what is returned adds up
    (in power) to onoise_total, which is checked.
    """
    entries = []
    total = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.rpartition(" = ")
        if not equals:
            raise ValueError(f"line {number}: no 'name = value'")
        name = name.strip()
        try:
            volts = float(value)
        except ValueError:
            raise ValueError(f"line {number}: '{value.strip()}' is not a number") from None
        if not np.isfinite(volts) or volts < 0:
            raise ValueError(f"line {number}: {volts}")
        if name == "onoise_total":
            total = volts
        elif name.startswith("onoise_total_"):
            entries.append((name[len("onoise_total_"):], volts))
    if total is None:
        raise ValueError("no onoise_total")
    heads = {name[:i] for name, _ in entries for i, c in enumerate(name) if c == "_"}
    leaves = [(name, volts) for name, volts in entries if name not in heads]
    power = sum(volts ** 2 for _, volts in leaves)
    if not np.isclose(np.sqrt(power), total, rtol=0.01, atol=0):
        raise ValueError(f"sources add up to {np.sqrt(power):.4g} V, not {total:.4g} V")
    return total, leaves


def noise_groups(leaves, groups):
    """RMS of the sources under each group, matched by the first pattern found.

    groups is a list of (group, substring) pairs; the first substring found in
    a source's name decides its group, and unmatched sources go to 'other'.
    """
    power = {}
    for name, volts in leaves:
        group = next((g for g, pattern in groups if pattern in name), "other")
        power[group] = power.get(group, 0.0) + volts ** 2
    return {group: float(np.sqrt(value)) for group, value in power.items()}
