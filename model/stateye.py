# ==============================================================================
# stateye.py  statistical PAM4 eye with noise, jitter and FFE presets
# ==============================================================================

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy import ndimage, special

from model import pam4
from model.presets import PRESETS

UI = 40e-12
EYES = 3

# ------------------------------------------------------------------------------
# Stated impairments
# ------------------------------------------------------------------------------
# The transient runs are noiseless, so noise and jitter are assumptions.
# The far-end terminations alone give about 0.1 mV rms over 12.5 GHz; the
# rest of NOISE_SIGMA covers supply and current-source noise.
BER_TARGET  = 1e-12
NOISE_SIGMA = 0.5e-3      # V rms, at the far end
RJ_RMS      = 0.3e-12     # s rms, quadrature source and clock buffers
DJ_PP       = 2.0e-12     # s, dual Dirac, quarter skew and duty error

# ------------------------------------------------------------------------------
# Grids
# ------------------------------------------------------------------------------
NOISE_SPAN  = 8.0         # Gaussian kernels are cut at this many sigma
BINS_SIGMA  = 4           # voltage bins per noise sigma
BIN_FLOOR   = 25e-6       # V, bin used without noise
PHASE_SPAN  = 0.75        # UI searched either side of the main cursor
TINY        = 1e-300


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _pulse(pulse):
    try:
        samples = np.asarray(pulse, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("pulse must be numeric") from error
    if samples.ndim != 1 or samples.size < 2:
        raise ValueError("pulse must be a 1-D array of at least two samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError("pulse holds values that are not finite")
    if not samples.max() > 0:
        raise ValueError("pulse has no positive main cursor")
    return samples


def _samples_per_ui(step, ui):
    count = ui / step
    if step <= 0 or abs(count - round(count)) > 1e-6 or round(count) < 4:
        raise ValueError(f"step {step!r} does not divide the UI into at least 4 samples")
    return int(round(count))


def _level_values(level_codes):
    codes = pam4._codes(level_codes)
    if codes.shape != (4,):
        raise ValueError(f"four level codes are needed, got {codes.size}")
    if np.any(np.diff(codes) <= 0):
        raise ValueError(f"level codes {tuple(codes)} do not rise")
    return codes - pam4.CODE_MAX / 2


def _nonnegative(name, value):
    number = float(value)
    if not np.isfinite(number) or number < 0:
        raise ValueError(f"{name} must be a finite number of at least 0, got {value!r}")
    return number


# ------------------------------------------------------------------------------
# FFE and cursors
# ------------------------------------------------------------------------------

def ffe_pulse(pulse, per_ui, taps):
    """Pulse of one symbol after the FFE, one UI of lead added in front.

    g(t) = (pre h(t + T) + main h(t) + post h(t - T)) / 31
    """
    h = _pulse(pulse)
    pre, main, post = (int(tap) for tap in taps)
    padded = np.concatenate([np.zeros(per_ui), h, np.zeros(per_ui)])
    g = main * padded
    g[:-per_ui] += pre * padded[per_ui:]
    g[per_ui:] += post * padded[:-per_ui]
    return g / pam4.TAP_SUM


def cursor_matrix(g, per_ui, offsets):
    """g(t_peak + offset + kT) for every offset (rows) and cursor k (columns)."""
    peak = int(np.argmax(g))
    before = peak // per_ui + 2
    after = (g.size - peak) // per_ui + 2
    padded = np.concatenate([np.zeros(before * per_ui), g, np.zeros(after * per_ui)])
    centre = peak + before * per_ui
    ks = np.arange(-before + 1, after)
    index = centre + offsets[:, None] + per_ui * ks[None, :]
    index = np.clip(index, 0, padded.size - 1)
    return padded[index], ks


# ------------------------------------------------------------------------------
# Distributions
# ------------------------------------------------------------------------------

def isi_density(cursors, values, bin_width, bins):
    """Density of sum_k u_k c_k over bins centred on zero, one row a phase.

    Each u_k is one of values with equal chance. A shift between bins is
    split linearly between the two neighbours. The smallest taps are left
    out while their worst-case spread together stays under one bin.
    """
    phases = cursors.shape[0]
    centre = bins // 2
    density = np.zeros((phases, bins))
    density[:, centre] = 1.0
    guard = int(np.ceil(np.max(np.abs(values)) * np.max(np.abs(cursors)) / bin_width)) + 2
    index = np.arange(bins)[None, :] + guard

    spread = (values.max() - values.min()) * np.max(np.abs(cursors), axis=0)
    order = np.argsort(spread)
    kept = np.sort(order[np.cumsum(spread[order]) >= bin_width])

    for column in cursors[:, kept].T:
        padded = np.pad(density, ((0, 0), (guard, guard)))
        new = np.zeros_like(density)
        for value in values:
            shift = value * column / bin_width
            whole = np.floor(shift).astype(int)
            part = (shift - whole)[:, None]
            source = index - whole[:, None]
            new += (1 - part) * np.take_along_axis(padded, source, axis=1)
            new += part * np.take_along_axis(padded, source - 1, axis=1)
        density = new / len(values)
    return density


def tails(density, sigma, bin_width):
    """Chance of lying above and below each bin centre once noise is added.

    The noise's tail is summed exactly over the ISI's bins, so no Gaussian is
    binned: a binned Gaussian overstates a 3-sigma tail by about 10%.
    """
    if sigma == 0:
        # half of each bin's own mass counts on either side of its centre
        upper = np.cumsum(density[:, ::-1], axis=1)[:, ::-1] - density / 2
        lower = np.cumsum(density, axis=1) - density / 2
        return upper, lower

    reach = int(np.ceil(NOISE_SPAN * sigma / bin_width))
    distance = np.arange(-reach, reach + 1) * bin_width / sigma
    beyond_up = np.cumsum(density[:, ::-1], axis=1)[:, ::-1]
    beyond_down = np.cumsum(density, axis=1)
    padded_up = np.pad(beyond_up, ((0, 0), (0, reach + 1)))[:, reach + 1:]
    padded_down = np.pad(beyond_down, ((0, 0), (reach + 1, 0)))[:, :-(reach + 1)]

    # bin m + d lies d bins above the threshold at bin m
    upper = ndimage.correlate1d(density, special.ndtr(distance), axis=1, mode="constant")
    lower = ndimage.correlate1d(density, special.ndtr(-distance), axis=1, mode="constant")
    return upper + padded_up, lower + padded_down


def jitter_weights(rj, dj, step):
    """Chance of each phase offset (in steps), dual Dirac convolved with RJ."""
    reach = int(np.ceil((dj / 2 + NOISE_SPAN * rj) / step)) + 2
    offsets = np.arange(-reach, reach + 1)
    if rj > 0:
        edges = (np.arange(-reach, reach + 2) - 0.5) * step / rj
        random = np.diff(special.ndtr(edges))
    else:
        random = (offsets == 0).astype(float)

    weights = np.zeros(offsets.size)
    for side in (-0.5, 0.5):
        shift = side * dj / step
        whole = int(np.floor(shift))
        part = shift - whole
        weights += 0.5 * (1 - part) * np.roll(random, whole)
        weights += 0.5 * part * np.roll(random, whole + 1)
    return offsets, weights / weights.sum()


# ------------------------------------------------------------------------------
# Statistical eye
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class StatEye:
    offsets_ui: np.ndarray      # sampling phase after the main cursor's peak
    volts: np.ndarray           # threshold grid
    heights_v: np.ndarray       # eye height at the target BER, (3, phases)
    bathtub: np.ndarray         # best-threshold BER of each eye, (3, phases)
    ber_map: np.ndarray | None  # BER of the nearest eye, (phases, volts)
    best: int                   # phase index kept
    eye_height_v: float
    eye_width_ui: float
    eye_heights_v: tuple
    eye_widths_ui: tuple
    ber: float
    noise_sigma_v: float
    rj_rms_s: float
    dj_pp_s: float


def _shifted(log_tail, x, volts, centres):
    """A tail of the ISI grid x read at volts - centre, one row a phase."""
    position = (volts[None, :] - centres[:, None] - x[0]) / (x[1] - x[0])
    position = np.clip(position, 0, x.size - 1.000001)
    whole = np.floor(position).astype(int)
    part = position - whole
    low = np.take_along_axis(log_tail, whole, axis=1)
    high = np.take_along_axis(log_tail, whole + 1, axis=1)
    return np.exp(low + part * (high - low))


def _crossings(tail, target, falling):
    """Fractional index where each row's monotone tail passes target."""
    logs = np.log(np.maximum(tail, TINY))
    goal = np.log(target)
    rows = np.arange(tail.shape[0])
    inside = logs <= goal
    if falling:
        i = np.argmax(inside, axis=1)
        i = np.where(inside.any(axis=1), i, tail.shape[1] - 1)
        j = np.maximum(i - 1, 0)
    else:
        i = tail.shape[1] - 1 - np.argmax(inside[:, ::-1], axis=1)
        i = np.where(inside.any(axis=1), i, 0)
        j = np.minimum(i + 1, tail.shape[1] - 1)
    a, b = logs[rows, j], logs[rows, i]
    with np.errstate(divide="ignore", invalid="ignore"):
        part = np.where(a != b, (a - goal) / (a - b), 1.0)
    return j + (i - j) * np.clip(part, 0, 1)


def _minimum(values):
    """Smallest value of each row, refined by a parabola through log values."""
    logs = np.log(np.maximum(values, TINY))
    i = np.clip(np.argmin(logs, axis=1), 1, values.shape[1] - 2)
    rows = np.arange(values.shape[0])
    left, centre, right = logs[rows, i - 1], logs[rows, i], logs[rows, i + 1]
    curve = left - 2 * centre + right
    with np.errstate(divide="ignore", invalid="ignore"):
        refined = centre - np.where(curve > 0, (right - left) ** 2 / (8 * curve), 0.0)
    return np.exp(np.minimum(refined, centre))


def _open_span(height, centre):
    if height[centre] <= 0:
        return 0.0
    left = centre
    while left > 0 and height[left - 1] > 0:
        left -= 1
    right = centre
    while right < height.size - 1 and height[right + 1] > 0:
        right += 1
    left_edge = float(left)
    if left > 0:
        left_edge -= height[left] / (height[left] - height[left - 1])
    right_edge = float(right)
    if right < height.size - 1:
        right_edge += height[right] / (height[right] - height[right + 1])
    return right_edge - left_edge


def statistical_eye(pulse, step, level_codes=pam4.LEVEL_CODES, taps=(0, 31, 0),
                    noise=NOISE_SIGMA, rj=RJ_RMS, dj=DJ_PP, ber=BER_TARGET, ui=UI,
                    keep_map=False):
    """Eye of random PAM4 symbols through a unit-code pulse, at a target BER.

    pulse is the far-end response to one code unit held for one UI, sampled
    every step. The BER of an eye at a phase and threshold is the chance that
    a symbol of the level below lies above the threshold or one of the level
    above lies below it, each taken per symbol of that level. All three eyes
    are read at one common phase, the one whose smallest eye is highest.
    keep_map also keeps the BER over phase and threshold, for plots.
    """
    per_ui = _samples_per_ui(step, ui)
    values = _level_values(level_codes)
    noise = _nonnegative("noise", noise)
    rj = _nonnegative("rj", rj)
    dj = _nonnegative("dj", dj)
    if not 0 < ber < 0.5:
        raise ValueError(f"target BER {ber!r} is outside (0, 0.5)")

    # cursors over the phases searched and the jitter's reach
    g = ffe_pulse(pulse, per_ui, taps)
    jitter_offsets, jitter = jitter_weights(rj, dj, step)
    reach = int(jitter_offsets[-1])
    inner = int(round(PHASE_SPAN * per_ui))
    offsets = np.arange(-inner - reach, inner + reach + 1)
    cursors, ks = cursor_matrix(g, per_ui, offsets)
    main = cursors[:, ks == 0][:, 0]
    others = cursors[:, ks != 0]

    # ISI and noise
    bin_width = noise / BINS_SIGMA if noise > 0 else BIN_FLOOR
    bound = np.max(np.abs(values)) * np.max(np.sum(np.abs(others), axis=1))
    half = int(np.ceil((bound + NOISE_SPAN * noise) / bin_width)) + 4
    bins = 2 * half + 1
    density = isi_density(others, values, bin_width, bins)
    upper, lower = tails(density, noise, bin_width)
    x = (np.arange(bins) - half) * bin_width

    # tails of each level on a common threshold grid
    # Tails are interpolated in log, because a Gaussian tail falls by more
    # than half from bin to bin at the target BER.
    lowest = values.min() * np.max(np.abs(main)) + x[0]
    highest = values.max() * np.max(np.abs(main)) + x[-1]
    volts = np.arange(lowest, highest + bin_width, bin_width)
    log_upper = np.log(np.maximum(upper, TINY))
    log_lower = np.log(np.maximum(lower, TINY))
    above = [_shifted(log_upper, x, volts, value * main) for value in values[:-1]]
    below = [_shifted(log_lower, x, volts, value * main) for value in values[1:]]

    # sampling jitter
    kept = np.arange(reach, offsets.size - reach)
    heights = np.empty((EYES, kept.size))
    bathtub = np.empty((EYES, kept.size))
    ber_map = np.ones((kept.size, volts.size)) if keep_map else None
    for eye in range(EYES):
        rising = np.zeros((kept.size, volts.size))
        falling = np.zeros((kept.size, volts.size))
        for shift, weight in zip(jitter_offsets, jitter):
            falling += weight * above[eye][kept + shift]
            rising += weight * below[eye][kept + shift]

        # contour, bathtub and map
        top = _crossings(falling, ber, falling=True)
        bottom = _crossings(rising, ber, falling=False)
        heights[eye] = (bottom - top) * bin_width
        both = 0.5 * (falling + rising)
        bathtub[eye] = _minimum(both)
        if keep_map:
            ber_map = np.minimum(ber_map, both)

    best = int(np.argmax(heights.min(axis=0)))
    widths = [_open_span(heights[eye], best) / per_ui for eye in range(EYES)]
    return StatEye(
        offsets_ui=offsets[kept] / per_ui,
        volts=volts,
        heights_v=heights,
        bathtub=bathtub,
        ber_map=ber_map,
        best=best,
        eye_height_v=float(heights[:, best].min()),
        eye_width_ui=float(min(widths)),
        eye_heights_v=tuple(float(h) for h in heights[:, best]),
        eye_widths_ui=tuple(float(w) for w in widths),
        ber=ber, noise_sigma_v=noise, rj_rms_s=rj, dj_pp_s=dj,
    )


# ------------------------------------------------------------------------------
# FFE preset choice
# ------------------------------------------------------------------------------

def choose_preset(pulse, step, level_codes=pam4.LEVEL_CODES, presets=PRESETS, coarse=2,
                  **impairments):
    """Index of the preset whose smallest statistical eye is highest.

    Presets are ranked on every coarse-th sample of the pulse, which is
    several times faster, and the winner's eye is then taken at full
    resolution. Ties go to the wider eye, then to the lower index. Returns
    the index, the winner's eye and the ranking eye of every preset.
    """
    if len(presets) == 0:
        raise ValueError("no presets to choose from")
    samples = _pulse(pulse)
    ranking = [statistical_eye(samples[::coarse], step * coarse, level_codes, taps, **impairments)
               for taps in presets]
    keys = [(round(e.eye_height_v, 9), round(e.eye_width_ui, 6), -i) for i, e in enumerate(ranking)]
    best = max(range(len(ranking)), key=lambda i: keys[i])
    chosen = statistical_eye(samples, step, level_codes, presets[best], **impairments)
    return best, chosen, ranking
