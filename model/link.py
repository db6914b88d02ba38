# ==============================================================================
# link.py  transmitter, channel and far end cascaded to a pulse
# ==============================================================================

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
import skrf

from model import eye, pam4

UI         = 40e-12
STEP       = 0.5e-12
FAR_OHMS   = 50.0
FAR_FARADS = 150e-15
SETTLED    = 0.01        # pad pulse tail allowed, as a fraction of its peak
PULSE_UI   = 64          # far-end pulse kept after its start
EDGE_UI    = 16          # long pulse used for the 20-80% edges


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _array(name, value, kind=float, ndim=1):
    try:
        array = np.asarray(value, dtype=kind)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be numeric") from error
    if array.ndim != ndim or array.size == 0:
        raise ValueError(f"{name} must be a non-empty {ndim}-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds values that are not finite")
    return array


def _uniform(name, t):
    time = _array(name, t)
    if time.size < 2:
        raise ValueError(f"{name} has fewer than two points")
    steps = np.diff(time)
    if np.any(steps <= 0) or not np.allclose(steps, steps[0], rtol=1e-6):
        raise ValueError(f"{name} is not a uniform rising grid")
    return time, float(steps[0])


# ------------------------------------------------------------------------------
# Loads and two-ports
# ------------------------------------------------------------------------------

def far_end_impedance(f, rscale=1.0, cscale=1.0):
    """Differential impedance of 50 ohm parallel 150 fF on each side."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    r = FAR_OHMS * rscale
    c = FAR_FARADS * cscale
    return 2 * r / (1 + 1j * w * r * c)


def abcd(network: skrf.Network) -> np.ndarray:
    if network.nports != 2:
        raise ValueError(f"the channel must be a two-port, got {network.nports} ports")
    return skrf.network.s2a(network.s, network.z0)


def interpolate(f_new, f, values):
    """Complex linear interpolation, ends held, on a grid inside the data."""
    f = _array("frequency", f)
    values = _array("impedance", values, complex)
    if f.shape != values.shape:
        raise ValueError(f"{f.size} frequencies but {values.size} impedance points")
    if np.any(np.diff(f) <= 0):
        raise ValueError("impedance frequencies do not rise")
    f_new = np.asarray(f_new, dtype=float)
    if f_new.max() > f[-1] * (1 + 1e-6):
        raise ValueError(f"impedance known to {f[-1]:.4g} Hz, needed to {f_new.max():.4g} Hz")
    return np.interp(f_new, f, values.real) + 1j * np.interp(f_new, f, values.imag)


# ------------------------------------------------------------------------------
# Cascade
# ------------------------------------------------------------------------------
# The pad pulse v_bench was taken into a known load Z_bench, so the
# transmitter's Norton current is I = V_bench (Y_out + Y_bench). With the
# channel (A, B, C, D) ending in Z_far, the pad sees Z_in = (A Z_far + B) /
# (C Z_far + D), the pad voltage is I / (Y_out + Y_in) and the far end is the
# pad voltage times Z_far / (A Z_far + B). Both pads reflect through Y_out and
# Z_far.

def transfer(z_out, z_bench, matrix, z_far):
    """Far-end and pad voltage over the bench's pad voltage, per frequency."""
    a, b = matrix[:, 0, 0], matrix[:, 0, 1]
    c, d = matrix[:, 1, 0], matrix[:, 1, 1]
    z_in = (a * z_far + b) / (c * z_far + d)
    pad = (1 / z_out + 1 / z_bench) / (1 / z_out + 1 / z_in)
    return pad * z_far / (a * z_far + b), pad


@dataclass(frozen=True)
class Pulses:
    step: float
    far: np.ndarray
    pad: np.ndarray

    @property
    def t(self):
        return self.step * np.arange(self.far.size)


def cascade(t, v_bench, network, f_out, z_out, z_bench, z_far, step=STEP, span_ui=PULSE_UI):
    """Far-end and pad pulses from a pad pulse taken into the bench load.

    t starts at the launch of the pulse, and v_bench must settle to zero
    before its end. z_bench and z_far are callables of frequency.
    """
    time, dt = _uniform("t", t)
    volts = _array("v_bench", v_bench)
    if volts.size != time.size:
        raise ValueError(f"t has {time.size} points but v_bench has {volts.size}")
    peak = np.max(np.abs(volts))
    if peak == 0:
        raise ValueError("the pad pulse is flat")
    tail = volts[int(0.9 * volts.size):]
    if np.max(np.abs(tail)) > SETTLED * peak:
        raise ValueError(f"the pad pulse has not settled: its tail reaches "
                         f"{np.max(np.abs(tail)) / peak:.1%} of its peak")

    f = network.f
    df = f[1] - f[0]
    if not np.allclose(np.diff(f), df, rtol=1e-6) or not np.isclose(f[0], df, rtol=1e-6):
        raise ValueError("the channel sweep must be linear from its step")

    # pad pulse on the FFT grid
    size = int(round(1 / (df * step)))
    grid = time[0] + step * np.arange(size)
    padded = np.interp(grid, time, volts, left=0.0, right=0.0)
    spectrum = np.fft.rfft(padded)
    bins = min(f.size, spectrum.size - 1)

    # transfer, DC from the first point, zero above the channel sweep
    far_h, pad_h = transfer(interpolate(f[:bins], f_out, z_out), z_bench(f[:bins]),
                            abcd(network)[:bins], z_far(f[:bins]))
    far_spectrum = np.zeros_like(spectrum)
    pad_spectrum = np.zeros_like(spectrum)
    far_spectrum[0] = spectrum[0] * np.abs(far_h[0]) * np.sign(far_h[0].real)
    pad_spectrum[0] = spectrum[0] * np.abs(pad_h[0]) * np.sign(pad_h[0].real)
    far_spectrum[1:bins + 1] = spectrum[1:bins + 1] * far_h
    pad_spectrum[1:bins + 1] = spectrum[1:bins + 1] * pad_h

    keep = int(round(span_ui * UI / step))
    far = np.fft.irfft(far_spectrum, n=size)[:keep]
    pad = np.fft.irfft(pad_spectrum, n=size)[:keep]
    return Pulses(step=step, far=far, pad=pad)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def long_pulse(pulse, step, count=EDGE_UI):
    samples = _array("pulse", pulse)
    per_ui = samples_per_ui(step)
    total = np.zeros(samples.size + count * per_ui)
    for k in range(count):
        total[k * per_ui:k * per_ui + samples.size] += samples
    return total


def edge_20_80(pulse, step):
    """Slower of the rise and fall of a long pulse made of the unit pulse."""
    total = long_pulse(pulse, step)
    rise, fall = eye.edge_20_80(step * np.arange(total.size), total)
    return max(rise, fall)


# ------------------------------------------------------------------------------
# Replay of a periodic symbol stream
# ------------------------------------------------------------------------------

def samples_per_ui(step):
    count = UI / step
    if abs(count - round(count)) > 1e-6 or round(count) < 2:
        raise ValueError(f"step {step:.4g} s does not divide the UI")
    return int(round(count))


def effective_codes(differential_levels):
    """Code scale of each static level, 0 at code 0 and 31 at code 31."""
    levels = _array("static levels", differential_levels)
    if levels.size != pam4.CODE_MAX + 1:
        raise ValueError(f"{levels.size} static levels, expected {pam4.CODE_MAX + 1}")
    span = levels[-1] - levels[0]
    if not span > 0:
        raise ValueError("static levels do not rise from code 0 to code 31")
    return pam4.CODE_MAX * (levels - levels[0]) / span


def synthesise(pulse, step, codes, scale=None, periods=3):
    """Far-end waveform of a periodic code stream over a few periods.

    pulse is the response to one code unit held for one UI, starting at the
    launch of its symbol. scale maps each code 0..31 to the units it sends
    (effective_codes), or is the identity.
    """
    samples = _array("pulse", pulse)
    per_ui = samples_per_ui(step)
    sent = pam4._codes(codes)
    units = sent.astype(float) if scale is None else _array("code scale", scale)[sent]

    period = sent.size * per_ui
    folded = np.zeros(period)
    for start in range(0, samples.size, period):
        chunk = samples[start:start + period]
        folded[:chunk.size] += chunk
    impulses = np.zeros(period)
    impulses[::per_ui] = units

    one = np.fft.irfft(np.fft.rfft(impulses) * np.fft.rfft(folded), n=period)
    v = np.tile(one, periods)
    return step * np.arange(v.size), v


def replay(pulse, step, levels, level_codes=pam4.LEVEL_CODES, taps=(0, 31, 0), scale=None):
    """Eye of a periodic PAM4 stream through the pulse.

    The waveform is synthesised and measured by model.eye.measure, exactly
    as the transistor lane measures its far end.
    """
    codes = pam4.ffe_codes(levels, level_codes, *taps, wrap=True)
    t, v = synthesise(pulse, step, codes, scale)

    # symbols are read from the middle period, so the search never runs off
    start = codes.size * UI
    peak = float(np.argmax(_array("pulse", pulse)) * step)
    return eye.measure(t, v, levels, UI, start, (peak - UI, peak))
