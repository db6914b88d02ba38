# ==============================================================================
# test_plot_training.py  tests of the training trace's span
# ==============================================================================

import pytest

from benches import plot_training


def trace(decisions, readback):
    return {"decisions": [(period, 0, 0, 0, 0) for period in decisions], "readback": readback}


def test_span_is_the_pause_in_which_s_steps():
    # a longer pause without phase steps (a code settle) comes first
    readback = [(period, 2, 0) for period in range(20, 400)]
    readback += [(period, period // 100 % 4, 0) for period in range(700, 1000)]
    span = plot_training.training_span(trace([10, 500, 510, 690, 1010, 1020], readback))
    assert span == (690, 1010)


def test_no_phase_steps_fails():
    with pytest.raises(ValueError, match="phase training"):
        plot_training.training_span(trace([10, 500], [(period, 2, 0) for period in range(20, 400)]))


def test_too_few_decisions_fail():
    with pytest.raises(ValueError, match="no bias check"):
        plot_training.training_span(trace([10], []))
