# ==============================================================================
# presets.py  FFE preset table of the logic
# ==============================================================================

from model.pam4 import TAP_SUM

# Index = 4 * pre step + post step. Every preset keeps |pre| + main + |post| = 31,
# so no code leaves 0..31. rtl holds the same table.
PRE_STEPS  = (0, -1, -2, -3)
POST_STEPS = (0, -3, -6, -9)

PRESETS = tuple(
    (pre, TAP_SUM - abs(pre) - abs(post), post)
    for pre in PRE_STEPS
    for post in POST_STEPS
)

OFF = 0


def preset(index):
    if isinstance(index, bool) or not isinstance(index, int):
        raise ValueError(f"preset index must be an integer, got {index!r}")
    if not 0 <= index < len(PRESETS):
        raise ValueError(f"preset index {index} is outside 0..{len(PRESETS) - 1}")
    return PRESETS[index]
