# ==============================================================================
# clock_path.py  clock, launch and readback timing of the slice
# ==============================================================================

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches import runner
from benches import slice_bench as sb
from model import fullscale, plant, spice

RESET_PHASE = 2
PATH_CELLS = (16, 1)
RUN_LOADS = 2.6

# The divider leaves reset on the same ck0 edge at every corner, so its first
# ld0 lies near this time. The toggled launch bits change half a load period
# away from their launch edge and tolerate a miss of 100 ps. They sit in a
# cell outside PATH_CELLS, whose mux outputs must toggle in every window, and
# every cell's launch flops drive the same mux input.
LD0_ESTIMATE = 330e-12
LD0_TOLERANCE = 100e-12
TOGGLED_CELL = 8
TOGGLED_STREAM = 3
TOGGLED_PORTS = (0, 3)

# Readback sweep: load period read at s = 0, 1, 2, 3, and the lead of each
# s change on the ld0 that opens it
READ_LOADS = (1, 2, 3, 4)
SWITCH_LEAD = 60e-12
READ_DELAY = 250e-12


# ------------------------------------------------------------------------------
# Retimer phase arithmetic
# ------------------------------------------------------------------------------

def rank2_lag(stream, phase):
    """Lag of stream's rank-2 clock ck(90(k+2)) after ck(90 s), in quarter periods."""
    return (stream + 2 - phase) % 4


def latched_streams(phase):
    """Streams whose rank 2 follows ckr by 90 or 180 degrees go through the latch.

    The phase select delays ckr by about 37 ps at slow, so a rank-2 edge half
    a period after the ckr phase leaves no room for rank 1's clock-to-Q and
    rank 2's setup. Through the latch that stream takes the bit held before
    ckr rose, like the stream a quarter behind.
    """
    return tuple(int(rank2_lag(k, phase) in (1, 2)) for k in range(4))


def stream_offset(stream, phase):
    """Clock periods from the rank-1 sample to the pulse that sends its bit.

    Rank 2 takes rank 1's new bit on the first of its edges that follows
    rank 1 by more than a clock-to-Q. A lag of zero waits a whole period,
    and the latched streams wait for ckr to fall, so a period more.
    """
    lag = rank2_lag(stream, phase)
    if lag in (0, 1, 2):
        lag += 4
    quarters = phase + lag + 2 - stream
    assert quarters % 4 == 0
    return quarters // 4


def wrap(value, period=sb.CLOCK_PERIOD):
    """Value folded into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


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
    window_starts: dict = field(default_factory=dict)  # (weight, stream) -> first boundary
    data_pulse: dict = field(default_factory=dict)     # (weight, stream) -> closest edge
    delays: dict = field(default_factory=dict)         # path name -> mean delay, s
    ckb_delay: float = 0.0    # ckb after its selected phase

    def ck0(self, period):
        return self.ck0_first + period * sb.CLOCK_PERIOD

    def ld0(self, period):
        return self.ld0_first + period * sb.LOAD_PERIOD

    def phase_offset(self, phase):
        return 0.0 if phase % 4 == 0 else self.ck_offsets[phase % 4 - 1]

    def sample_time(self, period, phase):
        return self.ck0(period) + self.phase_offset(phase) + self.ckr_delay

    def window_of(self, time):
        return int(np.floor((time - self.window_start) / sb.CLOCK_PERIOD))

    def sample_margins(self, phase):
        """Distance of a phase's sampling edge from the window start and end."""
        position = (self.sample_time(0, phase) - self.window_start) % sb.CLOCK_PERIOD
        shortest = min(self.spans.values())
        return position, shortest - position

    def stream_window(self, stream):
        """Start and end of the interval in which every path cell holds stream's bit."""
        keys = [key for key in self.spans if key[1] == stream]
        if not keys:
            raise ValueError(f"no window measured for stream {stream}")
        reference = self.window_starts.get(keys[0], self.window_start)
        starts = [reference + wrap(self.window_starts.get(key, self.window_start) - reference)
                  for key in keys]
        ends = [start + self.spans[key] for start, key in zip(starts, keys)]
        return max(starts), min(ends)


def choose_phase(timing):
    """Phase whose sampling edge sits farthest from both window edges."""
    best = max(range(4), key=lambda s: min(timing.sample_margins(s)))
    return best, min(timing.sample_margins(best))


# ------------------------------------------------------------------------------
# Model tables
# ------------------------------------------------------------------------------

def rank1_table(timing):
    """Rank-1 sample offset from its window centre, per phase and stream, in ps.

    The centre is that of the nearest window, so an offset beyond the half
    window reads the window before (negative) or after (positive).
    """
    centres = []
    halves = []
    for stream in range(4):
        start, end = timing.stream_window(stream)
        if end <= start:
            raise ValueError(f"stream {stream} has no legal window")
        centres.append((start + end) / 2)
        halves.append((end - start) / 2)
    offsets = [[wrap(timing.sample_time(0, phase) - centres[stream]) * 1e12
                for stream in range(4)] for phase in range(4)]
    return {"offset_ps": offsets, "half_window_ps": [half * 1e12 for half in halves]}


def delays_ps(timing):
    """Measured clock and launch path delays, in ps."""
    if not timing.delays:
        raise ValueError("the timing holds no path delays")
    return {name: value * 1e12 for name, value in sorted(timing.delays.items())}


# ------------------------------------------------------------------------------
# Clock-path run
# ------------------------------------------------------------------------------

def constant_launch():
    """Input j holds j mod 2, so every mux output toggles at each window edge.

    One input on each launch bank of the toggled cell flips every load
    period, which gives the launch flops' clock-to-Q.
    """
    launch = {}
    for weight in sb.WEIGHTS:
        for stream in range(4):
            for port in range(4):
                launch[(weight, stream, port)] = [(0.0, port % 2)]
    loads = int(np.ceil(RUN_LOADS)) + 1
    for port in TOGGLED_PORTS:
        steps = [(0.0, port % 2)]
        for load in range(1, loads + 1):
            edge = LD0_ESTIMATE + load * sb.LOAD_PERIOD
            launch_edge = edge - (sb.LOAD_PERIOD / 2 if port < 2 else 0.0)
            steps.append((launch_edge - sb.LOAD_PERIOD / 2, (port + load) % 2))
        launch[(TOGGLED_CELL, TOGGLED_STREAM, port)] = steps
    return launch


def probes():
    nets = ["ck0", "ck90", "ck180", "ck270", "ld0", "ld180", "ld270", "ckr", "ckb",
            "p0", "p1", "p2", "p3", "sel0", "sel1", "sel2", "sel3",
            "xrb.late", "held0"]
    vectors = ["v(cki_p)"] + [f"v(xs.{n})" for n in nets] + [f"v({n})" for n in sb.LOGIC_CLOCKS]
    for weight in PATH_CELLS:
        for stream in range(4):
            vectors.append(f"v(xs.xw{weight}.y{stream})")
            vectors.append(f"v(xs.xw{weight}.d{stream})")
            vectors.append(f"v(xs.r{weight}_{stream})")
    for port in TOGGLED_PORTS:
        vectors.append(f"v(xs.xw{TOGGLED_CELL}.m{TOGGLED_STREAM}{port})")
    return tuple(vectors)


def measure(folder, includes, vdd, full_scale_code, phase=RESET_PHASE):
    settings = sb.BenchSettings(
        stop=sb.RESET_RELEASE + RUN_LOADS * sb.LOAD_PERIOD,
        full_scale_code=full_scale_code,
        phase=phase, latched=latched_streams(phase),
        launch=constant_launch(), probes=probes(),
        initial=sb.bias_point(includes, folder, full_scale_code))
    text, vectors = sb.deck(settings, includes, title="orodac clock path")
    spice.run(text, folder, "clock_path")
    waves = spice.read_wrdata(Path(folder) / "waves.txt", ["time", *vectors])
    return analyse(waves, vdd, phase)


def delays_after(edges, clock):
    """Delay of each edge from the latest clock edge before it."""
    result = []
    for edge in edges:
        before = clock[clock < edge]
        if len(before):
            result.append(edge - before[-1])
    return np.array(result)


def mean_delay(name, edges, clock, limit=sb.CLOCK_PERIOD):
    delays = delays_after(edges, clock)
    delays = delays[delays < limit]
    if not len(delays):
        raise spice.SimulationError(f"no edge found for the {name} delay")
    return float(delays.mean())


def analyse(waves, vdd, phase):
    time = waves["time"]
    mid = vdd / 2

    def rises(name):
        return sb.crossings(time, waves[f"v(xs.{name})"], mid, True)

    def falls(name):
        return sb.crossings(time, waves[f"v(xs.{name})"], mid, False)

    def edges_of(name):
        return sb.both_crossings(time, waves[f"v(xs.{name})"], mid)

    settled = sb.RESET_RELEASE
    ck0 = rises("ck0")
    ck0 = ck0[ck0 > settled]
    if len(ck0) < 4:
        raise spice.SimulationError("ck0 has too few edges after reset")
    clocks = {0: ck0}
    offsets = []
    for quarter, name in ((1, "ck90"), (2, "ck180"), (3, "ck270")):
        edges = rises(name)
        clocks[quarter] = edges
        edges = edges[edges > ck0[0]]
        offsets.append(edges[0] - ck0[0])

    selected = clocks[phase % 4]
    ckr = rises("ckr")
    ckr = ckr[ckr > selected[0]]
    ckr_delay = ckr[0] - selected[0]
    if not 0 < ckr_delay < sb.CLOCK_PERIOD / 2:
        raise spice.SimulationError(f"ckr delay {ckr_delay * 1e12:.1f} ps out of range")
    ckb_clock = clocks[(phase + 2) % 4]
    ckb = rises("ckb")
    ckb = ckb[ckb > ckb_clock[ckb_clock > settled][0]]
    if not len(ckb):
        raise spice.SimulationError("ckb has no edge after reset")
    ckb_delay = float(delays_after(ckb[:1], ckb_clock)[0])
    if not 0 < ckb_delay < sb.CLOCK_PERIOD / 2:
        raise spice.SimulationError(f"ckb delay {ckb_delay * 1e12:.1f} ps out of range")

    ld0 = rises("ld0")
    ld0 = ld0[ld0 > settled]
    if len(ld0) < 2:
        raise spice.SimulationError("ld0 has too few edges after reset")
    period = np.diff(ld0).mean()
    if abs(period - sb.LOAD_PERIOD) > 2e-12:
        raise spice.SimulationError(f"ld0 period {period * 1e12:.1f} ps, divider not locked")
    if abs(ld0[0] - LD0_ESTIMATE) > LD0_TOLERANCE:
        raise spice.SimulationError(
            f"first ld0 at {ld0[0] * 1e12:.0f} ps, too far from the launch plan")

    # window edges at the retimer input
    # Window 0 opens when sel0 rises with ld0. The launch flops hold their
    # power-up state until their first clock, so the first mux edges after ld0
    # may come windows later: the boundary is taken modulo one window.
    spans = {}
    starts = {}
    for weight in PATH_CELLS:
        for stream in range(4):
            edges = sb.both_crossings(time, waves[f"v(xs.xw{weight}.y{stream})"], mid)
            edges = edges[edges > ld0[0]]
            if len(edges) < 6:
                raise spice.SimulationError(f"mux output of cell {weight} stream {stream} is stuck")
            spans[(weight, stream)] = np.diff(edges).min()
            starts[(weight, stream)] = ld0[0] + (edges[0] - ld0[0]) % sb.CLOCK_PERIOD
    window_start = max(starts.values())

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
    data_pulse = {}
    for weight in PATH_CELLS:
        for stream in range(4):
            pulse_rise = rises(f"p{stream}")
            pulse_fall = falls(f"p{stream}")
            edges = sb.both_crossings(time, waves[f"v(xs.xw{weight}.d{stream})"], mid)
            edges = edges[edges > ld0[0] + sb.LOAD_PERIOD]
            closest = np.inf
            for edge in edges:
                before = pulse_fall[pulse_fall < edge]
                after = pulse_rise[pulse_rise > edge]
                if len(before):
                    closest = min(closest, edge - before[-1])
                if len(after):
                    closest = min(closest, after[0] - edge)
            data_pulse[(weight, stream)] = closest
    margin = min(data_pulse.values())
    if not np.isfinite(margin):
        raise spice.SimulationError("no data-pair edge found")

    # path delays
    cki = sb.crossings(time, waves["v(cki_p)"], mid, True)
    selects = np.sort(np.concatenate([rises(f"sel{j}") for j in range(4)]))
    delays = {
        "clock_buffer": mean_delay("clock buffer", ck0, cki),
        "divider_ld0": mean_delay("ld0", ld0, ck0),
        "divider_ld180": mean_delay("ld180", rises("ld180")[rises("ld180") > settled], ck0),
        "divider_ld270": mean_delay("ld270", rises("ld270")[rises("ld270") > settled], ck0),
        "divider_sel": mean_delay("select", selects[selects > settled], ck0),
        "phase_select_ckr": ckr_delay,
        "phase_select_ckb": ckb_delay,
        "pulse_generator": pulse_delay,
        "readback_enable": mean_delay("readback enable", edges_of("xrb.late"), clocks[2]),
        "readback_capture": mean_delay("readback capture", edges_of("held0"), ckb),
    }
    for clock in sb.LOGIC_CLOCKS:
        edges = sb.crossings(time, waves[f"v({clock})"], mid, True)
        delays[f"divider_{clock}"] = mean_delay(clock, edges[edges > settled], ck0)
    for port, bank in zip(TOGGLED_PORTS, ("ld180", "ld0")):
        edges = edges_of(f"xw{TOGGLED_CELL}.m{TOGGLED_STREAM}{port}")
        delays[f"launch_{bank}"] = mean_delay(f"launch flop on {bank}", edges[edges > ld0[0]],
                                              rises(bank), limit=sb.LOAD_PERIOD / 2)
    for weight in PATH_CELLS:
        cell = f"xw{weight}"
        mux = np.concatenate([edges_of(f"{cell}.y{k}") for k in range(4)])
        delays[f"static_mux_w{weight}"] = mean_delay(
            f"static mux of cell {weight}", mux[mux > ld0[0]], selects)
        rank1 = np.concatenate([edges_of(f"r{weight}_{k}") for k in range(4)])
        delays[f"rank1_w{weight}"] = mean_delay(f"rank 1 of cell {weight}",
                                                rank1[rank1 > ld0[0]], ckr)
        rank2 = []
        for k in range(4):
            edges = edges_of(f"{cell}.d{k}")
            rank2.extend(delays_after(edges[edges > ld0[0]], clocks[(k + 2) % 4]))
        rank2 = np.array([value for value in rank2 if value < sb.CLOCK_PERIOD])
        if not len(rank2):
            raise spice.SimulationError(f"no rank-2 edge found in cell {weight}")
        delays[f"rank2_w{weight}"] = float(rank2.mean())

    return ClockTiming(
        ck0_first=ck0[0], ck_offsets=tuple(offsets), ckr_delay=ckr_delay,
        ld0_first=ld0[0], window_start=window_start, pulse_delay=pulse_delay,
        spans=spans, data_pulse_margin=margin,
        mux_inverts=mux_inverts, retimer_inverts=retimer_inverts,
        window_starts=starts, data_pulse=data_pulse, delays=delays,
        ckb_delay=ckb_delay)


# ------------------------------------------------------------------------------
# Readback sweep
# ------------------------------------------------------------------------------

@dataclass
class ReadbackPhase:
    window: int               # captured window within the load period
    expected: tuple           # marks of the walking one, one a stream
    sampled: tuple            # marks held by rank 1 at the capture
    read: tuple               # marks read on rb
    enable_margin: float      # enable edge to nearest ckb edge
    capture_margin: float     # r1 change to the capturing ckb edge, either side
    kit_setup: float          # last capture to the kit flop's clock
    kit_hold: float           # kit flop's clock to the next capture
    runts: int = 0            # ckb edges out of step after the change of s


def walking_mark(load, stream, port):
    """Window `port` of load period `load` is marked on stream (port - load) mod 4."""
    return int((port - load) % 4 == stream)


def walking_launch(timing, loads):
    """Launch steps that put the walking one on the weight-1 cell's mux outputs."""
    level_of = (lambda mark: mark) if timing.mux_inverts else (lambda mark: 1 - mark)
    launch = {}
    for stream in range(4):
        for port in range(4):
            steps = [(0.0, level_of(walking_mark(0, stream, port)))]
            for load in range(1, loads + 1):
                launch_edge = timing.ld0(load) - (sb.LOAD_PERIOD / 2 if port < 2 else 0.0)
                steps.append((launch_edge - sb.LOAD_PERIOD / 2,
                              level_of(walking_mark(load, stream, port))))
            launch[(1, stream, port)] = steps
    return launch


def phase_steps(timing):
    """PWL steps of s0 and s1 that hold s = phase through load period READ_LOADS[phase]."""
    s0 = [(0.0, 0)]
    s1 = [(0.0, 0)]
    for phase, load in enumerate(READ_LOADS):
        switch = timing.ld0(load) - SWITCH_LEAD
        s0.append((switch, phase & 1))
        s1.append((switch, phase >> 1 & 1))
    return s0, s1


def sweep_probes():
    nets = ["ckr", "ckb", "ld0", "ld270", "xrb.en"]
    nets += [f"held{k}" for k in range(4)] + [f"r1_{k}" for k in range(4)]
    return tuple([f"v(xs.{n})" for n in nets] + [f"v(rb{k})" for k in range(4)])


def sweep_deck(timing, includes, initial, full_scale_code):
    stop = (timing.ld0(READ_LOADS[-1]) + 0.75 * sb.LOAD_PERIOD
            + sb.CLOCK_PERIOD / 2 + READ_DELAY)
    settings = sb.BenchSettings(
        stop=stop, full_scale_code=full_scale_code, phase=0,
        launch=walking_launch(timing, READ_LOADS[-1] + 1),
        probes=sweep_probes(), initial=initial)
    text, vectors = sb.deck(settings, includes, title="orodac readback sweep")
    s0, s1 = phase_steps(timing)
    for name, steps in (("s0", s0), ("s1", s1)):
        pattern = re.compile(rf"^V{name} {name}_src 0 .*$", re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise spice.SimulationError(f"the bench deck has no single source for {name}")
        text = pattern.sub(f"V{name} {name}_src 0 PWL({sb._pwl(steps)})", text)
    return text, vectors


def measure_readback(folder, includes, vdd, timing, full_scale_code):
    initial = sb.bias_point(includes, folder, full_scale_code)
    text, vectors = sweep_deck(timing, includes, initial, full_scale_code)
    spice.run(text, folder, "readback_sweep")
    waves = spice.read_wrdata(Path(folder) / "waves.txt", ["time", *vectors])
    return analyse_readback(waves, vdd, timing)


def analyse_readback(waves, vdd, timing):
    time = waves["time"]
    mid = vdd / 2

    def level(name, at):
        return np.interp(at, time, waves[f"v({name})"]) > mid

    def rises(name):
        return sb.crossings(time, waves[f"v({name})"], mid, True)

    ckr = rises("xs.ckr")
    ckb = rises("xs.ckb")
    kit_clock = rises("xs.ld270")
    enable = sb.both_crossings(time, waves["v(xs.xrb.en)"], mid)

    rank1 = []
    held = []
    for k in range(4):
        rank1.extend(delays_after(sb.both_crossings(time, waves[f"v(xs.r1_{k})"], mid), ckr))
        held.extend(delays_after(sb.both_crossings(time, waves[f"v(xs.held{k})"], mid), ckb))
    rank1 = np.array([d for d in rank1 if d < sb.CLOCK_PERIOD])
    held = np.array([d for d in held if d < sb.CLOCK_PERIOD])
    if not len(rank1) or not len(held):
        raise spice.SimulationError("rank 1 or the capture flops never changed")

    phases = {}
    for phase, load in enumerate(READ_LOADS):
        start = timing.ld0(load)
        end = start + sb.LOAD_PERIOD
        # A change of s while the clocks run leaves runt pulses on ckb, so
        # only edges in step with the last one of the load period count.
        found = ckb[(ckb > start) & (ckb < end - SWITCH_LEAD)]
        if not len(found):
            raise spice.SimulationError(f"s = {phase}: no ckb edge in the load period")
        cycles = (found[-1] - found) / sb.CLOCK_PERIOD
        edges = found[np.abs(cycles - np.round(cycles)) * sb.CLOCK_PERIOD < 5e-12]
        if len(edges) < 3 or np.any(np.diff(edges) > 1.5 * sb.CLOCK_PERIOD):
            raise spice.SimulationError(f"s = {phase}: ckb is not periodic")
        periodic = edges[0] + sb.CLOCK_PERIOD * np.arange(-1, len(edges) + 1)

        toggles = enable[(enable > start - SWITCH_LEAD / 2) & (enable < end - SWITCH_LEAD)]
        if len(toggles) != 2:
            raise spice.SimulationError(f"s = {phase}: the enable toggled {len(toggles)} times")
        enable_margin = min(np.abs(periodic - t).min() for t in toggles)

        enabled = [e for e in edges if level("xs.xrb.en", e)]
        if not enabled:
            raise spice.SimulationError(f"s = {phase}: no ckb edge is enabled")
        capture_margin = np.inf
        for e in enabled:
            before = ckr[ckr < e][-1]
            capture_margin = min(capture_margin, e - before - rank1.max(),
                                 before + sb.CLOCK_PERIOD + rank1.min() - e)

        kit = kit_clock[(kit_clock > start) & (kit_clock < end)]
        if len(kit) != 1:
            raise spice.SimulationError(f"s = {phase}: {len(kit)} kit-flop clocks in a load period")
        kit_setup = kit[0] - enabled[-1] - held.max()
        kit_hold = enabled[0] + sb.LOAD_PERIOD + held.min() - kit[0]

        sample = ckr[ckr < enabled[-1]][-1]
        window = timing.window_of(sample)
        read_load, port = divmod(window, 4)
        expected = tuple(walking_mark(read_load, k, port) for k in range(4))
        sampled = tuple(int(level(f"xs.r1_{k}", enabled[-1])) for k in range(4))
        read = tuple(int(not level(f"rb{k}", kit[0] + READ_DELAY)) for k in range(4))
        phases[phase] = ReadbackPhase(
            window=port, expected=expected, sampled=sampled, read=read,
            enable_margin=enable_margin,
            capture_margin=capture_margin, kit_setup=kit_setup, kit_hold=kit_hold,
            runts=len(found) - len(edges))
    return phases


def readback_table(readback, timing):
    """Window that a sample inside its own window reads back at each phase,
    and the phases whose readback training passes.

    A phase whose samples lie beyond their half window reads a neighbouring
    window, by the slip that the rank-1 table gives, so its own window is
    the one read less that slip. A phase passes when its samples lie in
    their own window, every stream's rank 1 holds the mark of the window
    that the capture read, and rb gives what rank 1 held.
    """
    if sorted(readback) != list(range(4)):
        raise spice.SimulationError(f"the readback sweep read phases {sorted(readback)}, not 0 to 3")
    table = rank1_table(timing)
    windows, mask = [], 0
    for s in range(4):
        slips = [plant.window_slip(offset, half) for offset, half
                 in zip(table["offset_ps"][s], table["half_window_ps"])]
        slip = max(set(slips), key=slips.count)
        result = readback[s]
        windows.append((result.window - slip) % 4)
        if slip == 0 and result.expected == result.sampled == result.read:
            mask |= 1 << s
    return {"window": windows, "pass_mask": mask}


# ------------------------------------------------------------------------------
# Bench entry
# ------------------------------------------------------------------------------

def report(timing, readback=None):
    phase, margin = choose_phase(timing)
    figures = {
        "ckr_delay_ps": timing.ckr_delay * 1e12,
        "ckb_delay_ps": timing.ckb_delay * 1e12,
        "ld0_after_ck0_ps": (timing.ld0_first - timing.ck0_first) % sb.CLOCK_PERIOD * 1e12,
        "window_start_after_ld0_ps": (timing.window_start - timing.ld0_first) * 1e12,
        "pulse_delay_ps": timing.pulse_delay * 1e12,
        "data_pulse_margin_ps": timing.data_pulse_margin * 1e12,
        "retimer_phase": phase,
        "sample_margin_ps": margin * 1e12,
        "mux_inverts": int(timing.mux_inverts),
    }
    for (weight, stream), span in sorted(timing.spans.items()):
        figures[f"window_span_w{weight}_k{stream}_ps"] = span * 1e12
    for (weight, stream), closest in sorted(timing.data_pulse.items()):
        figures[f"data_pulse_w{weight}_k{stream}_ps"] = closest * 1e12
    for s in range(4):
        early, late = timing.sample_margins(s)
        figures[f"phase{s}_margin_ps"] = min(early, late) * 1e12
    table = rank1_table(timing)
    for stream, half in enumerate(table["half_window_ps"]):
        figures[f"half_window_k{stream}_ps"] = half
    for s, row in enumerate(table["offset_ps"]):
        for stream, value in enumerate(row):
            figures[f"rank1_offset_s{s}_k{stream}_ps"] = value
    for name, value in delays_ps(timing).items():
        figures[f"delay_{name}_ps"] = value
    if readback is not None:
        errors = 0
        for s, result in sorted(readback.items()):
            legal = all(abs(offset) < half for offset, half
                        in zip(table["offset_ps"][s], table["half_window_ps"]))
            wrong = sum(a != b for a, b in zip(result.sampled, result.read))
            errors += wrong
            figures[f"readback_legal_s{s}"] = int(legal)
            figures[f"readback_window_s{s}"] = result.window
            figures[f"readback_wrong_s{s}"] = wrong
            figures[f"rank1_wrong_s{s}"] = sum(a != b for a, b in zip(result.expected, result.sampled))
            figures[f"readback_enable_margin_s{s}_ps"] = result.enable_margin * 1e12
            figures[f"readback_capture_margin_s{s}_ps"] = result.capture_margin * 1e12
            figures[f"readback_kit_setup_s{s}_ps"] = result.kit_setup * 1e12
            figures[f"readback_kit_hold_s{s}_ps"] = result.kit_hold * 1e12
            figures[f"readback_runts_s{s}"] = result.runts
        figures["readback_errors"] = errors
        figures["readback_pass_mask"] = readback_table(readback, timing)["pass_mask"]
    return figures


def main():
    run = runner.environment("build/clock_path")
    timing = measure(run.folder, run.includes, run.vdd, fullscale.RESET)
    readback = measure_readback(run.folder / "readback", run.includes, run.vdd, timing,
                                fullscale.RESET)
    runner.print_figures(report(timing, readback), digits=4)


if __name__ == "__main__":
    sys.exit(runner.run("clock path", main))
