# ============================================================================
# transfer.py   element currents, static transfer curve and INL
# ============================================================================

import numpy as np

from model.selection import ELEMENTS

LEVELS = ELEMENTS + 1


def finite(values, what):
    """values as a float array, which must be non-empty and finite."""
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{what}: empty or not finite")
    return array


# ----------------------------------------------------------------------------
# Elements
# ----------------------------------------------------------------------------
class Elements:
    """The 64 elements as I_k(V) = I_mean (1 + e_k) + g_k (V - V_k).

    current holds each element's current measured with its output at the
    voltage measured_at, and conductance its output conductance there, both
    from the element's own drain track in a static operating point.
    """

    def __init__(self, current, conductance, measured_at):
        self.current = finite(current, "element currents")
        self.conductance = finite(conductance, "output conductances")
        self.measured_at = finite(measured_at, "measuring voltages")
        if not (self.current.shape == self.conductance.shape == self.measured_at.shape
                == (ELEMENTS,)):
            raise ValueError(f"element data must hold {ELEMENTS} values each")
        if not np.all(self.current > 0):
            raise ValueError("element currents must be positive")
        if np.any(self.conductance < 0):
            raise ValueError("an output conductance is negative")

    @property
    def mean(self):
        return float(self.current.mean())

    @property
    def errors(self):
        return self.current / self.mean - 1

    def shuffled(self, order):
        """The same elements with their currents taken in another order."""
        order = np.asarray(order)
        if sorted(order.tolist()) != list(range(ELEMENTS)):
            raise ValueError("order is not a permutation of the elements")
        return Elements(self.current[order], self.conductance, self.measured_at)


# ----------------------------------------------------------------------------
# Output side
# ----------------------------------------------------------------------------
def side_current(elements, chosen, supply, load):
    """Current of the elements `chosen` (a boolean mask) into one load.

    The output sits at V = supply - load * I, and I = sum over the chosen
    elements of I_k + g_k (V - V_k), which is solved for I.
    """
    chosen = np.asarray(chosen, dtype=bool)
    if chosen.shape != (ELEMENTS,):
        raise ValueError(f"the mask must hold {ELEMENTS} values")
    if not load > 0:
        raise ValueError("load resistance is not positive")
    offset = np.sum((elements.current + elements.conductance * (supply - elements.measured_at))[chosen])
    conductance = np.sum(elements.conductance[chosen])
    return float(offset / (1 + load * conductance))


def curve(elements, supply_p, supply_n, load_p, load_n):
    """Differential current I(OUTP) - I(OUTN) at codes 0 to 64, thermometer from element 1."""
    levels = []
    for code in range(LEVELS):
        chosen = np.arange(ELEMENTS) < code
        levels.append(side_current(elements, chosen, supply_p, load_p)
                      - side_current(elements, ~chosen, supply_n, load_n))
    return np.array(levels)


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------
def inl(levels):
    """End-point INL in LSB at each of the 65 codes, LSB = (I(64) - I(0)) / 64."""
    levels = finite(levels, "levels")
    if levels.shape != (LEVELS,):
        raise ValueError(f"levels: {levels.size} values, not {LEVELS}")
    lsb = (levels[-1] - levels[0]) / ELEMENTS
    if not lsb > 0:
        raise ValueError("levels: code 64 does not lie above code 0")
    return (levels - levels[0]) / lsb - np.arange(LEVELS)


def largest_gap(first, second):
    """(gap, code) of the largest |first - second| over the codes."""
    difference = np.abs(finite(first, "first INL") - finite(second, "second INL"))
    if difference.shape != (LEVELS,):
        raise ValueError(f"INL must hold {LEVELS} values")
    code = int(np.argmax(difference))
    return float(difference[code]), code
