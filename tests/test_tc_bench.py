"""Deck pieces and input checks of the tc command bench."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "tc.py"
CASES = Path(__file__).parent / "cases" / "tc_bench"


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("tc_bench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def high_bits(lines):
    return [int(line.split()[1][len("vtrim"):]) for line in lines if line.endswith("$&high")]


def test_code_bits_go_to_their_own_sources(bench):
    assert high_bits(bench.set_code(0)) == []
    assert high_bits(bench.set_code(1)) == [0]
    assert high_bits(bench.set_code(16)) == [4]
    assert high_bits(bench.set_code(17)) == [0, 4]
    assert high_bits(bench.set_code(31)) == [0, 1, 2, 3, 4]
    assert len(bench.set_code(5)) == 5


def test_netlist_follows_the_bench_conventions(bench):
    text = bench.netlist(Path("/h.spice"), Path("/c.spice"), [], Path("/t.spice"))
    lines = text.split("\n")
    assert lines[:3] == [".include /h.spice", ".include /c.spice", ".include /t.spice"]
    assert lines[3].startswith(".include ") and lines[3].endswith("benches/harness.sp")
    assert "Vsup vsup 0 dc {vdd}" in lines
    assert "Vddd vddd 0 {vddd}" in lines
    assert any(line.startswith("XTOP vdda 0 vddd vref iref atest trim0") and line.endswith(" buf_en pd vref_top")
               for line in lines)
    for name in bench.INPUTS:
        assert f"V{name} {name}_s 0 dc 0" in lines


def test_schematic_cells_go_between_the_netlist_and_the_top(bench):
    extra = [Path("/startup.spice"), Path("/mux.spice")]
    lines = bench.netlist(Path("/h.spice"), Path("/c.spice"), extra, Path("/t.spice")).split("\n")
    assert lines[:5] == [".include /h.spice", ".include /c.spice", ".include /startup.spice",
                         ".include /mux.spice", ".include /t.spice"]


def test_harness_feeds_every_input_through_1k():
    harness = (ROOT / "benches" / "harness.sp").read_text().split("\n")
    assert "Rsup vsup vdda 1" in harness
    for name in ("trim0", "trim1", "trim2", "trim3", "trim4", "sel_vref", "sel_vbe1", "sel_ptat", "buf_en", "pd"):
        assert f"R{name} {name}_s {name} 1k" in harness


def test_core_check(bench):
    import numpy as np

    on = {"v(xtop.vb)": np.array([0.80, 0.75]), "v(xtop.ptat)": np.array([0.60, 0.70])}
    bench.check_core("on", on)
    off = {"v(xtop.vb)": np.array([0.80, 0.71]), "v(xtop.ptat)": np.array([0.60, 0.70])}
    with pytest.raises(RuntimeError, match="core is off"):
        bench.check_core("off", off)


def run_bench(folder, environment):
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=folder, env=environment | {"PYTHONPATH": str(ROOT)},
                          capture_output=True, text=True)


@pytest.fixture
def project():
    """A project folder with empty inputs, so that only what a test removes is missing."""
    (CASES / "cells").mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice", "cells/vref_top.spice"):
        (CASES / name).write_text("* empty\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(CASES / "header.spice"), SIGNOFF_NETLIST=str(CASES / "cells.spice"),
                       SIGNOFF_DIR=str(CASES), PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    return CASES, environment


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT"])
def test_missing_input_fails(project, missing):
    folder, environment = project
    del environment[missing]
    done = run_bench(folder, environment)
    assert done.returncode != 0
    assert done.stdout == ""
    assert missing in done.stderr


def test_input_that_is_not_a_file_fails(project):
    folder, environment = project
    done = run_bench(folder, environment | {"SIGNOFF_NETLIST": str(folder / "none.spice")})
    assert done.returncode != 0 and done.stdout == "" and "none.spice" in done.stderr


def test_missing_top_cell_fails(project):
    folder, environment = project
    (folder / "cells" / "vref_top.spice").unlink()
    done = run_bench(folder, environment)
    assert done.returncode != 0 and done.stdout == "" and "vref_top.spice is missing" in done.stderr


def test_forced_code_is_read_from_the_environment(bench, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    assert bench.forced_code() is None
    monkeypatch.setenv("SIGNOFF_CODE", "31.0")
    assert bench.forced_code() == 31
    monkeypatch.setenv("SIGNOFF_CODE", "0")
    assert bench.forced_code() == 0


@pytest.mark.parametrize("text", ["32", "-1", "15.5", "sixteen"])
def test_a_forced_code_out_of_range_or_garbled_fails(bench, monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    with pytest.raises(ValueError):
        bench.forced_code()
