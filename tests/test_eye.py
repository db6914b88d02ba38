# ==============================================================================
# test_eye.py  tests of the far-end decode, eye, edge and energy
# ==============================================================================

import numpy as np
import pytest

from model import eye, pam4

UI        = 40e-12
T0        = 50e-12
LATENCY   = 613.3e-12
SEARCH    = (400e-12, 800e-12)
SKIP      = 2
RAMP_UI   = 0.6
SYMBOLS   = pam4.prbs7_symbols()
EVEN      = (-0.150, -0.050, 0.050, 0.150)
LOW_FIRST = (-0.150, -0.060, 0.050, 0.150)
LOW_LAST  = (-0.150, -0.050, 0.060, 0.150)

# ------------------------------------------------------------------------------
# Synthetic far-end waveform
# ------------------------------------------------------------------------------


def far_end(sent, volts, isi=0.0, latency=LATENCY):
    """Raised-cosine transitions RAMP_UI long, centred on the UI boundaries.

    Each symbol holds volts[s[k]] + isi * volts[s[k-1]], and the time
    points alternate between 0.7 and 1.3 of a hundredth of a UI.
    """
    volts = np.asarray(volts)
    sent = np.asarray(sent)
    held = volts[sent] + isi * volts[np.roll(sent, 1)]
    count = sent.size

    steps = np.arange(-4 * 100, (count + 16) * 100)
    t = T0 + latency + (steps + np.where(steps % 2, 0.15, -0.15)) * UI / 100
    position = (t - T0 - latency) / UI
    index = np.floor(position).astype(int)
    fraction = position - index
    current = held[np.clip(index, 0, count - 1)]
    previous = held[np.clip(index - 1, 0, count - 1)]
    following = held[np.clip(index + 1, 0, count - 1)]

    v = current.copy()
    entering = fraction < RAMP_UI / 2
    weight = (1 - np.cos(np.pi * (fraction[entering] + RAMP_UI / 2) / RAMP_UI)) / 2
    v[entering] = previous[entering] + (current[entering] - previous[entering]) * weight
    leaving = fraction > 1 - RAMP_UI / 2
    weight = (1 - np.cos(np.pi * (fraction[leaving] - 1 + RAMP_UI / 2) / RAMP_UI)) / 2
    v[leaving] = current[leaving] + (following[leaving] - current[leaving]) * weight
    return t, v


def expected_widths(volts):
    """Eye j closes where symbol j next to level 3 meets j + 1 next to level 0."""
    a = np.asarray(volts)
    widths = []
    for j in range(3):
        weight = (a[j + 1] - a[j]) / ((a[j + 1] - a[0]) + (a[3] - a[j]))
        closing = np.arccos(1 - 2 * weight) / np.pi
        widths.append(1 - RAMP_UI * (1 - 2 * closing))
    return widths


def run(t, v, sent=SYMBOLS, **options):
    return eye.measure(t, v, sent, UI, T0, SEARCH, skip=SKIP, **options)


# ------------------------------------------------------------------------------
# Eye measurement
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("volts, narrow", [(LOW_FIRST, 0), (LOW_LAST, 2)])
def test_known_eye(volts, narrow):
    result = run(*far_end(SYMBOLS, volts))
    heights = np.diff(volts)
    widths = expected_widths(volts)

    assert result.symbol_errors == 0
    assert result.symbols == SYMBOLS.size - SKIP
    assert result.eye_heights_v == pytest.approx(heights, abs=0.5e-3)
    assert result.eye_height_v == pytest.approx(0.090, abs=0.5e-3)
    assert result.eye_widths_ui == pytest.approx(widths, rel=0.005)
    assert result.eye_width_ui == pytest.approx(widths[narrow], rel=0.005)
    assert result.eye_width_ui == pytest.approx(0.7828, rel=0.005)
    assert result.mean_levels_v == pytest.approx(volts, abs=0.5e-3)
    assert abs(result.latency_s - LATENCY) <= UI / 64
    assert result.sample_phase_ui == pytest.approx(((LATENCY + UI / 2) / UI) % 1, abs=1 / 64)


def test_post_cursor_isi():
    # every eye loses 2 * 0.1 * 150 mV
    result = run(*far_end(SYMBOLS, EVEN, isi=0.1))
    assert result.symbol_errors == 0
    assert result.eye_heights_v == pytest.approx([0.070] * 3, abs=0.5e-3)


def test_inverted_waveform_fails():
    t, v = far_end(SYMBOLS, EVEN)
    result = run(t, -v)
    assert result.symbol_errors > 0.9 * result.symbols
    assert result.eye_height_v < -0.05
    assert result.eye_width_ui == 0.0


def test_one_wrong_symbol():
    received = SYMBOLS.copy()
    received[60] = 2 if received[60] == 1 else 1
    result = run(*far_end(received, EVEN))
    assert result.symbol_errors == 1
    assert result.eye_height_v < 1e-9


def test_latency_outside_search_fails():
    t, v = far_end(SYMBOLS, EVEN, latency=300e-12)
    result = run(t, v)
    assert result.symbol_errors > 0
    assert result.eye_height_v < 0


def _garble(kind):
    t, v = far_end(SYMBOLS, EVEN)
    sent = SYMBOLS
    if kind == "nan":
        v = v.copy()
        v[500] = np.nan
    elif kind == "time reversed":
        t = t.copy()
        t[700], t[701] = t[701], t[700]
    elif kind == "lengths":
        v = v[:-1]
    elif kind == "too short":
        t, v = t[:1], v[:1]
    elif kind == "truncated":
        t, v = t[: t.size // 2], v[: v.size // 2]
    elif kind == "missing":
        v = None
    elif kind == "bad level":
        sent = SYMBOLS.copy()
        sent[10] = 4
    elif kind == "missing class":
        sent = np.where(SYMBOLS == 3, 2, SYMBOLS)
    return t, v, sent


@pytest.mark.parametrize(
    "kind",
    ["nan", "time reversed", "lengths", "too short", "truncated", "missing", "bad level", "missing class"],
)
def test_garbled_waveform(kind):
    t, v, sent = _garble(kind)
    with pytest.raises(ValueError):
        run(t, v, sent)


@pytest.mark.parametrize(
    "options",
    [
        {"latency_range": (800e-12, 400e-12)},
        {"latency_range": (400e-12,)},
        {"ui": 0.0},
        {"skip": 126},
        {"skip": -1},
    ],
)
def test_garbled_settings(options):
    t, v = far_end(SYMBOLS, EVEN)
    call = {"levels": SYMBOLS, "ui": UI, "t0": T0, "latency_range": SEARCH, "skip": SKIP} | options
    with pytest.raises(ValueError):
        eye.measure(t, v, **call)


# ------------------------------------------------------------------------------
# Output edge
# ------------------------------------------------------------------------------


def _steps(first, second, start_high=False):
    """Linear ramps whose 20-80% times are first and second, 0.6 of each ramp."""
    corners_t = [0.0, 50e-12, 50e-12 + first / 0.6, 200e-12, 200e-12 + second / 0.6, 400e-12]
    corners_v = [0.0, 0.0, 0.3, 0.3, 0.0, 0.0]
    if start_high:
        corners_v = [0.3 - value for value in corners_v]
    t = np.unique(np.concatenate([np.linspace(0.0, 400e-12, 997), corners_t]))
    return t, np.interp(t, corners_t, corners_v)


def test_edge_rise_then_fall():
    rise, fall = eye.edge_20_80(*_steps(10e-12, 25e-12))
    assert rise == pytest.approx(10e-12, rel=0.01)
    assert fall == pytest.approx(25e-12, rel=0.01)


def test_edge_fall_then_rise():
    rise, fall = eye.edge_20_80(*_steps(25e-12, 10e-12, start_high=True))
    assert rise == pytest.approx(10e-12, rel=0.01)
    assert fall == pytest.approx(25e-12, rel=0.01)


def test_edge_ignores_overshoot():
    t, v = _steps(10e-12, 25e-12)
    ringing = (t > 70e-12) & (t < 120e-12)
    v[ringing] += 0.03 * np.sin((t[ringing] - 70e-12) / 50e-12 * np.pi)
    rise, _ = eye.edge_20_80(t, v)
    assert rise == pytest.approx(10e-12, rel=0.01)


def test_edge_garbled():
    t, v = _steps(10e-12, 25e-12)
    with pytest.raises(ValueError, match="rising"):
        eye.edge_20_80(t[t > 150e-12], v[t > 150e-12])
    with pytest.raises(ValueError, match="swing"):
        eye.edge_20_80(t, np.zeros_like(t))
    with pytest.raises(ValueError, match="NaN"):
        eye.edge_20_80(t, np.where(t > 300e-12, np.nan, v))


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------


def _supply():
    t = np.concatenate([np.linspace(0.0, 1e-9, 41), np.linspace(1.0001e-9, 2e-9, 77)])
    return t, np.where(t <= 1e-9, 10e-3, 20e-3)


def test_energy_constant_current():
    t, current = _supply()
    assert eye.energy_pj_per_bit(t, current, 0.7, window=(0.1e-9, 0.9e-9)) == pytest.approx(0.14, rel=1e-6)
    assert eye.energy_pj_per_bit(t, current, 0.7, 25e9, window=(0.1e-9, 0.9e-9)) == pytest.approx(0.28, rel=1e-6)


def test_energy_window_average():
    # 10 mA then 20 mA, half the window each
    t, current = _supply()
    energy = eye.energy_pj_per_bit(t, current, np.full_like(t, 0.7), window=(0.5e-9, 1.5e-9))
    assert energy == pytest.approx(0.21, rel=1e-3)


def test_energy_garbled():
    t, current = _supply()
    with pytest.raises(ValueError, match="sign"):
        eye.energy_pj_per_bit(t, -current, 0.7, window=(0.1e-9, 0.9e-9))
    with pytest.raises(ValueError, match="outside"):
        eye.energy_pj_per_bit(t, current, 0.7, window=(0.5e-9, 2.5e-9))
    with pytest.raises(ValueError, match="NaN"):
        eye.energy_pj_per_bit(t, np.where(t > 1.5e-9, np.nan, current), 0.7, window=(0.1e-9, 0.9e-9))
    with pytest.raises(ValueError, match="vdd"):
        eye.energy_pj_per_bit(t, current, [0.7, 0.7], window=(0.1e-9, 0.9e-9))
