"""Trim-code search on a reference whose output rises with the code."""

import math
import numbers


def _millivolts(value, code):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"measure returned {value!r} for code {code}")
    return float(value)


def from_table(values_by_code):
    """A measure function over a table, as a dict {code: mV} or a list indexed by code."""
    if isinstance(values_by_code, dict):
        table = dict(values_by_code)
    else:
        table = dict(enumerate(values_by_code))

    def measure(code):
        if code not in table:
            raise ValueError(f"code {code} is not in the table")
        return table[code]

    return measure


def search_code(measure, target_mv=750.0, bits=5):
    """Return (code, vref_mv) of the code nearest the target.

    A successive-approximation pass from the MSB finds the highest code at or
    below the target, and then that code and its neighbours are compared.
    A tie goes to the lower code. The curve must rise with the code, and a
    carry that steps down can leave the result one step from the nearest code.
    A target more than one end step beyond code 0 or the top code raises
    ValueError, because the trim range does not reach it. A falling curve
    drives the search to an end code, where it raises the same way.
    """
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")
    if isinstance(target_mv, bool) or not isinstance(target_mv, numbers.Real) or not math.isfinite(target_mv):
        raise ValueError(f"target must be a finite number of mV, got {target_mv!r}")
    target = float(target_mv)
    top = (1 << bits) - 1
    seen = {}

    def read(code):
        if code not in seen:
            seen[code] = _millivolts(measure(code), code)
        return seen[code]

    # successive approximation
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if read(trial) <= target:
            code = trial

    # range ends
    if code == 0 and target < read(0) - abs(read(1) - read(0)):
        raise ValueError(f"target {target} mV lies more than one step below code 0 ({read(0):.3f} mV)")
    if code == top and target > read(top) + abs(read(top) - read(top - 1)):
        raise ValueError(f"target {target} mV lies more than one step above code {top} ({read(top):.3f} mV)")

    # neighbours
    candidates = [c for c in (code - 1, code, code + 1) if 0 <= c <= top]
    best = min(candidates, key=lambda c: (abs(read(c) - target), c))
    return best, read(best)
