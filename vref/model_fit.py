"""Parameters of the Verilog-A model (model/vref.va) from block runs, temperatures in C."""

import math
import numbers

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5
CELSIUS_ZERO = 273.15
TNOM_C = 27.0
VDD_NOM = 3.3
SWITCHES = 5

# largest residual that each fit accepts
VBE_TOLERANCE_V = 0.5e-3
DVBE_TOLERANCE_V = 0.3e-3
OFFSET_TOLERANCE_V = 0.3e-3
RESISTOR_TOLERANCE = 1e-3
SWITCH_TOLERANCE = 0.01


def thermal_voltage(temps_c):
    return BOLTZMANN_OVER_Q * (np.asarray(temps_c, dtype=float) + CELSIUS_ZERO)


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _array(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds a value that is not a number") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be a flat sequence")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or an infinite value")
    return array


def _curve(temps_c, values, least, name):
    """Checked arrays of one curve over temperature."""
    temps = _array(temps_c, "temperatures")
    volts = _array(values, name)
    if len(temps) != len(volts):
        raise ValueError(f"{len(temps)} temperatures against {len(volts)} values of {name}")
    if len(temps) < least:
        raise ValueError(f"{name} needs at least {least} points, got {len(temps)}")
    if np.any(np.diff(temps) <= 0):
        raise ValueError("temperatures must be strictly increasing")
    if temps[0] <= -CELSIUS_ZERO:
        raise ValueError(f"temperature {temps[0]} C lies at or below absolute zero")
    return temps, volts


def _residual(fitted, values, tolerance, name, unit="V"):
    worst = float(np.max(np.abs(fitted - values)))
    if worst > tolerance:
        raise ValueError(f"{name} departs from the model's form by {worst:.3g} {unit} (at most {tolerance:.3g})")
    return worst


# VBE1

def vbe_curve(parameters, temps_c, tnom_c=TNOM_C):
    """VBE(T) = vg0 - (vg0 - vbe0) T/T0 - eta VT ln(T/T0)."""
    ratio = (np.asarray(temps_c, dtype=float) + CELSIUS_ZERO) / (tnom_c + CELSIUS_ZERO)
    vg0, vbe0, eta = parameters["vg0"], parameters["vbe0"], parameters["eta"]
    return vg0 - (vg0 - vbe0) * ratio - eta * thermal_voltage(temps_c) * np.log(ratio)


def fit_vbe(temps_c, vbe, tnom_c=TNOM_C, tolerance=VBE_TOLERANCE_V):
    """vg0, vbe0 and eta by linear least squares; the form is linear in all three."""
    temps, volts = _curve(temps_c, vbe, 4, "VBE")
    if np.any(volts <= 0.2) or np.any(volts >= 1.2):
        raise ValueError("VBE lies outside 0.2 to 1.2 V: not a conducting junction")
    ratio = (temps + CELSIUS_ZERO) / (tnom_c + CELSIUS_ZERO)
    basis = np.column_stack([1 - ratio, ratio, -thermal_voltage(temps) * np.log(ratio)])
    solution = np.linalg.lstsq(basis, volts, rcond=None)[0]
    parameters = dict(zip(("vg0", "vbe0", "eta"), map(float, solution)))
    _residual(vbe_curve(parameters, temps, tnom_c), volts, tolerance, "VBE")
    return parameters


# dVBE

def dvbe_curve(parameters, temps_c, tnom_c=TNOM_C):
    """dVBE = VT ln(neff), with ln(neff) = ln(neff0) + neff_tc (T/T0 - 1)."""
    ratio = (np.asarray(temps_c, dtype=float) + CELSIUS_ZERO) / (tnom_c + CELSIUS_ZERO)
    return thermal_voltage(temps_c) * (np.log(parameters["neff0"]) + parameters["neff_tc"] * (ratio - 1))


def fit_dvbe(temps_c, dvbe, tnom_c=TNOM_C, tolerance=DVBE_TOLERANCE_V):
    """neff0 and neff_tc, weighted by VT so that the residual is in volts."""
    temps, volts = _curve(temps_c, dvbe, 3, "dVBE")
    if np.any(volts <= 0) or np.any(volts >= 0.3):
        raise ValueError("dVBE lies outside 0 to 300 mV: the core is not running")
    thermal = thermal_voltage(temps)
    ratio = (temps + CELSIUS_ZERO) / (tnom_c + CELSIUS_ZERO)
    basis = np.column_stack([thermal, thermal * (ratio - 1)])
    log_ratio, slope = np.linalg.lstsq(basis, volts, rcond=None)[0]
    parameters = {"neff0": float(np.exp(log_ratio)), "neff_tc": float(slope)}
    _residual(dvbe_curve(parameters, temps, tnom_c), volts, tolerance, "dVBE")
    return parameters


# amplifier offset

def fit_offset(temps_c, offset, tnom_c=TNOM_C, tolerance=OFFSET_TOLERANCE_V):
    """vos0 at tnom and its slope vos_tc in V/K, from vb less vbe1."""
    temps, volts = _curve(temps_c, offset, 3, "offset")
    if np.any(np.abs(volts) >= 0.05):
        raise ValueError("the amplifier offset exceeds 50 mV: the loop is not closed")
    slope, value = np.polyfit(temps - tnom_c, volts, 1)
    parameters = {"vos0": float(value), "vos_tc": float(slope)}
    _residual(value + slope * (temps - tnom_c), volts, tolerance, "offset")
    return parameters


def fit_offset_supply(vdd, offset):
    """vos_vdd in V/V, the slope of the offset over the supply."""
    supplies = _array(vdd, "supply")
    volts = _array(offset, "offset")
    if len(supplies) != len(volts) or len(supplies) < 2:
        raise ValueError("the supply fit needs at least 2 supplies with one offset each")
    if np.ptp(supplies) < 0.1:
        raise ValueError("the supplies must span at least 0.1 V")
    if np.any(np.abs(volts) >= 0.05):
        raise ValueError("the amplifier offset exceeds 50 mV: the loop is not closed")
    return {"vos_vdd": float(np.polyfit(supplies, volts, 1)[0])}


# resistor unit and trim switches

def _quadratic(points, values, centre, tolerance, name):
    """value, first and second relative slope of a positive quantity about centre."""
    if np.any(values <= 0):
        raise ValueError(f"a {name} is zero or negative")
    square, slope, value = np.polyfit(points - centre, values, 2)
    fitted = value + slope * (points - centre) + square * (points - centre) ** 2
    _residual(fitted / values, np.ones_like(values), tolerance, name, unit="of its value")
    return float(value), float(slope / value), float(square / value)


def fit_resistor(temps_c, ohms, tnom_c=TNOM_C, tolerance=RESISTOR_TOLERANCE):
    """ru0 at tnom with ru_tc1 and ru_tc2 (per K and per K squared)."""
    temps, values = _curve(temps_c, ohms, 4, "resistance")
    value, slope, square = _quadratic(temps, values, tnom_c, tolerance, "resistance")
    return {"ru0": value, "ru_tc1": slope, "ru_tc2": square}


def fit_switches(temps_c, ohms, supplies, ohms_by_supply, tnom_c=TNOM_C, vdd_nom=VDD_NOM,
                 tolerance=SWITCH_TOLERANCE):
    """ron0 to ron4 at tnom and vdd_nom, with common slopes over temperature and supply.

    ohms holds one row per temperature at vdd_nom and ohms_by_supply one row per
    supply at tnom, each with a column per switch from bit 0. The gates sit at
    vdda, so the on-resistance falls as the supply rises.
    """
    temps = _array(temps_c, "temperatures")
    supplies = _array(supplies, "supplies")
    tables = []
    for rows, points, label in ((ohms, temps, "temperature"), (ohms_by_supply, supplies, "supply")):
        try:
            table = np.asarray(rows, dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"the switch table by {label} holds a value that is not a number") from None
        if table.ndim != 2 or table.shape != (len(points), SWITCHES) or len(points) < 4:
            raise ValueError(f"the switch table by {label} must have at least 4 rows, one per point, "
                             f"and {SWITCHES} columns")
        if not np.all(np.isfinite(table)):
            raise ValueError(f"the switch table by {label} holds NaN or an infinite value")
        if np.any(np.diff(points) <= 0):
            raise ValueError(f"the switch {label} points must be strictly increasing")
        tables.append(table)
    by_temp, by_supply = tables

    parameters = {}
    for bit in range(SWITCHES):
        parameters[f"ron{bit}"] = _quadratic(temps, by_temp[:, bit], tnom_c, tolerance, "switch resistance")[0]
    _, parameters["ron_tc1"], parameters["ron_tc2"] = _quadratic(temps, by_temp.sum(axis=1), tnom_c, tolerance,
                                                                 "switch resistance")
    _, parameters["ron_vdd1"], parameters["ron_vdd2"] = _quadratic(supplies, by_supply.sum(axis=1), vdd_nom,
                                                                   tolerance, "switch resistance")
    return parameters


# test buffer

def fit_buffer(levels, offsets, reference=0.75):
    """buf_offset at the reference input level and buf_slope, from two or more levels."""
    inputs = _array(levels, "buffer input levels")
    volts = _array(offsets, "buffer offsets")
    if len(inputs) != len(volts) or len(inputs) < 2:
        raise ValueError("the buffer fit needs at least 2 input levels with one offset each")
    if np.ptp(inputs) < 0.02:
        raise ValueError("the buffer input levels must lie at least 20 mV apart")
    if np.any(np.abs(volts) >= 0.1):
        raise ValueError("a buffer offset exceeds 100 mV: the buffer is not following")
    slope, intercept = np.polyfit(inputs, volts, 1)
    return {"buf_offset": float(intercept + slope * reference), "buf_slope": float(slope)}


# core

def fit_core(temps_c, vbe1, vb, ptat, tnom_c=TNOM_C):
    """VBE1, dVBE and offset parameters from the core's nodes over temperature."""
    temps = _array(temps_c, "temperatures")
    base = _array(vbe1, "vbe1")
    amplifier = _array(vb, "vb")
    second = _array(ptat, "ptat")
    if not len(temps) == len(base) == len(amplifier) == len(second):
        raise ValueError("vbe1, vb and ptat must have one value per temperature")
    return (fit_vbe(temps, base, tnom_c) | fit_dvbe(temps, base - second, tnom_c)
            | fit_offset(temps, amplifier - base, tnom_c))


def core_at_tnom(vbe1, vb, ptat, tnom_c=TNOM_C):
    """vbe0, neff0 and vos0 from the core's nodes at tnom alone.

    The slopes over temperature are left out, since they do not act at tnom.
    """
    base = _number(vbe1, "vbe1")
    amplifier = _number(vb, "vb")
    second = _number(ptat, "ptat")
    if not 0.2 < base < 1.2:
        raise ValueError(f"vbe1 of {base} V is not a conducting junction")
    dvbe = base - second
    if not 0 < dvbe < 0.3:
        raise ValueError(f"dVBE of {1e3 * dvbe:.1f} mV: the core is not running")
    if abs(amplifier - base) >= 0.05:
        raise ValueError("the amplifier offset exceeds 50 mV: the loop is not closed")
    return {"vbe0": base, "neff0": float(np.exp(dvbe / thermal_voltage(tnom_c))), "vos0": amplifier - base}


# model card

def model_card(name, parameters, module="vref"):
    """The .model line of the compiled module with every parameter given."""
    if not parameters:
        raise ValueError("no parameters for the model card")
    words = []
    for key, value in sorted(parameters.items()):
        words.append(f"{key}={_number(value, key):.10g}")
    lines = [f".model {name} {module}"]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    return "\n".join(lines)
