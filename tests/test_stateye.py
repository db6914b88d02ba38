# ==============================================================================
# test_stateye.py  tests of the statistical eye and the preset choice
# ==============================================================================

import numpy as np
import pytest
from scipy import special

from model import stateye
from model.presets import PRESETS

STEP   = 0.5e-12
PER_UI = 80
MV     = 1e-3
QUIET  = {"noise": 0.0, "rj": 0.0, "dj": 0.0}


def cursors(pre, main, post, length_ui=12):
    """Flat one-UI segments, so every phase inside the UI sees the same cursors."""
    pulse = np.zeros(length_ui * PER_UI)
    pulse[1 * PER_UI:2 * PER_UI] = pre
    pulse[2 * PER_UI:3 * PER_UI] = main
    pulse[3 * PER_UI:4 * PER_UI] = post
    return pulse


def triangle(height=1 * MV, length_ui=12):
    t = np.arange(length_ui * PER_UI) * STEP
    return height * np.maximum(0.0, 1 - np.abs(t - 4 * 40e-12) / 40e-12)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_isi_sum():
    # levels 10 codes apart, ISI spread (14.5 + 15.5) * (0.1 + 0.2) mV
    eye = stateye.statistical_eye(cursors(0.1 * MV, 1 * MV, 0.2 * MV), STEP, **QUIET)
    assert eye.eye_height_v == pytest.approx(1.0 * MV, abs=0.03 * MV)
    assert eye.eye_heights_v == pytest.approx((1.0 * MV,) * 3, abs=0.03 * MV)


def test_gaussian_noise_height():
    sigma = 0.1 * MV
    eye = stateye.statistical_eye(cursors(0, 1 * MV, 0), STEP, noise=sigma, rj=0, dj=0)
    q = -special.ndtri(stateye.BER_TARGET)
    assert eye.eye_height_v == pytest.approx(10 * MV - 2 * q * sigma, abs=0.02 * MV)


def test_gaussian_noise_ber():
    sigma = 1.5 * MV
    eye = stateye.statistical_eye(cursors(0, 1 * MV, 0), STEP, noise=sigma, rj=0, dj=0)
    expected = special.ndtr(-5 * MV / sigma)
    for eye_index in range(3):
        assert eye.bathtub[eye_index, eye.best] == pytest.approx(expected, rel=0.05)


def test_triangle_width_and_dual_dirac():
    # the neighbour's spread of 30 codes closes a 10-code eye at a quarter UI
    clean = stateye.statistical_eye(triangle(), STEP, **QUIET)
    jittered = stateye.statistical_eye(triangle(), STEP, noise=0, rj=0, dj=4e-12)
    assert clean.eye_width_ui == pytest.approx(0.5, abs=0.01)
    assert jittered.eye_width_ui == pytest.approx(0.4, abs=0.01)


# ------------------------------------------------------------------------------
# Smallest eye, both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("codes, smallest", [((0, 10, 22, 30), 2), ((0, 8, 20, 30), 0)])
def test_smallest_eye_either_end(codes, smallest):
    eye = stateye.statistical_eye(cursors(0, 1 * MV, 0), STEP, level_codes=codes, **QUIET)
    assert eye.eye_height_v == pytest.approx(8 * MV, abs=0.03 * MV)
    assert int(np.argmin(eye.eye_heights_v)) == smallest


@pytest.mark.parametrize("order", [1, -1])
def test_preset_choice_in_both_orders(order):
    # post-cursor of a quarter: (0, 25, -6) leaves the least ISI
    presets = PRESETS[::order]
    index, chosen, eyes = stateye.choose_preset(cursors(0, 1 * MV, 0.25 * MV), STEP,
                                                presets=presets, **QUIET)
    assert presets[index] == (0, 25, -6)
    assert eyes[index].eye_height_v == max(eye.eye_height_v for eye in eyes)
    # each of the two taps can widen the spread by one 25 uV bin
    assert chosen.eye_height_v == pytest.approx((10 * 25 - 30 * 1.75) / 31 * MV, abs=0.06 * MV)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pulse", [np.array([0.0, np.nan, 1.0]), np.zeros(100), "garbled", []])
def test_garbled_pulse_fails(pulse):
    with pytest.raises(ValueError):
        stateye.statistical_eye(pulse, STEP)


def test_bad_arguments_fail():
    pulse = cursors(0, 1 * MV, 0)
    with pytest.raises(ValueError, match="does not divide"):
        stateye.statistical_eye(pulse, 0.7e-12)
    with pytest.raises(ValueError, match="do not rise"):
        stateye.statistical_eye(pulse, STEP, level_codes=(0, 20, 10, 30))
    with pytest.raises(ValueError, match="BER"):
        stateye.statistical_eye(pulse, STEP, ber=0.0)
    with pytest.raises(ValueError, match="noise"):
        stateye.statistical_eye(pulse, STEP, noise=-1e-3)
    with pytest.raises(ValueError, match="no presets"):
        stateye.choose_preset(pulse, STEP, presets=())
