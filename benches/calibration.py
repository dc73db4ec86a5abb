"""The controller's calibration sequence, written against a decision callback."""

CODE_CENTRE = 16
CODE_BITS = 5
CODE_TOP = (1 << CODE_BITS) - 1


class SearchError(RuntimeError):
    pass


def search(decide, swapped):
    """One successive-approximation search as rtl/tomtrip_cal.sv runs it.

    decide(code, swapped) returns True when the comparator says hot (cmp_logic high).
    Straight: keep the trial bit on hot. Swapped: keep it on cold.
    """
    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        hot = decide(trial, swapped)
        if hot != swapped:
            code = trial
    return code


def apply_code(straight, swapped):
    """Applied code and fault flag: 16 + floor((s - w) / 2), or 16 when a search ends on a rail."""
    if straight in (0, CODE_TOP) or swapped in (0, CODE_TOP):
        return CODE_CENTRE, True
    return (straight + 2 * CODE_CENTRE - swapped) >> 1, False


def calibrate(decide):
    """Straight search, swapped search, applied code. Returns (s, w, code, fault)."""
    straight = search(decide, swapped=False)
    swapped = search(decide, swapped=True)
    code, fault = apply_code(straight, swapped)
    return straight, swapped, code, fault
