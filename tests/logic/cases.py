# ==============================================================================
# cases.py  cocotb cases of the transmitter logic around the model
# ==============================================================================

import copy
import itertools
import json
import random
from fractions import Fraction

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly

from benches import clock_path
from benches import logic_harness as harness
from model import fullscale, pam4, plant, presets, rlm
from tests.cases.logic_params import with_readback

CASES = plant.ROOT / "tests" / "cases"
EXPECTED_DONE = harness.BIAS_SETTLED | harness.SWING_SET | harness.PHASE_TRAINED | harness.TRIM_DONE
SWING_FLAGGED = EXPECTED_DONE & ~harness.SWING_SET | harness.SWING_FLAG


def case_params(corner="tt"):
    return plant.load_params(CASES / f"logic_{corner}.json")


def with_offsets(params, offsets, half_windows=None):
    changed = copy.deepcopy(params)
    changed["rank1"]["offset_ps"] = [list(map(float, row)) for row in offsets]
    if half_windows is not None:
        changed["rank1"]["half_window_ps"] = list(map(float, half_windows))
    return plant.check_params(changed)


async def sequence(dut, params, iref_factor=1.0, margins=None, writes=None, slice_plant=None):
    """Reset, program the model's registers, run the sequencer against the plant.

    writes holds further register values by address, written before the start.
    """
    if slice_plant is None:
        slice_plant = plant.Plant(params, iref_factor=iref_factor)
    trace = harness.Trace()
    await harness.start(dut)
    harness.spawn(harness.drive_plant(dut, slice_plant, trace))
    await harness.configure(dut, params, margins)
    if writes:
        for address, data in writes.items():
            await harness.write(dut, address, data)
    periods = await harness.run_sequence(dut)
    found = await harness.results(dut)
    found["periods"] = periods
    assert not trace.errors, trace.errors[:3]
    assert found["fs"] == found["full_scale_code"] == slice_plant.full_scale_code
    return slice_plant, trace, found


def check_training(params, found, margins=None):
    mask = plant.pass_mask(params)
    margins = plant.phase_margins(params) if margins is None else margins
    assert found["pass_mask"] == mask, f"pass mask {found['pass_mask']:04b}, model {mask:04b}"
    assert found["phase"] == plant.choose_phase(mask, margins)


def check_swing(slice_plant, found, target=plant.SWING_TARGET):
    """Full-scale code, swing flags and readings against the plant's own swing step."""
    expected = slice_plant.expected_swing(target=target)
    assert found["full_scale_code"] == expected["code"], \
        f"full-scale code {found['full_scale_code']}, model {expected['code']}"
    status = found["status"]
    assert bool(status & harness.SWING_SET) == expected["set"], f"status {status:010b}"
    assert bool(status & harness.SWING_FLAG) != expected["set"], f"status {status:010b}"
    readings = plant.swing_register(expected["measured"])
    assert found["swing"] == readings, f"swing readings {found['swing']}, model {readings}"
    return expected


def check_trim(slice_plant, found):
    code = found["full_scale_code"]
    expected = slice_plant.expected_trim(full_scale_code=code)
    assert found["codes"] == expected["codes"], f"codes {found['codes']}, model {expected['codes']}"
    assert found["full_scale"] == expected["full_scale"]
    number, span = found["ratio"]
    assert Fraction(number, span) == expected["ratio"]
    true_levels = slice_plant.differential_levels(full_scale_code=code)
    achieved = rlm.rlm([true_levels[c] for c in found["codes"]])
    assert achieved >= 0.93, f"ratio {achieved:.4f} on the plant's own levels"
    return achieved


async def nominal(dut, params):
    slice_plant, trace, found = await sequence(dut, params)
    assert found["status"] == EXPECTED_DONE, f"status {found['status']:010b}"
    check_swing(slice_plant, found)
    check_training(params, found)
    check_trim(slice_plant, found)
    dut._log.info(f"phase {found['phase']}, pass {found['pass_mask']:04b}, "
                  f"full-scale code {found['full_scale_code']}, swing {found['swing']}, "
                  f"codes {found['codes']}, full scale {found['full_scale']}, "
                  f"{found['periods']} load periods")
    return found


async def nominal_model(dut, corner):
    # Training on the windows that the corner's clock-path run read back ends
    # with the pass set of the transistor readback, and on the phase that the
    # lane then runs.
    params = plant.corner_params(corner)
    found = await nominal(dut, params)
    measured = params["readback_pass_mask"]
    assert found["pass_mask"] == measured, \
        f"{corner}: pass mask {found['pass_mask']:04b}, transistor readback {measured:04b}"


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
    assert await harness.read(dut, harness.FULL_SCALE_CODE) == fullscale.RESET
    assert harness.value(dut.fs) == fullscale.RESET
    assert await harness.read(dut, harness.SWING_TARGET) == plant.SWING_TARGET
    # The logic cannot know its corner, so its reset windows must be those
    # that the clock-path run of every corner read back.
    windows = await harness.read(dut, harness.READBACK_WINDOW)
    for corner in ("tt", "slow", "fast"):
        measured = plant.corner_params(corner)["readback_window"]
        assert windows == harness.pack_windows(measured), f"{corner}: windows {measured}"
    await harness.write(dut, harness.FULL_SCALE_CODE, 27)
    await harness.cycles(dut, 1)  # fs leaves from a flop, one edge after the register
    assert harness.value(dut.fs) == 27
    await harness.write(dut, harness.FULL_SCALE_CODE, fullscale.RESET)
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
    await harness.table_loaded(dut)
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
# Table changes while data flows
# ------------------------------------------------------------------------------

async def record_with_enable(dut, log, enables, stop):
    """Launch vectors, s and comp_en of every load period until stop is set."""
    while not stop:
        await FallingEdge(dut.load_clk)
        await ReadOnly()
        log.vectors.append(harness.value(dut.launch))
        log.phases.append(harness.value(dut.s))
        enables.append(harness.value(dut.comp_en))


def one_switch(codes, old, new):
    """Offset into the periodic references at which codes run from old to new.

    Every code must equal the old map's or the new one's at one offset, with
    no old code after the first new one, and both maps must be seen.
    """
    length = len(old)
    found = []
    fewest = len(codes)
    for start in range(length):
        index = (start + np.arange(len(codes))) % length
        is_old = codes == old[index]
        is_new = codes == new[index]
        neither = int((~is_old & ~is_new).sum())
        fewest = min(fewest, neither)
        if neither:
            continue
        only_old = np.flatnonzero(is_old & ~is_new)
        only_new = np.flatnonzero(is_new & ~is_old)
        if only_old.size and only_new.size and only_old[-1] < only_new[0]:
            found.append((start, int(only_old[-1]), int(only_new[0])))
    assert len(found) == 1, (f"codes run from the old map to the new at {len(found)} offsets, "
                             f"{fewest} of {len(codes)} codes from neither at the best")
    return found[0]


@cocotb.test()
async def trim_and_preset_while_data_flows(dut):
    # The trim loads its level codes and the host a preset while PRBS7 drives
    # the pads, and each output code must come whole from one table.
    params = case_params("tt")
    symbols = pam4.prbs7_symbols(127)
    first_taps, second_taps = presets.preset(5), presets.preset(10)
    start_codes = (1, 11, 21, 31)

    slice_plant = plant.Plant(params)
    trace = harness.Trace()
    await harness.start(dut)
    harness.spawn(harness.drive_plant(dut, slice_plant, trace))
    await harness.configure(dut, params)
    await harness.write(dut, harness.LEVEL_CODE, harness.pack_codes(start_codes))
    await harness.write(dut, harness.FFE_PRESET, 5)
    await harness.table_loaded(dut)

    log, enables, stop = harness.Record(), [], []
    recorder = harness.spawn(record_with_enable(dut, log, enables, stop))
    await harness.write(dut, harness.CONTROL, 1 | harness.SOURCES["prbs7"] << 1 | 1 << 3)
    for _ in range(harness.SEQUENCE_LIMIT):
        await FallingEdge(dut.load_clk)
        if not await harness.read(dut, harness.CONTROL) & harness.BUSY:
            break
    await harness.table_loaded(dut)
    await harness.cycles(dut, 16)
    stop.append(True)
    await recorder
    assert not trace.errors, trace.errors[:3]

    found = await harness.results(dut)
    assert found["status"] == EXPECTED_DONE, f"status {found['status']:010b}"
    trimmed = found["codes"]
    assert trimmed != start_codes

    # the search follows the last comparison, and the FFE drives the pads from then on
    falls = [i for i in range(1, len(enables)) if enables[i - 1] and not enables[i]]
    search = harness.Record(log.vectors[falls[-1] + 4:], log.phases[falls[-1] + 4:])
    codes = np.array(harness.emitted_codes(search))
    one_switch(codes, pam4.ffe_codes(symbols, start_codes, *first_taps, wrap=True),
               pam4.ffe_codes(symbols, trimmed, *first_taps, wrap=True))

    # a preset written while the trimmed map flows
    log = harness.Record()
    recording = harness.spawn(harness.record(dut, log, 200))
    await harness.cycles(dut, 40)
    await harness.write(dut, harness.FFE_PRESET, 10)
    await recording
    codes = np.array(harness.emitted_codes(log))
    one_switch(codes, pam4.ffe_codes(symbols, trimmed, *first_taps, wrap=True),
               pam4.ffe_codes(symbols, trimmed, *second_taps, wrap=True))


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
    # This case ended with the swing flag at code 31 while these levels held
    # 8 mA at code 15. At the bias's own 8.52 mA the step comes to code 30
    # and is set.
    await nominal(dut, case_params("fast"))


@cocotb.test()
async def nominal_model_tt(dut):
    await nominal_model(dut, "tt")


@cocotb.test()
async def nominal_model_slow(dut):
    await nominal_model(dut, "slow")


@cocotb.test()
async def nominal_model_fast(dut):
    await nominal_model(dut, "fast")


# ------------------------------------------------------------------------------
# Calibration that can't succeed
# ------------------------------------------------------------------------------

def trim_outcome(slice_plant, found):
    """Trim status bits that the plant's levels call for at the found code, and its results."""
    trim = slice_plant.expected_trim(full_scale_code=found["full_scale_code"])
    if trim["span_ok"] and trim["ratio_ok"]:
        check_trim(slice_plant, found)
        return trim, harness.TRIM_DONE
    assert found["full_scale"] == trim["full_scale"]
    assert found["codes"] == pam4.LEVEL_CODES
    bits = 0 if trim["span_ok"] else harness.TRIM_RANGE
    return trim, bits | (0 if trim["ratio_ok"] else harness.TRIM_LOW)


@cocotb.test()
async def iref_zero_times_out_in_bias(dut):
    # The bias check now holds fs at 31, so the trace shows that code until
    # the time-out returns fs to the register's.
    params = case_params("tt")
    slice_plant, trace, found = await sequence(dut, params, iref_factor=0.0)
    assert not slice_plant.expected_bias()
    assert found["status"] == harness.BIAS_TIMEOUT, f"status {found['status']:010b}"
    assert trace.marked == 0, "the training pattern was sent"
    assert {decision[1] for decision in trace.decisions} == {31}, "the swing step read outn"
    assert found["codes"] == pam4.LEVEL_CODES
    assert found["phase"] == 2
    assert found["full_scale_code"] == fullscale.RESET
    assert [code for _, code in trace.full_scale] == [fullscale.RESET, 31, fullscale.RESET]


@cocotb.test()
async def iref_halved_stops_flagged(dut):
    # This case took either the bias time-out or the later flags while the
    # bias check ran at code 15, where half the current left outn within a
    # few mV of the check tap. The check now runs at fs 31 and passes, and
    # the swing and the trim's window both flag.
    params = case_params("tt")
    slice_plant, _, found = await sequence(dut, params, iref_factor=0.5)
    assert slice_plant.expected_bias()
    expected = SWING_FLAGGED & ~harness.TRIM_DONE | harness.TRIM_RANGE
    assert found["status"] == expected, f"status {found['status']:010b}"
    assert found["full_scale_code"] == 31
    check_swing(slice_plant, found)
    trim, _ = trim_outcome(slice_plant, found)
    assert not trim["span_ok"] and trim["ratio_ok"]


@cocotb.test()
async def iref_halved_model_corners(dut):
    # This case expected the bias time-out at every corner while the check
    # ran at code 15. At fs 31 half the current passes it, the swing ends
    # flagged at code 31, and the full scale lies below its window at tt
    # and fast. At slow it reads 0.299 Vppd (620 against a window floor of
    # 623), so the window flags there by three counts.
    for corner in ("tt", "slow", "fast"):
        params = plant.corner_params(corner)
        slice_plant, trace, found = await sequence(dut, params, iref_factor=0.5)
        assert slice_plant.expected_bias(), corner
        assert found["full_scale_code"] == 31, corner
        check_swing(slice_plant, found)
        trim, bits = trim_outcome(slice_plant, found)
        expected = harness.BIAS_SETTLED | harness.SWING_FLAG | harness.PHASE_TRAINED | bits
        assert found["status"] == expected, f"{corner}: status {found['status']:010b}"
        if corner != "slow":
            assert not trim["span_ok"], corner
        dut._log.info(f"{corner}: full scale {found['full_scale']}, window "
                      f"{plant.full_scale_window(params)}, status {found['status']:010b}")
        assert [code for _, code in trace.full_scale] == [fullscale.RESET, 31, fullscale.RESET, 31]


@cocotb.test()
async def iref_weak_flags_swing(dut):
    # This case expected the trim's range flag until the design gained the
    # swing step. The step now raises the current to code 31, which brings
    # the full scale back into its window, so the swing is flagged and the
    # levels are trimmed.
    params = case_params("slow")
    slice_plant, _, found = await sequence(dut, params, iref_factor=0.6)
    assert found["status"] == SWING_FLAGGED, f"status {found['status']:010b}"
    assert found["full_scale_code"] == 31
    check_swing(slice_plant, found)
    check_trim(slice_plant, found)


@cocotb.test()
async def iref_weak_model_trims_levels(dut):
    for corner in ("tt", "slow"):
        params = plant.corner_params(corner)
        slice_plant, _, found = await sequence(dut, params, iref_factor=0.6)
        assert found["status"] == SWING_FLAGGED, f"{corner}: status {found['status']:010b}"
        assert found["full_scale_code"] == 31, corner
        check_swing(slice_plant, found)
        check_trim(slice_plant, found)


@cocotb.test()
async def iref_weak_fast_flags_swing_and_trim(dut):
    # At fast 0.6 of the reference current leaves the full scale below its
    # window even at code 31.
    params = plant.corner_params("fast")
    slice_plant, _, found = await sequence(dut, params, iref_factor=0.6)
    expected = SWING_FLAGGED & ~harness.TRIM_DONE | harness.TRIM_RANGE
    assert found["status"] == expected, f"status {found['status']:010b}"
    assert found["full_scale_code"] == 31
    check_swing(slice_plant, found)
    trim = slice_plant.expected_trim(full_scale_code=31)
    assert not trim["span_ok"] and trim["ratio_ok"]
    assert found["full_scale"] == trim["full_scale"]
    assert found["codes"] == pam4.LEVEL_CODES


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
    assert found["status"] & harness.TRIM_LOW, f"status {found['status']:010b}"
    assert not found["status"] & harness.TRIM_DONE
    assert found["codes"] == pam4.LEVEL_CODES


@cocotb.test()
async def training_time_out(dut):
    params = case_params("tt")
    _, _, found = await sequence(dut, params, writes={harness.TIMEOUT: 4096 | 100 << 16})
    assert found["status"] == harness.BIAS_SETTLED | harness.SWING_SET | harness.PHASE_FAILED
    assert found["phase"] == 2


# ------------------------------------------------------------------------------
# Swing step
# ------------------------------------------------------------------------------

class WeakTrimGroup(plant.Plant):
    """Bias whose weight-16 trim group mirrors fewer than its 16 units."""

    def __init__(self, params, units=12, **options):
        super().__init__(params, **options)
        self.units = units

    def current_factor(self, full_scale_code=None):
        code = self.full_scale_code if full_scale_code is None else full_scale_code
        return super().current_factor(code - 16 + self.units if code & 16 else code)


class CappedBias(plant.Plant):
    """Bias whose current stops rising above one full-scale code."""

    def __init__(self, params, ceiling, **options):
        super().__init__(params, **options)
        self.ceiling = ceiling

    def current_factor(self, full_scale_code=None):
        code = self.full_scale_code if full_scale_code is None else full_scale_code
        return super().current_factor(min(code, self.ceiling))


SWING_TIMEOUT_RESET = 4096


def swing_periods(trace):
    """Load periods from the end of the bias check to the first training phase."""
    start = trace.full_scale[2][0]
    return next(period for period, phase, _ in trace.readback if period > start and phase == 0) - start


async def swing_case(dut, params, slice_plant, answers, status):
    slice_plant, trace, found = await sequence(dut, params, slice_plant=slice_plant)
    expected = check_swing(slice_plant, found)
    assert expected["answers"] == answers, f"answers {expected['answers']}"
    assert found["status"] == status, f"status {found['status']:010b}"
    # every answer but the last is applied and read again
    codes = [fullscale.RESET, 31, fullscale.RESET] + list(answers[:-1])
    if expected["code"] != codes[-1]:
        codes.append(expected["code"])
    assert [code for _, code in trace.full_scale] == codes
    check_trim(slice_plant, found)
    periods = swing_periods(trace)
    assert await harness.read(dut, harness.SWING_TIMEOUT) == SWING_TIMEOUT_RESET
    assert periods < SWING_TIMEOUT_RESET
    dut._log.info(f"swing answers {answers}, code {found['full_scale_code']}, "
                  f"readings {found['swing']}, {periods} load periods")
    return expected


@cocotb.test()
async def swing_weak_group_settles_on_third_reading(dut):
    # This plant ended flagged while the step took two readings. On the
    # synthetic typical set code 21 acts as 17 and asks for 25, and the third
    # reading, at 25 acting as 21, asks for 25 again, so the step is set there.
    # The case runs on the fixed synthetic set, because the model's files move
    # with every refresh.
    params = case_params("tt")
    expected = await swing_case(dut, params, WeakTrimGroup(params), (21, 25, 25), EXPECTED_DONE)
    assert expected["set"] and expected["code"] == 25


@cocotb.test()
async def swing_unsettled_flags_third_code(dut):
    # A current that stops rising above code 18 reads the same at 21 and 24,
    # so the answers walk on (21, 24, 27) and the step ends flagged at the
    # third answer. It used a weight-16 group of 6 units on the model's
    # typical file, whose levels moved when the model was refreshed.
    params = case_params("tt")
    expected = await swing_case(dut, params, CappedBias(params, 18), (21, 24, 27), SWING_FLAGGED)
    assert not expected["set"] and expected["code"] == 27


@cocotb.test()
async def swing_third_reading_settles_fast(dut):
    # The bias's current rises 87% of the ideal step at fast, so the first
    # answer falls two codes short and the third reading confirms the second.
    # tests/cases/model_fast_dc_levels.json is a copy of the model bench's
    # fast parameters of commit d2beb7a, when the model took DC levels, with
    # outn steps of 90.68 and 106.13 ladder steps at codes 15 and 25.
    # The copy predates the readback windows and the rank-1 setup time in
    # the parameters, so both are added; the swing step reads neither.
    path = CASES / "model_fast_dc_levels.json"
    params = plant.check_params(with_readback(json.loads(path.read_text())), str(path))
    expected = await swing_case(dut, params, plant.Plant(params), (24, 26, 26), EXPECTED_DONE)
    assert expected["set"] and expected["code"] == 26


@cocotb.test()
async def swing_third_answer_out_of_range_flags_the_top(dut):
    # On the synthetic typical set a current that stops rising above code 16
    # asks for 21, then 26, then a code above the range, so the step ends
    # flagged at 31. It ran on the model's fast file, whose levels moved when
    # the model was refreshed.
    params = case_params("tt")
    expected = await swing_case(dut, params, CappedBias(params, 16), (21, 26, 31), SWING_FLAGGED)
    assert not expected["set"] and expected["code"] == 31


@cocotb.test()
async def swing_time_out(dut):
    params = plant.corner_params("tt")
    _, trace, found = await sequence(dut, params, writes={harness.SWING_TIMEOUT: 300})
    assert found["status"] == harness.BIAS_SETTLED | harness.SWING_FLAG, \
        f"status {found['status']:010b}"
    assert trace.marked == 0, "the training pattern was sent"
    assert found["full_scale_code"] == fullscale.RESET
    assert found["codes"] == pam4.LEVEL_CODES


@cocotb.test()
async def swing_target_register(dut):
    # The target is a register, so a target twice too large is seen as a
    # step that ends flagged at code 31.
    params = plant.corner_params("tt")
    slice_plant, _, found = await sequence(dut, params,
                                           writes={harness.SWING_TARGET: 2 * plant.SWING_TARGET})
    expected = check_swing(slice_plant, found, target=2 * plant.SWING_TARGET)
    assert expected["code"] == 31 and not expected["set"]
    assert found["full_scale_code"] == 31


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
    assert found["status"] == EXPECTED_DONE, f"status {found['status']:010b}"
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


def hold_code_15(params):
    """Swing target at the plant's own step, so that the swing step keeps code 15.

    The shifts of these cases are sized in taps at code 15.
    """
    return {harness.SWING_TARGET: plant.Plant(params).swing_measured(15)}


@cocotb.test()
async def near_best_wide_set_both_orders(dut):
    # The set of best ratio spans 27 codes and one about 0.02 below it spans
    # 30, once earlier in the scan and once later.
    orders = (
        ({("padp", 10): -0.6e-3, ("padn", 21): -2.6e-3}, (2, 11, 20, 29), (0, 10, 20, 30)),
        ({("padn", 20): -2.6e-3, ("padn", 21): -0.65e-3}, (1, 10, 19, 28), (1, 11, 21, 31)),
    )
    for shifts, narrow, wide in orders:
        params = linear_params(shifts)
        slice_plant, _, found = await sequence(dut, params, writes=hold_code_15(params))
        assert found["status"] == EXPECTED_DONE, f"status {found['status']:010b}"
        assert found["full_scale_code"] == 15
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
    params = linear_params(shifts)
    slice_plant, _, found = await sequence(dut, params, writes=hold_code_15(params))
    assert found["status"] == EXPECTED_DONE, f"status {found['status']:010b}"
    assert found["full_scale_code"] == 15
    assert found["codes"] == (1, 11, 21, 31), f"codes {found['codes']}"
    check_trim(slice_plant, found)

    levels = measured_levels(slice_plant)
    number, span = found["ratio"]
    wider = rlm.rlm([levels[c] for c in (0, 10, 20, 31)])
    assert Fraction(number, span) - rlm.RATIO_TOLERANCE <= wider < rlm.RATIO_MIN
    assert levels[31] - levels[0] > span


@cocotb.test()
async def equal_ratios_and_widths_keep_the_first(dut):
    # Mirror-symmetric levels give 1/10/19/28 and 3/12/21/30 the same best
    # ratio and the same span, the widest within the tolerance. Both scans
    # replace a set only on a strictly better ratio or a strictly wider span,
    # so the earlier set in the scan is kept.
    shifts = {("padp", 11): 0.1 * UNIT_V, ("padn", 20): 0.1 * UNIT_V,
              ("padp", 1): -0.2 * UNIT_V, ("padn", 30): -0.2 * UNIT_V}
    first, second = (1, 10, 19, 28), (3, 12, 21, 30)
    params = linear_params(shifts)
    slice_plant, _, found = await sequence(dut, params, writes=hold_code_15(params))
    assert found["status"] == EXPECTED_DONE, f"status {found['status']:010b}"
    assert found["full_scale_code"] == 15

    levels = measured_levels(slice_plant)
    ratios = {codes: rlm.rlm([levels[c] for c in codes])
              for codes in itertools.product(*rlm.CANDIDATES) if levels[codes[3]] > levels[codes[0]]}
    best = max(ratios.values())
    assert [codes for codes, ratio in ratios.items() if ratio == best] == [first, second]
    span = levels[first[3]] - levels[first[0]]
    assert levels[second[3]] - levels[second[0]] == span
    assert all(levels[codes[3]] - levels[codes[0]] <= span
               for codes, ratio in ratios.items() if ratio >= best - rlm.RATIO_TOLERANCE)

    assert slice_plant.expected_trim(full_scale_code=15)["codes"] == first
    assert found["codes"] == first, f"codes {found['codes']}"
    check_trim(slice_plant, found)
