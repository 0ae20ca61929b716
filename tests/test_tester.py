"""The tester's procedure against synthetic readings of known answer."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from vref import tester

ROOT = Path(__file__).resolve().parent.parent
LINEAR = [700.0 + 3.2 * code for code in range(32)]


class Die:
    """Readings of one die: VBE1 and a Vref curve by code, both through a buffer offset."""

    def __init__(self, curve=LINEAR, vbe1=635.5, offset=0.0):
        self.curve, self.vbe1, self.offset, self.calls = curve, vbe1, offset, []

    def __call__(self, channel, code):
        self.calls.append((channel, code))
        if channel == "vbe1":
            return self.vbe1 + self.offset
        if channel == "vref":
            return self.curve[code] + self.offset
        raise KeyError(channel)


def test_linear_curve():
    # 15 reads 748.0 and 16 reads 751.2, 16 is nearer
    assert tester.run(Die()) == tester.Result(code=16, vref_mv=751.2, vbe1_mv=635.5)


def test_vbe1_is_read_first_at_the_default_code():
    die = Die()
    tester.run(die)
    assert die.calls[0] == ("vbe1", 16)
    assert all(channel == "vref" for channel, _ in die.calls[1:])
    assert tester.run(Die(curve=LINEAR[:8]), bits=3, target_mv=712.0).code == 4


@pytest.mark.parametrize("target, code", [(749.5, 15), (749.7, 16), (760.0, 19), (758.0, 18)])
def test_nearer_neighbour_wins_either_way(target, code):
    assert tester.run(Die(), target_mv=target).code == code


def test_unequal_steps_in_both_orders():
    # around the carry, 15 to 16 is 1.0 mV; 750.0 sits 0.4 from 16 and 0.6 from 15
    curve = LINEAR[:16] + [value - 2.2 for value in LINEAR[16:]]
    assert curve[15] == pytest.approx(748.0) and curve[16] == pytest.approx(749.0)
    assert tester.run(Die(curve), target_mv=748.4).code == 15
    assert tester.run(Die(curve), target_mv=748.6).code == 16
    # the same steps mirrored: a 1.0 mV step below a 3.2 mV one
    mirrored = [1500.0 - value for value in reversed(curve)]
    assert mirrored[15] == pytest.approx(751.0) and mirrored[16] == pytest.approx(752.0)
    assert tester.run(Die(mirrored), target_mv=751.4).code == 15
    assert tester.run(Die(mirrored), target_mv=751.6).code == 16


@pytest.mark.parametrize("offset, code, vref", [(0.0, 16, 751.2), (3.2, 15, 748.0), (-3.2, 17, 754.4), (-9.6, 19, 760.8)])
def test_buffer_offset_is_trimmed_into_vref(offset, code, vref):
    result = tester.run(Die(offset=offset))
    assert result.code == code
    assert result.vref_mv == pytest.approx(LINEAR[code] + offset)
    assert LINEAR[code] == pytest.approx(vref)


@pytest.mark.parametrize("vbe1", [0.0, 375.0, 560.0, 589.9, 690.1, 900.0])
def test_core_that_is_not_running_is_rejected(vbe1):
    die = Die(vbe1=vbe1)
    with pytest.raises(tester.Rejected, match="VBE1"):
        tester.run(die)
    assert die.calls == [("vbe1", 16)]


@pytest.mark.parametrize("vbe1", [590.0, 610.0, 660.0, 690.0])
def test_window_edges_pass(vbe1):
    assert tester.run(Die(vbe1=vbe1)).vbe1_mv == vbe1


@pytest.mark.parametrize("shift", [-60.0, 60.0])
def test_vref_beyond_the_trim_range_is_rejected(shift):
    with pytest.raises(tester.Rejected, match="trimmed"):
        tester.run(Die(curve=[value + shift for value in LINEAR]))


def test_falling_curve_is_rejected():
    with pytest.raises(tester.Rejected):
        tester.run(Die(curve=LINEAR[::-1]))


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "750.0", True, [750.0]])
@pytest.mark.parametrize("channel", ["vbe1", "vref"])
def test_garbled_reading_fails(bad, channel):
    def read(which, code):
        if which == channel and (channel == "vbe1" or code == 12):
            return bad
        return Die()(which, code)

    with pytest.raises(tester.GarbledReading):
        tester.run(read)


def test_missing_reading_fails():
    table = dict(enumerate(LINEAR))
    del table[14]

    def read(channel, code):
        return 635.5 if channel == "vbe1" else table[code]

    with pytest.raises(KeyError):
        tester.run(read)


def test_reading_that_fails_passes_its_error_on():
    def read(channel, code):
        raise RuntimeError("simulation failed")

    with pytest.raises(RuntimeError, match="simulation failed"):
        tester.run(read)


@pytest.mark.parametrize("arguments", [
    {"target_mv": math.nan}, {"target_mv": "750"}, {"bits": 0}, {"bits": 2.5}, {"bits": True},
    {"window_mv": (690.0, 590.0)},
])
def test_garbled_arguments(arguments):
    die = Die()
    with pytest.raises(ValueError):
        tester.run(die, **arguments)
    assert die.calls == []


# command bench inputs, in an empty project (the fixture `project` of conftest.py)

def run_bench(name, folder, environment):
    return subprocess.run([sys.executable, str(ROOT / "benches" / name)], cwd=folder,
                          env=environment | {"PYTHONPATH": str(ROOT)}, capture_output=True, text=True)


@pytest.mark.parametrize("bench", ["model.py", "tester.py"])
@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT", "SIGNOFF_VDD"])
def test_bench_without_an_input_fails(project, bench, missing):
    folder, environment = project
    del environment[missing]
    done = run_bench(bench, folder, environment)
    assert done.returncode != 0 and done.stdout == "" and missing in done.stderr


@pytest.mark.parametrize("bench", ["model.py", "tester.py"])
@pytest.mark.parametrize("missing", ["build/model/vref.osdi", "cells/vref_core.spice", "cells/vref_top.spice"])
def test_bench_without_a_file_fails(project, bench, missing):
    folder, environment = project
    (folder / missing).unlink()
    done = run_bench(bench, folder, environment)
    assert done.returncode != 0 and done.stdout == "" and Path(missing).name in done.stderr


@pytest.mark.parametrize("bench", ["model.py", "tester.py"])
@pytest.mark.parametrize("supply", ["", "three", "33"])
def test_bench_with_a_garbled_supply_fails(project, bench, supply):
    folder, environment = project
    done = run_bench(bench, folder, environment | {"SIGNOFF_VDD": supply})
    assert done.returncode != 0 and done.stdout == "" and "SIGNOFF_VDD" in done.stderr


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_bench_with_empty_inputs_fails(project):
    # empty decks and a model file that is no OSDI library stop ngspice
    folder, environment = project
    done = run_bench("tester.py", folder, environment)
    assert done.returncode != 0 and done.stdout == ""
