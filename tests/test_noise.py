"""Noise breakdown from a synthetic dump of known answer."""

import math

import pytest

from vref.noise import block_of, contributions, device_totals, read_dump


def dump(tmp_path, lines, name="noise.txt"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


CORE = [
    "frequency = 1.0000000000e+04",
    "inoise_spectrum = 2.0e-04",
    "onoise_spectrum = 5.0e-07",
    "onoise_n.xtop.xcore.xmfa.nsg13_hv_pmos = 3.0e-07",
    "onoise_n.xtop.xcore.xmfa.nsg13_hv_pmos_flicker = 2.5e-07",
    "onoise_n.xtop.xcore.xmfa.nsg13_hv_pmos_idid = 1.6e-07",
    "onoise_n.xtop.xcore.xr2a.x1.x1.xr.nr1 = 3.0e-08",
    "onoise_n.xtop.xcore.xr2a.x1.x1.xr.nr1_body thermal noise = 2.9e-08",
    "onoise_n.xtop.xcore.xr2a.x1.x2.xr.nr1 = 4.0e-08",
    "onoise_n.xtop.xcore.xmtb.nsg13_hv_pmos = 2.0e-07",
    "onoise_n.xmil.nsg13_hv_nmos = 1.0e-09",
]


def test_totals_skip_sub_terms(tmp_path):
    totals = device_totals(read_dump(dump(tmp_path, CORE)))
    assert set(totals) == {
        "onoise_n.xtop.xcore.xmfa.nsg13_hv_pmos",
        "onoise_n.xtop.xcore.xr2a.x1.x1.xr.nr1",
        "onoise_n.xtop.xcore.xr2a.x1.x2.xr.nr1",
        "onoise_n.xtop.xcore.xmtb.nsg13_hv_pmos",
        "onoise_n.xmil.nsg13_hv_nmos",
    }


def test_instances_sum_in_power(tmp_path):
    total, parts = contributions(read_dump(dump(tmp_path, CORE)))
    assert total == pytest.approx(5.0e-7)
    values = dict(parts)
    # two resistor units of one string: 30 and 40 nV add to 50 nV, not 70
    assert values["xcore_xr2a"] == pytest.approx(5.0e-8)
    assert values["xcore_xmfa"] == pytest.approx(3.0e-7)
    assert values["xmil"] == pytest.approx(1.0e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_first_in_either_order(tmp_path, order):
    lines = CORE[:3] + CORE[3:][::order]
    _, parts = contributions(read_dump(dump(tmp_path, lines)))
    assert [name for name, _ in parts] == ["xcore_xmfa", "xcore_xmtb", "xcore_xr2a", "xmil"]


def test_block_names():
    assert block_of("onoise_n.xtop.xcore.xmtb.nsg13_hv_pmos") == "xcore.xmtb"
    assert block_of("onoise_n.xmil.nsg13_hv_nmos") == "xmil"
    assert block_of("onoise_q.xtop.xcore.x463.qnpn13g2") == "xcore.x463"
    assert block_of("onoise_r.xtop.xcore.x463.rsub") == "xcore.x463"


def test_missing_total_fails(tmp_path):
    with pytest.raises(ValueError, match="onoise_spectrum"):
        read_dump(dump(tmp_path, [line for line in CORE if not line.startswith("onoise_spectrum")]))


def test_garbled_line_fails(tmp_path):
    with pytest.raises(ValueError, match="not a 'name = value' line"):
        read_dump(dump(tmp_path, CORE + ["onoise_n.xtop.xcore.xmpa 1.0e-07"]))


def test_not_a_number_fails(tmp_path):
    with pytest.raises(ValueError):
        read_dump(dump(tmp_path, CORE + ["onoise_n.xtop.xcore.xmpa.nsg13_hv_nmos = abc"]))


def test_non_finite_fails(tmp_path):
    with pytest.raises(ValueError, match="not finite"):
        read_dump(dump(tmp_path, CORE + [f"onoise_n.xtop.xcore.xmpa.nsg13_hv_nmos = {math.nan}"]))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_dump(tmp_path / "absent.txt")
