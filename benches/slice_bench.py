# ==============================================================================
# slice_bench.py  bench deck around the transistor slice
# ==============================================================================

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import fullscale, spice

ROOT = Path(__file__).resolve().parents[1]

WEIGHTS = (16, 8, 4, 2, 1)
CLOCK_PERIOD = 160e-12
LOAD_PERIOD = 640e-12
UI = 40e-12
BASE_VECTORS = ("v(farp)", "v(farn)", "v(padp)", "v(padn)", "i(vdd)")

CLOCK_START = 100e-12
RESET_RELEASE = 200e-12
SOURCE_EDGE = 25e-12          # 0-100%, about 15 ps 20-80%
CLOCK_SOURCE_OHMS = 100
DATA_SOURCE_OHMS = 100
CONTROL_SOURCE_OHMS = 1000
IREF = 100e-6
IREF_SOURCE_OHMS = 1e6
TAP_BITS = 8
TRIM_CONTROLS = ("comp_en", "sense_sel", "swap", "comp_clock")
FULL_SCALE_PINS = tuple(f"fs{bit}" for bit in range(5))
LOGIC_CLOCKS = ("word_clk", "lclk", "bank_ck0", "bank_ck180")


# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

@dataclass
class BenchSettings:
    stop: float
    full_scale_code: int
    phase: int = 2
    latched: tuple = (0, 0, 0, 0)
    # launch[(weight, stream, input)] = list of (time, level 0/1) steps
    launch: dict = field(default_factory=dict)
    probes: tuple = ()
    max_step: float = 1e-12
    initial: dict = field(default_factory=dict)
    # trim path: ladder tap code, and (time, level 0/1) steps of its controls
    tap: int = 0
    trim: dict = field(default_factory=dict)


def launch_pin(weight, stream, port):
    return f"a{weight}_{stream}{port}"


def slice_ports():
    ports = ["cki_p", "cki_n", "ckq_p", "ckq_n", "iref", "en", *FULL_SCALE_PINS,
             "rst_n", "s0", "s1", "lat0", "lat1", "lat2", "lat3"]
    ports += [launch_pin(w, k, j) for w in WEIGHTS for k in range(4) for j in range(4)]
    ports += ["padp", "padn", "rb0", "rb1", "rb2", "rb3", *LOGIC_CLOCKS]
    ports += [f"tap{bit}" for bit in range(TAP_BITS)] + list(TRIM_CONTROLS) + ["decision"]
    ports += ["supply", "0"]
    return ports


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def _clock_source(name, node, delay):
    high = CLOCK_PERIOD / 2 - SOURCE_EDGE
    return [
        f"V{name} {node}_src 0 PULSE(0 {{vdd}} {delay:.4e} {SOURCE_EDGE:.4e} "
        f"{SOURCE_EDGE:.4e} {high:.4e} {CLOCK_PERIOD:.4e})",
        f"R{name} {node}_src {node} {CLOCK_SOURCE_OHMS}",
    ]


def _pwl(steps, edge=SOURCE_EDGE, initial=0):
    """PWL points in units of vdd for (time, level) steps, from an initial level."""
    points = [(0.0, initial)]
    level = initial
    for time, value in steps:
        if value == level:
            continue
        start = max(time, points[-1][0] + 1e-15)
        points.append((start, level))
        points.append((start + edge, value))
        level = value
    return " ".join(f"{t:.5e} {{{v}*vdd}}" for t, v in points)


def _static(name, node, level):
    value = "{vdd}" if level else "0"
    return [f"V{name} {node}_src 0 {value}",
            f"R{name} {node}_src {node} {CONTROL_SOURCE_OHMS}"]


def _full_scale(code):
    """Static sources of fs0..fs4 for a full-scale code."""
    lines = []
    for pin, level in zip(FULL_SCALE_PINS, fullscale.bits(code)):
        lines += _static(pin, pin, level)
    return lines


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(settings, includes, title="orodac slice bench"):
    lines = [title,
             includes,
             f".include {ROOT / 'circuits' / 'slice.sp'}",
             f".include {ROOT / 'benches' / 'channel.sp'}",
             ""]
    bench_nets = []

    # supply
    # ngspice's parameter expansion turned a node named vdd on the long slice
    # line into a node of its own, so the supply node has another name.
    lines += ["Vdd supply 0 {vdd}", ""]

    # quadrature clocks
    lines += _clock_source("ckip", "cki_p", CLOCK_START)
    lines += _clock_source("ckin", "cki_n", CLOCK_START + CLOCK_PERIOD / 2)
    lines += _clock_source("ckqp", "ckq_p", CLOCK_START + CLOCK_PERIOD / 4)
    lines += _clock_source("ckqn", "ckq_n", CLOCK_START + 3 * CLOCK_PERIOD / 4)
    bench_nets += ["cki_p", "cki_n", "ckq_p", "ckq_n"]
    lines.append("")

    # reference current and controls
    lines += [f"Iref iref 0 {IREF:.4e}", f"Riref iref 0 {IREF_SOURCE_OHMS:.4e}"]
    lines += _static("en", "en", 1)
    lines += _full_scale(settings.full_scale_code)
    lines += [f"Vrst rst_n_src 0 PWL({_pwl([(RESET_RELEASE, 1)])})",
              f"Rrst rst_n_src rst_n {CONTROL_SOURCE_OHMS}"]
    lines += _static("s0", "s0", settings.phase & 1)
    lines += _static("s1", "s1", settings.phase >> 1 & 1)
    for stream, level in enumerate(settings.latched):
        lines += _static(f"lat{stream}", f"lat{stream}", level)
    bench_nets += ["iref", "en", *FULL_SCALE_PINS, "rst_n", "s0", "s1",
                   "lat0", "lat1", "lat2", "lat3"]
    lines.append("")

    # trim path, idle in mission mode
    if not 0 <= settings.tap < 1 << TAP_BITS:
        raise ValueError(f"ladder tap {settings.tap} is outside 0..{(1 << TAP_BITS) - 1}")
    unknown = set(settings.trim) - set(TRIM_CONTROLS)
    if unknown:
        raise ValueError(f"unknown trim controls {sorted(unknown)}")
    for bit in range(TAP_BITS):
        lines += _static(f"tap{bit}", f"tap{bit}", settings.tap >> bit & 1)
    # a step at time zero sets the level the run starts from
    for control in TRIM_CONTROLS:
        steps = list(settings.trim.get(control, []))
        initial = 0
        if steps and steps[0][0] == 0:
            initial = steps.pop(0)[1]
        lines += [f"V{control} {control}_src 0 PWL({_pwl(steps, initial=initial)})",
                  f"R{control} {control}_src {control} {CONTROL_SOURCE_OHMS}"]
    bench_nets += [f"tap{bit}" for bit in range(TAP_BITS)] + list(TRIM_CONTROLS)
    lines.append("")

    # launch bits
    for weight in WEIGHTS:
        for stream in range(4):
            for port in range(4):
                pin = launch_pin(weight, stream, port)
                steps = settings.launch.get((weight, stream, port), [])
                lines += [f"Va{pin} {pin}_src 0 PWL({_pwl(steps)})",
                          f"Ra{pin} {pin}_src {pin} {DATA_SOURCE_OHMS}"]
                bench_nets.append(pin)
    lines.append("")

    # slice, channel and far end
    lines.append("Xs " + " ".join(slice_ports()) + " slice")
    lines += ["Xch padp padn farp farn channel",
              "Rfarp farp vfar {50*rscale}",
              "Rfarn farn vfar {50*rscale}",
              "Cfarp farp 0 {150f*cscale}",
              "Cfarn farn 0 {150f*cscale}",
              "Vfar vfar 0 {0.7 + 0}",
              "Cdecision decision 0 {0.5f*cscale}"]
    lines += [f"Croot_{clock} {clock} 0 {{10f*cscale}}" for clock in LOGIC_CLOCKS]
    bench_nets += ["padp", "padn", "farp", "farn", *LOGIC_CLOCKS, "rb0", "rb1", "rb2", "rb3",
                   "decision"]
    lines.append("")

    # wire loads
    for net in bench_nets:
        lines.append(f"Cw_{net} {net} 0 {{cwire*cscale}}")
    lines.append("")

    # start-up
    # The dynamic nodes of the TSPC flops leave the whole slice without a DC
    # solution, so the run starts from uic with the bias nodes set from their
    # own operating point (the vbn filter would take 10 ns to settle).
    if settings.initial:
        values = [f"v({node})={value:.6f}" for node, value in settings.initial.items()]
        for start in range(0, len(values), 8):
            lines.append(".ic " + " ".join(values[start:start + 8]))
        lines.append("")

    # analysis
    vectors = list(BASE_VECTORS) + list(settings.probes)
    save = " ".join(_save_name(v) for v in vectors)
    # KLU is several times faster than the default solver on the kit flops'
    # extracted parasitics. It is used only because the run skips the
    # operating point, which can fail under KLU.
    lines += [".option klu", ""]
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              f"save {save}",
              f"tran 0.5p {settings.stop:.4e} 0 {settings.max_step:.3e} uic",
              "wrdata waves.txt " + " ".join(vectors),
              'echo "orodac_done"',
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", vectors


def bias_point(includes, folder, full_scale_code):
    """Operating point of the bias block alone with the bench reference current.

    The .ic values cover vbn, its filter input and iref, so that the slice
    starts with its current sources at the full-scale code's current.
    """
    lines = ["orodac bias operating point",
             includes,
             "Vdd supply 0 {vdd}",
             f"Iref iref 0 {IREF:.4e}",
             f"Riref iref 0 {IREF_SOURCE_OHMS:.4e}",
             "Ven en 0 {vdd}",
             *_full_scale(full_scale_code),
             "Xbias iref en " + " ".join(FULL_SCALE_PINS) + " vbn supply 0 bias",
             ".control",
             "op",
             "print v(vbn) v(xbias.mir) v(iref)",
             'echo "orodac_done"',
             "quit",
             ".endc",
             ".end"]
    result = spice.run("\n".join(lines) + "\n", folder, "bias_point")
    names = {"v(vbn)": "xs.vbn", "v(xbias.mir)": "xs.xbias.mir", "v(iref)": "iref"}
    values = {}
    for line in result.text.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] in names:
            values[names[words[0]]] = float(words[1])
    if set(values) != set(names.values()):
        raise spice.SimulationError(f"bias operating point not found in {result.log}")
    return values


def _save_name(vector):
    if vector.startswith("i(") and vector.endswith(")"):
        return vector[2:-1] + "#branch"
    if vector.startswith("v(") and vector.endswith(")"):
        return vector[2:-1]
    return vector


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def both_crossings(time, value, level):
    rise = crossings(time, value, level, True)
    fall = crossings(time, value, level, False)
    return np.sort(np.concatenate([rise, fall]))
