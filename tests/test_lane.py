# ==============================================================================
# test_lane.py  lane plan from the logic's launch vectors
# ==============================================================================

import numpy as np
import pytest

from types import SimpleNamespace

from benches import lane
from benches import slice_bench as sb
from model import plant


class Timing:
    """Clock path with ideal edges: ld0 at 300 ps, windows from 310 ps."""

    ck0_first = 100e-12
    ld0_first = 300e-12
    window_start = 310e-12
    pulse_delay = 20e-12

    def ck0(self, period):
        return self.ck0_first + period * sb.CLOCK_PERIOD

    def ld0(self, period):
        return self.ld0_first + period * sb.LOAD_PERIOD

    def sample_time(self, period, phase):
        return self.ck0(period) + phase * sb.CLOCK_PERIOD / 4 + 5e-12

    def window_of(self, time):
        return int(np.floor((time - self.window_start) / sb.CLOCK_PERIOD))


def vector_of(codes):
    """Vector holding codes[window][stream] in every cell."""
    vector = 0
    for window in range(4):
        for stream in range(4):
            for cell, weight in enumerate(sb.WEIGHTS):
                if codes[window][stream] // weight & 1:
                    vector |= 1 << (16 * cell + 4 * stream + window)
    return vector


def test_vector_round_trip():
    codes = [[(7 * w + 3 * k) % 32 for k in range(4)] for w in range(4)]
    vector = vector_of(codes)
    assert [[plant.code_of_vector(vector, w, k) for k in range(4)] for w in range(4)] == codes


def test_launch_steps_carry_the_logic_bits_unchanged():
    timing = Timing()
    vector = 1 << (16 * 4 + 4 * 2 + 3)          # weight-1 cell, stream 2, input 3
    steps = lane.launch_steps(timing, [0, vector])
    assert steps[(1, 2, 3)] == [(timing.ld0(0) - sb.LOAD_PERIOD / 2, 0),
                                (timing.ld0(1) - sb.LOAD_PERIOD / 2, 1)]
    assert steps[(16, 0, 0)][1][1] == 0
    # inputs 0 and 1 change half a load period earlier
    assert steps[(16, 0, 1)][1][0] == pytest.approx(timing.ld0(1) - sb.LOAD_PERIOD)


def test_emitted_codes_follow_the_sampled_window():
    timing = Timing()
    codes = [[4 * w + k for k in range(4)] for w in range(4)]
    vectors = [vector_of(codes)] * 3
    plan = lane.symbol_plan(timing, 0, 1, 8)
    emitted = lane.emitted_codes(plan, vectors)
    for _, stream, window, index in plan:
        if 0 <= window // 4 < 3:
            assert emitted[index] == codes[window % 4][stream]
    assert lane.vectors_needed(plan) == max(w for _, _, w, _ in plan) // 4 + 1


def test_align_finds_the_shift_and_counts_misses():
    expected = np.arange(127) % 31
    sent = np.roll(expected, -40)
    assert lane.align(sent, expected) == (40, 0)
    sent[5] += 1
    assert lane.align(sent, expected) == (40, 1)


def test_align_refuses_unequal_lengths():
    with pytest.raises(ValueError):
        lane.align(np.arange(126), np.arange(127))


def test_eye_error_both_directions():
    assert lane.eye_error_pct(0.030, 0.025) == pytest.approx(20.0)
    assert lane.eye_error_pct(0.020, 0.025) == pytest.approx(20.0)
    assert lane.eye_error_pct(0.025, 0.0125) == pytest.approx(100.0)


def test_eye_error_refuses_closed_or_garbled():
    with pytest.raises(ValueError):
        lane.eye_error_pct(0.02, -0.001)
    with pytest.raises(ValueError):
        lane.eye_error_pct(float("nan"), 0.02)


def test_agreement_left_out_for_closed_eye(capsys):
    assert lane.agreement(0.030, -0.0596) == {}
    assert "closed" in capsys.readouterr().err
    assert lane.agreement(0.030, 0.025) == {"model_eye_error_pct": pytest.approx(20.0)}
    with pytest.raises(ValueError):
        lane.agreement(float("nan"), 0.025)
    with pytest.raises(ValueError):
        lane.agreement(0.030, float("nan"))


def test_cpu_seconds_counts_a_finished_child():
    import subprocess
    import sys
    before = lane.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3000000))"], check=True)
    spent = lane.cpu_seconds() - before
    assert 0.05 < spent < 30
    assert lane.cpu_seconds(own=True) > lane.cpu_seconds()


def test_lane_takes_the_logic_full_scale_code():
    assert lane.logic_full_scale_code(SimpleNamespace(full_scale_code=25)) == 25


@pytest.mark.parametrize("training", [SimpleNamespace(phase=2), SimpleNamespace(full_scale_code=None),
                                      SimpleNamespace(full_scale_code=32),
                                      SimpleNamespace(full_scale_code=12.0)])
def test_lane_without_a_logic_full_scale_code_fails(training):
    with pytest.raises(ValueError, match="full_scale_code"):
        lane.logic_full_scale_code(training)
