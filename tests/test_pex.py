"""The simulated core netlist: selft=0, shorted dummies out, fingers joined, nothing else changed."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("pex", ROOT / "layout" / "pex.py")
pex = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pex)

NETLIST = """* vref_core, extracted by Magic
.subckt vref_core vdda vss vbe1 ptat vg mb
X0 a b vss rppd l=13.5u w=1u
X1 vbe1 vbe1 vss vss npn13g2 nx=1
X2 ptat ptat vss vss npn13G2 nx=1 selft=1
X3 vss vss vss vss npn13g2 nx=1
X4 vss vss vss rppd l=13.5u w=1u
X5 vdda vdda vdda vdda sg13_hv_pmos ad=1p pd=8u as=9n ps=3m w=4u l=8u pre_layout=0
X6 mb vg vdda vdda sg13_hv_pmos ad=1.36p pd=8.68u as=2p ps=9u w=4u l=8u pre_layout=0
X7 vdda vg mb vdda sg13_hv_pmos ad=3p pd=10u as=1.36p ps=8.68u w=4u l=8u pre_layout=0
X8 vbe1 vg vdda vdda sg13_hv_pmos ad=1p pd=8u as=1p ps=8u w=4u l=8u pre_layout=0
X9 mb vg vdda vdda sg13_hv_pmos ad=1p pd=8u as=1p ps=8u w=4u l=2u pre_layout=0
C0 vbe1 vss 1.5f
.ends
"""


def lines_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith(("X", "C"))}


def test_every_npn_gets_selft_zero_once():
    text, counts = pex.transform(NETLIST)
    lines = lines_of(text)
    assert lines["X1"] == "X1 vbe1 vbe1 vss vss npn13g2 nx=1 selft=0"
    assert lines["X2"] == "X2 ptat ptat vss vss npn13G2 nx=1 selft=0"
    assert counts["npn"] == 2


def test_shorted_dummies_are_left_out():
    text, counts = pex.transform(NETLIST)
    assert {"X3", "X4", "X5"}.isdisjoint(lines_of(text))
    assert counts["dummies"] == 3


def test_mirrored_fingers_join_with_their_own_areas():
    # X7 is X6 mirrored: its source (mb) carries 1.36p, its drain (vdda) 3p
    text, counts = pex.transform(NETLIST)
    lines = lines_of(text)
    assert "X7" not in lines
    assert lines["X6"] == "X6 mb vg vdda vdda sg13_hv_pmos ad=2.72e-12 pd=1.736e-05 as=5e-12 ps=1.9e-05 w=8e-06 l=8u pre_layout=0 ng=2"
    assert counts["joined"] == 1


def test_other_drains_and_lengths_stay_apart():
    lines = lines_of(pex.transform(NETLIST)[0])
    assert lines["X8"].startswith("X8 vbe1 vg vdda vdda sg13_hv_pmos ")
    assert lines["X9"].startswith("X9 mb vg vdda vdda sg13_hv_pmos ") and "l=2u" in lines["X9"]


def test_resistors_and_capacitors_are_kept():
    lines = lines_of(pex.transform(NETLIST)[0])
    assert lines["X0"] == "X0 a b vss rppd l=13.5u w=1u"
    assert lines["C0"] == "C0 vbe1 vss 1.5f"


def test_a_netlist_without_npn_fails():
    with pytest.raises(ValueError):
        pex.transform(NETLIST.replace("npn13g2", "rppd").replace("npn13G2", "rppd"))


def test_a_cut_off_netlist_fails():
    with pytest.raises(ValueError):
        pex.transform(NETLIST.replace(".ends\n", ""))


def test_a_garbled_size_fails():
    with pytest.raises(ValueError):
        pex.transform(NETLIST.replace("X7 vdda vg mb vdda sg13_hv_pmos ad=3p", "X7 vdda vg mb vdda sg13_hv_pmos ad=3q"))


def test_missing_input_fails(tmp_path):
    assert pex.main(["pex.py", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_a_pair_off_one_to_ten_is_refused(tmp_path, capsys):
    # NETLIST holds one unit on vbe1 and one on ptat
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(NETLIST)
    assert pex.main(["pex.py", str(source), str(target)]) == 1
    assert not target.exists()
    assert "1:1, not 1:10" in capsys.readouterr().err


def test_a_pair_at_one_to_ten_is_written(tmp_path, capsys):
    ptat = "\n".join(f"X{20 + index} ptat ptat vss vss npn13G2 nx=1" for index in range(9))
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(NETLIST.replace("C0 vbe1 vss 1.5f", ptat + "\nC0 vbe1 vss 1.5f"))
    assert pex.main(["pex.py", str(source), str(target)]) == 0
    assert "npn pair Q1:Q2 1:10" in capsys.readouterr().out
    assert target.read_text().count("selft=0") == 11
