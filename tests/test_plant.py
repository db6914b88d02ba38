# ==============================================================================
# test_plant.py  tests of the slice model that the logic trains on
# ==============================================================================

import copy
from fractions import Fraction
import json

import pytest

from benches import clock_path
from model import fullscale, plant

CASE = plant.ROOT / "tests" / "cases" / "logic_tt.json"


@pytest.fixture
def params():
    return plant.load_params(CASE)


def linear(params, offset=0.0):
    """Ideal DAC: 6.45 mV a unit on the side that carries it."""
    changed = copy.deepcopy(params)
    unit = 8e-3 / 31 * 25.0
    for code in range(32):
        changed["levels_v"]["padn"][code] = params["x_v"] - code * unit
        changed["levels_v"]["padp"][code] = params["x_v"] - (31 - code) * unit
    changed["comparator_offset_v"] = offset
    return plant.check_params(changed)


# ------------------------------------------------------------------------------
# Levels, ladder and comparator
# ------------------------------------------------------------------------------

def test_iref_scales_about_the_zero_current_level(params):
    full = plant.Plant(params).level(31, outp=False)
    half = plant.Plant(params, iref_factor=0.5).level(31, outp=False)
    assert half - params["x_v"] == pytest.approx((full - params["x_v"]) / 2)
    assert plant.Plant(params, iref_factor=0.0).level(5, outp=True) == params["x_v"]


def test_full_scale_code_scales_about_the_zero_current_level(params):
    x = params["x_v"]
    raw = params["levels_v"]["padn"][31] - x
    for code in (0, 15, 27, 31):
        slice_plant = plant.Plant(params, full_scale_code=code)
        assert slice_plant.level(31, outp=False) - x == pytest.approx(raw * (35 + code) / 50)
    weak = plant.Plant(params, iref_factor=0.6)
    assert weak.level(31, False, full_scale_code=31) - x == pytest.approx(raw * 0.6 * 1.32)


def test_levels_taken_at_another_code(params):
    # levels of a file taken at code 27 are the plant's at 27, and code 15
    # carries 50/62 of their current
    changed = plant.check_params(dict(params, full_scale_code=27))
    level = params["levels_v"]["padp"][20]
    assert plant.Plant(changed).full_scale_code == 27
    assert plant.Plant(changed).level(20, True) == level
    at_reset = plant.Plant(changed, full_scale_code=15).level(20, True) - params["x_v"]
    assert at_reset == pytest.approx((level - params["x_v"]) * 50 / 62)
    assert plant.Plant(changed).expected_swing()["measured"][0] == \
        plant.Plant(changed, full_scale_code=15).swing_measured(15)


def test_swing_readings(params):
    # outn falls by 16 units from code 15 to code 31, 103 mV of 1.043 mV taps, twice
    slice_plant = plant.Plant(linear(params, 0.003))
    at_reset = slice_plant.swing_measured(15)
    assert at_reset == pytest.approx(2 * 16 * 8e-3 / 31 * 25 / 1.0431e-3, abs=2)
    assert slice_plant.swing_measured(31) == pytest.approx(at_reset * 66 / 50, abs=2)
    expected = slice_plant.expected_swing()
    assert expected["set"] and expected["code"] == 20
    assert expected["measured"] == (slice_plant.swing_measured(15), slice_plant.swing_measured(20))


def test_swing_readings_of_the_bench_are_used_where_read(params):
    # The bench read outn at full-scale codes 15 and 19; elsewhere the levels scale.
    base = linear(params)
    x = base["x_v"]
    changed = plant.check_params(dict(base, swing_readings_v=[[15, x - 0.095, x - 0.195],
                                                              [19, x - 0.102, x - 0.210]]))
    slice_plant = plant.Plant(changed)
    assert slice_plant.level(15, False, full_scale_code=19) == pytest.approx(x - 0.102)
    assert slice_plant.level(31, False, full_scale_code=15) == pytest.approx(x - 0.195)
    # other codes, the other side and codes not read keep the scaled levels
    plain = plant.Plant(base)
    assert slice_plant.level(20, False, full_scale_code=15) == plain.level(20, False, full_scale_code=15)
    assert slice_plant.level(15, True, full_scale_code=15) == plain.level(15, True, full_scale_code=15)
    assert slice_plant.level(15, False, full_scale_code=17) == plain.level(15, False, full_scale_code=17)
    # a weak reference scales the reading as it scales the levels
    weak = plant.Plant(changed, iref_factor=0.5)
    assert weak.level(31, False, full_scale_code=15) == pytest.approx(x - 0.0975)
    assert weak.level(31, False, period=0, full_scale_code=15) == x


@pytest.mark.parametrize("rows", [[], [[15, 0.6]], [[15, 0.5, 0.6]], [[15, 0.6, 0.5], [15, 0.6, 0.5]],
                                  [[32, 0.6, 0.5]], "nokit"])
def test_bad_swing_readings_fail(params, rows):
    with pytest.raises(ValueError, match="swing_readings_v"):
        plant.check_params(dict(params, swing_readings_v=rows))


def test_current_follows_measured_steps(params):
    # steps of 100 at code 15 and 110 at code 25, from levels taken at 25
    changed = plant.check_params(dict(params, full_scale_code=25,
                                      full_scale_steps=[[25, 110.0], [15, 100.0]]))
    assert changed["full_scale_steps"] == [[15, 100.0], [25, 110.0]]
    slice_plant = plant.Plant(changed)
    assert slice_plant.current_factor(25) == 1.0
    assert slice_plant.current_factor(15) == pytest.approx(100 / 110)
    assert slice_plant.current_factor(20) == pytest.approx(105 / 110)
    assert slice_plant.current_factor(31) == pytest.approx(116 / 110)
    assert slice_plant.current_factor(0) == pytest.approx(85 / 110)
    x = params["x_v"]
    at_reset = slice_plant.level(31, False, full_scale_code=15) - x
    assert at_reset == pytest.approx((params["levels_v"]["padn"][31] - x) * 100 / 110)


def test_current_between_three_measured_steps(params):
    changed = plant.check_params(dict(params, full_scale_steps=[[0, 80.0], [15, 100.0], [31, 112.0]]))
    slice_plant = plant.Plant(changed)
    assert slice_plant.current_factor(5) == pytest.approx((80 + 5 * 20 / 15) / 100)
    assert slice_plant.current_factor(23) == pytest.approx((100 + 8 * 12 / 16) / 100)


def test_trim_at_the_swing_code(params):
    slice_plant = plant.Plant(linear(params, 0.003))
    at_reset = slice_plant.expected_trim()["full_scale"]
    at_code = slice_plant.expected_trim(full_scale_code=20)["full_scale"]
    assert at_code == pytest.approx(at_reset * 55 / 50, rel=0.01)
    assert slice_plant.full_scale_code == fullscale.RESET


def test_bias_holds_no_current_until_settled(params):
    slice_plant = plant.Plant(params, bias_delay=10)
    assert slice_plant.level(31, False, period=9) == params["x_v"]
    assert slice_plant.level(31, False, period=10) == params["levels_v"]["padn"][31]


def test_bias_check_at_the_largest_full_scale_code(params):
    # At half the reference current outn at code 31 lies 7 mV above the
    # check tap at code 15 and 24 mV below it at code 31.
    x = params["x_v"]
    tap = plant.bias_tap(params)
    halved = plant.Plant(params, iref_factor=0.5)
    node = halved.level(31, False, full_scale_code=plant.BIAS_FULL_SCALE_CODE)
    assert plant.BIAS_FULL_SCALE_CODE == 31
    assert node - x == pytest.approx(0.5 * 66 / 50 * (params["levels_v"]["padn"][31] - x))
    assert halved.expected_bias()
    assert plant.Plant(params, iref_factor=0.5, full_scale_code=15).expected_bias()
    at_reset = halved.level(31, False, full_scale_code=fullscale.RESET)
    assert halved.decide(at_reset, tap, False)
    assert not plant.Plant(params, iref_factor=0.35).expected_bias()
    assert not plant.Plant(params, iref_factor=0.0).expected_bias()


def test_ladder_taps(params):
    # 0.62 VDD to VDD at 0.7 V: 0.434 V, 1.0431 mV a step
    assert plant.tap_voltage(params, 0) == pytest.approx(0.434)
    assert plant.tap_voltage(params, 255) == pytest.approx(0.7)
    assert plant.tap_step(params) == pytest.approx(1.0431e-3, rel=1e-4)
    assert plant.bias_tap(params) == 154


def test_comparator_offset_and_swap(params):
    slice_plant = plant.Plant(dict(params, comparator_offset_v=0.004))
    tap = 100
    node = plant.tap_voltage(params, tap)
    # a positive offset says inp > inn 4 mV early, and swap turns it round
    assert slice_plant.decide(node - 0.003, tap, swap=False)
    assert not slice_plant.decide(node - 0.005, tap, swap=False)
    assert slice_plant.decide(node + 0.003, tap, swap=True)
    assert not slice_plant.decide(node + 0.005, tap, swap=True)


@pytest.mark.parametrize("offset", [-0.004, 0.0, 0.004])
def test_swap_cancels_the_offset(params, offset):
    slice_plant = plant.Plant(linear(params, offset))
    node = plant.tap_voltage(params, 120.3)
    counts = plant.point_counts(slice_plant.params, node)
    assert abs(counts[0] - counts[1]) == pytest.approx(2 * abs(offset) / plant.tap_step(params), abs=1)
    assert sum(counts) / 2 == pytest.approx(121, abs=0.5)


def test_trim_of_an_ideal_dac(params):
    expected = plant.Plant(linear(params, 0.003)).expected_trim()
    assert expected["span_ok"] and expected["ratio_ok"]
    # full scale 62 units of 6.45 mV, twice over, in taps
    assert expected["full_scale"] == pytest.approx(2 * 62 * 8e-3 / 31 * 25 / plant.tap_step(params), abs=2)
    assert expected["ratio"] >= Fraction(97, 100)


def test_out_of_ladder_level_is_flagged(params):
    low = copy.deepcopy(params)
    low["ladder"]["bottom_v"] = 0.55
    expected = plant.Plant(plant.check_params(low)).expected_trim()
    assert not expected["span_ok"]


# ------------------------------------------------------------------------------
# Phase training
# ------------------------------------------------------------------------------

def test_window_slip():
    assert plant.window_slip(-71.9, 72) == 0
    assert plant.window_slip(-72, 72) == -1
    assert plant.window_slip(72, 72) == 1
    assert plant.window_slip(15, 72) == 0


@pytest.mark.parametrize("phase", range(4))
def test_window_shift_follows_the_rank2_latency(phase):
    # the clock path's offset is 1 or 2 periods, the logic delays by 2 - offset
    for stream in range(4):
        assert plant.window_shift(stream, phase) == 2 - clock_path.stream_offset(stream, phase)


def test_pass_mask_and_margins(params):
    # the early side of s = 1 and s = 2 gives up the 10 ps setup time
    assert plant.pass_mask(params) == 0b1110
    assert plant.phase_margins(params) == [0, 15, 55, 33]


@pytest.mark.parametrize("setup, slip", [(14.0, -1), (6.0, 0)])
def test_sample_inside_the_setup_time_takes_the_window_before(setup, slip):
    # s = 1 at slow: 67.8 ps before the window centre with a 74.5 ps half window
    assert plant.window_slip(-67.8, 74.5, setup) == slip
    assert plant.window_slip(67.8, 74.5, setup) == 0
    assert plant.window_slip(74.5, 74.5, setup) == 1


def test_sample_inside_the_setup_time_fails_its_phase(params):
    changed = copy.deepcopy(params)
    changed["rank1"]["offset_ps"] = [[52.5] * 4, [-67.8] * 4, [-27.7] * 4, [12.2] * 4]
    changed["rank1"]["half_window_ps"] = [74.5] * 4
    changed["rank1"]["setup_ps"] = 14.0
    checked = plant.check_params(changed)
    assert plant.pass_mask(checked) == 0b1101
    margins = plant.phase_margins(checked)
    assert margins == [22, 0, 32, 62]
    assert plant.choose_phase(plant.pass_mask(checked), margins) == 3


@pytest.mark.parametrize("mask, margins, chosen", [
    (0b1110, [0, 0, 0, 0], 2),
    (0b0111, [0, 0, 0, 0], 1),
    (0b1011, [0, 0, 0, 0], 0),
    (0b0110, [0, 30, 5, 0], 1),
    (0b0110, [0, 5, 30, 0], 2),
    (0b0110, [0, 9, 9, 0], 2),
    (0b1001, [15, 0, 0, 35], 3),
    (0b1001, [35, 0, 0, 15], 0),
    (0b1111, [90, 40, 20, 90], 1),
    (0b1111, [90, 20, 40, 90], 2),
    (0b0100, [0, 0, 0, 0], 2),
    (0b0000, [9, 9, 9, 9], None),
])
def test_choose_phase(mask, margins, chosen):
    assert plant.choose_phase(mask, margins) == chosen


def test_readback_reads_its_window_or_a_neighbour(params):
    # stream 0 early at s = 0 reads window 3 of the period before
    changed = copy.deepcopy(params)
    changed["rank1"]["offset_ps"][0] = [-80.0, 0.0, 0.0, 80.0]
    changed["readback_window"] = [0, 1, 1, 1]
    slice_plant = plant.Plant(plant.check_params(changed), readback_latency=0)
    weight1 = 16 * plant.READBACK_CELL
    before = 1 << (weight1 + 3)
    current = 1 << (weight1 + 4 + 0) | 1 << (weight1 + 12 + 1)
    after = 0
    assert slice_plant.readback([before, current, after], 0) == 0
    assert slice_plant.readback([after, before, current], 0) == 0b1011


def test_readback_reads_the_window_of_the_clock_path_run(params):
    # window 0 at s = 0 and window 1 at s = 1 to 3
    changed = copy.deepcopy(params)
    changed["rank1"]["offset_ps"] = [[0.0] * 4 for _ in range(4)]
    changed["readback_window"] = [0, 1, 1, 1]
    slice_plant = plant.Plant(plant.check_params(changed), readback_latency=0)
    weight1 = 16 * plant.READBACK_CELL
    window1 = sum(1 << (weight1 + 4 * k + 1) for k in range(4))
    window0 = sum(1 << (weight1 + 4 * k) for k in range(4))
    for phase, expected in enumerate((0, 0b1111, 0b1111, 0b1111)):
        assert slice_plant.readback([0, 0, window1], phase) == expected, phase
    assert slice_plant.readback([0, 0, window0], 0) == 0b1111


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        plant.load_params(tmp_path / "tt.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text("{\"corner\": \"tt\", ")
    with pytest.raises(ValueError, match="not valid JSON"):
        plant.load_params(path)


@pytest.mark.parametrize("change, message", [
    (lambda p: p.pop("x_v"), "x_v"),
    (lambda p: p["levels_v"]["padn"].pop(), "levels_v.padn"),
    (lambda p: p["levels_v"].update(padq=[]), "padp and padn"),
    (lambda p: p["ladder"].update(taps=128), "128 taps"),
    (lambda p: p["ladder"].update(top_v=0.2), "below its top"),
    (lambda p: p["rank1"]["offset_ps"].pop(), "four phases"),
    (lambda p: p["rank1"].pop("setup_ps"), "setup_ps"),
    (lambda p: p["rank1"].update(setup_ps=-1.0), "setup_ps must lie"),
    (lambda p: p["rank1"].update(setup_ps=80.0), "setup_ps must lie"),
    (lambda p: p.update(comparator_offset_v="3 mV"), "comparator_offset_v"),
    (lambda p: p.update(readback_window=[0, 1, 2, 4]), "readback_window"),
    (lambda p: p.pop("readback_window"), "'readback_window' is missing"),
    (lambda p: p.update(readback_window=[0, 1, 1]), "four windows"),
    (lambda p: p.update(readback_window=[0, 1, -1, 1]), "four windows"),
    (lambda p: p.update(readback_window=[0, True, 1, 1]), "four windows"),
    (lambda p: p.pop("readback_pass_mask"), "'readback_pass_mask' is missing"),
    (lambda p: p.update(readback_pass_mask=16), "4-bit mask"),
    (lambda p: p.update(readback_pass_mask="1101"), "4-bit mask"),
    (lambda p: p.pop("full_scale_code"), "full_scale_code"),
    (lambda p: p.update(full_scale_code=32), "full_scale_code must be an integer 0..31"),
    (lambda p: p.update(full_scale_code=15.0), "full_scale_code must be an integer 0..31"),
    (lambda p: p.update(full_scale_code=True), "full_scale_code must be an integer 0..31"),
    (lambda p: p.update(full_scale_steps=[]), "must list"),
    (lambda p: p.update(full_scale_steps=[[20, 100.0]]), "own code 15"),
    (lambda p: p.update(full_scale_steps=[[15, 100.0], [25]]), r"full_scale_steps\[1\] must be"),
    (lambda p: p.update(full_scale_steps=[[15, 100.0], [32, 110.0]]), "code must be an integer"),
    (lambda p: p.update(full_scale_steps=[[15, 100.0], [25, 0.0]]), "must be positive"),
    (lambda p: p.update(full_scale_steps=[[15, 100.0], [15, 110.0]]), "names a code twice"),
    (lambda p: p.update(full_scale_steps=[[20, 100.0], [25, 110.0]]), "own code 15"),
])
def test_garbled_parameters_fail(change, message):
    params = json.loads(CASE.read_text())
    change(params)
    with pytest.raises(ValueError, match=message):
        plant.check_params(params)


def test_one_step_point_keeps_the_ideal_gain():
    params = json.loads(CASE.read_text())
    params["full_scale_steps"] = [[params["full_scale_code"], 100.0]]
    model = plant.Plant(params)
    assert model.full_scale_gain(25) == pytest.approx(fullscale.gain(25))
