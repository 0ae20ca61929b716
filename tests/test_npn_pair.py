"""The core's npn pair at 1:10 emitter ratio, in the schematic and in any netlist."""

from pathlib import Path

import pytest

from vref import npn_pair

ROOT = Path(__file__).resolve().parents[1]


def pair(q1, q2, extra=""):
    lines = [f"XQ1{i} vbe1 vbe1 vss vss npn13G2 Nx=1 selft=0" for i in range(q1)]
    lines += [f"XQ2{i} ptat ptat vss vss npn13G2 Nx=1 selft=0" for i in range(q2)]
    return "\n".join(lines + [extra]) + "\n"


def test_schematic_core_is_one_to_ten():
    assert npn_pair.check((ROOT / "cells" / "vref_core.spice").read_text()) == (8, 80)


@pytest.mark.parametrize("q1, q2", [(8, 80), (2, 20), (1, 10)])
def test_one_to_ten_passes(q1, q2):
    assert npn_pair.check(pair(q1, q2)) == (q1, q2)


@pytest.mark.parametrize("q1, q2", [(4, 80), (80, 8), (8, 81), (7, 80), (8, 40), (0, 0), (8, 0)])
def test_any_other_ratio_fails(q1, q2):
    with pytest.raises(ValueError, match="not 1:10"):
        npn_pair.check(pair(q1, q2))


def test_extracted_names_count_too():
    # Magic writes lower-case models and numbered instances
    text = "\n".join([f"X{i} vbe1 vbe1 vss vss npn13g2 nx=1" for i in range(3)]
                     + [f"X{i + 3} ptat ptat vss vss npn13g2 nx=1" for i in range(30)]
                     + ["X99 vss vss vss vss npn13g2 nx=1"])
    assert npn_pair.units(text) == {"vbe1": 3, "ptat": 30}
    assert npn_pair.check(text) == (3, 30)


def test_a_pair_unit_not_diode_connected_fails():
    with pytest.raises(ValueError, match="not diode-connected"):
        npn_pair.check(pair(8, 79, "XQ2X ptat vbe1 vss vss npn13G2 Nx=1"))


def test_m_on_a_unit_fails():
    with pytest.raises(ValueError, match="m="):
        npn_pair.check(pair(8, 79, "XQ2X ptat ptat vss vss npn13G2 Nx=1 m=2"))


def test_an_empty_netlist_fails():
    with pytest.raises(ValueError):
        npn_pair.check("")
