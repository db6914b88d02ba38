# ==============================================================================
# dac.py  DAC static levels, INL and trimmed RLM with mismatch
# ==============================================================================

import math
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import runner
from model import blocks, fullscale, rlm, spice

WEIGHTS             = (16, 8, 4, 2, 1)
CODES               = 32
QUARTERS            = 4
STATES              = CODES * QUARTERS
SEEDS               = tuple(range(1, 17))
SIGMA_ONE_FIN       = 10e-3
IREF                = 100e-6
IREF_SOURCE_OHMS    = 1e6
CONTROL_SOURCE_OHMS = 1000

LEVEL_FILE          = "levels.txt"
CLOCKED_FILE        = "clocked.txt"
SWEEP               = "v-sweep"

# DC sweep
HOLD_OHMS           = 100
HELD_NODES          = ("nand_n", "nand_p", "gate_n", "gate_p")
SWEEP_STEP          = 1 / 3
POSITION_TOLERANCE  = 1e-6
RELEASED_SIEMENS    = 1e-10       # solver residue on the released holds' control node

# Within a unit of the sweep, sources and hold levels change over CHANGE, and
# the holds open and close again over RELEASE, so that every point of the
# sweep, a little off its nominal value, lands on a flat part of each table.
CHANGE              = (0.75, 0.95)
RELEASE             = ((0.1, 0.2), (0.45, 0.55))

# Clocked check
CLOCKED_SKIPPED     = ("slow",)
CLOCKED_MAX_LSB     = 0.05
CLOCK_PERIOD        = 160e-12
CLOCK_EDGE          = 10e-12      # 0-100%
PULSE_OVERLAP       = 14e-12      # between adjacent pulses at their 50% points
CLOCK_SOURCE_OHMS   = 100
CODE_EDGE           = 20e-12
SETTLE_PERIODS      = 6           # first code: the cells settle within four
VBN_HOLD_OHMS       = 1
VBN_OPEN_OHMS       = 1e12
HOLD_PERIODS        = 3
AVERAGE_PERIODS     = 2
CLOCKED_STEP        = 1e-12
CLOCKED_MAX_STEP    = 2e-12


class CheckFailed(RuntimeError):
    pass


@dataclass
class Sample:
    seed: int
    levels: np.ndarray            # [quarter, code, side], side 0 = dacp, 1 = dacn
    shifts: dict                  # device -> DELVTRAND in volts

    @property
    def differential(self):
        return self.levels[:, :, 0] - self.levels[:, :, 1]


# ------------------------------------------------------------------------------
# Sweep path
# ------------------------------------------------------------------------------
# One DC sweep of v(state) holds every quarter in turn. Each quarter walks the
# codes in Gray order, every other one backwards, so a step toggles one cell
# or hands over between quarters at the same code. A hand-over turns the new
# pulse on before the old one goes off. Every source follows v(state)
# through a pwl() table, one unit of the sweep a step.
#
# Newton from the previous point failed across nearly every gate threshold,
# at slow and with mismatch even in steps of 6 mV, because the kit's model
# has no junction limiting, and each failure fell back to gmin stepping at
# 400 to 500 iterations. So each unit is taken in three points. At the first,
# the new step is solved with the NAND and gate nodes of every gating chain
# held at their logic levels through HOLD_OHMS. At the second, the holds are
# released and the levels are read. There the holds carry no current and add
# nothing to the matrix, so the point is an operating point of the bare
# circuit. At the third, the holds close again for the next step.

def gray(index):
    return index ^ (index >> 1)


def quarter_code(state):
    quarter, position = divmod(state, CODES)
    if quarter % 2:
        position = CODES - 1 - position
    return quarter, gray(position)


def state_position(state):
    """Sweep value at which a state's step is solved with the holds closed."""
    return state + state // CODES


def read_position(state):
    """Sweep value at which a state is read, holds released."""
    return state_position(state) + SWEEP_STEP


def held_node(weight, kind, quarter):
    return f"x{weight}.{kind}{quarter}"


def logic_levels(pulses, code):
    """Level of every source and held node, 0 or 1, for the pulses on and a code."""
    values = {f"p{quarter}": int(quarter in pulses) for quarter in range(QUARTERS)}
    for weight in WEIGHTS:
        bit = code // weight % 2
        values[f"d{weight}"] = bit
        values[f"d{weight}b"] = 1 - bit
        for quarter in range(QUARTERS):
            on = int(quarter in pulses)
            gates = {"gate_n": on & bit, "gate_p": on & (1 - bit)}
            for side in ("n", "p"):
                gate = gates[f"gate_{side}"]
                values[held_node(weight, f"gate_{side}", quarter)] = gate
                values[held_node(weight, f"nand_{side}", quarter)] = 1 - gate
    return values


def waypoints():
    """(sweep value, levels) of every step, the states and the hand-overs between quarters."""
    points = []
    for state in range(STATES):
        quarter, code = quarter_code(state)
        if state and state % CODES == 0:
            points.append((state_position(state) - 1, logic_levels((quarter - 1, quarter), code)))
        points.append((state_position(state), logic_levels((quarter,), code)))
    return points


def _table(points):
    rows = [", ".join(points[index:index + 12]) for index in range(0, len(points), 12)]
    return "pwl(v(state),\n+ " + ",\n+ ".join(rows) + ")"


def source_pwl(name, path):
    """pwl() of one source or hold level, which changes after the third point of a unit."""
    start, end = CHANGE
    points = []
    for index, (position, values) in enumerate(path):
        level = values[name]
        if index == 0:
            points.append(f"{position:.9g},{level}")
        elif level != path[index - 1][1][name]:
            previous = path[index - 1][0]
            points += [f"{previous + start:.9g},{1 - level}", f"{previous + end:.9g},{level}"]
    points.append(f"{path[-1][0] + 1:.9g},{path[-1][1][name]}")
    return _table(points)


def hold_pwl(path):
    """pwl() of the holds' conductance, in units of 1/HOLD_OHMS, released around each read point."""
    (open_start, open_end), (close_start, close_end) = RELEASE
    points = [f"{path[0][0]:.9g},1"]
    for position, _ in path:
        points += [f"{position + open_start:.9g},1", f"{position + open_end:.9g},0",
                   f"{position + close_start:.9g},0", f"{position + close_end:.9g},1"]
    return _table(points)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def _static(name, node, value, ohms=CONTROL_SOURCE_OHMS):
    return [f"V{name} {node}_src 0 {value}",
            f"R{name} {node}_src {node} {ohms}"]


def clock_pulse(quarter):
    width = CLOCK_PERIOD / QUARTERS + PULSE_OVERLAP - CLOCK_EDGE
    delay = (quarter * CLOCK_PERIOD / QUARTERS - PULSE_OVERLAP / 2 - CLOCK_EDGE / 2) % CLOCK_PERIOD
    return (f"PULSE(0 {{vdd}} {delay:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
            f"{width:.4e} {CLOCK_PERIOD:.4e})")


def clocked_code(index):
    """Code held in the index-th hold of the clocked run, Gray order."""
    return gray(index)


def hold_time(index):
    """Start of the index-th hold. The first code is held longer while the cells start."""
    return (SETTLE_PERIODS * (index > 0) + index * HOLD_PERIODS) * CLOCK_PERIOD


def code_pwl(level):
    """PWL in time of a data source through level(code), one hold a code."""
    points = [(0.0, level(clocked_code(0)))]
    for index in range(1, CODES):
        before, after = level(clocked_code(index - 1)), level(clocked_code(index))
        if after != before:
            points += [(hold_time(index) - CODE_EDGE, before), (hold_time(index), after)]
    return "PWL(" + " ".join(f"{time:.6e} {{{value}*vdd}}" for time, value in points) + ")"


def deck(includes, control, full_scale_code, clocked=False):
    lines = ["orodac dac static levels", includes, ""]

    # supply, reference and full-scale code
    lines += ["Vdd supply 0 {vdd}",
              f"Iref iref 0 {IREF:.4e}",
              f"Riref iref 0 {{{IREF_SOURCE_OHMS:.4e}*rscale}}"]
    lines += _static("en", "en", "{vdd}")
    nets = ["iref", "en"]
    for bit, value in enumerate(fullscale.bits(full_scale_code)):
        lines += _static(f"fs{bit}", f"fs{bit}", "{vdd}" if value else "0")
        nets.append(f"fs{bit}")
    lines.append("")

    # quarter pulses and data
    path = None if clocked else waypoints()
    if not clocked:
        lines.append("Vstate state 0 0")
    for quarter in range(QUARTERS):
        node = f"p{quarter}"
        if clocked:
            lines += _static(node, node, clock_pulse(quarter), CLOCK_SOURCE_OHMS)
        else:
            lines += [f"B{node} {node}_src 0 V = {{vdd}} * {source_pwl(node, path)}",
                      f"R{node} {node}_src {node} {CONTROL_SOURCE_OHMS}"]
        nets.append(node)
    for weight in WEIGHTS:
        for node, level in ((f"d{weight}", lambda code: code // weight % 2),
                            (f"d{weight}b", lambda code: 1 - code // weight % 2)):
            if clocked:
                lines += _static(node, node, code_pwl(level))
            else:
                lines += [f"B{node} {node}_src 0 V = {{vdd}} * {source_pwl(node, path)}",
                          f"R{node} {node}_src {node} {CONTROL_SOURCE_OHMS}"]
            nets.append(node)
    lines.append("")

    # transmitter
    lines.append("Xbias iref en fs0 fs1 fs2 fs3 fs4 vbn supply 0 bias")
    if clocked:
        # vbn held at its own operating point (clocked_control)
        lines += [f"Rvbn_hold vbn vbn_hold {VBN_OPEN_OHMS:.0e}", "Vvbn_hold vbn_hold 0 0"]
    for weight in WEIGHTS:
        data = " ".join([f"d{weight} d{weight}b"] * QUARTERS)
        lines.append(f"X{weight} {data} p0 p1 p2 p3 vbn dacp dacn supply 0 cml_mux w={weight}")
    lines.append("Xout dacp dacn padp padn supply 0 output_stage")
    nets += ["vbn", "dacp", "dacn", "padp", "padn"]
    lines.append("")

    # holds on the gating chains
    if not clocked:
        lines.append(f"Bhold hold 0 V = {1 / HOLD_OHMS:.6g} * {hold_pwl(path)}")
        for weight in WEIGHTS:
            for quarter in range(QUARTERS):
                for kind in HELD_NODES:
                    node = held_node(weight, kind, quarter)
                    name = node.replace(".", "_")
                    lines.append(f"Bhold_{name} {node} 0 I = v(hold) * (v({node}) - {{vdd}} * "
                                 f"{source_pwl(node, path)})")
        lines.append("")

    # channel and far end
    # The channel is its series resistance at DC. Its ladder would triple the
    # matrix, and the clocked run keeps the same load so that it differs from
    # the DC runs only in the clocks.
    resistance = blocks.channel_resistance()
    lines += [f"Rchp padp farp {resistance:.6e}",
              f"Rchn padn farn {resistance:.6e}",
              "Rfarp farp vfar {50*rscale}",
              "Rfarn farn vfar {50*rscale}",
              "Cfarp farp 0 {150f*cscale}",
              "Cfarn farn 0 {150f*cscale}",
              "Vfar vfar 0 {0.7 + 0}"]
    nets += ["farp", "farn"]
    lines.append("")

    # wire loads
    lines += [f"Cw_{net} {net} 0 {{cwire*cscale}}" for net in nets]
    lines.append("")

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              control, spice.END_CONTROL, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def level_control(first=0, last=STATES - 1, shifts=None, saves=(), report=()):
    """Control lines: apply the shifts, sweep from one state to another, write the levels."""
    vectors = ["v(hold)", "v(dacp)", "v(dacn)", *saves]
    start = state_position(first)
    stop = read_position(last) + SWEEP_STEP / 2
    lines = [f"alter @{device}[delvtrand] = {shift:.6e}"
             for device, shift in sorted((shifts or {}).items())]
    lines += [f"save {' '.join(vectors)}",
              f"dc vstate {start} {stop:.9g} {SWEEP_STEP:.12g}",
              f"wrdata {LEVEL_FILE} {' '.join(vectors)}"]
    lines += report
    return "\n".join(lines)


# The first clock edges kick vbn by millivolts through the current sources,
# and left free it settles back to its operating point with a 10 ns time
# constant: at typical the code-31 level still moved 0.05 mV every 12 periods
# after 250 periods, a drift that the Gray-ordered holds would turn into
# level errors. An op in the same run gives vbn's point, and vbn is held
# there through the transient, as the model's clocked levels hold it.

def clocked_control(saves=()):
    stop = hold_time(CODES)
    vectors = " ".join(["v(dacp)", "v(dacn)", *saves])
    return "\n".join(["op",
                      "let vbn_point = v(vbn)",
                      "alter vvbn_hold dc = $&vbn_point",
                      f"alter rvbn_hold = {VBN_HOLD_OHMS}",
                      f"save {vectors}",
                      f"tran {CLOCKED_STEP:.3e} {stop:.6e} 0 {CLOCKED_MAX_STEP:.3e}",
                      f"wrdata {CLOCKED_FILE} {vectors}"])


def cml_mux_devices(netlist_text):
    """Words of each transistor line inside the cml_mux subcircuit, lower case."""
    inside = False
    for line in netlist_text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "cml_mux"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0][0] in "nm" and len(words) > 4:
            yield words


def check_held_nodes(netlist_text):
    """The held nodes must be nodes of cml_mux, or the holds would sit on nodes of their own."""
    nodes = set()
    for words in cml_mux_devices(netlist_text):
        nodes.update(words[1:5])
    missing = [f"{kind}{quarter}" for kind in HELD_NODES for quarter in range(QUARTERS)
               if f"{kind}{quarter}" not in nodes]
    if missing:
        raise spice.SimulationError(f"cml_mux has no nodes {', '.join(missing)} for the holds")


# ------------------------------------------------------------------------------
# Result files
# ------------------------------------------------------------------------------

def read_points(folder, states, extra=()):
    """dacp, dacn and extra vectors at each state's read point, [state, column]."""
    path = Path(folder) / LEVEL_FILE
    data = spice.read_wrdata(path, [SWEEP, "v(hold)", "v(dacp)", "v(dacn)", *extra])
    sweep = data[SWEEP]
    rows = []
    for state in states:
        position = read_position(state)
        index = int(np.argmin(np.abs(sweep - position)))
        if abs(sweep[index] - position) > POSITION_TOLERANCE:
            raise spice.SimulationError(f"{path} has no point at {position:.6f} (state {state})")
        if abs(data["v(hold)"][index]) > RELEASED_SIEMENS:
            raise spice.SimulationError(f"{path}: the holds are not released at {position:.6f}")
        rows.append([data["v(dacp)"][index], data["v(dacn)"][index], *(data[name][index] for name in extra)])
    return np.array(rows)


def read_levels(folder, extra=()):
    """Levels [quarter, code, side] of a whole sweep, and any extra vectors [quarter, code]."""
    table = read_points(folder, range(STATES), extra)
    levels = np.empty((QUARTERS, CODES, 2))
    values = {name: np.empty((QUARTERS, CODES)) for name in extra}
    for state, row in enumerate(table):
        quarter, code = quarter_code(state)
        levels[quarter, code] = row[:2]
        for column, name in enumerate(extra, start=2):
            values[name][quarter, code] = row[column]
    return (levels, values) if extra else levels


def read_clocked(folder):
    """Differential level of each code averaged over whole clock periods at the end of its hold."""
    path = Path(folder) / CLOCKED_FILE
    data = spice.read_wrdata(path, ["time", "v(dacp)", "v(dacn)"])
    time = data["time"]
    if time[-1] < hold_time(CODES) * (1 - 1e-9):
        raise spice.SimulationError(f"{path} ends at {time[-1]:.4g} s, before the last hold")
    differential = data["v(dacp)"] - data["v(dacn)"]
    levels = np.empty(CODES)
    for index in range(CODES):
        end = hold_time(index + 1) - CODE_EDGE
        start = end - AVERAGE_PERIODS * CLOCK_PERIOD
        inside = (time > start) & (time < end)
        times = np.concatenate(([start], time[inside], [end]))
        values = np.interp(times, time, differential)
        levels[clocked_code(index)] = np.trapezoid(values, times) / (end - start)
    return levels


def parse_devices(text):
    """Transistor instances and fin counts from the output of 'show all : nfin'."""
    devices = {}
    names = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names = words[1:]
        elif words[0] == "nfin" and names is not None:
            if len(words) - 1 != len(names):
                raise spice.SimulationError(f"fin row does not match its devices: {line.strip()!r}")
            for name, value in zip(names, words[1:]):
                if name.startswith("n."):
                    try:
                        devices[name] = float(value)
                    except ValueError:
                        raise spice.SimulationError(f"device {name} has fin count {value!r}") from None
            names = None
    if not devices:
        raise spice.SimulationError("no transistor instances were listed")
    if any(nfin < 1 for nfin in devices.values()):
        raise spice.SimulationError("a transistor lists fewer than one fin")
    return devices


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def draw_shifts(devices, seed, sigma=SIGMA_ONE_FIN):
    """Threshold shift of each device, sigma / sqrt(nfin), drawn in name order."""
    generator = np.random.default_rng(seed)
    names = sorted(devices)
    normal = generator.standard_normal(len(names))
    return {name: sigma * z / math.sqrt(devices[name]) for name, z in zip(names, normal)}


def one_fin_rms(shift_sets, devices):
    """RMS of the drawn shifts referred to one fin, over every device and sample."""
    values = [shift * math.sqrt(devices[name]) for shifts in shift_sets for name, shift in shifts.items()]
    if not values:
        raise ValueError("no shifts were drawn")
    return float(np.sqrt(np.mean(np.square(values))))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def inl_lsb(levels):
    """INL of a rising 32-code transfer against its end-point line, in LSB."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,) or not np.all(np.isfinite(levels)):
        raise ValueError(f"expected {CODES} finite levels")
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError("levels do not rise from code 0 to code 31")
    return (levels - levels[0]) / lsb - np.arange(CODES)


def line_residual_lsb(reference, measured):
    """Largest distance of measured levels from their best line against reference levels, in LSB.

    The line takes out gain and offset. The LSB is the line's own, so it is
    the measured transfer's. A falling line means swapped sides and fails.
    """
    reference = np.asarray(reference, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if reference.shape != (CODES,) or measured.shape != (CODES,):
        raise ValueError(f"expected {CODES} levels on each side")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(measured))):
        raise ValueError("levels are not finite")
    lsb = (reference[-1] - reference[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError("reference levels do not rise from code 0 to code 31")
    gain, offset = np.polyfit(reference, measured, 1)
    if gain <= 0:
        raise ValueError(f"measured levels fall against the reference (gain {gain:.3g})")
    return float(np.max(np.abs(measured - (gain * reference + offset))) / (gain * lsb))


def dc_clocked_lsb(dc_differential, clocked):
    """Worst residual over the quarters of the clocked levels against each quarter's DC levels."""
    return max(line_residual_lsb(dc_differential[quarter], clocked) for quarter in range(QUARTERS))


def trim_codes(levels):
    """The four codes that the trim picks from 32 measured levels."""
    codes, _ = rlm.best_codes(list(levels))
    return tuple(int(code) for code in codes)


def trimmed_rlm(differential):
    """RLM after trim: codes chosen on the quarter mean, judged on the worst quarter."""
    codes = trim_codes(differential.mean(axis=0))
    ratios = [float(rlm.rlm(list(differential[quarter, list(codes)]))) for quarter in range(QUARTERS)]
    return min(ratios), codes


def figures(nominal_levels, samples, devices, gm_per_i):
    nominal_inl = max(np.max(np.abs(inl_lsb(nominal_levels[q, :, 0] - nominal_levels[q, :, 1])))
                      for q in range(QUARTERS))
    inl = [max(np.max(np.abs(inl_lsb(s.differential[q]))) for q in range(QUARTERS)) for s in samples]
    return {
        "inl_max_lsb": max(inl),
        "inl_nominal_lsb": nominal_inl,
        "samples": len(samples),
        "vt_sigma_mv": one_fin_rms([s.shifts for s in samples], devices) * 1e3,
        "unit_gm_per_i": gm_per_i,
    }


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def unit_source(netlist_text):
    """Name of the cml_mux device whose gate is vbn (the current source)."""
    found = [words[0] for words in cml_mux_devices(netlist_text)
             if words[0].startswith("n") and words[2] == "vbn"]
    if len(found) != 1:
        raise spice.SimulationError(f"expected one current source on vbn in cml_mux, found {found}")
    return found[0]


def run_sweep(includes, folder, name, full_scale_code, control):
    stale = Path(folder) / LEVEL_FILE
    if stale.exists():
        stale.unlink()
    return spice.run(deck(includes, control, full_scale_code), folder, name)


def nominal(includes, folder, full_scale_code, source):
    """Levels without mismatch, the device list and the unit source gm/I at code 31."""
    # ngspice writes its convergence notes unbuffered to stderr, and they can
    # split a buffered stdout line, so the device list is printed last.
    gm, ids = f"@n.x1.{source}[gm]", f"@n.x1.{source}[ids]"
    control = level_control(saves=(gm, ids), report=["show all : nfin"])
    result = run_sweep(includes, folder, "nominal", full_scale_code, control)
    levels, values = read_levels(folder, extra=(gm, ids))
    devices = parse_devices(result.text)
    gm_per_i = float(values[gm][0, CODES - 1] / abs(values[ids][0, CODES - 1]))
    if not math.isfinite(gm_per_i) or gm_per_i <= 0:
        raise spice.SimulationError(f"unit source gm/I is {gm_per_i}")
    return levels, devices, gm_per_i


def sample(includes, folder, full_scale_code, devices, seed):
    shifts = draw_shifts(devices, seed)
    run_sweep(includes, folder, f"seed{seed:02d}", full_scale_code, level_control(shifts=shifts))
    return Sample(seed=seed, levels=read_levels(folder), shifts=shifts)


def clocked(includes, folder, full_scale_code):
    stale = Path(folder) / CLOCKED_FILE
    if stale.exists():
        stale.unlink()
    spice.run(deck(includes, clocked_control(), full_scale_code, clocked=True), folder, "clocked")
    return read_clocked(folder)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    run = runner.environment("build/dac")
    includes, folder = run.includes, run.folder
    corner = runner.variable("SIGNOFF_CORNER")
    netlist = run.netlist.read_text()
    check_held_nodes(netlist)

    # full-scale code by the logic's swing step, as the model takes it
    ladder = blocks.ladder_span(folder / "ladder", includes)
    offset = blocks.comparator_offset(folder / "comparator", includes)
    step = blocks.swing_step(folder / "swing", includes, ladder, offset)
    code = step.code
    print(f"full_scale_code = {code}")
    if not step.set:
        raise CheckFailed(f"the swing step ended flagged at full-scale code {code} "
                          f"(answers {step.answers})")

    # levels at that code
    levels, devices, gm_per_i = nominal(includes, folder, code, unit_source(netlist))
    samples = [sample(includes, folder, code, devices, seed) for seed in SEEDS]
    for name, value in figures(levels, samples, devices, gm_per_i).items():
        print(f"{name} = {value:.4g}")

    # DC levels against levels with clocks running
    residual = None
    if corner in CLOCKED_SKIPPED:
        print(f"corner {corner}: the check of DC against clocked levels is not run", file=sys.stderr)
    else:
        residual = dc_clocked_lsb(levels[:, :, 0] - levels[:, :, 1], clocked(includes, folder, code))
        print(f"dc_clocked_lsb = {residual:.4g}")

    # ratio after trim
    ratios = []
    for item in samples:
        ratio, codes = trimmed_rlm(item.differential)
        ratios.append(ratio)
        print(f"seed {item.seed:2d}: codes {codes}, rlm {ratio:.4f}", file=sys.stderr)
    print(f"rlm_min = {min(ratios):.4g}")
    print(f"cpu_s = {cpu_seconds():.4g}")

    if residual is not None and residual > CLOCKED_MAX_LSB:
        raise CheckFailed(f"DC levels differ from clocked levels by {residual:.3f} LSB after gain "
                          f"and offset, more than {CLOCKED_MAX_LSB} LSB")


if __name__ == "__main__":
    sys.exit(runner.run("dac bench", main, (spice.SimulationError, CheckFailed, ValueError)))
