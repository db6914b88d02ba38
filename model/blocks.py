# ==============================================================================
# blocks.py  block runs that feed the link model
# ==============================================================================

from __future__ import annotations

import importlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import channel, fullscale, pam4, plant, spice

ROOT = Path(__file__).resolve().parents[1]

WEIGHTS       = pam4.CELL_WEIGHTS
CLOCK_PERIOD  = 160e-12
CLOCK_START   = 100e-12
SOURCE_EDGE   = 25e-12        # 0-100%, about 15 ps 20-80%
SOURCE_OHMS   = 100
IREF          = 100e-6
IREF_OHMS     = 1e6

PULSE_PERIOD  = 3             # clock period whose quarter 0 carries the pulse
PULSE_STOP    = 1.3e-9
PULSE_STEP    = 0.5e-12
MAX_STEP      = 1e-12
DATA_MARGIN   = 15e-12        # data edge to its own pulse, either side
LEAD          = 200e-12       # record kept ahead of the pulse

AC_POINTS     = 2000
AC_STEP       = 50e6
AC_CODES      = (0, 15, 31)

CHANNEL_POINTS = 10000        # 10 MHz steps to 100 GHz
CHANNEL_STEP   = 10e6

ALL_CODES       = tuple(range(pam4.CODE_MAX + 1))
SWING_CODES     = (fullscale.LOW_CODE, fullscale.HIGH_CODE)
FULL_SCALE_PINS = tuple(f"fs{bit}" for bit in range(5))
BIAS_NETS       = ("iref", "en", *FULL_SCALE_PINS)


class BlockError(spice.SimulationError):
    pass


class MissingFunction(BlockError):
    """A block function that another bench has not provided."""


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def _source(name, node, value):
    return [f"V{name} {node}_src 0 {value}", f"R{name} {node}_src {node} {SOURCE_OHMS}"]


def _pwl(points):
    return "PWL(" + " ".join(f"{t:.5e} {{{level}*vdd}}" for t, level in points) + ")"


def _clock(name, node, delay):
    high = CLOCK_PERIOD / 2 - SOURCE_EDGE
    return _source(name, node, f"PULSE(0 {{vdd}} {delay:.4e} {SOURCE_EDGE:.4e} "
                               f"{SOURCE_EDGE:.4e} {high:.4e} {CLOCK_PERIOD:.4e})")


PULSE_NETS = ("cki_p", "cki_n", "ckq_p", "ckq_n", "ck0", "ck90", "ck180", "ck270",
              "p0", "p1", "p2", "p3")


def _quarter_pulses():
    """Quadrature clocks into the clock buffer and the pulse generator, p0 to p3."""
    lines = _clock("ckip", "cki_p", CLOCK_START)
    lines += _clock("ckin", "cki_n", CLOCK_START + CLOCK_PERIOD / 2)
    lines += _clock("ckqp", "ckq_p", CLOCK_START + CLOCK_PERIOD / 4)
    lines += _clock("ckqn", "ckq_n", CLOCK_START + 3 * CLOCK_PERIOD / 4)
    return lines + ["Xclock cki_p cki_n ckq_p ckq_n ck0 ck90 ck180 ck270 supply 0 clock_buffer",
                    "Xpulse ck0 ck90 ck180 ck270 p0 p1 p2 p3 supply 0 pulse_generator", ""]


def _wires(nets):
    return [f"Cw_{net} {net} 0 {{cwire*cscale}}" for net in nets]


def _bias(full_scale_code):
    # The supply node is not named vdd: parameter expansion can turn that name
    # into {vdd} on long instance lines and leave the blocks unpowered.
    lines = ["Vsupply supply 0 {vdd}",
             f"Iref iref 0 {IREF:.4e}",
             f"Riref iref 0 {{{IREF_OHMS:.4e}*rscale}}",
             "Ven en 0 {vdd}"]
    for pin, level in zip(FULL_SCALE_PINS, fullscale.bits(full_scale_code)):
        lines += _source(pin, pin, "{vdd}" if level else "0")
    lines.append("Xbias iref en " + " ".join(FULL_SCALE_PINS) + " vbn supply 0 bias")
    return lines


def _cells(data):
    """Five DAC cells on dacp/dacn, data[w] = their eight data nets."""
    return [f"X{w} {' '.join(data[w])} p0 p1 p2 p3 vbn dacp dacn supply 0 cml_mux w={w}"
            for w in WEIGHTS]


def _trim_load():
    """Idle trim path on the DAC nodes, as in mission mode.

    The ladder sits behind the comparator's open input switches, so its tap is
    held at the supply instead of simulating its string.
    """
    lines = _source("trim_off", "trim_off", "0")
    lines += _source("trim_ref", "trim_ref", "{vdd}")
    lines += ["Xsense dacp dacn trim_off trim_off sense supply 0 sense",
              "Xcmp sense trim_ref trim_off trim_off trim_off decision decision_b supply 0 comparator",
              "Cdecision decision 0 {0.5f*cscale}",
              "Cdecision_b decision_b 0 {0.5f*cscale}"]
    return lines, ["trim_off", "trim_ref", "sense", "decision", "decision_b"]


def _far_end(pads=("padp", "padn")):
    return [f"Rfarp {pads[0]} vfar {{50*rscale}}",
            f"Rfarn {pads[1]} vfar {{50*rscale}}",
            f"Cfarp {pads[0]} 0 {{150f*cscale}}",
            f"Cfarn {pads[1]} 0 {{150f*cscale}}",
            "Vfar vfar 0 {0.7 + 0}"]


def _bits(code_param="code"):
    lines = []
    for weight in WEIGHTS:
        lines.append(f".param b{weight} = {{floor({code_param}/{weight}) - "
                     f"2*floor({code_param}/{2 * weight})}}")
    return lines


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------
# Quarter 0 of one clock period steers the whole code (31) to outn and every
# other quarter holds code 0. The data pair of quarter 0 changes in the middle
# of p0's low time, so the pad's edges come from the pulse generator through
# the gating ANDs as in the slice. A second run without the pulse gives the
# baseline, which holds the hand-over ripple.

def pulse_deck(includes, full_scale_code, data_edges=None):
    lines = ["orodac model pulse response", includes, ""]
    lines += _bias(full_scale_code)
    lines.append("")

    # quadrature clocks, clock buffer and pulse generator
    lines += _quarter_pulses()
    nets = [*PULSE_NETS, *BIAS_NETS]

    # data of every cell
    data = {}
    for weight in WEIGHTS:
        high, low = f"hi{weight}", f"lo{weight}"
        lines += _source(f"hi{weight}", high, "{vdd}")
        lines += _source(f"lo{weight}", low, "0")
        if data_edges is None:
            lines += _source(f"d{weight}", f"d{weight}", "0")
            lines += _source(f"db{weight}", f"db{weight}", "{vdd}")
        else:
            rise, fall = data_edges
            up = [(0, 0), (rise, 0), (rise + SOURCE_EDGE, 1), (fall, 1), (fall + SOURCE_EDGE, 0)]
            down = [(t, 1 - level) for t, level in up]
            lines += _source(f"d{weight}", f"d{weight}", _pwl(up))
            lines += _source(f"db{weight}", f"db{weight}", _pwl(down))
        data[weight] = [f"d{weight}", f"db{weight}", low, high, low, high, low, high]
        nets += [high, low, f"d{weight}", f"db{weight}"]
    lines.append("")

    # cells, output stage and far-end load at the pads
    lines += _cells(data)
    lines += ["Xout dacp dacn padp padn supply 0 output_stage"]
    trim, trim_nets = _trim_load()
    lines += trim
    lines += _far_end()
    nets += ["dacp", "dacn", "padp", "padn", "vfar", "vbn", *trim_nets]
    lines.append("")
    lines += _wires(nets)
    lines.append("")

    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "save padp padn p0 d16",
              f"tran {PULSE_STEP:.3e} {PULSE_STOP:.4e} 0 {MAX_STEP:.3e}",
              "wrdata waves.txt v(padp) v(padn) v(p0) v(d16)",
              spice.END_CONTROL,
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class PadPulse:
    t: np.ndarray             # from the rise of p0 in the pulse's quarter
    v: np.ndarray             # differential pad pulse of code 31 into the far-end load
    step: float
    data_margin: float        # closest data edge to p0's high time, either side


def _waves(folder):
    data = spice.read_wrdata(Path(folder) / "waves.txt", ["time", "v(padp)", "v(padn)", "v(p0)", "v(d16)"])
    if data["time"][-1] < PULSE_STOP * (1 - 1e-6):
        raise BlockError(f"{folder}/waves.txt ends at {data['time'][-1]:.4g} s")
    return data


def _crossings(time, value, level, rising):
    above = value > level
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else \
        np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def p0_window(time, p0, vdd, period=PULSE_PERIOD):
    """Rise and fall of p0 in the given clock period, and the fall before."""
    rises = _crossings(time, p0, vdd / 2, True)
    falls = _crossings(time, p0, vdd / 2, False)
    start = CLOCK_START + period * CLOCK_PERIOD
    rise = rises[(rises > start - CLOCK_PERIOD / 4) & (rises < start + 3 * CLOCK_PERIOD / 4)]
    if rise.size != 1:
        raise BlockError(f"p0 rises {rise.size} times in clock period {period}")
    fall = falls[falls > rise[0]]
    before = falls[falls < rise[0]]
    if fall.size == 0 or before.size == 0:
        raise BlockError(f"p0 has no falling edge around clock period {period}")
    return float(before[-1]), float(rise[0]), float(fall[0])


def pulse_response(folder, includes, vdd, full_scale_code):
    folder = Path(folder)

    # baseline, which also places p0
    spice.run(pulse_deck(includes, full_scale_code), folder / "base", "pulse")
    base = _waves(folder / "base")
    previous_fall, rise, fall = p0_window(base["time"], base["v(p0)"], vdd)
    following_rise = rise + CLOCK_PERIOD

    # data pair changes mid-way through p0's low time
    edges = ((previous_fall + rise) / 2 - SOURCE_EDGE / 2,
             (fall + following_rise) / 2 - SOURCE_EDGE / 2)
    spice.run(pulse_deck(includes, full_scale_code, edges), folder / "pulse", "pulse")
    pulsed = _waves(folder / "pulse")

    # margins of the data edges at the cell
    d16 = _crossings(pulsed["time"], pulsed["v(d16)"], vdd / 2, True)
    d16_fall = _crossings(pulsed["time"], pulsed["v(d16)"], vdd / 2, False)
    if d16.size != 1 or d16_fall.size != 1:
        raise BlockError("the data pair of the pulse does not make one pulse")
    margin = min(rise - d16[0], d16_fall[0] - fall)
    if margin < DATA_MARGIN:
        raise BlockError(f"a data edge lies {margin * 1e12:.1f} ps from its pulse")

    # difference on a uniform grid from the pulse's quarter
    t = np.arange(-LEAD, PULSE_STOP - rise - 1e-12, PULSE_STEP)
    on = np.interp(rise + t, pulsed["time"], pulsed["v(padp)"] - pulsed["v(padn)"])
    off = np.interp(rise + t, base["time"], base["v(padp)"] - base["v(padn)"])
    keep = t >= 0
    before = np.max(np.abs((on - off)[~keep]))
    peak = np.max(np.abs(on - off))
    if before > 0.02 * peak:
        raise BlockError(f"the pad moves {before / peak:.1%} of the pulse before the pulse")
    return PadPulse(t=t[keep], v=(on - off)[keep], step=PULSE_STEP, data_margin=margin)


# ------------------------------------------------------------------------------
# Static levels
# ------------------------------------------------------------------------------
# Quarter 0 is held on and the code source steps the data pairs through codes
# 0 to 31 (or the swing step's two codes), one operating point each, with the
# far end at the pads through the channel's DC resistance, as in the lane.
# Every quarter gets the same data, because a gating NAND with both inputs
# low leaves its stack node floating and the operating point at code 31 then
# failed to converge.

def channel_resistance():
    """DC resistance of one line of the channel, which is all it is at DC."""
    route = channel.read_route()
    return sum(section.rdc * section.length for section in route.sections)


def _bit(weight):
    # half a code of margin keeps floor() off the sweep's exact integers
    return f"(floor((v(code)+0.5)/{weight}) - 2*floor((v(code)+0.5)/{2 * weight}))"


def levels_deck(includes, full_scale_code, codes=ALL_CODES):
    lines = ["orodac model static levels", includes, ""]
    lines += _bias(full_scale_code)
    lines += ["Vcode code 0 0"]
    lines += _source("p0", "p0", "{vdd}")
    for quarter in (1, 2, 3):
        lines += _source(f"p{quarter}", f"p{quarter}", "0")
    nets = [*BIAS_NETS, "p0", "p1", "p2", "p3"]

    data = {}
    for weight in WEIGHTS:
        for name, value in ((f"d{weight}", _bit(weight)), (f"db{weight}", f"(1-{_bit(weight)})")):
            lines += [f"B{name} {name}_src 0 V = {{vdd}}*{value}",
                      f"R{name} {name}_src {name} {SOURCE_OHMS}"]
        data[weight] = [f"d{weight}", f"db{weight}"] * 4
        nets += [f"d{weight}", f"db{weight}"]

    lines += _cells_into_dc_channel(data, nets)

    sweep = " ".join(str(code) for code in _dac_codes(codes))
    # Newton from zero never converged here, so the operating points go
    # straight to gmin stepping, which saves about a quarter of the run.
    lines += [".option noopiter",
              ".control",
              "set wr_singlescale",
              "set appendwrite",
              "option numdgt=10",
              f"foreach value {sweep}",
              "  alter vcode dc = $value",
              "  op",
              "  wrdata levels.txt v(code) " + " ".join(f"v({node})" for node in LEVEL_NODES),
              "end",
              spice.END_CONTROL,
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# The tail of the weight-16 cell is read with the levels, because it shows
# why the levels move once the clocks run (see the clocked levels below).
LEVEL_NODES = ("dacp", "dacn", "padp", "padn", "farp", "farn", "x16.tail")


def _cells_into_dc_channel(data, nets):
    """Cells, output stage, the channel as its DC resistance and the far end, with wire loads."""
    resistance = channel_resistance()
    lines = _cells(data)
    lines += ["Xout dacp dacn padp padn supply 0 output_stage",
              f"Rchp padp farp {resistance:.6e}",
              f"Rchn padn farn {resistance:.6e}"]
    lines += _far_end(("farp", "farn"))
    return lines + _wires([*nets, "dacp", "dacn", "padp", "padn", "farp", "farn", "vfar", "vbn"])


def _dac_codes(codes):
    codes = tuple(codes)
    valid = all(isinstance(code, int) and not isinstance(code, bool)
                and 0 <= code <= pam4.CODE_MAX for code in codes)
    if not codes or not valid or list(codes) != sorted(set(codes)):
        raise BlockError(f"DAC codes must rise through 0..{pam4.CODE_MAX}, got {codes!r}")
    return codes


def read_levels(path, codes=ALL_CODES):
    """Static node voltages by code.

    Each line holds the operating point's scale, which is dropped, the code
    and the LEVEL_NODES.
    """
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise BlockError(f"{path} has a line that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(LEVEL_NODES) + 2:
        raise BlockError(f"{path} does not hold a code and {len(LEVEL_NODES)} levels a line")
    table = table[:, 1:]
    if not np.all(np.isfinite(table)):
        raise BlockError(f"{path} holds values that are not finite")
    codes = np.array(_dac_codes(codes))
    if table.shape[0] != codes.size or not np.allclose(table[:, 0], codes):
        raise BlockError(f"{path} does not hold codes {', '.join(map(str, codes))} in order")
    return {node: table[:, column + 1] for column, node in enumerate(LEVEL_NODES)}


def static_levels(folder, includes, full_scale_code, codes=ALL_CODES):
    stale = Path(folder) / "levels.txt"
    if stale.exists():
        stale.unlink()
    result = spice.run(levels_deck(includes, full_scale_code, codes), Path(folder), "levels")
    levels = read_levels(result.folder / "levels.txt", codes)
    differential = levels["dacp"] - levels["dacn"]
    if not np.all(np.diff(differential) > 0):
        raise BlockError("the static DAC levels do not rise with the code")
    return levels


def zero_current_level(levels):
    """Each pad where it carries no current: padp at code 31, padn at code 0."""
    return 0.5 * (levels["dacp"][pam4.CODE_MAX] + levels["dacn"][0])


# ------------------------------------------------------------------------------
# Levels with clocks running
# ------------------------------------------------------------------------------
# The comparator reads a pad with a code held and the clocks running, and
# there a cell carries more current than with quarter 0 held on. Adjacent
# quarter pulses overlap, two switches of a cell conduct in parallel, its tail
# rises (0.294 to 0.366 V at typical with two quarters held on), and the
# current source's output conductance turns the higher average tail into
# 0.6 to 0.9% more current (design notes). The run here holds each code in
# every quarter for a few clock periods through the slice's clock buffer and
# pulse generator and averages each node over the last periods of the hold.
#
# vbn is held at its own operating point, taken by an op in the same run:
# left free it is kicked by millivolts at the start and settles back to that
# point with a 10 ns time constant, which would need 40 ns a run.

CLOCKED_FIRST_PERIODS = 6       # start-up of the clock buffer and pulse generator
CLOCKED_HOLD_PERIODS  = 4       # each later code; a code change settles within one
CLOCKED_AVERAGE       = 2       # periods averaged at the end of each hold
CLOCKED_STEP          = 1e-12
CLOCKED_MAX_STEP      = 2e-12
HOLD_OHMS             = 1
OPEN_OHMS             = 1e12


def clocked_hold_end(index):
    """End of the index-th code's hold from the first clock edge."""
    return CLOCK_START + (CLOCKED_FIRST_PERIODS + index * CLOCKED_HOLD_PERIODS) * CLOCK_PERIOD


def clocked_levels_deck(includes, full_scale_code, codes=ALL_CODES):
    codes = _dac_codes(codes)
    lines = ["orodac model levels with clocks running", includes, ""]
    lines += _bias(full_scale_code)
    lines += [f"Rvbn_hold vbn vbn_hold {OPEN_OHMS:.0e}",
              "Vvbn_hold vbn_hold 0 0", ""]

    # quadrature clocks, clock buffer and pulse generator
    lines += _quarter_pulses()
    nets = [*PULSE_NETS, *BIAS_NETS]

    # each code in every quarter; a change lies inside a hold's first period
    data = {}
    for weight in WEIGHTS:
        points = []
        for index, code in enumerate(codes):
            level = code // weight % 2
            if index == 0:
                points.append((0.0, level))
            elif level != points[-1][1]:
                change = clocked_hold_end(index - 1) + CLOCK_PERIOD / 8
                points += [(change, 1 - level), (change + SOURCE_EDGE, level)]
        lines += _source(f"d{weight}", f"d{weight}", _pwl(points))
        lines += _source(f"db{weight}", f"db{weight}", _pwl([(t, 1 - v) for t, v in points]))
        data[weight] = [f"d{weight}", f"db{weight}"] * 4
        nets += [f"d{weight}", f"db{weight}"]
    lines.append("")

    lines += _cells_into_dc_channel(data, nets)

    vectors = " ".join(f"v({node})" for node in LEVEL_NODES)
    stop = clocked_hold_end(len(codes) - 1)
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=9",
              "op",
              "let vbn_point = v(vbn)",
              "alter vvbn_hold dc = $&vbn_point",
              f"alter rvbn_hold = {HOLD_OHMS}",
              f"save {vectors} v(vbn)",
              f"tran {CLOCKED_STEP:.1e} {stop:.6e} 0 {CLOCKED_MAX_STEP:.1e}",
              f"wrdata clocked.txt {vectors} v(vbn)",
              spice.END_CONTROL,
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_clocked_levels(path, codes=ALL_CODES):
    """Each node averaged over the last CLOCKED_AVERAGE periods of each code's hold."""
    codes = _dac_codes(codes)
    names = ["time", *(f"v({node})" for node in LEVEL_NODES)]
    data = spice.read_wrdata(Path(path), names)
    time = data["time"]
    if time[-1] < clocked_hold_end(len(codes) - 1) * (1 - 1e-9):
        raise BlockError(f"{path} ends at {time[-1]:.4g} s, before the last hold")
    levels = {node: np.empty(len(codes)) for node in LEVEL_NODES}
    for index in range(len(codes)):
        end = clocked_hold_end(index)
        start = end - CLOCKED_AVERAGE * CLOCK_PERIOD
        inside = (time > start) & (time < end)
        times = np.concatenate(([start], time[inside], [end]))
        for node in LEVEL_NODES:
            values = np.interp(times, time, data[f"v({node})"])
            levels[node][index] = np.trapezoid(values, times) / (end - start)
    return levels


def clocked_levels(folder, includes, full_scale_code, codes=ALL_CODES):
    stale = Path(folder) / "clocked.txt"
    if stale.exists():
        stale.unlink()
    result = spice.run(clocked_levels_deck(includes, full_scale_code, codes), Path(folder), "clocked")
    return read_clocked_levels(result.folder / "clocked.txt", codes)


# Each side's nodes lie on resistors from their zero-current level, so a cell
# current larger by a factor g moves every node of that side g times as far
# from it. The factor of each node is taken at the code where its side
# carries the whole current: code 0 for the p side, code 31 for the n side.
RUNNING_CODES = (0, pam4.CODE_MAX)
SIDE_OF = {"dacp": "p", "padp": "p", "farp": "p", "dacn": "n", "padn": "n", "farn": "n"}


def running_gains(dc, clocked_ends):
    """Factor g of each node: its clocked drop from zero current over its DC drop.

    dc holds the 32 DC levels of each node, clocked_ends the clocked levels at
    codes 0 and 31.
    """
    gains = {}
    for node, side in SIDE_OF.items():
        zero, full = (pam4.CODE_MAX, 0) if side == "p" else (0, pam4.CODE_MAX)
        drop = dc[node][zero] - dc[node][full]
        running = dc[node][zero] - clocked_ends[node][RUNNING_CODES.index(full)]
        if not drop > 0 or not np.isfinite(running):
            raise BlockError(f"{node} carries no DC current at code {full}")
        gains[node] = float(running / drop)
    return gains


def running_levels(dc, gains):
    """Levels as the comparator reads them: each node's DC drop scaled by its factor."""
    levels = {}
    for node, side in SIDE_OF.items():
        zero = dc[node][pam4.CODE_MAX if side == "p" else 0]
        levels[node] = zero - gains[node] * (zero - np.asarray(dc[node]))
    return levels


@dataclass(frozen=True)
class RunningLevels:
    dc: dict                  # node -> 32 DC levels, quarter 0 held on
    clocked_ends: dict        # node -> clocked levels at codes 0 and 31
    gains: dict               # node -> factor on its drop from zero current
    levels: dict              # node -> 32 levels as the comparator reads them


def levels_running(folder, includes, full_scale_code):
    """DC levels of every code, the clocked ends, and the levels the comparator reads."""
    folder = Path(folder)
    dc = static_levels(folder / "dc", includes, full_scale_code)
    ends = clocked_levels(folder / "clocked", includes, full_scale_code, RUNNING_CODES)
    gains = running_gains(dc, ends)
    return RunningLevels(dc=dc, clocked_ends=ends, gains=gains, levels=running_levels(dc, gains))


# ------------------------------------------------------------------------------
# Swing step
# ------------------------------------------------------------------------------
# The logic's swing step, run on transistor levels of outn (dacn) at DAC
# codes 15 and 31 with clocks running, each reading at the code the one
# before it asked for, and counted on the corner's ladder.

@dataclass(frozen=True)
class SwingStep:
    code: int                 # full-scale code the step ends at
    set: bool                 # False when it ended flagged
    readings: tuple           # (full-scale code, outn at 15, outn at 31) of each run
    answers: tuple            # code the rule gave after each reading
    measured: tuple           # each reading in the logic's half taps


def swing_reading(folder, includes, full_scale_code):
    """outn at DAC codes 15 and 31 at one full-scale code, clocks running."""
    levels = clocked_levels(folder, includes, full_scale_code, SWING_CODES)
    return float(levels["dacn"][0]), float(levels["dacn"][1])


def swing_step(folder, includes, ladder, offset):
    """The logic's swing step on transistor readings.

    Each reading is counted on the ladder (bottom and top tap voltages) with
    the comparator offset as the logic counts it, both polarities summed in
    half taps, because a reading in ideal ladder steps rounds to another code
    near the rule's half-code boundaries.
    """
    folder = Path(folder)
    counting = {"ladder": {"bottom_v": ladder[0], "top_v": ladder[1]},
                "comparator_offset_v": offset}
    readings = []

    def measure(code):
        low, high = swing_reading(folder / READING_NAMES[len(readings)], includes, code)
        readings.append((code, low, high))
        return sum(plant.point_counts(counting, low)) - sum(plant.point_counts(counting, high))

    result = fullscale.swing_step(measure, fullscale.RESET, 2 * fullscale.TARGET_STEPS)
    return SwingStep(result["code"], result["set"], tuple(readings), tuple(result["answers"]),
                     tuple(result["measured"]))


READING_NAMES = ("first", "second", "third")


# ------------------------------------------------------------------------------
# Output impedance
# ------------------------------------------------------------------------------
# As in the return-loss deck: quarter 0 on, the same data in every quarter, a
# unit AC current into padp and out of padn, channel off. Z = Vdiff / Idiff.

def impedance_deck(includes, full_scale_code):
    lines = ["orodac model output impedance", includes, "", ".param code = 15"]
    lines += _bits()
    lines += _bias(full_scale_code)
    lines += _source("p0", "p0", "{vdd}")
    for quarter in (1, 2, 3):
        lines += _source(f"p{quarter}", f"p{quarter}", "0")
    nets = [*BIAS_NETS, "p0", "p1", "p2", "p3"]

    data = {}
    for weight in WEIGHTS:
        lines += _source(f"d{weight}", f"d{weight}", f"{{vdd*b{weight}}}")
        lines += _source(f"db{weight}", f"db{weight}", f"{{vdd*(1-b{weight})}}")
        data[weight] = [f"d{weight}", f"db{weight}"] * 4
        nets += [f"d{weight}", f"db{weight}"]

    lines += _cells(data)
    lines += ["Xout dacp dacn padp padn supply 0 output_stage",
              "Iprobe padn probe dc 0 ac 1",
              "Vprobe probe padp 0"]
    trim, trim_nets = _trim_load()
    lines += trim
    nets += ["dacp", "dacn", "padp", "padn", "probe", "vbn", *trim_nets]
    lines += _wires(nets)

    codes = " ".join(str(code) for code in AC_CODES)
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              f"foreach value {codes}",
              "  alterparam code = $value",
              "  reset",
              f"  ac lin {AC_POINTS} {AC_STEP:.4e} {AC_POINTS * AC_STEP:.4e}",
              "  let vdiff = v(padp) - v(padn)",
              "  let idiff = i(vprobe)",
              "  wrdata zout_code{$value}.txt vdiff idiff",
              "end",
              spice.END_CONTROL,
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_impedance(path):
    data = spice.read_wrdata(path, ["frequency", "vdiff", "idiff"])
    f = np.real(data["frequency"])
    expected = AC_STEP * np.arange(1, AC_POINTS + 1)
    if f.shape != expected.shape or not np.allclose(f, expected, rtol=1e-6):
        raise BlockError(f"{path} does not hold the {AC_POINTS}-point sweep")
    if np.any(data["idiff"] == 0):
        raise BlockError(f"{path}: the probe current is zero")
    return f, data["vdiff"] / data["idiff"]


def output_impedance(folder, includes, full_scale_code):
    """Mean over codes 0, 15 and 31 of the differential pad impedance."""
    result = spice.run(impedance_deck(includes, full_scale_code), Path(folder), "zout")
    admittances = []
    for code in AC_CODES:
        f, z = read_impedance(result.folder / f"zout_code{code}.txt")
        admittances.append(1 / z)
    return f, 1 / np.mean(admittances, axis=0)


# ------------------------------------------------------------------------------
# Blocks owned by other benches
# ------------------------------------------------------------------------------
# The clock path, the comparator and the ladder are measured by their own
# benches' functions. A missing function stops the model with its name.

def _function(module, name):
    try:
        loaded = importlib.import_module(module)
    except ImportError as error:
        raise MissingFunction(f"{module} is missing, so {name}() cannot be run ({error})") from None
    function = getattr(loaded, name, None)
    if function is None:
        raise MissingFunction(f"{module} has no {name}(), which the model needs")
    return function


def clock_timing(folder, includes, vdd, full_scale_code=fullscale.RESET):
    # The clock and launch paths carry no DAC current, so the clock path can
    # run at the reset code beside the swing step.
    return _function("benches.clock_path", "measure")(Path(folder), includes, vdd,
                                                      full_scale_code)


def clock_tables(timing):
    """Rank-1 offsets and half windows, and every clock and launch delay in ps."""
    rank1 = _function("benches.clock_path", "rank1_table")(timing)
    delays = _function("benches.clock_path", "delays_ps")(timing)
    return rank1, delays


def rank1_setup(folder, includes):
    """Rank-1 setup time in ps, from the sweep of the retimer's leaf run."""
    deck = ROOT / "benches" / "retimer_tran.sp"
    result = _function("benches.trim_blocks", "run_deck")(deck, includes, Path(folder),
                                                          "retimer_tran")
    setup = spice.measures(result, ("setup_ps",))["setup_ps"]
    if not 0 < setup < 80:
        raise spice.SimulationError(f"rank-1 setup of {setup} ps from {result.log} is not a "
                                    f"setup time within half a window")
    return setup


def clock_readback(folder, includes, vdd, timing, full_scale_code=fullscale.RESET):
    """The walking one read back at every phase on transistors, per phase."""
    return _function("benches.clock_path", "measure_readback")(Path(folder), includes, vdd,
                                                               timing, full_scale_code)


def readback_table(readback, timing, setup_ps):
    """Window read back at each phase and the pass mask of the transistor readback."""
    return _function("benches.clock_path", "readback_table")(readback, timing, setup_ps * 1e-12)


def comparator_offset(folder, includes):
    """Input-referred comparator offset in volts."""
    return float(_function("benches.trim_blocks", "comparator_offset")(includes, Path(folder)))


def ladder_span(folder, includes):
    """Voltages of the trim ladder's tap 0 and tap 255."""
    bottom, top = _function("benches.trim_blocks", "ladder_range")(includes, Path(folder))
    return float(bottom), float(top)
