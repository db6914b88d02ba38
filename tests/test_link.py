# ==============================================================================
# test_link.py  tests of the cascade, the replay and the edges
# ==============================================================================

import numpy as np
import pytest
import skrf
from scipy import special

from model import link, pam4

STEP  = 0.5e-12
UI    = 40e-12
DELAY = 200e-12
F     = 10e6 * np.arange(1, 5001)


def line(z0=100.0, delay=DELAY):
    frequency = skrf.Frequency.from_f(F, unit="hz")
    media = skrf.media.DefinedGammaZ0(frequency, z0_port=100.0, z0=z0,
                                      gamma=2j * np.pi * F / 3e8)
    return media.line(delay * 3e8, unit="m")


def smooth_pulse(start=20e-12, width=UI, sigma=8e-12, stop=400e-12):
    """One-UI pulse of height 1 with Gaussian edges, almost nothing above 50 GHz."""
    t = np.arange(0, stop, STEP)
    return t, special.ndtr((t - start) / sigma) - special.ndtr((t - start - width) / sigma)


def flat(value):
    return lambda f: np.full(len(f), complex(value))


def peak_between(pulses, start, stop):
    t = pulses.t
    inside = (t >= start) & (t < stop)
    return pulses.far[inside].max()


# ------------------------------------------------------------------------------
# Cascade
# ------------------------------------------------------------------------------

def test_matched_line_only_delays():
    t, v = smooth_pulse()
    pulses = link.cascade(t, v, line(), F, np.full(F.size, 100.0 + 0j), flat(100), flat(100))
    expected = np.interp(pulses.t - DELAY, t, v, left=0, right=0)
    assert np.max(np.abs(pulses.far - expected)) < 0.01
    assert np.max(np.abs(pulses.pad[:t.size] - v)) < 0.01


def test_reflections_at_both_pads():
    # 300 ohm at both ends of a 100 ohm line: gamma = +0.5 at each pad.
    # The Norton current 1 V x (1/300 + 1/100) launches 1 V into 75 ohm.
    t, v = smooth_pulse()
    pulses = link.cascade(t, v, line(), F, np.full(F.size, 300.0 + 0j), flat(100), flat(300))
    first = peak_between(pulses, DELAY, DELAY + 100e-12)
    echo = peak_between(pulses, 3 * DELAY, 3 * DELAY + 100e-12)
    assert first == pytest.approx(1.5 * v.max(), rel=0.01)
    assert echo == pytest.approx(0.375 * v.max(), rel=0.02)


def test_far_end_impedance():
    r, c = 50 * 1.15, 150e-15 * 1.15
    corner = 1 / (2 * np.pi * r * c)
    z = link.far_end_impedance([1e3, corner], rscale=1.15, cscale=1.15)
    assert z[0] == pytest.approx(2 * r, rel=1e-6)
    assert abs(z[1]) == pytest.approx(2 * r / np.sqrt(2), rel=1e-6)
    assert np.angle(z[1]) == pytest.approx(-np.pi / 4, rel=1e-6)


def test_unsettled_pad_pulse_fails():
    t, v = smooth_pulse(start=360e-12)
    with pytest.raises(ValueError, match="not settled"):
        link.cascade(t, v, line(), F, np.full(F.size, 100.0 + 0j), flat(100), flat(100))


@pytest.mark.parametrize("garble", ["nan", "short", "backwards"])
def test_garbled_pad_pulse_fails(garble):
    t, v = smooth_pulse()
    if garble == "nan":
        v[10] = np.nan
    elif garble == "short":
        v = v[:-5]
    else:
        t = t[::-1]
    with pytest.raises(ValueError):
        link.cascade(t, v, line(), F, np.full(F.size, 100.0 + 0j), flat(100), flat(100))


def test_impedance_short_of_the_band_fails():
    t, v = smooth_pulse()
    with pytest.raises(ValueError, match="impedance known"):
        link.cascade(t, v, line(), F[:100], np.full(100, 100.0 + 0j), flat(100), flat(100))


# ------------------------------------------------------------------------------
# Replay
# ------------------------------------------------------------------------------

def unit_pulse(height=1e-3, length_ui=20):
    pulse = np.zeros(length_ui * 80)
    pulse[5 * 80:6 * 80] = height
    return pulse


def test_replay_of_a_clean_pulse():
    levels = pam4.prbs7_symbols()
    result = link.replay(unit_pulse(), STEP, levels)
    assert result.symbol_errors == 0
    assert result.symbols == 127
    assert result.eye_height_v == pytest.approx(10e-3, rel=1e-6)


def test_replay_with_isi():
    # a post-cursor of 0.2 mV per code unit spreads each level by 30 x 0.2 mV
    pulse = unit_pulse()
    pulse[6 * 80:7 * 80] = 0.2e-3
    result = link.replay(pulse, STEP, pam4.prbs7_symbols())
    assert result.eye_height_v == pytest.approx(10e-3 - 6e-3, rel=1e-3)


@pytest.mark.parametrize("moved, shift, smallest", [(10, -2, 0), (20, 2, 2)])
def test_replay_scale_smallest_eye_either_end(moved, shift, smallest):
    levels = np.arange(32, dtype=float)
    levels[moved] += shift
    scale = link.effective_codes(levels)
    result = link.replay(unit_pulse(), STEP, pam4.prbs7_symbols(), scale=scale)
    assert int(np.argmin(result.eye_heights_v)) == smallest
    assert result.eye_height_v == pytest.approx(8e-3, rel=1e-3)


@pytest.mark.parametrize("levels", [np.arange(31.0), np.arange(32.0)[::-1],
                                    np.where(np.arange(32) == 5, np.nan, np.arange(32.0))])
def test_garbled_static_levels_fail(levels):
    with pytest.raises(ValueError):
        link.effective_codes(levels)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_edge_of_a_linear_ramp():
    # 10 ps from 0 to 100% gives 6 ps from 20 to 80%
    pulse = np.zeros(400)
    ramp = np.arange(21) / 20
    pulse[40:61] = ramp
    pulse[61:120] = 1.0
    pulse[120:141] = 1 - ramp
    assert link.edge_20_80(pulse, STEP) == pytest.approx(6e-12, abs=0.1e-12)
