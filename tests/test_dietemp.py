"""The die-temperature procedure and its bench's figures against readings of known answer."""

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vref import model_fit, tester

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "dietemp.py"
TYPICAL_RATIO = 21.106


def vbe1_mv(temp_c):
    return 652.7 - 1.9 * (temp_c - 27.0)


def dvbe_mv(temp_c, ratio=TYPICAL_RATIO, curvature=tester.CURVATURE):
    return 1e3 * float(model_fit.dvbe_curve({"neff0": ratio, "neff_tc": curvature}, [temp_c])[0])


class Reading:
    """atest in mV for each channel, with the calls that the tester made."""

    def __init__(self, vbe1, ptat):
        self.values, self.calls = {"vbe1": vbe1, "ptat": ptat}, []

    def __call__(self, channel):
        self.calls.append(channel)
        return self.values[channel]


def die(temp_c, ratio=TYPICAL_RATIO, curvature=tester.CURVATURE):
    return Reading(vbe1_mv(temp_c), vbe1_mv(temp_c) - dvbe_mv(temp_c, ratio, curvature))


# known answers

def test_hand_computed_readings():
    # N = 20 and c = 0.2: dVBE is 77.4844 mV at 27 C, 105.0238 at 125 C and 59.2912 at -40 C
    room = Reading(652.7, 575.2156)
    calibration = tester.calibrate(room, curvature=0.2)
    assert math.exp(calibration.log_ratio) == pytest.approx(20.0, rel=1e-5)
    assert tester.die_temperature(Reading(466.5, 361.4762), calibration) == pytest.approx(125.0, abs=0.01)
    assert tester.die_temperature(Reading(780.0, 720.7088), calibration) == pytest.approx(-40.0, abs=0.01)

    # the plain slope reads T0 dVBE/dVBE0 on the same readings
    plain = tester.calibrate(room, curvature=0.0)
    assert tester.die_temperature(Reading(466.5, 361.4762), plain) == pytest.approx(133.679, abs=0.01)
    assert tester.die_temperature(Reading(780.0, 720.7088), plain) == pytest.approx(-43.475, abs=0.01)


@pytest.mark.parametrize("temp", [-40.0, 0.0, 27.0, 85.0, 125.0])
@pytest.mark.parametrize("curvature", [0.0, tester.CURVATURE, 0.45, -0.3])
@pytest.mark.parametrize("ratio", [16.0, TYPICAL_RATIO, 28.0])
def test_fitted_form_comes_back(ratio, curvature, temp):
    calibration = tester.calibrate(die(27.0, ratio, curvature), curvature=curvature)
    assert calibration == tester.Calibration(27.0, pytest.approx(math.log(ratio), rel=1e-12), curvature)
    assert tester.die_temperature(die(temp, ratio, curvature), calibration) == pytest.approx(temp, abs=1e-6)


def test_calibration_at_another_temperature():
    # T0 is the calibration temperature, so the form is built about 40 C here
    def reading(temp):
        ratio = (temp + model_fit.CELSIUS_ZERO) / (40.0 + model_fit.CELSIUS_ZERO)
        dvbe = 1e3 * model_fit.BOLTZMANN_OVER_Q * (temp + model_fit.CELSIUS_ZERO) * (math.log(22.0) + 0.2 * (ratio - 1))
        return Reading(700.0, 700.0 - dvbe)

    calibration = tester.calibrate(reading(40.0), temp_c=40.0, curvature=0.2)
    assert math.exp(calibration.log_ratio) == pytest.approx(22.0, rel=1e-12)
    assert tester.die_temperature(reading(110.0), calibration) == pytest.approx(110.0, abs=1e-6)


def test_plain_slope_misses_by_the_curvature():
    # the typical curvature read with c = 0 leaves K3's error, a few kelvin each way
    plain = tester.calibrate(die(27.0), curvature=0.0)
    assert tester.die_temperature(die(125.0), plain) - 125.0 == pytest.approx(7.752, abs=0.01)
    assert tester.die_temperature(die(-40.0), plain) + 40.0 == pytest.approx(-3.103, abs=0.01)


def test_vbe1_is_read_before_ptat():
    reading = die(27.0)
    tester.die_temperature(reading, tester.calibrate(reading))
    assert reading.calls == ["vbe1", "ptat", "vbe1", "ptat"]


# screens

@pytest.mark.parametrize("procedure", ["calibrate", "die_temperature"])
def test_swapped_channels_are_rejected(procedure):
    # the same two unequal values in both orders: only vbe1 above ptat is a reading
    calibration = tester.calibrate(Reading(652.7, 573.7))
    read = {"calibrate": tester.calibrate, "die_temperature": lambda read: tester.die_temperature(read, calibration)}
    read[procedure](Reading(652.7, 573.7))
    with pytest.raises(tester.Rejected, match="swapped"):
        read[procedure](Reading(573.7, 652.7))


@pytest.mark.parametrize("vbe1, ptat", [(0.0, 0.0), (420.0, 420.0), (650.0, 640.0)])
def test_core_that_is_not_running_is_rejected(vbe1, ptat):
    with pytest.raises(tester.Rejected, match="not running"):
        tester.calibrate(Reading(vbe1, ptat))
    with pytest.raises(tester.Rejected, match="not running"):
        tester.die_temperature(Reading(vbe1, ptat), tester.calibrate(die(27.0)))


@pytest.mark.parametrize("dvbe, passes", [(44.99, False), (45.0, True), (130.0, True), (130.01, False)])
def test_dvbe_window_edges(dvbe, passes):
    calibration = tester.calibrate(die(27.0))
    if passes:
        assert math.isfinite(tester.die_temperature(Reading(600.0, 600.0 - dvbe), calibration))
    else:
        with pytest.raises(tester.Rejected, match="outside 45 to 130 mV"):
            tester.die_temperature(Reading(600.0, 600.0 - dvbe), calibration)


@pytest.mark.parametrize("ratio, passes", [(14.99, False), (15.01, True), (29.99, True), (30.01, False)])
def test_ratio_window_edges(ratio, passes):
    room = Reading(652.7, 652.7 - dvbe_mv(27.0, ratio))
    if passes:
        assert math.exp(tester.calibrate(room).log_ratio) == pytest.approx(ratio, rel=1e-12)
    else:
        with pytest.raises(tester.Rejected, match="N reads"):
            tester.calibrate(room)


def test_reading_that_the_form_never_reaches_is_rejected():
    # with c < 0 dVBE has a highest value; a wider window lets a reading above it through
    calibration = tester.calibrate(die(27.0, 25.0, -0.5), curvature=-0.5)
    with pytest.raises(tester.Rejected, match="no temperature"):
        tester.die_temperature(Reading(700.0, 480.0), calibration, window_mv=(60.0, 250.0))


# readings and arguments that are not usable

@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "652.7", True, [652.7]])
@pytest.mark.parametrize("channel", ["vbe1", "ptat"])
@pytest.mark.parametrize("procedure", ["calibrate", "die_temperature"])
def test_garbled_reading_fails(procedure, channel, bad):
    reading = die(27.0)
    reading.values[channel] = bad
    with pytest.raises(tester.GarbledReading, match=channel):
        if procedure == "calibrate":
            tester.calibrate(reading)
        else:
            tester.die_temperature(reading, tester.calibrate(die(27.0)))


@pytest.mark.parametrize("channel", ["vbe1", "ptat"])
def test_missing_reading_fails(channel):
    reading = die(85.0)
    del reading.values[channel]
    with pytest.raises(KeyError):
        tester.die_temperature(reading, tester.calibrate(die(27.0)))
    with pytest.raises(KeyError):
        tester.calibrate(reading)


@pytest.mark.parametrize("arguments", [
    {"temp_c": math.nan}, {"temp_c": "27"}, {"temp_c": -273.15}, {"curvature": math.inf}, {"curvature": True},
    {"curvature": 0.51}, {"curvature": -0.51}, {"window_mv": (150.0, 60.0)},
])
def test_garbled_arguments(arguments):
    reading = die(27.0)
    with pytest.raises(ValueError):
        tester.calibrate(reading, **arguments)
    assert reading.calls == []


def test_die_temperature_needs_a_calibration():
    reading = die(85.0)
    with pytest.raises(ValueError, match="calibration"):
        tester.die_temperature(reading, math.log(TYPICAL_RATIO))
    assert reading.calls == []


# the bench's figures

@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("dietemp_bench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_readings(bench, ratio, curvature):
    vbe1 = np.array([vbe1_mv(temp) for temp in bench.TEMPS_C])
    return vbe1, vbe1 - np.array([dvbe_mv(temp, ratio, curvature) for temp in bench.TEMPS_C])


def test_bench_figures_on_the_design_curvature(bench):
    result = bench.figures(*bench_readings(bench, TYPICAL_RATIO, tester.CURVATURE))
    assert result["error_k"] == pytest.approx(0.0, abs=1e-6)
    assert result["error_flat_k"] == pytest.approx(7.752, abs=0.01)
    assert result["error_flat_125_k"] == pytest.approx(7.752, abs=0.01)
    assert result["error_flat_m40_k"] == pytest.approx(-3.103, abs=0.01)
    assert result["c_own"] == pytest.approx(tester.CURVATURE, abs=1e-9)
    assert result["n_cal"] == pytest.approx(TYPICAL_RATIO, rel=1e-9)


def test_bench_figures_on_another_curvature(bench):
    # a die whose own c lies 0.05 above the design's reads high when hot,
    # about 0.40 K for each 0.01 of c at 125 C
    result = bench.figures(*bench_readings(bench, 19.0, tester.CURVATURE + 0.05))
    assert result["c_own"] == pytest.approx(tester.CURVATURE + 0.05, abs=1e-9)
    assert result["error_125_k"] == pytest.approx(2.002, abs=0.01)
    assert result["error_k"] == result["error_125_k"]


def test_bench_rows_are_found_once(bench):
    sweep = np.arange(-40.0, 126.0, 1.0)
    data = {"scale": sweep, "v(atest)": sweep / 10}
    assert list(bench.at_temperatures(data, "vbe1")["v(atest)"]) == pytest.approx([-4.0, 2.7, 8.5, 12.5])
    with pytest.raises(RuntimeError, match="0 points at 27 C"):
        bench.at_temperatures({"scale": sweep[sweep != 27.0], "v(atest)": sweep[sweep != 27.0]}, "vbe1")


# the bench's inputs, in an empty project (the fixture `project` of conftest.py)


def run_bench(folder, environment):
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=folder, env=environment | {"PYTHONPATH": str(ROOT)},
                          capture_output=True, text=True)


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT", "SIGNOFF_VDD"])
def test_bench_without_an_input_fails(project, missing):
    folder, environment = project
    del environment[missing]
    done = run_bench(folder, environment)
    assert done.returncode != 0 and done.stdout == "" and missing in done.stderr


def test_bench_without_the_top_fails(project):
    folder, environment = project
    (folder / "cells" / "vref_top.spice").unlink()
    done = run_bench(folder, environment)
    assert done.returncode != 0 and done.stdout == "" and "vref_top.spice" in done.stderr


@pytest.mark.parametrize("supply", ["", "three", "33"])
def test_bench_with_a_garbled_supply_fails(project, supply):
    folder, environment = project
    done = run_bench(folder, environment | {"SIGNOFF_VDD": supply})
    assert done.returncode != 0 and done.stdout == "" and "SIGNOFF_VDD" in done.stderr


def test_bench_with_empty_inputs_fails(project):
    # empty decks stop ngspice, and so does a missing ngspice
    folder, environment = project
    done = run_bench(folder, environment)
    assert done.returncode != 0 and done.stdout == ""
