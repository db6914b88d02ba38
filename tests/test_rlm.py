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
    # a bow of one step raises the middle, and the outer codes move in
    levels = [ideal(c) + 2.0 * np.sin(np.pi * c / 31) for c in range(32)]
    codes, ratio = rlm.best_codes(levels)
    assert codes == (1, 10, 20, 31)
    assert ratio == pytest.approx(0.9561, abs=1e-4)
    assert rlm.rlm([levels[c] for c in (0, 10, 20, 30)]) == pytest.approx(0.8345, abs=1e-4)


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
