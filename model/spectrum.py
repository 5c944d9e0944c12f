# ============================================================================
# spectrum.py   noise-shaped sine, element selection, in-band error
# ============================================================================

import numpy as np

from model import selection
from model.noise import BAND_HZ

CLOCK_HZ = 5.12e6
FULL_SCALE = selection.ELEMENTS / 2    # sine amplitude of 0 dBFS, in codes


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
def coherent_sine(length, cycles, amplitude_dbfs=-6.0):
    """A sine of `cycles` whole periods over `length` clocks, in codes about 32."""
    if cycles <= 0 or np.gcd(cycles, length) != 1:
        raise ValueError("cycles must be positive and prime to the length")
    amplitude = FULL_SCALE * 10 ** (amplitude_dbfs / 20)
    return FULL_SCALE + amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length)


def noise_shaped(signal):
    """65-level codes of a second-order error-feedback quantiser.

    y[n] = Q(x[n] - 2 e[n-1] + e[n-2]) with e = y - (the quantiser's input),
    so y = x + (1 - z^-1)^2 e. The codes are clamped to 0 to 64, and a clamp
    fails the run, because it would no longer be the shaper's output.
    """
    codes = np.empty(len(signal), dtype=int)
    last, before = 0.0, 0.0
    for n, value in enumerate(np.asarray(signal, dtype=float)):
        wanted = value - 2 * last + before
        code = int(np.round(wanted))
        if not 0 <= code <= selection.ELEMENTS:
            raise ValueError(f"the shaper overloads at sample {n}")
        codes[n] = code
        before, last = last, code - wanted
    return codes


# ----------------------------------------------------------------------------
# Mismatch error
# ----------------------------------------------------------------------------
def mismatch_error(codes, errors, rotate):
    """Differential error, in units of the mean element, of each code.

    An element k steered to OUTP adds its error e_k and one steered to OUTN
    takes it away, so a code that selects the set S gives 2 sum(e_S) - sum(e),
    which is 2 sum(e_S) for errors taken about their mean.
    Each set is a circular run, summed from a running sum of the errors.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (selection.ELEMENTS,) or not np.all(np.isfinite(errors)):
        raise ValueError(f"errors must be {selection.ELEMENTS} finite values")
    # A common error of every element is a gain error and no mismatch.
    errors = errors - errors.mean()
    counts = np.array([selection.clamp(code) for code in codes], dtype=int)
    starts = np.array(selection.pointers(codes, freeze=not rotate), dtype=int)
    running = np.concatenate(([0.0], np.cumsum(np.tile(errors, 2))))
    sums = running[starts + counts] - running[starts]
    return 2 * sums


def inband_power(signal, clock_hz=CLOCK_HZ, band=BAND_HZ):
    """Power of a sequence within the band, from its Hann-windowed spectrum.

    The window's noise bandwidth (1.5 bins) is divided out, so a tone of
    amplitude A inside the band reads A^2 / 2 and white noise its share of
    the total power. Bins whose centre lies inside the band are summed.
    """
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or signal.size < 16 or not np.all(np.isfinite(signal)):
        raise ValueError("the sequence is too short or not finite")
    length = signal.size
    window = np.hanning(length + 1)[:-1]
    spectrum = np.fft.rfft((signal - signal.mean()) * window)
    power = 2 * np.abs(spectrum) ** 2 / (length * np.sum(window ** 2))
    frequency = np.arange(power.size) * clock_hz / length
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not np.any(inside):
        raise ValueError("no bin lies inside the band")
    return float(np.sum(power[inside]))


def selection_gain_db(codes, errors):
    """In-band mismatch error power of thermometer selection over that with DWA."""
    fixed = inband_power(mismatch_error(codes, errors, rotate=False))
    rotated = inband_power(mismatch_error(codes, errors, rotate=True))
    if not (fixed > 0 and rotated > 0):
        raise ValueError("no in-band error with or without DWA, so no ratio")
    return float(10 * np.log10(fixed / rotated))


def dwa_gain_db(errors, length=1 << 16, cycles=13, amplitude_dbfs=-6.0):
    """The DWA gain on a noise-shaped sine of `cycles` periods over `length` clocks."""
    codes = noise_shaped(coherent_sine(length, cycles, amplitude_dbfs))
    return selection_gain_db(codes, errors)
