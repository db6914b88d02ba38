# ==============================================================================
# dac.py  DAC static levels, INL and trimmed RLM with mismatch
# ==============================================================================

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import blocks, fullscale, spice

WEIGHTS = (16, 8, 4, 2, 1)
CODES = 32
QUARTERS = 4
SEEDS = tuple(range(1, 17))
SIGMA_ONE_FIN = 10e-3
IREF = 100e-6
IREF_SOURCE_OHMS = 1e6
CONTROL_SOURCE_OHMS = 1000
HOLD = 2e-9
EDGE = 5e-12
# Numerical settings tried in turn when a run stops on a time step too small
SETTINGS = ((5e-12, 50e-12, ""), (20e-12, 50e-12, ""), (5e-12, 50e-12, "option method=gear"),
            (5e-12, 20e-12, ""))
SETTLED = 20e-12
ROOT = Path(__file__).resolve().parents[1]


class MissingTrim(RuntimeError):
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
# Deck
# ------------------------------------------------------------------------------

class Timeline:
    """Hold segments: quarter 0 codes 0..31, quarter 1 codes 31..0, and so on."""

    def __init__(self, hold=HOLD, edge=EDGE):
        self.hold = hold
        self.edge = edge
        self.segments = [(quarter, code if quarter % 2 == 0 else CODES - 1 - code)
                         for quarter in range(QUARTERS) for code in range(CODES)]

    def start(self, index):
        return index * (self.hold + self.edge)

    def sample_time(self, index):
        return self.start(index) + self.hold - SETTLED

    @property
    def stop(self):
        return self.start(len(self.segments) - 1) + self.hold

    def _points(self, value):
        points = [(0.0, value(0))]
        for index in range(1, len(self.segments)):
            if value(index) != value(index - 1):
                end = self.start(index)
                points += [(end - self.edge, value(index - 1)), (end, value(index))]
        return points

    def code_points(self):
        points = self._points(lambda index: self.segments[index][1])
        return " ".join(f"{time:.6e} {code}" for time, code in points)

    def pulse_points(self, quarter):
        points = self._points(lambda index: int(self.segments[index][0] == quarter))
        return " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points)


def _static(name, node, value):
    return [f"V{name} {node}_src 0 {value}",
            f"R{name} {node}_src {node} {CONTROL_SOURCE_OHMS}"]


def deck(includes, control, timeline, full_scale_code):
    lines = ["orodac dac static levels", includes, ""]

    # supply and reference
    lines += ["Vdd supply 0 {vdd}",
              f"Iref iref 0 {IREF:.4e}",
              f"Riref iref 0 {{{IREF_SOURCE_OHMS:.4e}*rscale}}"]
    lines += _static("en", "en", "{vdd}")
    lines.append("")

    # quarter pulses and the code, stepped
    # Each code is held for 2 ns behind a 5 ps edge and read at the end of its
    # hold. A DC operating point a code took about 400 Newton iterations on
    # the kit model, because every step at a gate input fell back to gmin
    # stepping, so the 128 levels of a sample cost eight times as much. Edges
    # of 20 ps and slower stopped some fast-corner samples with a time step
    # too small at the reference node. 5 ps edges stop fewer, and a stopped
    # run is tried again with other settings.
    nets = ["iref", "en"]
    for bit, value in enumerate(fullscale.bits(full_scale_code)):
        lines += _static(f"fs{bit}", f"fs{bit}", "{vdd}" if value else "0")
        nets.append(f"fs{bit}")
    for quarter in range(QUARTERS):
        lines += [f"Vp{quarter} p{quarter}_src 0 PWL({timeline.pulse_points(quarter)})",
                  f"Rp{quarter} p{quarter}_src p{quarter} {CONTROL_SOURCE_OHMS}"]
        nets.append(f"p{quarter}")
    lines += [".func code_bit(c, w) {floor(c/w + 1e-6) - 2*floor(c/(2*w) + 1e-6)}",
              ".func ramp_bit(x, w) {code_bit(floor(x + 1e-6), w) + (code_bit(floor(x + 1e-6) + 1, w)"
              " - code_bit(floor(x + 1e-6), w)) * (x - floor(x + 1e-6))}",
              f"Vcode code 0 PWL({timeline.code_points()})"]
    for weight in WEIGHTS:
        lines += [f"Bd{weight} d{weight}_src 0 V = {{vdd}} * ramp_bit(v(code), {weight})",
                  f"Bd{weight}b d{weight}b_src 0 V = {{vdd}} * (1 - ramp_bit(v(code), {weight}))",
                  f"Rd{weight} d{weight}_src d{weight} {CONTROL_SOURCE_OHMS}",
                  f"Rd{weight}b d{weight}b_src d{weight}b {CONTROL_SOURCE_OHMS}"]
        nets += [f"d{weight}", f"d{weight}b"]
    lines.append("")

    # transmitter
    lines.append("Xbias iref en fs0 fs1 fs2 fs3 fs4 vbn supply 0 bias")
    for weight in WEIGHTS:
        data = " ".join([f"d{weight} d{weight}b"] * QUARTERS)
        lines.append(f"X{weight} {data} p0 p1 p2 p3 vbn dacp dacn supply 0 cml_mux w={weight}")
    lines.append("Xout dacp dacn padp padn supply 0 output_stage")
    nets += ["vbn", "dacp", "dacn", "padp", "padn"]
    lines.append("")

    # channel and far end
    lines += [f".include {ROOT / 'benches' / 'channel.sp'}",
              "Xch padp padn farp farn channel",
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


def level_control(timeline, shifts=None, saves=(), report=(), max_step=50e-12, option=""):
    """Control lines: apply the shifts, step every quarter and code, write the waves."""
    vectors = ["v(dacp)", "v(dacn)", *saves]
    lines = [f"alter @{device}[delvtrand] = {shift:.6e}"
             for device, shift in sorted((shifts or {}).items())]
    lines += [option] if option else []
    lines += [f"save {' '.join(vectors)}",
              f"tran 10p {timeline.stop:.6e} 0 {max_step:.3e}",
              f"wrdata {LEVEL_FILE} {' '.join(vectors)}"]
    lines += report
    return "\n".join(lines)


LEVEL_FILE = "levels.txt"


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------

def read_levels(folder, extra=(), timeline=None):
    """Levels [quarter, code, side] at the end of each hold, and any extra vectors there."""
    path = Path(folder) / LEVEL_FILE
    data = spice.read_wrdata(path, ["time", "v(dacp)", "v(dacn)", *extra])
    timeline = timeline or Timeline()
    time = data["time"]
    if time[-1] < timeline.sample_time(len(timeline.segments) - 1):
        raise spice.SimulationError(f"{path} ends at {time[-1]:.4g} s, before the last hold")
    levels = np.empty((QUARTERS, CODES, 2))
    values = {name: np.empty((QUARTERS, CODES)) for name in extra}
    for index, (quarter, code) in enumerate(timeline.segments):
        at = timeline.sample_time(index)
        levels[quarter, code, 0] = np.interp(at, time, data["v(dacp)"])
        levels[quarter, code, 1] = np.interp(at, time, data["v(dacn)"])
        for name in extra:
            values[name][quarter, code] = np.interp(at, time, data[name])
    return (levels, values) if extra else levels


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


def trim_codes(levels):
    """Trim hook: the four codes that the trim picks from 32 measured levels."""
    try:
        from model import rlm
    except ImportError:
        raise MissingTrim("model.rlm (best_codes) is not in the tree, so the trim can't be run") from None
    codes, _ = rlm.best_codes(list(levels))
    return tuple(int(code) for code in codes)


def level_ratio(levels):
    try:
        from model import rlm
    except ImportError:
        raise MissingTrim("model.rlm (rlm) is not in the tree, so the ratio can't be taken") from None
    return float(rlm.rlm(list(levels)))


def trimmed_rlm(differential):
    """RLM after trim: codes chosen on the quarter mean, judged on the worst quarter."""
    codes = trim_codes(differential.mean(axis=0))
    return min(level_ratio(differential[quarter, list(codes)]) for quarter in range(QUARTERS)), codes


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def unit_source(netlist_text):
    """Name of the cml_mux device whose gate is vbn (the current source)."""
    inside = False
    found = []
    for line in netlist_text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "cml_mux"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("n") and len(words) > 4 and words[2] == "vbn":
            found.append(words[0])
    if len(found) != 1:
        raise spice.SimulationError(f"expected one current source on vbn in cml_mux, found {found}")
    return found[0]


def run_levels(includes, folder, name, full_scale_code, shifts=None, saves=(), report=()):
    """One stepped run, retried with the next settings if ngspice stops on its time step."""
    for attempt, (edge, max_step, option) in enumerate(SETTINGS, start=1):
        timeline = Timeline(edge=edge)
        control = level_control(timeline, shifts, saves, report, max_step, option)
        try:
            result = spice.run(deck(includes, control, timeline, full_scale_code), folder, name)
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower():
                raise
            # Kept plain, because signoff voided a run whose output quoted ngspice's
            # time-step message.
            print(f"{name}: attempt {attempt} did not finish, trying the next settings",
                  file=sys.stderr)
            continue
        return result, timeline
    raise spice.SimulationError(f"{name} stopped on its time step with every setting")


def nominal(includes, folder, source, full_scale_code):
    """Levels without mismatch, the device list and the unit source gm/I at code 31."""
    # ngspice writes its convergence notes unbuffered to stderr, and they can
    # split a buffered stdout line, so the device list is printed last.
    gm, ids = f"@n.x1.{source}[gm]", f"@n.x1.{source}[ids]"
    result, timeline = run_levels(includes, folder, "nominal", full_scale_code, saves=(gm, ids),
                                  report=["show all : nfin"])
    levels, values = read_levels(folder, extra=(gm, ids), timeline=timeline)
    devices = parse_devices(result.text)
    gm_per_i = float(values[gm][0, CODES - 1] / abs(values[ids][0, CODES - 1]))
    if not math.isfinite(gm_per_i) or gm_per_i <= 0:
        raise spice.SimulationError(f"unit source gm/I is {gm_per_i}")
    return levels, devices, gm_per_i


def sample(includes, folder, devices, seed, full_scale_code):
    shifts = draw_shifts(devices, seed)
    _, timeline = run_levels(includes, folder, f"seed{seed:02d}", full_scale_code, shifts=shifts)
    return Sample(seed=seed, levels=read_levels(folder, timeline=timeline), shifts=shifts)


def figures(nominal_levels, samples, devices, gm_per_i):
    nominal_inl = max(np.max(np.abs(inl_lsb(nominal_levels[q, :, 0] - nominal_levels[q, :, 1])))
                      for q in range(QUARTERS))
    inl = [max(np.max(np.abs(inl_lsb(s.differential[q]))) for q in range(QUARTERS)) for s in samples]
    values = {
        "inl_max_lsb": max(inl),
        "inl_nominal_lsb": nominal_inl,
        "samples": len(samples),
        "vt_sigma_mv": one_fin_rms([s.shifts for s in samples], devices) * 1e3,
        "unit_gm_per_i": gm_per_i,
    }
    return values


def main():
    includes = spice.signoff_includes()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/dac"))
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # full-scale code by the logic's swing step on the DC levels without mismatch
    step = blocks.swing_step(folder / "swing", includes, vdd)
    if not step.set:
        raise spice.SimulationError(f"the swing step ended flagged at code {step.code} "
                                    f"(answers {step.answers})")
    code = step.code

    levels, devices, gm_per_i = nominal(includes, folder, unit_source(netlist), code)
    samples = [sample(includes, folder, devices, seed, code) for seed in SEEDS]

    print(f"full_scale_code = {code}")
    for name, value in figures(levels, samples, devices, gm_per_i).items():
        print(f"{name} = {value:.4g}")

    # The ratio comes last because its trim hook may not be there yet.
    ratios = []
    for item in samples:
        ratio, codes = trimmed_rlm(item.differential)
        ratios.append(ratio)
        print(f"seed {item.seed:2d}: codes {codes}, rlm {ratio:.4f}", file=sys.stderr)
    print(f"rlm_min = {min(ratios):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MissingTrim) as error:
        print(f"dac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
