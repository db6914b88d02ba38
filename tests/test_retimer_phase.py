# ==============================================================================
# test_retimer_phase.py  window shift and latch choice of the retimer phase
# ==============================================================================

import pytest

from benches import clock_path


@pytest.mark.parametrize("phase, latched", [
    (0, (1, 0, 0, 1)),
    (1, (1, 1, 0, 0)),
    (2, (0, 1, 1, 0)),
    (3, (0, 0, 1, 1)),
])
def test_latch_on_the_streams_a_quarter_and_a_half_behind(phase, latched):
    assert clock_path.latched_streams(phase) == latched


@pytest.mark.parametrize("phase, offsets", [
    (0, [2, 1, 1, 1]),
    (1, [2, 2, 1, 1]),
    (2, [2, 2, 2, 1]),
    (3, [2, 2, 2, 2]),
])
def test_window_shift_of_each_phase(phase, offsets):
    assert [clock_path.stream_offset(k, phase) for k in range(4)] == offsets


def test_lag_counts_quarters_after_the_sampling_phase():
    assert clock_path.rank2_lag(0, 2) == 0
    assert clock_path.rank2_lag(1, 2) == 1
    assert clock_path.rank2_lag(3, 0) == 1
