# ==============================================================================
# test_trim_path.py  trim readings of the slice bench
# ==============================================================================

import numpy as np
import pytest

from benches import trim_path as tp
from model import plant


def params():
    levels = {"padp": [0.70 - 0.006 * (31 - c) for c in range(32)],
              "padn": [0.70 - 0.006 * c for c in range(32)]}
    return {"corner": "tt", "vdd": 0.7, "x_v": 0.70, "iref_nominal_a": 100e-6,
            "levels_v": levels, "ladder": {"bottom_v": 0.434, "top_v": 0.700, "taps": 256},
            "comparator_offset_v": 0.0,
            "rank1": {"offset_ps": [[0.0] * 4] * 4, "half_window_ps": [20.0] * 4}}


def test_flip_tap_known_answer():
    p = params()
    step = (0.700 - 0.434) / 255
    node = 0.434 + 40.5 * step
    assert tp.flip_tap(p, node) == 40
    p["comparator_offset_v"] = step
    assert tp.flip_tap(p, node) == 41


def test_flip_tap_outside_ladder_fails():
    with pytest.raises(ValueError):
        tp.flip_tap(params(), 0.40)
    with pytest.raises(ValueError):
        tp.flip_tap(params(), 0.75)


def test_cases_bracket_the_level():
    p = params()
    cases = tp.reading_cases(p)
    (code, outp, below, above_expected), (_, _, above, below_expected) = cases
    assert (code, outp) == (31, False)
    node = plant.Plant(p).level(31, False)
    assert plant.tap_voltage(p, below) < node < plant.tap_voltage(p, above)
    assert above - below == 2 * tp.MARGIN_TAPS + 1
    assert above_expected and not below_expected


def test_held_launch_holds_each_weight_bit():
    steps = tp.held_launch(21, invert=False)
    assert steps[(16, 0, 0)] == [(0.0, 1)]
    assert steps[(8, 3, 2)] == [(0.0, 0)]
    assert steps[(4, 1, 1)] == [(0.0, 1)]
    assert steps[(1, 2, 3)] == [(0.0, 1)]
    assert tp.held_launch(21, invert=True)[(16, 0, 0)] == [(0.0, 0)]
    assert len(steps) == 5 * 16


def waves(first, second, stop=tp.STOP):
    time = np.linspace(0, stop, 2001)
    decision = np.zeros_like(time)
    decision[(time > tp.FIRST_DECISION + 0.1e-9) & (time < tp.SECOND_DECISION)] = 0.7 * first
    decision[time > tp.SECOND_DECISION + 0.1e-9] = 0.7 * second
    return {"time": time, "v(decision)": decision}


def test_decisions_read_with_swap():
    # above the tap: high while straight, low while swapped
    assert tp.decisions(waves(1, 0), 0.7) == [True, True]
    assert tp.decisions(waves(0, 1), 0.7) == [False, False]
    assert tp.decisions(waves(1, 1), 0.7) == [True, False]


def test_decisions_of_a_short_run_fail():
    with pytest.raises(ValueError):
        tp.decisions(waves(1, 0, stop=tp.SECOND_DECISION), 0.7)


def test_mean_between_needs_samples():
    w = {"time": np.array([0.0, 1e-9]), "v(x)": np.array([0.1, 0.3])}
    with pytest.raises(ValueError):
        tp.mean_between(w, "v(x)", (2e-9, 3e-9))


def test_tracked_means_end_of_each_tracking_phase():
    time = np.linspace(0, tp.STOP, 4001)
    value = np.where(time < tp.SECOND_DECISION - 1e-9, 0.40, 0.45)
    first, second = tp.tracked({"time": time, "v(x)": value}, "v(x)")
    assert first == pytest.approx(0.40)
    assert second == pytest.approx(0.45)


def test_reading_offset_cancels_with_swap():
    # 0.2 mV above the tap with 0.5 mV offset: straight reads above, swapped below
    assert tp.reading(0.5002, 0.5, 0.0005, False) is True
    assert tp.reading(0.5002, 0.5, 0.0005, True) is False
    assert tp.reading(0.501, 0.5, 0.0005, True) is True
    assert tp.reading(0.499, 0.5, 0.0, False) is False
