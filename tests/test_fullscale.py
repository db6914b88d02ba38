# ==============================================================================
# test_fullscale.py  tests of the full-scale trim's arithmetic
# ==============================================================================

import json
from pathlib import Path

import pytest

from model import fullscale, plant
from tests.cases.logic_params import with_readback

CORNERS = ("tt", "slow", "fast")


@pytest.fixture(scope="module", params=CORNERS)
def corner(request):
    return request.param, plant.corner_params(request.param)


# ------------------------------------------------------------------------------
# Rule and constants
# ------------------------------------------------------------------------------

def test_gain_is_linear_in_the_code():
    assert fullscale.gain(fullscale.RESET) == 1.0
    assert fullscale.gain(0) == pytest.approx(0.70)
    assert fullscale.gain(31) == pytest.approx(1.32)
    steps = [fullscale.gain(c + 1) - fullscale.gain(c) for c in range(31)]
    assert steps == pytest.approx([0.02] * 31)


def test_target_is_16_of_62_units_at_the_far_end():
    # 16/31 would ask for 216 steps, twice the target
    target = 16 / 62 * 0.40 / 0.70 * 1.068 / fullscale.LADDER_STEP_FRACTION
    assert round(target) == fullscale.TARGET_STEPS == 108
    assert plant.SWING_TARGET == 216


def test_bits_least_significant_first():
    assert fullscale.bits(21) == (1, 0, 1, 0, 1)
    assert fullscale.bits(15) == (1, 1, 1, 1, 0)


@pytest.mark.parametrize("code, measured, answer", [
    (15, 216, (15, True)),
    (15, 210, (16, True)),
    (0, 144, (18, True)),           # 52.5 rounds up
    (0, 145, (17, True)),           # 52.14
    (15, 164, (31, True)),          # 65.85, the top code itself
    (15, 160, (31, False)),         # 67.5 would be code 33
    (15, 308, (0, True)),           # 35.06
    (15, 320, (0, False)),          # 33.75 would be code -1
])
def test_next_code_rounds_in_integers(code, measured, answer):
    assert fullscale.next_code(code, measured, 216) == answer


# ------------------------------------------------------------------------------
# Committed corners
# ------------------------------------------------------------------------------
# The parameter files hold levels taken at the code that the model bench's
# swing step kept, with clocks running, and its readings counted on the
# ladder as the logic counts them, so the logic on the model ends at that
# same code.

def test_code_from_transistor_levels(corner):
    # outn's DAC-node levels at codes 15 and 31, taken at the file's own full-scale code
    name, params = corner
    levels = params["levels_v"]["padn"]
    code, in_range = fullscale.code_from_levels(levels[15], levels[31], params["vdd"],
                                                code=params["full_scale_code"])
    assert in_range and 0 < code < 31
    assert abs(code - params["full_scale_code"]) <= 1


def test_swing_step_of_the_logic(corner):
    name, params = corner
    expected = plant.Plant(params).expected_swing()
    assert expected["set"]
    assert expected["code"] == params["full_scale_code"]
    assert len(expected["answers"]) in (2, 3)
    assert abs(expected["answers"][-1] - expected["answers"][-2]) <= 1
    # The kept code's own reading may ask for the next code, and rounding adds
    # half a code, so its step lies within one and a half codes of the target.
    one_code = plant.SWING_TARGET / (fullscale.OFFSET + expected["code"])
    assert abs(expected["measured"][-1] - plant.SWING_TARGET) < 1.5 * one_code


# Fixed parameter sets of commit d2beb7a, when the model took DC levels
FIXED = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("name, answers, code", [
    ("tt",   (17, 17),     17),
    ("slow", (10, 9),      10),
    ("fast", (24, 26, 26), 26),
])
def test_swing_step_on_measured_steps(name, answers, code):
    # At fast the bias's current rises 87% of the ideal step, so the first
    # answer falls two codes short and the third reading confirms the second.
    # The copy predates the readback windows and the rank-1 setup time in
    # the parameters, so both are added; the swing step reads neither.
    path = FIXED / f"model_{name}_dc_levels.json"
    params = plant.check_params(with_readback(json.loads(path.read_text())), str(path))
    expected = plant.Plant(params).expected_swing()
    assert expected["answers"] == answers
    assert expected["code"] == code and expected["set"]
    assert len(expected["measured"]) == len(answers) <= fullscale.READINGS


@pytest.mark.parametrize("scale, code", [(2, 31), (0.5, 0)])
def test_a_factor_of_two_in_the_target_leaves_the_range(corner, scale, code):
    _, params = corner
    target = int(plant.SWING_TARGET * scale)
    expected = plant.Plant(params).expected_swing(target=target)
    assert expected == {"code": code, "set": False, "measured": expected["measured"][:1],
                        "answers": (code,)}


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

def linear(step_at_reset):
    return lambda code: round(step_at_reset * fullscale.gain(code))


def recorded(measure):
    """measure, with the codes it was asked for kept in its codes list."""
    def reading(code):
        reading.codes.append(code)
        return measure(code)
    reading.codes = []
    return reading


def test_step_confirmed_by_its_second_reading():
    measure = recorded(linear(180))
    result = fullscale.swing_step(measure)
    assert result["set"]
    assert result["answers"] == (25, 25)
    assert result["code"] == 25
    assert result["measured"] == (180, 216)
    assert measure.codes == [15, 25]


def test_third_reading_confirms_the_second():
    # The current rises 80% of the ideal step, so code 25 reads 209 and asks
    # for 62.01, code 27, which reads 215 and asks for 27 again.
    measure = recorded(lambda code: round(180 * (1 + 0.8 * (fullscale.gain(code) - 1))))
    result = fullscale.swing_step(measure)
    assert result == {"code": 27, "set": True, "measured": (180, 209, 215),
                      "answers": (25, 27, 27)}
    assert measure.codes == [15, 25, 27]


def test_third_reading_one_code_off_is_set_at_the_second():
    readings = {15: 180, 25: 236, 20: 212}
    result = fullscale.swing_step(readings.__getitem__)
    assert result == {"code": 20, "set": True, "measured": (180, 236, 212),
                      "answers": (25, 20, 21)}


def test_third_answer_far_from_the_second_flags_its_own_code():
    # The readings swing between codes 25 and 20, so the step never settles.
    measure = recorded({15: 180, 25: 236, 20: 198}.__getitem__)
    result = fullscale.swing_step(measure)
    assert result == {"code": 25, "set": False, "measured": (180, 236, 198),
                      "answers": (25, 20, 25)}
    assert measure.codes == [15, 25, 20]


def test_third_answer_out_of_range_flags_the_end():
    # This test ended flagged at code 30 after two readings. The current stops
    # rising above code 20, so code 25 reads 198 and asks for 30, and the step
    # now reads code 30 as well. That reads 198 again and asks for 36, so the
    # step ends flagged at the top.
    def measure(code):
        return round(180 * fullscale.gain(min(code, 20)))
    result = fullscale.swing_step(measure)
    assert result == {"code": 31, "set": False, "measured": (180, 198, 198),
                      "answers": (25, 30, 31)}


def test_third_answer_out_of_range_next_to_the_second_is_flagged():
    # Code 31 asks for 36, which lies outside the range although its nearest
    # end is the second answer itself.
    readings = {15: 180, 25: 196, 31: 202}
    result = fullscale.swing_step(readings.__getitem__)
    assert fullscale.next_code(31, 202, 216) == (31, False)
    assert result == {"code": 31, "set": False, "measured": (180, 196, 202),
                      "answers": (25, 31, 31)}


def test_second_reading_out_of_range_flags_the_end():
    def measure(code):
        return 180 if code == fullscale.RESET else 150
    result = fullscale.swing_step(measure)
    assert result == {"code": 31, "set": False, "measured": (180, 150), "answers": (25, 31)}


def test_first_answer_out_of_range_reads_once():
    measure = recorded(lambda code: 100)
    result = fullscale.swing_step(measure)
    assert result == {"code": 31, "set": False, "measured": (100,), "answers": (31,)}
    assert measure.codes == [fullscale.RESET]


def test_step_reads_at_most_three_times():
    measure = recorded({15: 180, 25: 236, 20: 198}.__getitem__)
    fullscale.swing_step(measure)
    assert fullscale.READINGS == 3 == len(measure.codes)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code", [-1, 32, 15.0, "15", True, None])
def test_code_out_of_range_or_not_an_integer_fails(code):
    with pytest.raises(ValueError, match="code must be an integer 0..31"):
        fullscale.next_code(code, 210, 216)
    with pytest.raises(ValueError, match="code must be an integer 0..31"):
        fullscale.gain(code)
    with pytest.raises(ValueError, match="code must be an integer 0..31"):
        fullscale.swing_step(linear(210), code)


@pytest.mark.parametrize("measured", [210.0, 210.5, "210", None, False])
def test_measured_not_an_integer_fails(measured):
    with pytest.raises(ValueError, match="measured must be an integer count"):
        fullscale.next_code(15, measured, 216)


@pytest.mark.parametrize("target", [0, -216])
def test_target_not_positive_fails(target):
    with pytest.raises(ValueError, match="target must be positive"):
        fullscale.next_code(15, 210, target)


@pytest.mark.parametrize("measured", [0, -1, -210])
def test_zero_or_negative_step_ends_flagged_at_the_top(measured):
    # outn that does not fall from code 15 to code 31 gives no code, so the
    # step asks for the most current and is flagged
    assert fullscale.next_code(15, measured, 216) == (31, False)
    result = fullscale.swing_step(lambda code: measured)
    assert result == {"code": 31, "set": False, "measured": (measured,), "answers": (31,)}


def test_levels_not_numbers_fail():
    with pytest.raises(ValueError, match="outn_low must be a number"):
        fullscale.code_from_levels(float("nan"), 0.49, 0.7)
    with pytest.raises(ValueError, match="vdd must be a number"):
        fullscale.code_from_levels(0.6, 0.49, "0.7")
    with pytest.raises(ValueError, match="vdd must be positive"):
        fullscale.code_from_levels(0.6, 0.49, 0.0)
    assert fullscale.code_from_levels(0.49, 0.6, 0.7) == (31, False)
