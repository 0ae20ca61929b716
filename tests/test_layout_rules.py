"""Tie reach and wide-metal space on small GDS files of known answer."""

import math

import klayout.db as db
import pytest

from vref import layout_rules


def write(tmp_path, shapes, name="case"):
    """A GDS with top cell `top` holding boxes given in um as (layer, x1, y1, x2, y2)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(layout_rules.ACTIV, x1, y1, x2, y2), (layout_rules.PSD, x1, y1, x2, y2)]


def nplus(x1, y1, x2, y2):
    return [(layout_rules.ACTIV, x1, y1, x2, y2)]


METAL2 = layout_rules.METALS["Metal2"]


def test_tie_distance_is_the_far_corner(tmp_path):
    # tie at x 0..1, N+ at x 10..12 on the same rows: the far edge is 11 um away
    path = write(tmp_path, tie(0, 0, 1, 1) + nplus(10, 0, 12, 1))
    figures, _ = layout_rules.measure(path, "top")
    assert figures["tie_distance_um"] == pytest.approx(11.0, abs=0.01)
    assert figures["tie_margin_um"] == pytest.approx(9.0, abs=0.01)


def test_tie_distance_is_euclidean(tmp_path):
    # N+ corner at (4, 4) from a tie corner at (1, 1): 3 * sqrt(2)
    path = write(tmp_path, tie(0, 0, 1, 1) + nplus(3, 3, 4, 4))
    figures, _ = layout_rules.measure(path, "top")
    assert figures["tie_distance_um"] == pytest.approx(3 * math.sqrt(2), abs=0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_farthest_area_wins_in_either_order(tmp_path, order):
    areas = [nplus(5, 0, 6, 1), nplus(30, 0, 31, 1)]
    if order:
        areas.reverse()
    path = write(tmp_path, tie(0, 0, 1, 1) + areas[0] + areas[1], name=f"order{order}")
    figures, _ = layout_rules.measure(path, "top")
    assert figures["tie_distance_um"] == pytest.approx(30.0, abs=0.01)
    assert figures["tie_margin_um"] == pytest.approx(-10.0, abs=0.01)


def test_nplus_in_a_well_or_under_psd_is_not_counted(tmp_path):
    shapes = tie(0, 0, 1, 1) + nplus(2, 0, 3, 1)
    shapes += nplus(40, 0, 41, 1) + [(layout_rules.NWELL, 39, -1, 42, 2)]
    shapes += nplus(60, 0, 61, 1) + [(layout_rules.PSD, 60, 0, 61, 1)]
    figures, _ = layout_rules.measure(write(tmp_path, shapes), "top")
    assert figures["tie_distance_um"] == pytest.approx(2.0, abs=0.01)


def test_nplus_without_any_tie_is_infinitely_far(tmp_path):
    figures, _ = layout_rules.measure(write(tmp_path, nplus(0, 0, 1, 1)), "top")
    assert figures["tie_distance_um"] == math.inf


def wide_rows(rows, name, space):
    return [found for layer, _, _, rule, found in rows if layer == name and rule == space]


@pytest.mark.parametrize("order", [0, 1])
def test_wide_space_takes_the_nearest_neighbour(tmp_path, order):
    # a 1 um wide line with narrow neighbours 0.30 um and 0.50 um away, each over a 5 um run
    neighbours = [(METAL2, 1.30, 0, 1.50, 5), (METAL2, -0.70, 0, -0.50, 5)]
    if order:
        neighbours.reverse()
    path = write(tmp_path, [(METAL2, 0, 0, 1, 5)] + neighbours, name=f"wide{order}")
    _, rows = layout_rules.measure(path, "top")
    assert wide_rows(rows, "Metal2", 0.24) == [pytest.approx(0.30, abs=1e-6)]


def test_narrow_lines_and_short_runs_are_not_wide_space(tmp_path):
    shapes = [(METAL2, 0, 0, 0.2, 5), (METAL2, 0.4, 0, 0.6, 5)]
    shapes += [(METAL2, 10, 0, 11, 5), (METAL2, 11.3, 0, 11.5, 0.8)]
    _, rows = layout_rules.measure(write(tmp_path, shapes), "top")
    assert wide_rows(rows, "Metal2", 0.24) == [None]


def test_metal1_threshold_differs_from_metal2(tmp_path):
    # 0.35 um is wide on Metal1 (over 0.3) and not on Metal2 (over 0.39)
    metal1 = layout_rules.METALS["Metal1"]
    shapes = [(metal1, 0, 0, 0.35, 5), (metal1, 0.60, 0, 0.80, 5)]
    shapes += [(METAL2, 0, 0, 0.35, 5), (METAL2, 0.60, 0, 0.80, 5)]
    _, rows = layout_rules.measure(write(tmp_path, shapes), "top")
    assert wide_rows(rows, "Metal1", 0.22) == [pytest.approx(0.25, abs=1e-6)]
    assert wide_rows(rows, "Metal2", 0.24) == [None]


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        layout_rules.measure(tmp_path / "absent.gds", "top")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage that is not a stream")
    with pytest.raises(ValueError):
        layout_rules.measure(path, "top")


def test_missing_cell_fails(tmp_path):
    path = write(tmp_path, tie(0, 0, 1, 1))
    with pytest.raises(ValueError):
        layout_rules.measure(path, "vref_core")


def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    assert layout_rules.main([str(tmp_path / "absent.gds"), "top"]) == 1
    assert "no such GDS" in capsys.readouterr().err
