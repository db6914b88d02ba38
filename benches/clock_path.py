# ==============================================================================
# clock_path.py  clock, launch and readback timing of the slice
# ==============================================================================

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches import runner, trim_blocks
from benches import slice_bench as sb
from model import blocks, fullscale, plant, spice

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

# Launch polarity: least count of rank-1 samples followed to the data pairs,
# two, so that both bit values are sent
POLARITY_SAMPLES = 2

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
    rank1_inverts: bool       # rank 1 holds the complement of the launch bit
    polarity_errors: int      # samples sent on outn's switch with the complement of their bit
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
            "xrb.early", "xrb.direct", "xrb.late", "xrb.en", "held0"]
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


def launch_polarity_errors(waves, mid, phase, ck0, ckr, ckr_delay, window_start, pulse_delay):
    """Rank-1 samples of the path cells sent with the complement of their launch bit.

    Under the constant launch, window w holds launch bit w mod 2. Bit 1 must
    reach the switch on outn, which d<k> gates, in the pulse that sends the
    sample. Windows from the second load period on hold bits that the launch
    flops took.
    """
    time = waves["time"]
    errors, followed = 0, 0
    for sample in ckr[ckr > window_start + 4 * sb.CLOCK_PERIOD]:
        window = int(np.floor((sample - window_start) / sb.CLOCK_PERIOD))
        period = int(np.argmin(np.abs(ck0 - (sample - ckr_delay - phase * sb.CLOCK_PERIOD / 4))))
        middles = [ck0[0] + (period + stream_offset(k, phase)) * sb.CLOCK_PERIOD
                   + k * sb.UI + pulse_delay + sb.UI / 2 for k in range(4)]
        if max(middles) > time[-1]:
            break
        followed += 1
        for weight in PATH_CELLS:
            for stream, middle in enumerate(middles):
                sent = np.interp(middle, time, waves[f"v(xs.xw{weight}.d{stream})"]) > mid
                errors += int(sent != window % 2)
    if followed < POLARITY_SAMPLES:
        raise spice.SimulationError(f"the run sends {followed} samples whose polarity can be "
                                    f"followed, fewer than {POLARITY_SAMPLES}")
    return errors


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

    p0 = rises("p0")
    pulse_delay = p0[p0 > ck0[0]][0] - ck0[0]

    # rank-1 polarity, from the mux output that rank 1 samples: input 1
    # holds launch bit 1
    mid_window1 = window_start + 5.5 * sb.CLOCK_PERIOD
    rank1_inverts = bool(np.interp(mid_window1, time, waves["v(xs.xw16.y0)"]) < mid)

    polarity_errors = launch_polarity_errors(waves, mid, phase, ck0, ckr, ckr_delay,
                                             window_start, pulse_delay)

    # data-pair edges against their own pulse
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
        "readback_capture": mean_delay("readback capture", edges_of("held0"), ckb),
    }

    # enable paths, each edge of each stage; at s = 2 the first select
    # passes ld0 and the second late
    ld0_falls = falls("ld0")
    delays["divider_ld0_fall"] = mean_delay("ld0 fall", ld0_falls[ld0_falls > settled], ck0)
    stages = (("readback_early", "xrb.early", lambda rising: clocks[3]),
              ("readback_late", "xrb.late", lambda rising: clocks[2]),
              ("readback_premux", "xrb.direct",
               lambda rising: rises("ld0") if rising else falls("ld0")),
              ("readback_select", "xrb.en",
               lambda rising: rises("xrb.late") if rising else falls("xrb.late")))
    for name, net, source in stages:
        for rising, direction in ((True, "rise"), (False, "fall")):
            edges = rises(net) if rising else falls(net)
            delays[f"{name}_{direction}"] = mean_delay(f"{net} {direction}", edges[edges > ld0[0]],
                                                       source(rising))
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
        rank1_inverts=rank1_inverts, polarity_errors=polarity_errors,
        window_starts=starts, data_pulse=data_pulse, delays=delays,
        ckb_delay=ckb_delay)


# ------------------------------------------------------------------------------
# Capture requirements
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class CaptureRequirements:
    """Leaf-run requirements of the capture flop on ckb, in s.

    Setup is the least lead before a ckb edge, hold the least lag after it.
    For the enable they are taken at the internal en node: a rise must lead
    the first edge it enables and lag the edge before it, a fall must lead
    the first edge it leaves out and lag the last edge it enables.
    """
    capture_setup: float
    capture_hold: float
    enable_rise_setup: float
    enable_rise_hold: float
    enable_fall_setup: float
    enable_fall_hold: float


LEAF_DECK = sb.ROOT / "benches" / "readback_tran.sp"
LEAF_FIGURES = ("capture_setup_ps", "capture_hold_ps", "enable_rise_setup_ps",
                "enable_rise_hold_ps", "enable_fall_setup_ps", "enable_fall_hold_ps")
LEAF_RANGE_PS = (-80.0, 80.0)


def requirements_from(figures, source="the readback leaf run"):
    values = []
    for name in LEAF_FIGURES:
        value = figures.get(name)
        if value is None:
            raise spice.SimulationError(f"{source} gives no {name}")
        if not LEAF_RANGE_PS[0] < value < LEAF_RANGE_PS[1]:
            raise spice.SimulationError(f"{source}: {name} = {value} ps lies outside "
                                        f"{LEAF_RANGE_PS[0]:g} to {LEAF_RANGE_PS[1]:g} ps")
        values.append(value * 1e-12)
    return CaptureRequirements(*values)


def capture_requirements(folder, includes):
    result = trim_blocks.run_deck(LEAF_DECK, includes, Path(folder), "readback_tran")
    return requirements_from(spice.measures(result, LEAF_FIGURES), str(result.log))


def rank1_setup(folder, includes):
    """Rank-1 setup time in s, from the retimer bench's sweep at the same corner."""
    return blocks.rank1_setup(Path(folder), includes) * 1e-12


# ------------------------------------------------------------------------------
# Readback sweep
# ------------------------------------------------------------------------------

@dataclass
class EnableEdge:
    rising: bool
    lead: float               # to the next ckb edge
    lag: float                # from the ckb edge before


@dataclass
class ReadbackPhase:
    window: int               # captured window within the load period
    expected: tuple           # marks of the walking one, one a stream
    sampled: tuple            # marks held by rank 1 at the capture
    read: tuple               # marks read on rb
    enable: tuple             # EnableEdge of each enable toggle in the load period
    capture_lead: float       # least time from a settled r1 change to an enabled ckb edge
    capture_lag: float        # least time from an enabled ckb edge to the next r1 change
    kit_setup: float          # last capture to the kit flop's clock
    kit_hold: float           # kit flop's clock to the next capture
    sample: float             # the ckr edge whose sample the capture holds
    runts: int = 0            # ckb edges out of step after the change of s
    ckr_runts: int = 0        # the same on ckr

    @property
    def enable_distance(self):
        return min(min(edge.lead, edge.lag) for edge in self.enable)

    def enable_margin(self, needs):
        """Least slack of the enable's edges against the capture's requirement."""
        margins = []
        for edge in self.enable:
            if edge.rising:
                margins += [edge.lead - needs.enable_rise_setup, edge.lag - needs.enable_rise_hold]
            else:
                margins += [edge.lead - needs.enable_fall_setup, edge.lag - needs.enable_fall_hold]
        return min(margins)

    def capture_margin(self, needs):
        return min(self.capture_lead - needs.capture_setup, self.capture_lag - needs.capture_hold)


def walking_mark(load, stream, port):
    """Window `port` of load period `load` is marked on stream (port - load) mod 4."""
    return int((port - load) % 4 == stream)


def walking_launch(timing, loads):
    """Launch steps of the walking one on the weight-1 cell, as the logic launches it."""
    launch = {}
    for stream in range(4):
        for port in range(4):
            steps = [(0.0, walking_mark(0, stream, port))]
            for load in range(1, loads + 1):
                launch_edge = timing.ld0(load) - (sb.LOAD_PERIOD / 2 if port < 2 else 0.0)
                steps.append((launch_edge - sb.LOAD_PERIOD / 2, walking_mark(load, stream, port)))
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


def in_step(found, name, phase):
    """Edges in step with the last one of a load period, and the count left out.

    A change of s while the clocks run leaves runt pulses on ckr and ckb.
    """
    if not len(found):
        raise spice.SimulationError(f"s = {phase}: no {name} edge in the load period")
    cycles = (found[-1] - found) / sb.CLOCK_PERIOD
    edges = found[np.abs(cycles - np.round(cycles)) * sb.CLOCK_PERIOD < 5e-12]
    if len(edges) < 3 or np.any(np.diff(edges) > 1.5 * sb.CLOCK_PERIOD):
        raise spice.SimulationError(f"s = {phase}: {name} is not periodic")
    return edges, len(found) - len(edges)


def analyse_readback(waves, vdd, timing):
    time = waves["time"]
    mid = vdd / 2

    def level(name, at):
        return np.interp(at, time, waves[f"v({name})"]) > mid

    def rises(name):
        return sb.crossings(time, waves[f"v({name})"], mid, True)

    ckr_all = rises("xs.ckr")
    ckb_all = rises("xs.ckb")
    kit_clock = rises("xs.ld270")
    enable_rises = rises("xs.xrb.en")
    enable_falls = sb.crossings(time, waves["v(xs.xrb.en)"], mid, False)
    rank1_edges = np.concatenate([sb.both_crossings(time, waves[f"v(xs.r1_{k})"], mid)
                                  for k in range(4)])
    # the capture flops settle from their power-up state before the first load
    held = []
    for k in range(4):
        changes = sb.both_crossings(time, waves[f"v(xs.held{k})"], mid)
        held.extend(delays_after(changes[changes > timing.ld0(0)], ckb_all))
    held = np.array([d for d in held if d < sb.CLOCK_PERIOD])
    if not len(held):
        raise spice.SimulationError("the capture flops never changed")

    phases = {}
    for phase, load in enumerate(READ_LOADS):
        start = timing.ld0(load)
        end = start + sb.LOAD_PERIOD
        inside = (start, end - SWITCH_LEAD)
        ckb, runts = in_step(ckb_all[(ckb_all > inside[0]) & (ckb_all < inside[1])], "ckb", phase)
        ckr, ckr_runts = in_step(ckr_all[(ckr_all > inside[0]) & (ckr_all < inside[1])],
                                 "ckr", phase)
        periodic = ckb[0] + sb.CLOCK_PERIOD * np.arange(-1, len(ckb) + 1)
        samples = ckr[0] + sb.CLOCK_PERIOD * np.arange(-1, len(ckr) + 1)

        # rank 1 of this phase alone, from its own load period
        changes = rank1_edges[(rank1_edges > samples[1]) & (rank1_edges < inside[1])]
        rank1 = delays_after(changes, samples)
        rank1 = rank1[rank1 < sb.CLOCK_PERIOD]
        if not len(rank1):
            raise spice.SimulationError(f"s = {phase}: rank 1 never changed in its load period")

        toggles = [(t, True) for t in enable_rises] + [(t, False) for t in enable_falls]
        toggles = sorted((t, rising) for t, rising in toggles
                         if start - SWITCH_LEAD / 2 < t < inside[1])
        if len(toggles) != 2 or toggles[0][1] is not True:
            raise spice.SimulationError(f"s = {phase}: the enable toggled {len(toggles)} times, "
                                        "not once up and once down")
        enable = tuple(EnableEdge(rising, periodic[periodic > t][0] - t,
                                  t - periodic[periodic <= t][-1]) for t, rising in toggles)

        enabled = [e for e in ckb if level("xs.xrb.en", e)]
        if not enabled:
            raise spice.SimulationError(f"s = {phase}: no ckb edge is enabled")
        capture_lead = capture_lag = np.inf
        for e in enabled:
            before = samples[samples < e][-1]
            capture_lead = min(capture_lead, e - before - rank1.max())
            capture_lag = min(capture_lag, before + sb.CLOCK_PERIOD + rank1.min() - e)

        kit = kit_clock[(kit_clock > start) & (kit_clock < end)]
        if len(kit) != 1:
            raise spice.SimulationError(f"s = {phase}: {len(kit)} kit-flop clocks in a load period")
        kit_setup = kit[0] - enabled[-1] - held.max()
        kit_hold = enabled[0] + sb.LOAD_PERIOD + held.min() - kit[0]

        sample = samples[samples < enabled[-1]][-1]
        window = timing.window_of(sample)
        read_load, port = divmod(window, 4)
        expected = tuple(walking_mark(read_load, k, port) for k in range(4))
        sampled = tuple(int(level(f"xs.r1_{k}", enabled[-1]) != timing.rank1_inverts)
                        for k in range(4))
        read = tuple(int(level(f"rb{k}", kit[0] + READ_DELAY)) for k in range(4))
        phases[phase] = ReadbackPhase(
            window=port, expected=expected, sampled=sampled, read=read, enable=enable,
            capture_lead=capture_lead, capture_lag=capture_lag,
            kit_setup=kit_setup, kit_hold=kit_hold, sample=sample, runts=runts,
            ckr_runts=ckr_runts)
    return phases


# ------------------------------------------------------------------------------
# Legal phases and the readback table
# ------------------------------------------------------------------------------

def phase_slips(timing, setup):
    """Window slip of each stream at each phase, with rank 1's setup allowance."""
    table = rank1_table(timing)
    return [[plant.window_slip(offset, half, setup * 1e12)
             for offset, half in zip(table["offset_ps"][s], table["half_window_ps"])]
            for s in range(4)]


def common_value(values):
    """The value that three or four streams share, else that of stream 0.

    A phase whose streams disagree fails in any case. The rule only fixes
    which window its table entry keeps.
    """
    for value in set(values):
        if values.count(value) >= 3:
            return value
    return values[0]


def own_window(timing, phase, sample):
    """Window within the load period whose data rank 1 holds when the sample
    lies inside its own window: the window of each stream's window centre
    nearest the sample, as three or four streams give it.
    """
    offsets = rank1_table(timing)["offset_ps"][phase]
    return common_value([timing.window_of(sample - offset * 1e-12) % 4 for offset in offsets])


def readback_table(readback, timing, setup):
    """Window that a sample inside its own window reads back at each phase,
    and the phases whose readback training passes.

    A phase is legal when every stream's sample lies inside its own window,
    less rank 1's setup time on the arriving side, as the model's own test
    takes it. The window kept is the one whose centre lies nearest the
    sample, which a sample beyond its half window misses; the setup
    allowance makes a phase illegal and moves no window. A phase passes when it is legal, every stream's rank 1 holds the mark of
    the window that the capture read, and rb gives what rank 1 held.
    """
    if sorted(readback) != list(range(4)):
        raise spice.SimulationError(f"the readback sweep read phases {sorted(readback)}, not 0 to 3")
    windows, mask = [], 0
    for s, slips in enumerate(phase_slips(timing, setup)):
        result = readback[s]
        windows.append(own_window(timing, s, result.sample))
        if all(slip == 0 for slip in slips) and result.expected == result.sampled == result.read:
            mask |= 1 << s
    return {"window": windows, "pass_mask": mask}


# ------------------------------------------------------------------------------
# Readback by the model's equations
# ------------------------------------------------------------------------------
# The enable of phase s leaves ld0 directly (s = 1) or retimed on ck270
# (s = 0) or on ck180 (s = 2, 3), then passes the selects. Each stage's
# rise and fall delays come from the clock-path run, which holds s = 2, so
# the first select is timed from ld0 and taken as the same from early, and
# the second from late and taken as the same from the first.

ENABLE_CLOCK = {0: 3, 2: 2, 3: 2}


def enable_edges(timing, phase, load):
    """Times at which the enable of `phase` rises and falls in load period `load`."""
    d = timing.delays
    ld0_rise = timing.ld0(load)
    ld0_fall = (ld0_rise - d["divider_ld0"] + sb.LOAD_PERIOD / 2 + d["divider_ld0_fall"])
    edges = []
    for edge, direction in ((ld0_rise, "rise"), (ld0_fall, "fall")):
        if phase == 1:
            source = edge
        else:
            quarter = ENABLE_CLOCK[phase]
            period = np.ceil((edge - timing.ck0_first - timing.phase_offset(quarter))
                             / sb.CLOCK_PERIOD)
            clock = timing.ck0(period) + timing.phase_offset(quarter)
            stage = "readback_early" if phase == 0 else "readback_late"
            source = clock + d[f"{stage}_{direction}"]
        if phase < 2:
            source += d[f"readback_premux_{direction}"]
        edges.append(source + d[f"readback_select_{direction}"])
    return tuple(edges)


def predict_readback(timing, needs, setup, load=READ_LOADS[0]):
    """Windows, pass mask and margins that the model predicts for the readback.

    ckb is ck(90(s+2)) and ckr ck(90 s), each behind its measured buffer
    delay. The capture takes the rank-1 sample of the last ckr edge before
    the last ckb edge that the enable lets through.
    """
    slips = phase_slips(timing, setup)
    rank1 = timing.delays["rank1_w1"]
    windows, mask, enable_margins, capture_margins = [], 0, [], []
    for s in range(4):
        rise, fall = enable_edges(timing, s, load)
        first = timing.ck0(np.floor((rise - timing.ck0_first) / sb.CLOCK_PERIOD) - 2)
        ckb = first + timing.phase_offset((s + 2) % 4) + timing.ckb_delay \
            + sb.CLOCK_PERIOD * np.arange(8)
        ckr = first + timing.phase_offset(s) + timing.ckr_delay + sb.CLOCK_PERIOD * np.arange(8)
        enabled = ckb[(ckb > rise) & (ckb < fall)]
        if not len(enabled):
            raise spice.SimulationError(f"s = {s}: the model's enable lets no ckb edge through")
        margin = min(enabled[0] - rise - needs.enable_rise_setup,
                     rise - ckb[ckb < rise][-1] - needs.enable_rise_hold,
                     ckb[ckb > fall][0] - fall - needs.enable_fall_setup,
                     fall - enabled[-1] - needs.enable_fall_hold)
        capture = min(min(e - ckr[ckr < e][-1] - rank1 - needs.capture_setup,
                          ckr[ckr < e][-1] + sb.CLOCK_PERIOD + rank1 - e - needs.capture_hold)
                      for e in enabled)
        windows.append(own_window(timing, s, ckr[ckr < enabled[-1]][-1]))
        if all(slip == 0 for slip in slips[s]) and margin >= 0 and capture >= 0:
            mask |= 1 << s
        enable_margins.append(margin)
        capture_margins.append(capture)
    return {"window": windows, "pass_mask": mask, "enable_margin": enable_margins,
            "capture_margin": capture_margins}


def model_mismatches(predicted, table):
    """Phases whose window or pass bit differ between the model and the transistors."""
    return sum(predicted["window"][s] != table["window"][s]
               or (predicted["pass_mask"] ^ table["pass_mask"]) >> s & 1 for s in range(4))


# ------------------------------------------------------------------------------
# Bench entry
# ------------------------------------------------------------------------------

def report(timing, readback=None, needs=None, setup=None):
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
        "rank1_inverts": int(timing.rank1_inverts),
        "launch_polarity_errors": timing.polarity_errors,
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
    if readback is None:
        return figures
    if needs is None or setup is None:
        raise ValueError("the readback figures need the capture's requirements and rank 1's setup")

    figures["rank1_setup_ps"] = setup * 1e12
    for name, value in vars(needs).items():
        figures[f"{name}_ps"] = value * 1e12
    slips = phase_slips(timing, setup)
    errors = 0
    for s, result in sorted(readback.items()):
        legal = all(slip == 0 for slip in slips[s])
        wrong = sum(a != b for a, b in zip(result.sampled, result.read))
        if legal:
            errors += wrong
        figures[f"readback_legal_s{s}"] = int(legal)
        figures[f"readback_window_s{s}"] = result.window
        figures[f"readback_wrong_s{s}"] = wrong
        figures[f"rank1_wrong_s{s}"] = sum(a != b for a, b in zip(result.expected, result.sampled))
        figures[f"readback_enable_distance_s{s}_ps"] = result.enable_distance * 1e12
        figures[f"readback_enable_margin_s{s}_ps"] = result.enable_margin(needs) * 1e12
        figures[f"readback_capture_margin_s{s}_ps"] = result.capture_margin(needs) * 1e12
        figures[f"readback_kit_setup_s{s}_ps"] = result.kit_setup * 1e12
        figures[f"readback_kit_hold_s{s}_ps"] = result.kit_hold * 1e12
        figures[f"readback_runts_s{s}"] = result.runts + result.ckr_runts
    figures["readback_errors"] = errors
    legal_phases = [s for s in readback if all(slip == 0 for slip in slips[s])]
    if legal_phases:
        figures["readback_capture_margin_ps"] = min(
            readback[s].capture_margin(needs) for s in legal_phases) * 1e12
    figures["readback_enable_margin_ps"] = min(
        result.enable_margin(needs) for result in readback.values()) * 1e12

    measured = readback_table(readback, timing, setup)
    predicted = predict_readback(timing, needs, setup)
    for s in range(4):
        figures[f"readback_table_window_s{s}"] = measured["window"][s]
        figures[f"model_readback_window_s{s}"] = predicted["window"][s]
        figures[f"model_enable_margin_s{s}_ps"] = predicted["enable_margin"][s] * 1e12
        figures[f"model_capture_margin_s{s}_ps"] = predicted["capture_margin"][s] * 1e12
    figures["readback_pass_mask"] = measured["pass_mask"]
    figures["model_readback_pass_mask"] = predicted["pass_mask"]
    figures["readback_model_mismatches"] = model_mismatches(predicted, measured)
    return figures


def main():
    run = runner.environment("build/clock_path")
    with ThreadPoolExecutor(max_workers=3) as pool:
        needs = pool.submit(capture_requirements, run.folder / "leaf", run.includes)
        setup = pool.submit(rank1_setup, run.folder / "rank1_setup", run.includes)
        timing = measure(run.folder, run.includes, run.vdd, fullscale.RESET)
        readback = measure_readback(run.folder / "readback", run.includes, run.vdd, timing,
                                    fullscale.RESET)
        figures = report(timing, readback, needs.result(), setup.result())
    runner.print_figures(figures, digits=4)


if __name__ == "__main__":
    sys.exit(runner.run("clock path", main))
