"""Shift table, device search and alter lines of the dose command bench."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "dose.py"

SCHEMATIC = ROOT / "cells" / "vref_core.spice"

# the four devices as Magic's extraction writes them, drain and source swapped
EXTRACTED = """\
.subckt vref_core vdda vss vamp vg vcas vbe1 vb ptat vref iref t0 t1 t2 t3 t4
X56 tail fb ld vss sg13_hv_nmos ad=6.8e-12 w=2e-05 l=10u pre_layout=0 ng=2
X137 net_29 vcas vbe1 vdda sg13_hv_pmos w=8e-06 l=2u pre_layout=0 ng=2
X195 vss vb fb fb sg13_hv_pmos w=2e-05 l=10u pre_layout=0 ng=2
X205 tail fa vamp vss sg13_hv_nmos w=2e-05 l=10u pre_layout=0 ng=2
X221 vss vbe1 fa fa sg13_hv_pmos w=2e-05 l=10u pre_layout=0 ng=2
.ends vref_core
"""


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("dose_bench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_shift_table(bench):
    assert bench.DOSES_KRAD == (0, 10, 30, 50, 100)
    assert bench.shift_mv(0) == 0
    assert bench.shift_mv(100) == pytest.approx(5.0)
    shifts = [bench.shift_mv(dose) for dose in bench.DOSES_KRAD]
    assert shifts == sorted(shifts)
    with pytest.raises(ValueError):
        bench.shift_mv(-10)


def test_devices_are_found_on_the_schematic(bench):
    assert bench.find_devices(SCHEMATIC.read_text()) == {"xmpa": "xmpa", "xmpb": "xmpb", "xmfa": "xmfa", "xmfb": "xmfb"}


def test_devices_are_found_by_connection_in_the_extraction(bench):
    assert bench.find_devices(EXTRACTED) == {"xmpa": "x205", "xmpb": "x56", "xmfa": "x221", "xmfb": "x195"}


def test_a_missing_or_doubled_device_fails(bench):
    without = EXTRACTED.replace("X205 tail fa vamp", "X205 tail fx vamp")
    with pytest.raises(RuntimeError, match="0 sg13_hv_nmos with gate fa"):
        bench.find_devices(without)
    doubled = EXTRACTED.replace(".ends", "X9 tail fa vamp vss sg13_hv_nmos w=2e-05 l=10u\n.ends")
    with pytest.raises(RuntimeError, match="2 sg13_hv_nmos with gate fa"):
        bench.find_devices(doubled)
    with pytest.raises(RuntimeError, match="not in the netlist"):
        bench.find_devices("* empty\n")


def test_alter_lines_reach_the_inner_psp_instance(bench):
    devices = bench.find_devices(EXTRACTED)
    lines = bench.alter_lines(devices, {"xmpa": 1.0})
    assert lines == [
        "alter @n.xtop.xcore.x205.nsg13_hv_nmos[delvto] = 0.001",
        "alter @n.xtop.xcore.x56.nsg13_hv_nmos[delvto] = 0",
        "alter @n.xtop.xcore.x221.nsg13_hv_pmos[delvto] = 0",
        "alter @n.xtop.xcore.x195.nsg13_hv_pmos[delvto] = 0",
    ]


def test_every_case_sets_all_four_devices(bench):
    devices = bench.find_devices(EXTRACTED)
    runs = bench.cases()
    assert [name for name, _ in runs] == ["dose000", "dose010", "dose030", "dose050", "dose100", "split", "xmpa"]
    for _, shifts in runs:
        assert len(bench.alter_lines(devices, shifts)) == 4
    common = dict(runs)["dose100"]
    assert list(common.values()) == [pytest.approx(5.0)] * 4
    split = dict(runs)["split"]
    assert split["xmpa"] == split["xmpb"] == pytest.approx(-5.0)
    assert split["xmfa"] == split["xmfb"] == pytest.approx(5.0)


def test_drift_is_a_magnitude(bench):
    assert bench.drift_pct(745.0, 750.0) == pytest.approx(2 / 3)
    assert bench.drift_pct(755.0, 750.0) == pytest.approx(2 / 3)


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"])
def test_missing_input_fails(tmp_path, missing):
    (tmp_path / "header.spice").write_text("* empty\n")
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27",
                       PYTHONPATH=str(ROOT))
    del environment[missing]
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert missing in done.stderr
