"""The production tester's procedures: the trim at 27 C and the die temperature."""

import math
import numbers
from dataclasses import dataclass

from vref import trim
from vref.model_fit import BOLTZMANN_OVER_Q, CELSIUS_ZERO

TARGET_MV = 750.0
BITS = 5

# VBE1 at 27 C reads 632 to 641 mV through the buffer over the three process
# corners and 30 mismatch samples (dietemp and tester benches, extracted core of
# the third cut), so the window leaves more than 40 mV, some 30 K, on either
# side.
VBE1_WINDOW_MV = (590.0, 690.0)


class Rejected(Exception):
    """The die fails a screen of the procedure and is binned out."""


class GarbledReading(ValueError):
    """A reading that is not a finite number of millivolts."""


@dataclass(frozen=True)
class Result:
    code: int
    vref_mv: float
    vbe1_mv: float


def _finite(value):
    return not isinstance(value, bool) and isinstance(value, numbers.Real) and math.isfinite(value)


def _millivolts(value, what):
    if not _finite(value):
        raise GarbledReading(f"{what} is {value!r}")
    return float(value)


def _checked(read, channel, code):
    return _millivolts(read(channel, code), f"reading of {channel} at code {code}")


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
    if not _finite(target_mv):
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


# die temperature

CALIBRATION_C = 27.0

# neff_tc of the model bench's dVBE fit at tt, from `signoff sim
# signoff/vref.toml model --corner tt` on the extracted core of the third cut
# (neff0 21.106, residual 0.062 mV). A tester does not know a die's corner, so
# every die takes the typical value.
CURVATURE = 0.18185
CURVATURE_LIMIT = 0.5

# N read 19.6 to 23.0 over the die-temperature bench's 30 samples at tt (sigma
# 4.1%, mostly Q1's eight units), so 15 to 30 lies beyond six sigma. Such a
# die reads dVBE within 53 to 119 mV over -40 to 125 C, and the dVBE window
# leaves some 20 K beyond either end.
RATIO_WINDOW = (15.0, 30.0)
DVBE_WINDOW_MV = (45.0, 130.0)


@dataclass(frozen=True)
class Calibration:
    temp_c: float
    log_ratio: float
    curvature: float


def _argument(value, name):
    if not _finite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _thermal_voltage_mv(temp_c):
    return 1e3 * BOLTZMANN_OVER_Q * (temp_c + CELSIUS_ZERO)


def _dvbe(read, window_mv):
    low, high = window_mv
    if not low < high:
        raise ValueError(f"the dVBE window {window_mv} is empty")
    vbe1 = _millivolts(read("vbe1"), "reading of vbe1")
    ptat = _millivolts(read("ptat"), "reading of ptat")
    dvbe = vbe1 - ptat
    if not low <= dvbe <= high:
        raise Rejected(f"vbe1 less ptat reads {dvbe:.2f} mV, outside {low:g} to {high:g} mV: "
                       "the channels are swapped or the core is not running")
    return dvbe


def calibrate(read, temp_c=CALIBRATION_C, curvature=CURVATURE, window_mv=DVBE_WINDOW_MV):
    """N of one die from its reading at a known temperature.

    read(channel) returns atest in mV with the buffer on and the channel
    ("vbe1" or "ptat") selected. The tester reads vbe1 and then ptat, and
    their difference is dVBE, in which the buffer's offset cancels. At the
    calibration temperature T0 the curvature term is zero, so ln N = dVBE/VT0.
    The curvature c belongs to T0; the design value is the model's, whose fit
    is taken about 27 C.
    """
    temp_c = _argument(temp_c, "the calibration temperature")
    if temp_c <= -CELSIUS_ZERO:
        raise ValueError(f"a calibration at {temp_c} C lies at or below absolute zero")
    curvature = _argument(curvature, "the curvature")
    if abs(curvature) > CURVATURE_LIMIT:
        raise ValueError(f"a curvature of {curvature} lies beyond {CURVATURE_LIMIT} either way")

    dvbe = _dvbe(read, window_mv)
    log_ratio = dvbe / _thermal_voltage_mv(temp_c)
    low, high = RATIO_WINDOW
    if not math.log(low) <= log_ratio <= math.log(high):
        raise Rejected(f"N reads {math.exp(log_ratio):.2f} at {temp_c:g} C, outside {low:g} to {high:g}")
    return Calibration(temp_c, log_ratio, curvature)


def die_temperature(read, calibration, window_mv=DVBE_WINDOW_MV):
    """The die's temperature in C from one reading of vbe1 and ptat.

    With x = T/T0 in kelvin, the reading obeys dVBE/VT0 = x (ln N + c (x - 1)),
    so c x^2 + (ln N - c) x - dVBE/VT0 = 0. The root on the rising branch is
    taken in a form that holds at c = 0 too, where it is the plain PTAT slope
    x = dVBE/dVBE0.
    """
    if not isinstance(calibration, Calibration):
        raise ValueError(f"{calibration!r} is not a calibration")
    dvbe = _dvbe(read, window_mv)
    ratio = dvbe / _thermal_voltage_mv(calibration.temp_c)
    linear = calibration.log_ratio - calibration.curvature
    discriminant = linear ** 2 + 4 * calibration.curvature * ratio
    if discriminant < 0:
        raise Rejected(f"vbe1 less ptat reads {dvbe:.2f} mV, which the fitted form with c = "
                       f"{calibration.curvature:g} reaches at no temperature")
    scale = 2 * ratio / (linear + math.sqrt(discriminant))
    return (calibration.temp_c + CELSIUS_ZERO) * scale - CELSIUS_ZERO
