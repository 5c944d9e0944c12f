# ============================================================================
# selection.py   element selection with and without DWA
# ============================================================================

ELEMENTS = 64


def clamp(code):
    if code < 0:
        raise ValueError(f"negative code {code}")
    return min(code, ELEMENTS)


def run_from(pointer, count):
    """The `count` elements (numbered from 1) that follow `pointer` circularly."""
    return frozenset((pointer + j) % ELEMENTS + 1 for j in range(count))


def selections(codes, freeze=False, pointer=0):
    """Element sets that each code selects, in order, with DWA unless frozen."""
    selector = Selector(pointer)
    return [selector.clock(code, freeze) for code in codes]


def pointers(codes, freeze=False, pointer=0):
    """The first element (from 0) of each code's run, as selections() takes it."""
    selector, starts = Selector(pointer), []
    for code in codes:
        starts.append(selector.pointer)
        selector.clock(code, freeze)
    return starts


def thermometer(codes):
    """Fixed thermometer selection from element 1, the DAC without DWA."""
    return selections(codes, freeze=True)


# ----------------------------------------------------------------------------
# Clocked rule
# ----------------------------------------------------------------------------
class Selector:
    """The registers of the select logic, one rising clock edge a call.

    Reset clears the pointer and the selection at once, as the asynchronous
    reset of the flip-flops does. A clock edge registers the run of
    clamp(code) elements from the pointer and, unless freeze is high, moves
    the pointer on by clamp(code) modulo 64.
    """

    def __init__(self, pointer=0):
        self.reset()
        self.pointer = pointer

    def reset(self):
        self.pointer = 0
        self.selected = frozenset()

    def clock(self, code, freeze):
        count = clamp(code)
        self.selected = run_from(self.pointer, count)
        if not freeze:
            self.pointer = (self.pointer + count) % ELEMENTS
        return self.selected

    def word(self):
        """The select word as an integer, element 1 in bit 0."""
        return sum(1 << (element - 1) for element in self.selected)
