# ==============================================================================
# cases.py  cocotb cases of the transmitter logic around the model
# ==============================================================================

import copy
import random
from fractions import Fraction

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge

from benches import clock_path
from benches import logic_harness as harness
from model import pam4, plant, presets, rlm

CASES = plant.ROOT / "tests" / "cases"
EXPECTED_DONE = harness.BIAS_SETTLED | harness.PHASE_TRAINED | harness.TRIM_DONE


def case_params(corner="tt"):
    return plant.load_params(CASES / f"logic_{corner}.json")


def with_offsets(params, offsets, half_windows=None):
    changed = copy.deepcopy(params)
    changed["rank1"]["offset_ps"] = [list(map(float, row)) for row in offsets]
    if half_windows is not None:
        changed["rank1"]["half_window_ps"] = list(map(float, half_windows))
    return plant.check_params(changed)


async def sequence(dut, params, iref_factor=1.0, margins=None, timeouts=None):
    """Reset, program the model's registers, run the sequencer against the plant."""
    slice_plant = plant.Plant(params, iref_factor=iref_factor)
    trace = harness.Trace()
    await harness.start(dut)
    harness.spawn(harness.drive_plant(dut, slice_plant, trace))
    await harness.configure(dut, params, margins)
    if timeouts:
        for address, count in timeouts.items():
            await harness.write(dut, address, count)
    periods = await harness.run_sequence(dut)
    found = await harness.results(dut)
    found["periods"] = periods
    assert not trace.errors, trace.errors[:3]
    return slice_plant, trace, found


def check_training(params, found, margins=None):
    mask = plant.pass_mask(params)
    margins = plant.phase_margins(params) if margins is None else margins
    assert found["pass_mask"] == mask, f"pass mask {found['pass_mask']:04b}, model {mask:04b}"
    assert found["phase"] == plant.choose_phase(mask, margins)


def check_trim(slice_plant, found):
    expected = slice_plant.expected_trim()
    assert found["codes"] == expected["codes"], f"codes {found['codes']}, model {expected['codes']}"
    assert found["full_scale"] == expected["full_scale"]
    number, span = found["ratio"]
    assert Fraction(number, span) == expected["ratio"]
    true_levels = slice_plant.differential_levels()
    achieved = rlm.rlm([true_levels[c] for c in found["codes"]])
    assert achieved >= 0.93, f"ratio {achieved:.4f} on the plant's own levels"
    return achieved


async def nominal(dut, params):
    slice_plant, trace, found = await sequence(dut, params)
    assert found["status"] == EXPECTED_DONE, f"status {found['status']:08b}"
    check_training(params, found)
    check_trim(slice_plant, found)
    dut._log.info(f"phase {found['phase']}, pass {found['pass_mask']:04b}, "
                  f"codes {found['codes']}, full scale {found['full_scale']}, "
                  f"{found['periods']} load periods")


# ------------------------------------------------------------------------------
# Registers and data path
# ------------------------------------------------------------------------------

@cocotb.test()
async def reset_values_and_presets(dut):
    await harness.start(dut)
    assert await harness.read(dut, harness.RETIMER_PHASE) == 2
    assert harness.unpack_codes(await harness.read(dut, harness.LEVEL_CODE)) == pam4.LEVEL_CODES
    assert harness.unpack_taps(await harness.read(dut, harness.FFE)) == (0, 31, 0)
    assert await harness.read(dut, harness.STATUS) == 0
    for index, taps in enumerate(presets.PRESETS):
        await harness.write(dut, harness.FFE_PRESET, index)
        assert harness.unpack_taps(await harness.read(dut, harness.FFE)) == taps, index
        assert await harness.read(dut, harness.FFE_PRESET) == index


async def stream_codes(dut, source, taps, level_codes=pam4.LEVEL_CODES, phase=2,
                       words=None, periods=90):
    await harness.start(dut)
    await harness.write(dut, harness.RETIMER_PHASE, phase)
    await harness.write(dut, harness.FFE, harness.pack_taps(*taps))
    await harness.write(dut, harness.LEVEL_CODE, harness.pack_codes(level_codes))
    if words is not None:
        harness.spawn(drive_words(dut, words))
    await harness.write(dut, harness.CONTROL, 1 | harness.SOURCES[source] << 1)
    await harness.cycles(dut, 20)
    log = harness.Record()
    await harness.record(dut, log, periods)
    return np.array(harness.emitted_codes(log))


async def drive_words(dut, words):
    for word in words:
        await FallingEdge(dut.word_clk)
        dut.word.value = int(word)


def find_in(reference, codes):
    """Offset of codes inside a periodic reference, which must be unique."""
    length = len(reference)
    doubled = np.resize(reference, length + len(codes))
    matches = [start for start in range(length)
               if np.array_equal(doubled[start:start + len(codes)], codes)]
    assert len(matches) == 1, f"emitted codes match the reference at {len(matches)} offsets"
    return matches[0]


@cocotb.test()
async def prbs7_ffe_off_every_phase(dut):
    reference = pam4.ffe_codes(pam4.prbs7_symbols(127), wrap=True)
    for phase in range(4):
        codes = await stream_codes(dut, "prbs7", (0, 31, 0), phase=phase)
        find_in(reference, codes)
        latched = harness.value(dut.lat)
        assert tuple(latched >> k & 1 for k in range(4)) == clock_path.latched_streams(phase)


@cocotb.test()
async def prbs7_ffe_preset_across_words(dut):
    taps = presets.preset(7)
    levels = (1, 10, 21, 30)
    reference = pam4.ffe_codes(pam4.prbs7_symbols(127), levels, *taps, wrap=True)
    codes = await stream_codes(dut, "prbs7", taps, levels, phase=1)
    find_in(reference, codes)


@cocotb.test()
async def prbs15_ffe_saturating(dut):
    # taps beyond the presets drive codes into both rails
    taps = (-8, 30, -12)
    symbols = pam4.gray_encode(pam4.prbs15(2 * 32767))
    reference = pam4.ffe_codes(symbols, pam4.LEVEL_CODES, *taps, wrap=True)
    codes = await stream_codes(dut, "prbs15", taps, phase=3, periods=120)
    assert {0, 31} <= set(codes.tolist())
    find_in(reference, codes)


@cocotb.test()
async def data_words_gray_and_ffe(dut):
    source = random.Random(7)
    words = [source.getrandbits(64) for _ in range(80)]
    pairs = np.array([[(w >> (2 * i + 1)) & 1, (w >> (2 * i)) & 1]
                      for w in words for i in range(32)])
    symbols = pam4.gray_encode(pairs.reshape(-1))
    taps = presets.preset(10)
    levels = (2, 9, 22, 29)
    reference = pam4.ffe_codes(symbols, levels, *taps, wrap=False)
    codes = await stream_codes(dut, "data", taps, levels, phase=0, words=words, periods=120)
    starts = [s for s in range(1, len(reference) - len(codes))
              if np.array_equal(reference[s:s + len(codes)], codes)]
    assert len(starts) == 1, f"emitted codes match the data at {len(starts)} offsets"


# ------------------------------------------------------------------------------
# Training and trim on each corner
# ------------------------------------------------------------------------------

@cocotb.test()
async def nominal_case_tt(dut):
    await nominal(dut, case_params("tt"))


@cocotb.test()
async def nominal_case_slow(dut):
    await nominal(dut, case_params("slow"))


@cocotb.test()
async def nominal_case_fast(dut):
    await nominal(dut, case_params("fast"))


@cocotb.test()
async def nominal_model_tt(dut):
    await nominal(dut, plant.corner_params("tt"))


@cocotb.test()
async def nominal_model_slow(dut):
    await nominal(dut, plant.corner_params("slow"))


@cocotb.test()
async def nominal_model_fast(dut):
    await nominal(dut, plant.corner_params("fast"))


# ------------------------------------------------------------------------------
# Calibration that can't succeed
# ------------------------------------------------------------------------------

@cocotb.test()
async def iref_zero_times_out_in_bias(dut):
    params = case_params("tt")
    _, trace, found = await sequence(dut, params, iref_factor=0.0)
    assert found["status"] == harness.BIAS_TIMEOUT, f"status {found['status']:08b}"
    assert trace.marked == 0, "the training pattern was sent"
    assert found["codes"] == pam4.LEVEL_CODES
    assert found["phase"] == 2


@cocotb.test()
async def iref_halved_stops_flagged(dut):
    # Half the reference current leaves outn at code 31 within a few mV of
    # the 0.85 VDD tap, so the step that stops depends on the corner.
    params = case_params("tt")
    slice_plant, _, found = await sequence(dut, params, iref_factor=0.5)
    above = slice_plant.level(31, False) > plant.tap_voltage(params, plant.bias_tap(params))
    expected = harness.BIAS_TIMEOUT if above else harness.TRIM_RANGE
    assert found["status"] & expected, f"status {found['status']:08b}"
    assert not found["status"] & harness.TRIM_DONE
    assert found["codes"] == pam4.LEVEL_CODES


@cocotb.test()
async def iref_weak_flags_trim(dut):
    params = case_params("slow")
    slice_plant, _, found = await sequence(dut, params, iref_factor=0.6)
    assert found["status"] & harness.BIAS_SETTLED, f"status {found['status']:08b}"
    assert found["status"] & harness.TRIM_RANGE, f"status {found['status']:08b}"
    assert not found["status"] & harness.TRIM_DONE
    assert found["codes"] == pam4.LEVEL_CODES
    assert found["full_scale"] == slice_plant.expected_trim()["full_scale"]


@cocotb.test()
async def trim_beyond_its_range(dut):
    # a weight-16 cell half again too strong leaves a step at mid-scale that
    # no candidate set absorbs
    params = copy.deepcopy(case_params("tt"))
    extra = 16 * 0.5 * 8e-3 / 31 * 25.0
    for code in range(32):
        if code & 16:
            params["levels_v"]["padn"][code] -= extra
        else:
            params["levels_v"]["padp"][code] -= extra
    params = plant.check_params(params)
    slice_plant, _, found = await sequence(dut, params)
    assert slice_plant.expected_trim()["ratio"] < 0.93
    assert found["status"] & harness.TRIM_LOW, f"status {found['status']:08b}"
    assert not found["status"] & harness.TRIM_DONE
    assert found["codes"] == pam4.LEVEL_CODES


@cocotb.test()
async def training_time_out(dut):
    params = case_params("tt")
    _, _, found = await sequence(dut, params, timeouts={harness.TIMEOUT: 4096 | 100 << 16})
    assert found["status"] == harness.BIAS_SETTLED | harness.PHASE_FAILED
    assert found["phase"] == 2


# ------------------------------------------------------------------------------
# Phase training
# ------------------------------------------------------------------------------

@cocotb.test()
async def window_edge_15ps_from_a_phase(dut):
    # s = 1 samples 15 ps inside window edges, s = 0 15 ps outside one of them
    half = (72, 72, 72, 72)
    offsets = [[-87, -80, -70, -75], [-57, -40, -30, -35], [-17, 0, 10, 5], [23, 40, 50, 45]]
    params = with_offsets(case_params("tt"), offsets, half)
    _, _, found = await sequence(dut, params)
    assert found["pass_mask"] == 0b1110
    assert found["phase"] == 2
    assert found["status"] == EXPECTED_DONE


@cocotb.test()
async def no_stale_interval(dut):
    # one stream slips to the window before at s = 0, another to the window after at s = 3
    offsets = [[-80, -60, -60, -60], [-40, -20, -20, -20], [0, 20, 20, 20], [40, 60, 75, 60]]
    params = with_offsets(case_params("tt"), offsets, (72, 72, 72, 72))
    _, _, found = await sequence(dut, params)
    assert found["pass_mask"] == 0b0110
    check_training(params, found)


@cocotb.test()
async def two_passing_phases_both_orders(dut):
    offsets = [[-70] * 4, [-30] * 4, [10] * 4, [50] * 4]
    params = with_offsets(case_params("tt"), offsets, (45, 45, 45, 45))
    for margins, chosen in (((0, 5, 30, 0), 2), ((0, 30, 5, 0), 1)):
        _, _, found = await sequence(dut, params, margins=list(margins))
        assert found["pass_mask"] == 0b0110, f"pass {found['pass_mask']:04b}"
        assert found["phase"] == chosen


@cocotb.test()
async def four_passing_phases_both_orders(dut):
    offsets = [[-60] * 4, [-20] * 4, [20] * 4, [60] * 4]
    half = (90, 90, 90, 90)
    for margins, chosen in (((30, 50, 60, 30), 2), ((30, 70, 60, 30), 1)):
        params = with_offsets(case_params("tt"), offsets, half)
        _, _, found = await sequence(dut, params, margins=list(margins))
        assert found["pass_mask"] == 0b1111
        assert found["phase"] == chosen


@cocotb.test()
async def passing_phases_wrap_round(dut):
    offsets = [[10] * 4, [50] * 4, [-90] * 4, [-30] * 4]
    params = with_offsets(case_params("tt"), offsets, (45, 45, 45, 45))
    for margins, chosen in (((35, 0, 0, 15), 0), ((15, 0, 0, 35), 3)):
        _, _, found = await sequence(dut, params, margins=list(margins))
        assert found["pass_mask"] == 0b1001
        assert found["phase"] == chosen


@cocotb.test()
async def three_passing_phases_wrap_round(dut):
    # one failing phase; the middle of the three that pass lies across s = 3 to 0
    half = (72, 72, 72, 72)
    for offsets, mask, chosen in (([[35] * 4, [75] * 4, [-45] * 4, [-5] * 4], 0b1101, 3),
                                  ([[-5] * 4, [35] * 4, [75] * 4, [-45] * 4], 0b1011, 0)):
        params = with_offsets(case_params("tt"), offsets, half)
        _, _, found = await sequence(dut, params)
        assert found["pass_mask"] == mask, f"pass {found['pass_mask']:04b}"
        assert found["phase"] == chosen, f"phase {found['phase']} for pass {mask:04b}"
        check_training(params, found)


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

@cocotb.test()
async def best_set_needs_code_30(dut):
    # matched cells with headroom compression of both pads
    params = copy.deepcopy(case_params("tt"))
    unit = 8e-3 / 31 * 25.0
    for code in range(32):
        for side, units in (("padn", code), ("padp", 31 - code)):
            drop = units * unit
            params["levels_v"][side][code] = params["x_v"] - drop * (1 - 0.12 * drop)
    params = plant.check_params(params)
    slice_plant, _, found = await sequence(dut, params)
    assert found["status"] == EXPECTED_DONE, f"status {found['status']:08b}"
    assert found["codes"] == (0, 10, 20, 30)
    check_trim(slice_plant, found)


def measured_levels(slice_plant):
    """Levels of the candidate codes as the trim reads them, in half taps."""
    sums, _ = slice_plant.trim_sums()
    reference = sums[plant.REFERENCE_POINTS[0]] + sums[plant.REFERENCE_POINTS[1]]
    return {code: 2 * total - reference if outp else reference - 2 * total
            for (code, outp), total in zip(plant.TRIM_POINTS, sums) if code != 15}


UNIT_V = 8e-3 / 31 * 25.0


def linear_params(shifts):
    """Linear pad levels of one code step UNIT_V, with some pad levels moved."""
    params = copy.deepcopy(case_params("tt"))
    for code in range(32):
        params["levels_v"]["padn"][code] = params["x_v"] - code * UNIT_V
        params["levels_v"]["padp"][code] = params["x_v"] - (31 - code) * UNIT_V
    for (side, code), shift in shifts.items():
        params["levels_v"][side][code] += shift
    return plant.check_params(params)


@cocotb.test()
async def near_best_wide_set_both_orders(dut):
    # The set of best ratio spans 27 codes and one about 0.02 below it spans
    # 30, once earlier in the scan and once later.
    orders = (
        ({("padp", 10): -0.6e-3, ("padn", 21): -2.6e-3}, (2, 11, 20, 29), (0, 10, 20, 30)),
        ({("padn", 20): -2.6e-3, ("padn", 21): -0.65e-3}, (1, 10, 19, 28), (1, 11, 21, 31)),
    )
    for shifts, narrow, wide in orders:
        slice_plant, _, found = await sequence(dut, linear_params(shifts))
        assert found["status"] == EXPECTED_DONE, f"status {found['status']:08b}"
        assert found["codes"] == wide, f"codes {found['codes']}"
        check_trim(slice_plant, found)

        levels = measured_levels(slice_plant)
        number, span = found["ratio"]
        best = rlm.rlm([levels[c] for c in narrow])
        assert Fraction(number, span) < best <= Fraction(number, span) + rlm.RATIO_TOLERANCE
        assert levels[narrow[3]] - levels[narrow[0]] < span


@cocotb.test()
async def near_set_below_minimum_not_taken(dut):
    # 0/10/20/31 lies within the tolerance of the best but below 0.93, so the
    # best set 1/11/21/31 is kept although it is narrower.
    shifts = {("padn", 20): -0.55 * UNIT_V, ("padn", 21): -0.2 * UNIT_V,
              ("padn", 28): 0.5 * UNIT_V}
    slice_plant, _, found = await sequence(dut, linear_params(shifts))
    assert found["status"] == EXPECTED_DONE, f"status {found['status']:08b}"
    assert found["codes"] == (1, 11, 21, 31), f"codes {found['codes']}"
    check_trim(slice_plant, found)

    levels = measured_levels(slice_plant)
    number, span = found["ratio"]
    wider = rlm.rlm([levels[c] for c in (0, 10, 20, 31)])
    assert Fraction(number, span) - rlm.RATIO_TOLERANCE <= wider < rlm.RATIO_MIN
    assert levels[31] - levels[0] > span
