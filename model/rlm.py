# ==============================================================================
# rlm.py  level-mismatch ratio and the trim's best code set
# ==============================================================================
#
# The ratio is the one of IEEE Std 802.3, Annex 120D:
#
#     Vmid = (V0 + V3) / 2
#     ES1  = (V1 - Vmid) / (V0 - Vmid)
#     ES2  = (V2 - Vmid) / (V3 - Vmid)
#     RLM  = min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2)
#
# Integer levels are worked in exact fractions, so the logic's trim, which
# compares cross products of integers, picks the same set.
#
# The trim keeps the widest set among those whose ratio lies within
# RATIO_TOLERANCE of the best, and never one below RATIO_MIN when the best
# reaches it.

from fractions import Fraction
from numbers import Integral, Real

import numpy as np

CODE_COUNT = 32

# Candidates of each symbol level, in the order the trim scans them
CANDIDATES = (
    (0, 1, 2, 3),
    (8, 9, 10, 11, 12),
    (18, 19, 20, 21, 22),
    (28, 29, 30, 31),
)

RATIO_MIN = Fraction(93, 100)

# Half a tap on an inner level moves a ratio by 0.015 at 60 taps a level, and two sets by 0.03
RATIO_TOLERANCE = Fraction(3, 100)


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _level(value, name):
    if isinstance(value, bool) or not isinstance(value, (Real, np.number)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if isinstance(value, Fraction):
        return value
    if isinstance(value, (Integral, np.integer)):
        return Fraction(int(value))
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite: {value!r}")
    return value


def _four_levels(levels):
    try:
        values = list(levels)
    except TypeError:
        raise ValueError(f"levels must be a sequence of four numbers, got {levels!r}") from None
    if len(values) != 4:
        raise ValueError(f"four levels are needed, got {len(values)}")
    return [_level(v, f"level {i}") for i, v in enumerate(values)]


def _code_levels(levels_by_code, candidates):
    if isinstance(levels_by_code, dict):
        wanted = sorted({c for codes in candidates for c in codes})
        missing = [c for c in wanted if c not in levels_by_code]
        if missing:
            raise ValueError(f"levels of codes {missing} are missing")
        return {c: _level(levels_by_code[c], f"level of code {c}") for c in wanted}
    else:
        try:
            values = list(levels_by_code)
        except TypeError:
            raise ValueError("levels_by_code must be a sequence or a dict of 32 levels") from None
        if len(values) != CODE_COUNT:
            raise ValueError(f"levels of {CODE_COUNT} codes are needed, got {len(values)}")
    return [_level(v, f"level of code {c}") for c, v in enumerate(values)]


# ------------------------------------------------------------------------------
# Ratio
# ------------------------------------------------------------------------------

def rlm(levels):
    """Level-mismatch ratio of four levels V0..V3, lowest symbol first.

    Levels may rise or fall with the symbol. Integer levels give an exact
    Fraction, float levels a float. Equal outer levels raise ValueError.
    """
    v0, v1, v2, v3 = _four_levels(levels)
    if v0 == v3:
        raise ValueError("outer levels are equal, the ratio is undefined")
    mid = (v0 + v3) / 2
    es1 = (v1 - mid) / (v0 - mid)
    es2 = (v2 - mid) / (v3 - mid)
    return min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2)


def best_codes(levels_by_code, candidates=CANDIDATES):
    """Code set the trim keeps, and its ratio.

    levels_by_code holds the differential level of every code 0..31 as a
    sequence, or of at least the candidate codes as a dict. Sets are scanned
    with the last level innermost, and a set whose outer levels do not rise
    is skipped. The first scan finds the best ratio. The second keeps, of
    the sets within RATIO_TOLERANCE of it and not below RATIO_MIN unless the
    best is, the one with the largest span (level of c3 less that of c0). A
    later set replaces it only when its span is strictly larger, as in the
    logic.
    """
    levels = _code_levels(levels_by_code, candidates)
    scanned = []
    for c0 in candidates[0]:
        for c1 in candidates[1]:
            for c2 in candidates[2]:
                for c3 in candidates[3]:
                    if levels[c3] <= levels[c0]:
                        continue
                    ratio = rlm([levels[c0], levels[c1], levels[c2], levels[c3]])
                    scanned.append(((c0, c1, c2, c3), ratio))
    if not scanned:
        raise ValueError("no candidate set has rising outer levels")

    best_ratio = max(ratio for _, ratio in scanned)
    lowest = best_ratio - RATIO_TOLERANCE
    if best_ratio >= RATIO_MIN:
        lowest = max(lowest, RATIO_MIN)

    chosen, chosen_ratio, chosen_span = None, None, None
    for codes, ratio in scanned:
        span = levels[codes[3]] - levels[codes[0]]
        if ratio >= lowest and (chosen is None or span > chosen_span):
            chosen, chosen_ratio, chosen_span = codes, ratio, span
    return chosen, chosen_ratio
