# ============================================================================
# dwa.py   reference data weighted averaging selection rule
# ============================================================================

ELEMENTS = 64


def clamp(code):
    if code < 0:
        raise ValueError(f"negative code {code}")
    return min(code, ELEMENTS)


def selections(codes, freeze=False, pointer=0):
    """Element sets (numbered from 1) that each code selects, in order."""
    chosen = []
    for code in codes:
        count = clamp(code)
        chosen.append(frozenset((pointer + j) % ELEMENTS + 1 for j in range(count)))
        if not freeze:
            pointer = (pointer + count) % ELEMENTS
    return chosen
