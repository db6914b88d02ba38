# ==============================================================================
# test_rlm.py  tests of the level-mismatch ratio and the best code set
# ==============================================================================

from fractions import Fraction

import numpy as np
import pytest

from model import rlm


def ideal(code):
    return 2 * code - 31


# ------------------------------------------------------------------------------
# Ratio
# ------------------------------------------------------------------------------

def test_codes_0_10_21_31():
    ratio = rlm.rlm([ideal(c) for c in (0, 10, 21, 31)])
    assert ratio == Fraction(29, 31)
    assert float(ratio) == pytest.approx(0.9355, abs=5e-5)


def test_codes_0_10_20_30():
    assert rlm.rlm([ideal(c) for c in (0, 10, 20, 30)]) == 1


def test_known_float_levels():
    # V1 low by 0.1 of a step: ES1 = 0.3667, 2 - 3 ES1 = 0.9
    assert rlm.rlm([-1.5, -0.55, 0.5, 1.5]) == pytest.approx(0.9, abs=1e-12)


@pytest.mark.parametrize("levels", [
    [-31, -12, 9, 31],
    [-1.5, -0.45, 0.52, 1.49],
])
def test_both_orders(levels):
    forward = rlm.rlm(levels)
    assert rlm.rlm(levels[::-1]) == pytest.approx(forward)
    assert rlm.rlm([-v for v in levels]) == pytest.approx(forward)


def test_scale_and_offset_cancel():
    levels = [-31, -12, 9, 31]
    assert rlm.rlm([3 * v + 7 for v in levels]) == rlm.rlm(levels)


def test_worst_term_is_taken_from_either_inner_level():
    # V1 compressed toward mid gives 3 ES1 small, V2 toward V3 gives 2 - 3 ES2
    assert rlm.rlm([-30, -4, 10, 30]) == Fraction(2, 5)
    assert rlm.rlm([-30, -10, 16, 30]) == Fraction(2, 5)


@pytest.mark.parametrize("levels, message", [
    ([1, 2, 3], "four levels"),
    ([1, 2, 3, 4, 5], "four levels"),
    ([0, 1, "2", 3], "number"),
    ([0, 1, float("nan"), 3], "not finite"),
    ([0, 1, None, 3], "number"),
    ([2, 1, 0, 2], "outer levels are equal"),
    (7, "sequence"),
])
def test_garbled_levels_fail(levels, message):
    with pytest.raises(ValueError, match=message):
        rlm.rlm(levels)


# ------------------------------------------------------------------------------
# Best set
# ------------------------------------------------------------------------------

def test_ideal_dac_picks_0_10_20_30():
    codes, ratio = rlm.best_codes([ideal(c) for c in range(32)])
    assert codes == (0, 10, 20, 30)
    assert ratio == 1


def test_compressed_top_needs_code_30():
    # code 31 gives only a third of a step, so the set 1/11/21/31 loses
    levels = [ideal(c) for c in range(31)] + [ideal(30) + 0.6]
    codes, ratio = rlm.best_codes(levels)
    assert codes[3] == 30
    assert ratio == pytest.approx(1.0)


def test_bowed_dac_beats_the_reset_set():
    # A bow of one step raises the middle. 1/10/20/31 has the best ratio
    # (0.9561), and the wider 0/9/19/30 lies within the tolerance of it.
    levels = [ideal(c) + 2.0 * np.sin(np.pi * c / 31) for c in range(32)]
    assert rlm.rlm([levels[c] for c in (1, 10, 20, 31)]) == pytest.approx(0.9561, abs=1e-4)
    codes, ratio = rlm.best_codes(levels)
    assert codes == (0, 9, 19, 30)
    assert ratio == pytest.approx(0.9516, abs=1e-4)
    assert rlm.rlm([levels[c] for c in (0, 10, 20, 30)]) == pytest.approx(0.8345, abs=1e-4)


def stepped(step, changes):
    """Uniform levels, step units a code, with some codes moved."""
    levels = [step * (2 * c - 31) // 2 for c in range(32)]
    for code, shift in changes.items():
        levels[code] += shift
    return levels


def test_wide_set_later_in_the_scan_is_kept():
    # 1/10/19/28 is exact but spans 27 codes, 1/11/21/31 loses 0.02 and spans 30
    levels = stepped(10, {20: 2, 21: 1})
    assert rlm.rlm([levels[c] for c in (1, 10, 19, 28)]) == 1
    assert rlm.best_codes(levels) == ((1, 11, 21, 31), Fraction(49, 50))


def test_wide_set_earlier_in_the_scan_is_kept():
    # 2/11/20/29 is exact but spans 27 codes, 0/10/20/30 loses 0.02 and spans 30
    levels = stepped(10, {10: -1, 21: 2})
    assert rlm.rlm([levels[c] for c in (2, 11, 20, 29)]) == 1
    assert rlm.best_codes(levels) == ((0, 10, 20, 30), Fraction(49, 50))
    codes, ratio = rlm.best_codes([0.37e-3 * v for v in levels])
    assert codes == (0, 10, 20, 30)
    assert ratio == pytest.approx(0.98, abs=1e-12)


def test_tolerance_edge():
    # one unit on code 21 moves 1/11/21/31 by 0.01, and 0.03 below the best is still near
    assert rlm.best_codes(stepped(20, {20: 4, 21: 3})) == ((1, 11, 21, 31), Fraction(97, 100))
    assert rlm.best_codes(stepped(20, {20: 4, 21: 4})) == ((1, 10, 19, 28), 1)


def test_wide_set_outside_the_tolerance_is_not_taken():
    # 0/10/20/30 and 1/11/21/31 span 30 codes at 0.96, the best spans 27 at 1
    levels = stepped(10, {20: 2, 21: 2})
    assert rlm.rlm([levels[c] for c in (1, 11, 21, 31)]) == Fraction(24, 25)
    assert rlm.best_codes(levels) == ((1, 10, 19, 28), 1)


def test_near_set_below_the_minimum_is_not_taken():
    # best 3/12/21/30 at 0.956, widest near set 0/11/21/31 at 0.929, next 1/11/21/31 at 0.94
    levels = stepped(20, {10: -9, 11: -6, 12: 4, 21: -4})
    assert rlm.rlm([levels[c] for c in (3, 12, 21, 30)]) == Fraction(43, 45)
    assert rlm.rlm([levels[c] for c in (0, 11, 21, 31)]) == Fraction(144, 155)
    assert rlm.best_codes(levels) == ((1, 11, 21, 31), Fraction(47, 50))


def test_falling_levels_are_skipped():
    with pytest.raises(ValueError, match="rising"):
        rlm.best_codes([-ideal(c) for c in range(32)])


def test_dict_input_and_missing_code():
    levels = {c: ideal(c) for c in range(32)}
    assert rlm.best_codes(levels)[0] == (0, 10, 20, 30)
    del levels[30]
    with pytest.raises(ValueError, match=r"codes \[30\]"):
        rlm.best_codes(levels)


def test_wrong_length_fails():
    with pytest.raises(ValueError, match="32 codes"):
        rlm.best_codes([ideal(c) for c in range(31)])
