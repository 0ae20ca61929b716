"""Trim search against synthetic code curves of known answer."""

import math

import numpy as np
import pytest

from vref.trim import from_table, search_code

LINEAR = [700.0 + 3.2 * code for code in range(32)]


def nearest(curve, target):
    """Every code tried; a tie goes to the lower code, as in search_code."""
    return min(range(len(curve)), key=lambda code: (abs(curve[code] - target), code))


class Counter:
    def __init__(self, curve):
        self.curve, self.codes = curve, []

    def __call__(self, code):
        self.codes.append(code)
        return self.curve[code]


def with_carry(step_15_16):
    """The linear curve with its 15-to-16 step replaced."""
    return LINEAR[:16] + [value - 3.2 + step_15_16 for value in LINEAR[16:]]


def test_each_code_found_at_its_own_value():
    for code, value in enumerate(LINEAR):
        assert search_code(from_table(LINEAR), value) == (code, value)


def test_default_target_and_width():
    # SAR stops at 15 (748.0), and 16 (751.2) is nearer to 750 mV
    assert search_code(from_table(LINEAR)) == (16, 751.2)


def test_upper_neighbour_wins():
    # SAR stops at 18 (757.6) both times; 19 is 760.8
    assert search_code(from_table(LINEAR), 760.0) == (19, 760.8)
    assert search_code(from_table(LINEAR), 758.0) == (18, 757.6)


def test_lower_code_wins_when_nearer():
    assert search_code(from_table(LINEAR), 749.5) == (15, 748.0)
    assert search_code(from_table(LINEAR), 749.7) == (16, 751.2)


def test_lower_neighbour_wins_after_a_carry_that_steps_down():
    # 16 sits 2 mV under 15, so SAR keeps 16 and its lower neighbour is nearer
    curve = with_carry(-2.0)
    assert curve[15] == pytest.approx(748.0) and curve[16] == pytest.approx(746.0)
    assert search_code(from_table(curve), 747.8)[0] == 15
    assert search_code(from_table(curve), 746.2)[0] == 16


def test_ties_go_to_the_lower_code():
    curve = [700.0 + 4.0 * code for code in range(32)]
    assert search_code(from_table(curve), 702.0) == (0, 700.0)
    assert search_code(from_table(curve), 766.0) == (16, 764.0)
    assert search_code(from_table(curve), 822.0) == (30, 820.0)


@pytest.mark.parametrize("curve", [
    LINEAR,
    with_carry(6.0),
    with_carry(0.4),
    list(700.0 + np.cumsum(np.random.default_rng(7).uniform(1.5, 5.0, 32))),
], ids=["linear", "wide_carry", "narrow_carry", "uneven"])
def test_every_target_across_a_rising_curve(curve):
    low, high = curve[0] - 0.99 * (curve[1] - curve[0]), curve[-1] + 0.99 * (curve[-1] - curve[-2])
    for target in np.linspace(low, high, 997):
        code, value = search_code(from_table(curve), target)
        assert code == nearest(curve, target), target
        assert value == curve[code]


def test_carry_step_down_misses_by_at_most_one_step():
    curve = with_carry(-2.0)
    largest = max(abs(b - a) for a, b in zip(curve, curve[1:]))
    for target in np.linspace(curve[0], curve[-1], 997):
        code, value = search_code(from_table(curve), target)
        assert abs(value - target) <= abs(curve[nearest(curve, target)] - target) + largest


def test_calls_stay_near_bits_plus_two():
    for target in np.linspace(697.0, 802.0, 200):
        measure = Counter(LINEAR)
        search_code(measure, target)
        assert len(measure.codes) <= 7
        assert len(set(measure.codes)) == len(measure.codes)
        assert measure.codes[0] == 16


def test_fewer_bits():
    curve = [740.0, 743.0, 746.0, 749.0, 752.0, 755.0, 758.0, 761.0]
    assert search_code(from_table(curve), 751.0, bits=3) == (4, 752.0)
    assert search_code(from_table(curve), 750.0, bits=3) == (3, 749.0)


def test_targets_at_both_ends():
    step = 3.2
    assert search_code(from_table(LINEAR), 700.0) == (0, 700.0)
    assert search_code(from_table(LINEAR), 700.0 - 0.9 * step) == (0, 700.0)
    assert search_code(from_table(LINEAR), 799.2) == (31, 799.2)
    assert search_code(from_table(LINEAR), 799.2 + 0.9 * step) == (31, 799.2)
    with pytest.raises(ValueError, match="below code 0"):
        search_code(from_table(LINEAR), 700.0 - 1.1 * step)
    with pytest.raises(ValueError, match="above code 31"):
        search_code(from_table(LINEAR), 799.2 + 1.1 * step)


def test_ends_use_their_own_steps():
    # 1 mV at the bottom, 5 mV at the top
    curve = [700.0, 701.0] + [701.0 + 3.2 * (code - 1) for code in range(2, 31)] + [798.8]
    assert len(curve) == 32 and curve[30] == pytest.approx(793.8)
    assert search_code(from_table(curve), 699.2)[0] == 0
    with pytest.raises(ValueError):
        search_code(from_table(curve), 698.8)
    assert search_code(from_table(curve), 802.0)[0] == 31
    with pytest.raises(ValueError):
        search_code(from_table(curve), 804.0)


@pytest.mark.parametrize("target", [690.0, 750.0, 790.0, 810.0])
def test_falling_curve_is_refused(target):
    with pytest.raises(ValueError):
        search_code(from_table(LINEAR[::-1]), target)


@pytest.mark.parametrize("bad", [math.nan, None, "750.0", math.inf, -math.inf, True, [750.0]])
def test_measure_that_returns_garbage(bad):
    def measure(code):
        return bad if code == 24 else LINEAR[code]

    with pytest.raises(ValueError):
        search_code(measure, 790.0)


def test_measure_that_fails_passes_its_error_on():
    def measure(code):
        raise RuntimeError("simulation failed")

    with pytest.raises(RuntimeError, match="simulation failed"):
        search_code(measure, 750.0)


@pytest.mark.parametrize("target", [math.nan, math.inf, None, "750"])
def test_garbled_target(target):
    with pytest.raises(ValueError):
        search_code(from_table(LINEAR), target)


@pytest.mark.parametrize("bits", [0, -1, 2.5, None, True])
def test_garbled_width(bits):
    with pytest.raises(ValueError):
        search_code(from_table(LINEAR), 750.0, bits=bits)


def test_table_by_dict_and_list_agree():
    by_dict = {code: value for code, value in enumerate(LINEAR)}
    assert search_code(from_table(by_dict), 760.0) == search_code(from_table(LINEAR), 760.0)


def test_table_rejects_codes_it_lacks():
    measure = from_table({0: 700.0, 1: 703.2})
    assert measure(1) == 703.2
    with pytest.raises(ValueError):
        measure(2)
    with pytest.raises(ValueError):
        measure(-1)


def test_table_with_a_hole_on_the_path():
    table = dict(enumerate(LINEAR))
    del table[16]
    with pytest.raises(ValueError, match="code 16"):
        search_code(from_table(table), 750.0)


def test_short_table():
    with pytest.raises(ValueError):
        search_code(from_table(LINEAR[:16]), 750.0)
