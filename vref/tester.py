"""The production tester's trim procedure at 27 C."""

import math
import numbers
from dataclasses import dataclass

from vref import trim

TARGET_MV = 750.0
BITS = 5

# VBE1 at 27 C lies within 661 to 675 mV over the three process corners and 30
# mismatch samples (tester bench), so the window leaves about 40 mV, some 20 K,
# on either side.
VBE1_WINDOW_MV = (620.0, 720.0)


class Rejected(Exception):
    """The die fails a screen of the procedure and is binned out."""


class GarbledReading(ValueError):
    """A reading that is not a finite number of millivolts."""


@dataclass(frozen=True)
class Result:
    code: int
    vref_mv: float
    vbe1_mv: float


def _checked(read, channel, code):
    value = read(channel, code)
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise GarbledReading(f"reading of {channel} at code {code} is {value!r}")
    return float(value)


def run(read, target_mv=TARGET_MV, bits=BITS, window_mv=VBE1_WINDOW_MV):
    """Trim one die and return its code, its Vref reading and its VBE1 reading.

    read(channel, code) returns atest in mV with the buffer on, the channel
    ("vbe1" or "vref") selected and the trim code applied, 15 us or more after
    the select. The tester first reads VBE1 at the default code. VBE1 at 27 C
    only shows that the core runs: a die whose VBE1 lies outside window_mv has
    a dead core (near 0 V), a core parked with both diodes nearly off, or a
    broken test path, and is rejected before any trim. VBE1 is not used as a
    temperature, because its spread over process is worth several kelvin.

    The tester then selects Vref and searches the code with vref.trim, which
    keeps the code whose reading is nearest the target (a tie goes to the lower
    code). The reading includes the buffer offset, so the trimmed Vref carries
    it. A die whose Vref lies beyond the trim range is rejected.
    """
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")
    if isinstance(target_mv, bool) or not isinstance(target_mv, numbers.Real) or not math.isfinite(target_mv):
        raise ValueError(f"target must be a finite number of mV, got {target_mv!r}")
    low, high = window_mv
    if not low < high:
        raise ValueError(f"the VBE1 window {window_mv} is empty")

    # core check at the untrimmed default, the middle code
    vbe1 = _checked(read, "vbe1", 1 << (bits - 1))
    if not low <= vbe1 <= high:
        raise Rejected(f"VBE1 reads {vbe1:.1f} mV, outside {low:g} to {high:g} mV: the core is not running")

    # trim search
    try:
        code, vref = trim.search_code(lambda code: _checked(read, "vref", code), target_mv, bits)
    except GarbledReading:
        raise
    except ValueError as error:
        raise Rejected(f"Vref cannot be trimmed to {target_mv} mV: {error}") from error
    return Result(code, vref, vbe1)
