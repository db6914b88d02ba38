# ==============================================================================
# clock_path.py  clock and launch path timing of the slice
# ==============================================================================

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import slice_bench as sb
from model import spice

RESET_PHASE = 2
PATH_CELLS = (16, 1)
RUN_LOADS = 2.6


# ------------------------------------------------------------------------------
# Retimer phase arithmetic
# ------------------------------------------------------------------------------

def rank2_lag(stream, phase):
    """Lag of stream's rank-2 clock ck(90(k+2)) after ck(90 s), in quarter periods."""
    return (stream + 2 - phase) % 4


def latched_streams(phase):
    """The stream whose rank 2 follows ckr by 90 degrees goes through the latch."""
    return tuple(int(rank2_lag(k, phase) == 1) for k in range(4))


def stream_offset(stream, phase):
    """Clock periods from the rank-1 sample to the pulse that sends its bit.

    Rank 2 takes rank 1's new bit on the first of its edges that follows
    rank 1 by more than a clock-to-Q. A lag of zero waits a whole period,
    and the latched stream waits for ckr to fall, so a period more.
    """
    lag = rank2_lag(stream, phase)
    if lag in (0, 1):
        lag += 4
    quarters = phase + lag + 2 - stream
    assert quarters % 4 == 0
    return quarters // 4


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

@dataclass
class ClockTiming:
    ck0_first: float          # first ck0 rising edge at the clock buffer output
    ck_offsets: tuple         # ck90..ck270 rising after ck0, s
    ckr_delay: float          # ckr after its selected phase, s
    ld0_first: float          # first ld0 rising edge after reset, s
    window_start: float       # first window boundary of the static muxes after ld0_first
    pulse_delay: float        # p0 rising after ck0 rising
    spans: dict               # (weight, stream) -> shortest interval between mux output edges
    data_pulse_margin: float  # closest data-pair edge to its own pulse, either side
    mux_inverts: bool
    retimer_inverts: bool

    def ck0(self, period):
        return self.ck0_first + period * sb.CLOCK_PERIOD

    def ld0(self, period):
        return self.ld0_first + period * sb.LOAD_PERIOD

    def sample_time(self, period, phase):
        quarter = 0.0 if phase == 0 else self.ck_offsets[phase - 1]
        return self.ck0(period) + quarter + self.ckr_delay

    def window_of(self, time):
        return int(np.floor((time - self.window_start) / sb.CLOCK_PERIOD))

    def sample_margins(self, phase):
        """Distance of a phase's sampling edge from the window start and end."""
        position = (self.sample_time(0, phase) - self.window_start) % sb.CLOCK_PERIOD
        shortest = min(self.spans.values())
        return position, shortest - position


def choose_phase(timing):
    """Phase whose sampling edge sits farthest from both window edges."""
    best = max(range(4), key=lambda s: min(timing.sample_margins(s)))
    return best, min(timing.sample_margins(best))


def constant_launch():
    """Input j holds j mod 2, so every mux output toggles at each window edge."""
    launch = {}
    for weight in sb.WEIGHTS:
        for stream in range(4):
            for port in range(4):
                launch[(weight, stream, port)] = [(0.0, port % 2)]
    return launch


def probes():
    nets = ["ck0", "ck90", "ck180", "ck270", "ld0", "ld180", "ckr",
            "p0", "p1", "p2", "p3", "sel0"]
    vectors = [f"v(xs.{n})" for n in nets]
    for weight in PATH_CELLS:
        for stream in range(4):
            vectors.append(f"v(xs.xw{weight}.y{stream})")
            vectors.append(f"v(xs.xw{weight}.d{stream})")
            vectors.append(f"v(xs.xw{weight}.m{stream}1)")
    return tuple(vectors)


def measure(folder, includes, vdd, phase=RESET_PHASE):
    settings = sb.BenchSettings(
        stop=sb.RESET_RELEASE + RUN_LOADS * sb.LOAD_PERIOD,
        phase=phase, latched=latched_streams(phase),
        launch=constant_launch(), probes=probes(),
        initial=sb.bias_point(includes, folder))
    text, vectors = sb.deck(settings, includes, title="orodac clock path")
    spice.run(text, folder, "clock_path")
    waves = spice.read_wrdata(Path(folder) / "waves.txt", ["time", *vectors])
    return analyse(waves, vdd, phase)


def analyse(waves, vdd, phase):
    time = waves["time"]
    mid = vdd / 2

    def rises(name):
        return sb.crossings(time, waves[f"v(xs.{name})"], mid, True)

    def falls(name):
        return sb.crossings(time, waves[f"v(xs.{name})"], mid, False)

    settled = sb.RESET_RELEASE
    ck0 = rises("ck0")
    ck0 = ck0[ck0 > settled]
    if len(ck0) < 4:
        raise spice.SimulationError("ck0 has too few edges after reset")
    offsets = []
    for name in ("ck90", "ck180", "ck270"):
        edges = rises(name)
        edges = edges[edges > ck0[0]]
        offsets.append(edges[0] - ck0[0])

    selected = ck0 if phase == 0 else rises(("ck90", "ck180", "ck270")[phase - 1])
    ckr = rises("ckr")
    ckr = ckr[ckr > selected[0]]
    ckr_delay = ckr[0] - selected[0]
    if not 0 < ckr_delay < sb.CLOCK_PERIOD / 2:
        raise spice.SimulationError(f"ckr delay {ckr_delay * 1e12:.1f} ps out of range")

    ld0 = rises("ld0")
    ld0 = ld0[ld0 > settled]
    if len(ld0) < 2:
        raise spice.SimulationError("ld0 has too few edges after reset")
    period = np.diff(ld0).mean()
    if abs(period - sb.LOAD_PERIOD) > 2e-12:
        raise spice.SimulationError(f"ld0 period {period * 1e12:.1f} ps, divider not locked")

    # window edges at the retimer input
    # Window 0 opens when sel0 rises with ld0. The launch flops hold their
    # power-up state until their first clock, so the first mux edges after ld0
    # may come windows later: the boundary is taken modulo one window.
    spans = {}
    delays = []
    for weight in PATH_CELLS:
        for stream in range(4):
            edges = sb.both_crossings(time, waves[f"v(xs.xw{weight}.y{stream})"], mid)
            edges = edges[edges > ld0[0]]
            if len(edges) < 6:
                raise spice.SimulationError(f"mux output of cell {weight} stream {stream} is stuck")
            spans[(weight, stream)] = np.diff(edges).min()
            delays.append((edges[0] - ld0[0]) % sb.CLOCK_PERIOD)
    window_start = ld0[0] + max(delays)

    # mux polarity: input 1 holds launch bit 1, so its launch flop output is 0
    mid_window1 = window_start + 5.5 * sb.CLOCK_PERIOD
    y1 = np.interp(mid_window1, time, waves["v(xs.xw16.y0)"])
    mux_inverts = bool(y1 > mid)

    # retimer polarity: compare the data pair with the sampled mux output
    sample = ckr[ckr > window_start + 5 * sb.CLOCK_PERIOD][0]
    stream = 0
    offset = stream_offset(stream, phase)
    sampled = np.interp(sample, time, waves["v(xs.xw16.y0)"]) > mid
    pulse_start = sample - ckr_delay - phase * sb.CLOCK_PERIOD / 4 + offset * sb.CLOCK_PERIOD
    sent = np.interp(pulse_start + sb.UI / 2, time, waves["v(xs.xw16.d0)"]) > mid
    retimer_inverts = bool(sampled != sent)

    # data-pair edges against their own pulse
    p0 = rises("p0")
    pulse_delay = p0[p0 > ck0[0]][0] - ck0[0]
    margin = np.inf
    for weight in PATH_CELLS:
        for stream in range(4):
            pulse_rise = rises(f"p{stream}")
            pulse_fall = falls(f"p{stream}")
            edges = sb.both_crossings(time, waves[f"v(xs.xw{weight}.d{stream})"], mid)
            edges = edges[edges > ld0[0] + sb.LOAD_PERIOD]
            for edge in edges:
                before = pulse_fall[pulse_fall < edge]
                after = pulse_rise[pulse_rise > edge]
                if len(before):
                    margin = min(margin, edge - before[-1])
                if len(after):
                    margin = min(margin, after[0] - edge)
    if not np.isfinite(margin):
        raise spice.SimulationError("no data-pair edge found")

    return ClockTiming(
        ck0_first=ck0[0], ck_offsets=tuple(offsets), ckr_delay=ckr_delay,
        ld0_first=ld0[0], window_start=window_start, pulse_delay=pulse_delay,
        spans=spans, data_pulse_margin=margin,
        mux_inverts=mux_inverts, retimer_inverts=retimer_inverts)


# ------------------------------------------------------------------------------
# Bench entry
# ------------------------------------------------------------------------------

def report(timing):
    phase, margin = choose_phase(timing)
    figures = {
        "ckr_delay_ps": timing.ckr_delay * 1e12,
        "ld0_after_ck0_ps": (timing.ld0_first - timing.ck0_first) % sb.CLOCK_PERIOD * 1e12,
        "window_start_after_ld0_ps": (timing.window_start - timing.ld0_first) * 1e12,
        "pulse_delay_ps": timing.pulse_delay * 1e12,
        "data_pulse_margin_ps": timing.data_pulse_margin * 1e12,
        "retimer_phase": phase,
        "sample_margin_ps": margin * 1e12,
    }
    for (weight, stream), span in sorted(timing.spans.items()):
        figures[f"window_span_w{weight}_s{stream}_ps"] = span * 1e12
    for s in range(4):
        early, late = timing.sample_margins(s)
        figures[f"phase{s}_margin_ps"] = min(early, late) * 1e12
    return figures


def main():
    includes = spice.signoff_includes()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/clock_path"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    timing = measure(folder, includes, vdd)
    for name, value in report(timing).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"clock path failed: {error}", file=sys.stderr)
        sys.exit(1)
