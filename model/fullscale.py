# ==============================================================================
# fullscale.py  full-scale current trim of the bias
# ==============================================================================
#
# The bias mirrors IREF through (OFFSET + code) / SPAN, so the full-scale
# current is linear in the code and code RESET gives the nominal current.
# The swing step reads outn at codes 15 and 31 against the ladder. Between
# those codes outn moves by 16 of the 62 units of the differential full
# scale, so the far end's target of 0.40 Vppd x VDD / 0.70 V becomes a fixed
# count of ladder steps once the 6 to 7% that the coil's pad half and the
# channel drop behind the DAC node is added:
#
#     target = 16/62 x 0.40/0.70 x 1.068 / LADDER_STEP_FRACTION  = 108 steps
#     code'  = round((OFFSET + code) x target / measured) - OFFSET
#
# The rounding is done in integers, as the logic does it.

from numbers import Integral

CODE_MIN     = 0
CODE_MAX     = 31
RESET        = 15
OFFSET       = 35
SPAN         = 50
TARGET_STEPS = 108
LOW_CODE     = 15
HIGH_CODE    = 31
READINGS     = 3

# Ladder step as a fraction of VDD, (top - bottom) / 255 from ladder_dc at
# typical. Plain decks that can't run the ladder use it, and
# benches/swing.sp and benches/return_loss.sp carry the same number.
LADDER_STEP_FRACTION = 1.4585e-3


def _code(value, name="code"):
    if isinstance(value, bool) or not isinstance(value, Integral) or not CODE_MIN <= value <= CODE_MAX:
        raise ValueError(f"{name} must be an integer {CODE_MIN}..{CODE_MAX}, got {value!r}")
    return int(value)


def gain(code):
    """Full-scale current at a code over the current at the reset code."""
    return (OFFSET + _code(code)) / SPAN


def next_code(code, measured, target):
    """Code that brings a measured outn step to its target, and whether it lies in range.

    measured and target are in the same units (ladder steps, or the logic's
    sums of two polarities, which are twice that). A code outside 0..31 is
    returned at the nearest end with in_range False.
    """
    code = _code(code)
    for name, value in (("measured", measured), ("target", target)):
        if isinstance(value, bool) or not isinstance(value, Integral):
            raise ValueError(f"{name} must be an integer count, got {value!r}")
    if target <= 0:
        raise ValueError(f"target must be positive, got {target}")
    if measured <= 0:
        return CODE_MAX, False
    wanted = (2 * (OFFSET + code) * target + measured) // (2 * measured) - OFFSET
    if wanted < CODE_MIN:
        return CODE_MIN, False
    if wanted > CODE_MAX:
        return CODE_MAX, False
    return int(wanted), True


def code_from_levels(outn_low, outn_high, vdd, code=RESET, step_fraction=LADDER_STEP_FRACTION):
    """Swing step applied to transistor levels of outn at codes 15 and 31, in volts.

    The step is counted in whole hundredths of a ladder step, so that the
    integer rounding matches next_code to well within one code.
    """
    for name, value in (("outn_low", outn_low), ("outn_high", outn_high), ("vdd", vdd)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
            raise ValueError(f"{name} must be a number, got {value!r}")
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    step = vdd * step_fraction
    measured = int(round(100 * (outn_low - outn_high) / step))
    return next_code(code, measured, 100 * TARGET_STEPS)


def bits(code):
    """fs0..fs4 of a code, least significant first."""
    code = _code(code)
    return tuple(code >> bit & 1 for bit in range(5))


def check_code(value, name="code"):
    """A full-scale code as an int, or ValueError when it is not one of 0..31."""
    return _code(value, name)


def swing_step(measure, code=RESET, target=2 * TARGET_STEPS):
    """Code the swing step ends at, whether it is set, and what it read.

    measure(code) gives outn's step between codes 15 and 31 at a full-scale
    code, in the units of target. Every answer in range is applied and read
    again, and the step is set at the code before it once an answer lies
    within one code of that code. An answer out of range ends the step
    flagged at the nearest end, and so does a third answer that still
    disagrees, at its own code.
    """
    code = _code(code)
    measured, answers = [], []
    while True:
        measured.append(measure(code))
        answer, in_range = next_code(code, measured[-1], target)
        answers.append(answer)
        steady = in_range and len(answers) > 1 and abs(answer - code) <= 1
        if steady or not in_range or len(answers) == READINGS:
            return {"code": code if steady else answer, "set": steady,
                    "measured": tuple(measured), "answers": tuple(answers)}
        code = answer
