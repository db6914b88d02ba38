# ==============================================================================
# test_plant.py  tests of the slice model that the logic trains on
# ==============================================================================

import copy
from fractions import Fraction
import json

import pytest

from benches import clock_path
from model import plant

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


def test_bias_holds_no_current_until_settled(params):
    slice_plant = plant.Plant(params, bias_delay=10)
    assert slice_plant.level(31, False, period=9) == params["x_v"]
    assert slice_plant.level(31, False, period=10) == params["levels_v"]["padn"][31]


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
    counts = [slice_plant.bisect(node, swap) for swap in (False, True)]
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
    assert plant.pass_mask(params) == 0b1110
    assert plant.phase_margins(params) == [0, 25, 65, 33]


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
    slice_plant = plant.Plant(plant.check_params(changed), readback_latency=0)
    weight1 = 16 * plant.READBACK_CELL
    before = 1 << (weight1 + 3)
    current = 1 << (weight1 + 4 + 0) | 1 << (weight1 + 12 + 1)
    after = 0
    assert slice_plant.readback([before, current, after], 0) == 0
    assert slice_plant.readback([after, before, current], 0) == 0b1011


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
    (lambda p: p.update(comparator_offset_v="3 mV"), "comparator_offset_v"),
    (lambda p: p.update(readback_window=[0, 1, 2, 4]), "readback_window"),
])
def test_garbled_parameters_fail(change, message):
    params = json.loads(CASE.read_text())
    change(params)
    with pytest.raises(ValueError, match=message):
        plant.check_params(params)
