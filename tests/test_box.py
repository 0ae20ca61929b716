"""Box-method temperature coefficient against curves of known answer."""

import math

import numpy as np
import pytest

from vref.box import tc_ppm

FULL_RANGE = np.arange(-40.0, 126.0, 5.0)


def test_three_points_with_the_peak_inside():
    # spread 20 mV, mean 1 V, 100 C: 200 ppm/C
    assert tc_ppm([0, 50, 100], [0.99, 1.01, 1.00]) == pytest.approx(200.0, rel=1e-12)
    assert tc_ppm([0, 50, 100], [1.00, 1.01, 0.99]) == pytest.approx(200.0, rel=1e-12)


def test_interior_peak_and_dip():
    # spread 50 mV, mean 1.01 V, 4 C
    assert tc_ppm([0, 1, 2, 3, 4], [1.0, 1.0, 1.05, 1.0, 1.0]) == pytest.approx(0.05 / (1.01 * 4) * 1e6)
    # spread 50 mV, mean 0.99 V
    assert tc_ppm([0, 1, 2, 3, 4], [1.0, 1.0, 0.95, 1.0, 1.0]) == pytest.approx(0.05 / (0.99 * 4) * 1e6)


def test_parabola():
    # 1.2 V - 1 uV/C2 (T - 40)^2 on -40..120 C: ends 80 C off the peak, so the
    # spread is 6.4 mV, the mean of (T - 40)^2 is 2400 and the mean 1.1976 V
    temps = np.arange(-40.0, 121.0, 10.0)
    volts = 1.2 - 1e-6 * (temps - 40.0) ** 2
    assert tc_ppm(temps, volts) == pytest.approx(6.4e-3 / (1.1976 * 160) * 1e6, rel=1e-9)
    assert tc_ppm(temps, volts) == pytest.approx(33.40013, abs=1e-4)


def test_parabola_off_centre_takes_the_farther_end():
    # peak at 25 C: 125 C is 100 C away and sets the minimum, -40 C only 65 C,
    # so the spread is 7.5 mV; the mean of (T - 25)^2 on the grid is 2712.5
    volts = 0.75 * (1 - 1e-6 * (FULL_RANGE - 25.0) ** 2)
    mean = 0.75 * (1 - 2712.5e-6)
    assert tc_ppm(FULL_RANGE, volts) == pytest.approx(7.5e-3 / (mean * 165.0) * 1e6, rel=1e-12)
    assert tc_ppm(FULL_RANGE, volts) == pytest.approx(60.7709, abs=1e-4)


def test_linear_rising_and_falling():
    # 20 ppm/C about 27 C; the mean sits at 42.5 C, 15.5 C above 27 C
    rising = 0.75 * (1 + 20e-6 * (FULL_RANGE - 27.0))
    falling = 0.75 * (1 - 20e-6 * (FULL_RANGE - 27.0))
    assert tc_ppm(FULL_RANGE, rising) == pytest.approx(20.0 / (1 + 20e-6 * 15.5), rel=1e-12)
    assert tc_ppm(FULL_RANGE, falling) == pytest.approx(20.0 / (1 - 20e-6 * 15.5), rel=1e-12)
    assert tc_ppm(FULL_RANGE, rising) < 20.0 < tc_ppm(FULL_RANGE, falling)


def test_flat_curve_is_zero():
    assert tc_ppm(FULL_RANGE, np.full(len(FULL_RANGE), 0.75)) == 0.0


def test_whole_range_counts_not_just_the_extremes():
    # extremes at 10 and 20 C, range 0 to 100 C
    temps = [0, 10, 20, 50, 100]
    volts = [1.0, 0.9, 1.1, 1.0, 1.0]
    assert tc_ppm(temps, volts) == pytest.approx(0.2 / (1.0 * 100) * 1e6)


def test_units_do_not_matter():
    volts = 0.75 * (1 + 20e-6 * (FULL_RANGE - 27.0))
    assert tc_ppm(FULL_RANGE, 1e3 * volts) == pytest.approx(tc_ppm(FULL_RANGE, volts), rel=1e-12)


def test_uneven_grid():
    # 27 C added to the 5 C grid, as the tc bench does
    temps = np.sort(np.append(FULL_RANGE, 27.0))
    volts = 0.75 * (1 + 20e-6 * (temps - 27.0))
    expected = 0.75 * 20e-6 * 165 / (volts.mean() * 165) * 1e6
    assert tc_ppm(temps, volts) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("temps, volts", [
    ([], []),
    ([0, 100], [0.75, 0.76]),
    ([0, 50, 100], [0.75, 0.76]),
    ([0, 50], [0.75, 0.76, 0.77]),
    ([0, math.nan, 100], [0.75, 0.76, 0.77]),
    ([0, 50, 100], [0.75, math.nan, 0.77]),
    ([0, 50, math.inf], [0.75, 0.76, 0.77]),
    ([0, 50, 100], [0.75, -math.inf, 0.77]),
    ([0, 50, 50, 100], [0.75, 0.76, 0.76, 0.77]),
    ([100, 50, 0], [0.75, 0.76, 0.77]),
    ([0, 100, 50], [0.75, 0.76, 0.77]),
    ([0, 50, 100], [0.75, 0.0, 0.77]),
    ([0, 50, 100], [-0.75, -0.76, -0.77]),
    ([0, 50, 100], [0.75, None, 0.77]),
    ([0, 50, 100], ["0.75", "x", "0.77"]),
    ([[0, 50, 100]], [[0.75, 0.76, 0.77]]),
])
def test_garbled_input_is_rejected(temps, volts):
    with pytest.raises(ValueError):
        tc_ppm(temps, volts)
