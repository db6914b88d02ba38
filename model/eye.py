# ==============================================================================
# eye.py  far-end decode, eye, edge and energy measurements
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from model import pam4

EYES = 3

# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------


def _finite(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a number, got {value!r}") from error
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite ({number})")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def _pair(name, value):
    try:
        items = tuple(value)
    except TypeError as error:
        raise ValueError(f"{name} must be a pair of numbers, got {value!r}") from error
    if len(items) != 2:
        raise ValueError(f"{name} must be a pair of numbers, got {value!r}")
    return tuple(_finite(name, item) for item in items)


def _count(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise ValueError(f"{name} must be an integer of at least {minimum}, got {value!r}")
    return int(value)


def _waveform(t, y, name="v"):
    try:
        time = np.asarray(t, dtype=float)
        values = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"t and {name} must be numeric arrays") from error
    if time.ndim != 1 or values.ndim != 1:
        raise ValueError(f"t and {name} must be 1-D arrays")
    if time.size != values.size:
        raise ValueError(f"t has {time.size} points but {name} has {values.size}")
    if time.size < 2:
        raise ValueError(f"waveform has {time.size} points, too short to measure")
    if not np.isfinite(time).all():
        raise ValueError("t contains NaN or infinite points")
    if not np.isfinite(values).all():
        raise ValueError(f"{name} contains NaN or infinite points")
    steps = np.diff(time)
    if (steps <= 0).any():
        index = int(np.flatnonzero(steps <= 0)[0])
        raise ValueError(f"t is not strictly increasing at index {index + 1}")
    return time, values


def _sent_levels(levels):
    return pam4.check_levels(levels).astype(np.int64)


# ------------------------------------------------------------------------------
# Eye measurement
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class EyeMeasurement:
    symbol_errors:   int
    symbols:         int
    eye_height_v:    float
    eye_width_ui:    float
    latency_s:       float
    sample_phase_ui: float
    eye_heights_v:   tuple
    eye_widths_ui:   tuple
    mean_levels_v:   tuple
    thresholds_v:    tuple


def _open_span(height, center, first, last):
    """Fractional indices where the open run of height through center ends."""
    if height[center] <= 0:
        return None

    left = center
    while left > first and height[left - 1] > 0:
        left -= 1
    right = center
    while right < last and height[right + 1] > 0:
        right += 1

    # zero crossings by linear interpolation
    left_edge = float(left)
    if left > first:
        left_edge -= height[left] / (height[left] - height[left - 1])
    right_edge = float(right)
    if right < last:
        right_edge += height[right] / (height[right] - height[right + 1])
    return left_edge, right_edge


def measure(t, v, levels, ui, t0, latency_range, skip=0, samples_per_ui=64):
    """Decode a far-end differential waveform and measure its three eyes.

    Symbol k launches at t0 + k * ui and is sampled at t0 + latency +
    (k + 0.5) * ui. Latencies are searched on a grid of ui / samples_per_ui
    across latency_range, and the centre of the widest span where all three
    eyes are open is kept. Eye j lies between levels j and j + 1, and its
    height is the lowest class-(j+1) sample less the highest class-j sample.
    Decisions use thresholds midway between the class means, so errors are
    real decisions against the symbols sent. sample_phase_ui is the sampling
    instant within the launch UI.
    """
    time, volts = _waveform(t, v)
    sent = _sent_levels(levels)
    ui = _finite("ui", ui, positive=True)
    t0 = _finite("t0", t0)
    earliest, latest = _pair("latency_range", latency_range)
    if latest < earliest:
        raise ValueError(f"latency_range {latency_range!r} runs backwards")
    skip = _count("skip", skip, 0)
    samples_per_ui = _count("samples_per_ui", samples_per_ui, 8)
    if samples_per_ui % 2:
        raise ValueError(f"samples_per_ui must be even, got {samples_per_ui}")

    # symbols compared
    classes = sent[skip:]
    if classes.size < 4:
        raise ValueError(f"{sent.size} symbols with {skip} skipped leave {classes.size} to compare")
    missing = [level for level in range(4) if not (classes == level).any()]
    if missing:
        raise ValueError(f"no compared symbol of level {missing}, so its eyes cannot be measured")

    # uniform grid of sampling instants
    step = ui / samples_per_ui
    half = samples_per_ui // 2
    candidates = int(np.floor((latest - earliest) / step + 1e-9)) + 1
    offsets = candidates + 2 * half
    start = t0 + earliest - half * step + (skip + 0.5) * ui
    grid = start + step * np.arange(offsets + samples_per_ui * (classes.size - 1))
    slack = 1e-6 * step
    if grid[0] < time[0] - slack or grid[-1] > time[-1] + slack:
        raise ValueError(
            f"waveform spans {time[0]:.4g} to {time[-1]:.4g} s but symbols {skip}..{sent.size - 1} "
            f"over the latency range need {grid[0]:.4g} to {grid[-1]:.4g} s"
        )
    resampled = np.interp(grid, time, volts)
    index = np.arange(offsets)[:, None] + samples_per_ui * np.arange(classes.size)[None, :]
    samples = resampled[index]

    # eye heights at every offset
    lowest = np.stack([samples[:, classes == level].min(axis=1) for level in range(4)], axis=1)
    highest = np.stack([samples[:, classes == level].max(axis=1) for level in range(4)], axis=1)
    heights = lowest[:, 1:] - highest[:, :-1]
    smallest = heights.min(axis=1)

    # widest span with all eyes open
    chosen, best = None, None
    is_open = np.concatenate([[False], smallest > 0, [False]])
    edges = np.flatnonzero(np.diff(is_open.astype(np.int8)))
    for run_start in edges[::2]:
        left_edge, right_edge = _open_span(smallest, int(run_start), 0, offsets - 1)
        center = int(np.floor((left_edge + right_edge) / 2 + 0.5))
        if not half <= center < half + candidates or smallest[center] <= 0:
            continue
        key = (round(right_edge - left_edge, 6), smallest[center])
        if best is None or key > best:
            chosen, best = center, key

    # closed eye: keep the least closed offset
    if chosen is None:
        chosen = half + int(np.argmax(smallest[half:half + candidates]))

    # widths around the chosen offset
    widths = []
    for eye in range(EYES):
        span = _open_span(heights[:, eye], chosen, chosen - half, chosen + half)
        widths.append(0.0 if span is None else (span[1] - span[0]) / samples_per_ui)

    # decisions at the chosen offset
    picked = samples[chosen]
    means = np.array([picked[classes == level].mean() for level in range(4)])
    thresholds = (means[:-1] + means[1:]) / 2
    decided = (picked[:, None] > thresholds[None, :]).sum(axis=1)

    latency = earliest + (chosen - half) * step
    return EyeMeasurement(
        symbol_errors=int((decided != classes).sum()),
        symbols=int(classes.size),
        eye_height_v=float(heights[chosen].min()),
        eye_width_ui=float(min(widths)),
        latency_s=float(latency),
        sample_phase_ui=float(((latency + 0.5 * ui) / ui) % 1.0),
        eye_heights_v=tuple(float(value) for value in heights[chosen]),
        eye_widths_ui=tuple(float(value) for value in widths),
        mean_levels_v=tuple(float(value) for value in means),
        thresholds_v=tuple(float(value) for value in thresholds),
    )


# ------------------------------------------------------------------------------
# Output edge
# ------------------------------------------------------------------------------


def _weighted_median(values, weights):
    order = np.argsort(values)
    cumulative = np.cumsum(weights[order])
    return float(values[order][np.searchsorted(cumulative, cumulative[-1] / 2)])


def _first_step(time, volts, lower, upper):
    """Time from lower to upper on the first swing from below lower to above upper."""
    below = np.flatnonzero(volts < lower)
    if below.size == 0:
        return None
    above = np.flatnonzero(volts[below[0]:] > upper)
    if above.size == 0:
        return None
    high = below[0] + int(above[0])
    low = int(np.flatnonzero(volts[:high] < lower)[-1])

    def crossing(index, level):
        fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
        return time[index] + fraction * (time[index + 1] - time[index])

    return crossing(low, lower), crossing(high - 1, upper)


def edge_20_80(t, v):
    """20-80% rise and fall times (s) of the first full steps of a waveform.

    The 0% and 100% levels are the time-weighted medians of the samples
    below and above the midpoint of the swing, so overshoot and ringing
    do not move them.
    """
    time, volts = _waveform(t, v)

    # base and top levels
    weights = np.empty_like(time)
    weights[1:-1] = (time[2:] - time[:-2]) / 2
    weights[0] = (time[1] - time[0]) / 2
    weights[-1] = (time[-1] - time[-2]) / 2
    middle = (volts.min() + volts.max()) / 2
    upper_half = volts > middle
    if not upper_half.any():
        raise ValueError("waveform has no swing to measure an edge on")
    base = _weighted_median(volts[~upper_half], weights[~upper_half])
    top = _weighted_median(volts[upper_half], weights[upper_half])
    if not top > base:
        raise ValueError("waveform has no swing to measure an edge on")
    level_20 = base + 0.2 * (top - base)
    level_80 = base + 0.8 * (top - base)

    rise = _first_step(time, volts, level_20, level_80)
    fall = _first_step(time, -volts, -level_80, -level_20)
    if rise is None:
        raise ValueError("waveform has no full rising step from 20% to 80%")
    if fall is None:
        raise ValueError("waveform has no full falling step from 80% to 20%")
    return float(rise[1] - rise[0]), float(fall[1] - fall[0])


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------


def energy_pj_per_bit(t, i_supply, vdd, bitrate=50e9, *, window):
    """Average supply power over window divided by the bit rate, in pJ/bit.

    i_supply is the current drawn from the supply, positive. vdd is a
    number or a waveform on the same time points.
    """
    time, current = _waveform(t, i_supply, name="i_supply")
    bitrate = _finite("bitrate", bitrate, positive=True)
    supply = np.asarray(vdd, dtype=float)
    if supply.ndim == 0:
        supply = np.full_like(time, _finite("vdd", supply, positive=True))
    elif supply.shape != time.shape:
        raise ValueError(f"vdd has {supply.size} points but t has {time.size}")
    elif not np.isfinite(supply).all():
        raise ValueError("vdd contains NaN or infinite points")
    start, stop = _pair("window", window)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(
            f"window {start:.4g} to {stop:.4g} s is empty or outside the waveform "
            f"({time[0]:.4g} to {time[-1]:.4g} s)"
        )

    # mean power over the window
    power = supply * current
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, power)
    span_time = np.concatenate([[start], time[inside], [stop]])
    span_power = np.concatenate([[edges[0]], power[inside], [edges[1]]])
    average = np.trapezoid(span_power, span_time) / (stop - start)
    if average <= 0:
        raise ValueError(
            f"mean supply power {average:.4g} W is not positive (is the sign of i_supply right?)"
        )
    return float(average / bitrate * 1e12)
