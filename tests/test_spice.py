"""ngspice helpers on a resistor divider, and on the ways a run can go wrong."""

import re
import shutil
from pathlib import Path

import pytest

from vref import spice

CASES = Path(__file__).parent / "cases" / "spice"
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

DIVIDER = """divider, 1 V into 1k over 3k
V1 in 0 dc 1
R1 in out 1k
R2 out 0 3k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
"""


@pytest.fixture
def folder(request):
    path = CASES / re.sub(r"\W+", "_", request.node.name).strip("_")
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


def divider(folder, control, name="divider.sp"):
    return spice.write_deck(folder / name, DIVIDER.format(control=control))


# decks

def test_deck_gets_its_end(folder):
    path = spice.write_deck(folder / "a.sp", "title\nR1 1 0 1k\n")
    assert path.read_text().split("\n")[-2:] == [".end", ""]
    path = spice.write_deck(folder / "b.sp", "title\nR1 1 0 1k\n.end\n")
    assert path.read_text().count(".end") == 1


def test_deck_without_title_is_refused(folder):
    with pytest.raises(ValueError):
        spice.write_deck(folder / "a.sp", ".include x.spice\nR1 1 0 1k\n")
    with pytest.raises(ValueError):
        spice.write_deck(folder / "b.sp", "\nR1 1 0 1k\n")


# start-up file

def test_spiceinit_adds_only_the_missing_models(folder):
    models = folder / "osdi"
    models.mkdir()
    files = [models / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    for path in files:
        path.write_text("")
    inherited = folder / "inherited"
    inherited.write_text(f"set num_threads=4\nosdi '{files[0]}'\nosdi {files[2]}\n")
    lines = spice.spiceinit(folder, files, inherited).read_text().split("\n")
    assert lines[0] == "set num_threads=4"
    assert sum("psp103.osdi" in line for line in lines) == 1
    assert sum("r3_cmc.osdi" in line for line in lines) == 1
    assert sum("psp103_nqs.osdi" in line for line in lines) == 1
    assert sum("mosvar.osdi" in line for line in lines) == 1
    assert [line for line in lines if line.startswith("set num_threads")][-1] == "set num_threads=1"


def test_spiceinit_without_a_model_file_fails(folder):
    with pytest.raises(FileNotFoundError):
        spice.spiceinit(folder, [folder / "psp103.osdi"], inherited=folder / "none")


# runs

@needs_ngspice
def test_operating_point(folder):
    deck = divider(folder, "op\nwrdata op.txt v(out) i(v1)")
    spice.run(deck, ["op.txt"])
    data = spice.read_wrdata(folder / "op.txt", ["v(out)", "i(v1)"], rows=1)
    assert data["v(out)"][0] == pytest.approx(0.75, rel=1e-9)
    assert data["i(v1)"][0] == pytest.approx(-0.25e-3, rel=1e-9)
    assert (folder / "divider.log").is_file()


@needs_ngspice
def test_sweep_keeps_its_scale(folder):
    deck = divider(folder, "dc v1 0 1 0.25\nwrdata sweep.txt v(out)")
    spice.run(deck, ["sweep.txt"])
    data = spice.read_wrdata(folder / "sweep.txt", ["v(out)"], rows=5)
    assert list(data["scale"]) == pytest.approx([0.0, 0.25, 0.5, 0.75, 1.0])
    assert list(data["v(out)"]) == pytest.approx([0.0, 0.1875, 0.375, 0.5625, 0.75])


@needs_ngspice
def test_print_into_a_file(folder):
    deck = divider(folder, "op\nprint v(out) i(v1) > values.txt")
    spice.run(deck, ["values.txt"])
    values = spice.read_print(folder / "values.txt", ["v(out)", "i(v1)"])
    assert values == pytest.approx({"v(out)": 0.75, "i(v1)": -0.25e-3})
    with pytest.raises(spice.SpiceError):
        spice.read_print(folder / "values.txt", ["v(in)"])


@needs_ngspice
def test_old_output_does_not_survive(folder):
    (folder / "op.txt").write_text(" v(out)  v(out)\n 1.0 0.5\n")
    deck = divider(folder, "op")
    with pytest.raises(spice.SpiceError, match="wrote no op.txt"):
        spice.run(deck, ["op.txt"])
    assert not (folder / "op.txt").exists()


@needs_ngspice
@pytest.mark.parametrize("line", ["X1 out 0 no_such_cell", "R3 out 0 {no_such_param}"])
def test_netlist_error(folder, line):
    deck = spice.write_deck(folder / "bad.sp", DIVIDER.format(control="op\nwrdata op.txt v(out)").replace("R2 out 0 3k", f"R2 out 0 3k\n{line}"))
    with pytest.raises(spice.SpiceError):
        spice.run(deck, ["op.txt"])


@needs_ngspice
def test_unknown_command_fails_although_ngspice_exits_0(folder):
    deck = divider(folder, "op\nwrdata op.txt v(out)\nno_such_command")
    with pytest.raises(spice.SpiceError, match="no such command"):
        spice.run(deck, ["op.txt"])


def fake_ngspice(folder, monkeypatch, script):
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    (bin_folder / "ngspice").write_text("#!/bin/sh\n" + script + "\n")
    (bin_folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:/usr/bin:/bin")
    return spice.write_deck(folder / "deck.sp", "title\nR1 1 0 1k\n")


def test_nonzero_exit(folder, monkeypatch):
    deck = fake_ngspice(folder, monkeypatch, "echo 'Circuit: title'\nexit 3")
    with pytest.raises(spice.SpiceError, match="exited with 3"):
        spice.run(deck)


def test_time_out(folder, monkeypatch):
    deck = fake_ngspice(folder, monkeypatch, "exec sleep 30")
    with pytest.raises(spice.SpiceError, match="ran past"):
        spice.run(deck, timeout=0.5)


def test_error_on_stderr(folder, monkeypatch):
    deck = fake_ngspice(folder, monkeypatch, "echo 'Error: singular matrix' >&2")
    with pytest.raises(spice.SpiceError, match="singular matrix"):
        spice.run(deck)


# reading files

def wrdata_file(folder, text):
    path = folder / "data.txt"
    path.write_text(text)
    return path


def test_read_wrdata_by_name(folder):
    path = wrdata_file(folder, " temp-sweep  v(a)  v(b)\n -40  0.70  0.60\n 125  0.80  0.40\n")
    data = spice.read_wrdata(path, ["v(a)", "v(b)"], rows=2)
    assert list(data["scale"]) == [-40.0, 125.0]
    assert list(data["v(a)"]) == [0.70, 0.80]
    assert list(data["v(b)"]) == [0.60, 0.40]


@pytest.mark.parametrize("text", [
    "",
    " temp-sweep  v(a)  v(b)\n",
    " temp-sweep  v(a)  v(b)\n -40  0.70  0.60\n",
    " temp-sweep  v(b)  v(a)\n -40  0.70  0.60\n 125  0.80  0.40\n",
    " temp-sweep  v(a)\n -40  0.70\n 125  0.80\n",
    " temp-sweep  v(a)  v(b)\n -40  0.70  0.60\n 125  0.80\n",
    " temp-sweep  v(a)  v(b)\n -40  0.70  0.60\n 125  0.80  x\n",
    " temp-sweep  v(a)  v(b)\n -40  0.70  0.60\n 125  nan  0.40\n",
    " temp-sweep  v(a)  v(b)\n -40  0.70  0.60\n 125  0.80  0.40  0.1\n",
], ids=["empty", "header_only", "short", "swapped", "missing_column", "short_row", "not_a_number", "nan", "long_row"])
def test_read_wrdata_refuses(folder, text):
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(wrdata_file(folder, text), ["v(a)", "v(b)"], rows=2)


def test_read_wrdata_missing_file(folder):
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(folder / "none.txt", ["v(a)"])


@pytest.mark.parametrize("text", ["v(a) = x\n", "v(a) = nan\n", "v(b) = 1.0\n", ""])
def test_read_print_refuses(folder, text):
    path = folder / "values.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.read_print(path, ["v(a)"])
