# ==============================================================================
# model_bench.py  block runs, link model and its figures at one corner
# ==============================================================================

import argparse
import json
import os
import resource
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from benches import runner
from model import blocks, channel, fullscale, link, pam4, spice, stateye
from model.presets import PRESETS

ROOT = Path(__file__).resolve().parents[1]
PARAMS_DIR = ROOT / "model" / "params"

SYMBOLS      = 127
IREF_NOMINAL = blocks.IREF
LADDER_TAPS  = 256
PARAM_KEYS   = ("generator", "corner", "vdd", "temp", "iref_nominal_a", "full_scale_code",
                "full_scale_steps", "swing_readings_v", "x_v",
                "levels_v", "pad_levels_v", "ladder", "comparator_offset_v", "rank1", "delays_ps",
                "readback_window", "readback_pass_mask", "pulse", "ffe_preset")


class MissingBlocks(blocks.BlockError):
    """Block results that another bench has not provided yet."""

    def __init__(self, messages, figures, params):
        super().__init__("; ".join(messages))
        self.figures = figures
        self.params = params


# ------------------------------------------------------------------------------
# Corner settings
# ------------------------------------------------------------------------------

def corner_scale(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise blocks.BlockError(f"SIGNOFF_{name.upper()} is not set")
    try:
        return float(value)
    except ValueError:
        raise blocks.BlockError(f"SIGNOFF_{name.upper()} = {value!r} is not a number") from None


def swing(positive, negative):
    """Differential step from code 0 to code 31."""
    return (positive[-1] - negative[-1]) - (positive[0] - negative[0])


def swing_readings(readings):
    """[code, outn at 15, outn at 31] of the swing step's readings, the last of each code."""
    last = {code: (low, high) for code, low, high in readings}
    return [[code, *last[code]] for code in sorted(last)]


def full_scale_steps(readings, vdd):
    """outn's step from code 15 to 31 in ladder steps at each full-scale code read.

    The last reading of a code is kept. The plant follows these points when
    it moves the levels to another full-scale code.
    """
    steps = {}
    for code, low, high in readings:
        steps[code] = round((low - high) / (vdd * fullscale.LADDER_STEP_FRACTION), 4)
    return [[code, steps[code]] for code in sorted(steps)]


def _cpu_seconds(who=resource.RUSAGE_SELF):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Block runs side by side
# ------------------------------------------------------------------------------
# Every ngspice run is a child process with its own folder and .spiceinit, so
# a thread of the pool only waits for it. RUSAGE_CHILDREN counts a child once
# it has been waited for, so the CPU of the block runs is read after the pool
# has finished every run. It cannot be split between runs that overlap.

WORKERS_VARIABLE = "ORODAC_BLOCK_WORKERS"

# The clock path takes about 400 s and every other run together about 280 s,
# so two runs at once finish as soon as four would. CI runs up to four lanes
# and three model benches at a time on 8 cores.
DEFAULT_WORKERS = 2


def block_workers(workers=None):
    """Number of block runs at once, from the argument or ORODAC_BLOCK_WORKERS."""
    if workers is None:
        value = os.environ.get(WORKERS_VARIABLE, str(DEFAULT_WORKERS))
        try:
            workers = int(value)
        except ValueError:
            raise blocks.BlockError(f"{WORKERS_VARIABLE} = {value!r} is not a whole number") from None
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise blocks.BlockError(f"block runs at once must be a positive integer, got {workers!r}")
    return workers


class BlockRunError(blocks.BlockError):
    pass


class SkippedRun(BlockRunError):
    """A queued run that did not start because another had failed."""


class BlockRuns:
    """Named block runs in a thread pool.

    A run that fails stops the others. Queued runs are cancelled, running
    ones are waited for, and the failure is raised with the run's name. A
    MissingFunction reaches the caller only through result(), because the
    model goes on without that block.
    """

    def __init__(self, workers):
        self.workers = block_workers(workers)
        self.wall = {}
        self._pool = ThreadPoolExecutor(self.workers, thread_name_prefix="block")
        self._runs = {}
        self._stopped = threading.Event()

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if error is not None:
            self._stopped.set()
        self._pool.shutdown(wait=True, cancel_futures=error is not None)
        if error is None:
            self._raise_failure()
        return False

    def submit(self, name, function, *args):
        if name in self._runs:
            raise ValueError(f"block run {name!r} was submitted twice")

        # A worker can take the next queued run before the failure reaches
        # the caller, so the stop is set from the failing thread itself.
        def timed():
            if self._stopped.is_set():
                raise SkippedRun(f"block run {name} was not started")
            start = time.monotonic()
            try:
                return function(*args)
            except blocks.MissingFunction:
                raise
            except BaseException:
                self._stopped.set()
                raise
            finally:
                self.wall[name] = time.monotonic() - start

        self._runs[name] = self._pool.submit(timed)

    def result(self, name):
        """Value of one run, once it is done and no other run has failed."""
        future = self._runs[name]
        while True:
            self._raise_failure()
            if future.done():
                return future.result()
            pending = [run for run in self._runs.values() if not run.done()]
            wait(pending, return_when=FIRST_COMPLETED)

    def _raise_failure(self):
        failures = []
        for name, future in self._runs.items():
            if not future.done() or future.cancelled():
                continue
            error = future.exception()
            if error is not None and not isinstance(error, blocks.MissingFunction):
                failures.append((isinstance(error, SkippedRun), name, error))
        if failures:
            self._stopped.set()
            self._pool.shutdown(wait=True, cancel_futures=True)
            _, name, error = min(failures, key=lambda failure: failure[0])
            raise BlockRunError(f"block run {name} failed: {error}") from error


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------

@dataclass
class ModelRun:
    figures: dict
    params: dict
    timing: object            # ClockTiming of benches.clock_path, None when it is missing


def run_model(folder, includes, vdd, corner, **options):
    """Figures and parameter file's contents of run_corner()."""
    run = run_corner(folder, includes, vdd, corner, **options)
    return run.figures, run.params


def run_corner(folder, includes, vdd, corner, level_codes=pam4.LEVEL_CODES, timing=None,
               rscale=None, cscale=None, temp=None, generator=None, workers=None,
               clock_path=True):
    """Block runs at one corner, then the link model.

    timing, a ClockTiming of benches.clock_path, saves the clock-path run
    when the caller has one, and clock_path False leaves it out, with the
    parameters' rank1 and delays_ps then empty. With the clock path the
    walking one is read back at every phase on its timing, which gives the
    window that training expects at each phase and the transistor
    readback's pass mask. A block result that another
    bench does not provide yet raises MissingBlocks, which carries
    everything else.
    """
    folder = Path(folder)
    wall_start = time.monotonic()
    own_start = _cpu_seconds()
    children_start = _cpu_seconds(resource.RUSAGE_CHILDREN)
    rscale = corner_scale("rscale") if rscale is None else rscale
    cscale = corner_scale("cscale") if cscale is None else cscale

    with BlockRuns(workers) as runs:
        # runs that need nothing, the longest first; the swing step counts its
        # readings on the ladder with the comparator's offset, so those go next
        if timing is None and clock_path:
            runs.submit("clock_path", blocks.clock_timing, folder / "clock_path", includes, vdd)
        runs.submit("ladder", blocks.ladder_span, folder / "ladder", includes)
        runs.submit("comparator", blocks.comparator_offset, folder / "comparator", includes)
        runs.submit("channel", channel.sdd_from_ngspice, folder / "channel",
                    blocks.CHANNEL_POINTS, blocks.CHANNEL_STEP)
        runs.submit("swing", blocks.swing_step, folder / "swing", includes,
                    runs.result("ladder"), runs.result("comparator"))

        # DAC and output network at the trimmed full-scale code
        step = runs.result("swing")
        code = step.code
        runs.submit("pulse", blocks.pulse_response, folder / "pulse", includes, vdd, code)
        runs.submit("zout", blocks.output_impedance, folder / "zout", includes, code)
        runs.submit("levels", blocks.levels_running, folder / "levels", includes, code)

        # rank 1's setup time, and the walking one read back at every phase
        # on the clock path's timing
        read_back = False
        if clock_path:
            runs.submit("rank1_setup", blocks.rank1_setup, folder / "rank1_setup", includes)
            try:
                clocks = timing if timing is not None else runs.result("clock_path")
            except blocks.MissingFunction:
                clocks = None
            if clocks is not None:
                runs.submit("readback", blocks.clock_readback, folder / "readback", includes,
                            vdd, clocks)
                read_back = True
        pad = runs.result("pulse")
        f_out, z_out = runs.result("zout")
        running = runs.result("levels")
        levels = running.levels
        network = runs.result("channel")

        # far-end pulse of one code unit, while the other runs finish
        model_start = _cpu_seconds(resource.RUSAGE_THREAD)

        def far_end(f):
            return link.far_end_impedance(f, rscale, cscale)

        pulses = link.cascade(pad.t, pad.v / pam4.CODE_MAX, network, f_out, z_out, far_end, far_end)
        scale = link.effective_codes(levels["dacp"] - levels["dacn"])

        # FFE preset, statistical eye and replay
        preset, eye, _ = stateye.choose_preset(pulses.far, pulses.step, level_codes)
        taps = PRESETS[preset]
        replay = link.replay(pulses.far, pulses.step, pam4.prbs7_symbols(SYMBOLS), level_codes,
                             taps, scale)
        model_cpu = _cpu_seconds(resource.RUSAGE_THREAD) - model_start

        # blocks of other benches
        missing = []
        results = {}
        for name in ("clock_path", "rank1_setup", "readback", "comparator", "ladder"):
            if name == "clock_path" and (timing is not None or not clock_path):
                continue
            if name == "readback" and not read_back:
                continue
            if name == "rank1_setup" and not clock_path:
                continue
            try:
                results[name] = runs.result(name)
            except blocks.MissingFunction as error:
                missing.append(str(error))

    figures = {
        "eye_height_mv": replay.eye_height_v * 1e3,
        "eye_width_1e12_ui": eye.eye_width_ui,
        "eye_height_1e12_mv": eye.eye_height_v * 1e3,
        "replay_eye_width_ui": replay.eye_width_ui,
        "replay_symbol_errors": replay.symbol_errors,
        "symbols": replay.symbols,
        "ffe_preset": preset,
        "ffe_pre": taps[0],
        "ffe_main": taps[1],
        "ffe_post": taps[2],
        "full_scale_code": code,
        "swing_flag": int(not step.set),
        "pad_edge_ps": link.edge_20_80(pulses.pad, pulses.step) * 1e12,
        "far_edge_ps": link.edge_20_80(pulses.far, pulses.step) * 1e12,
        "ber_target": eye.ber,
        "noise_sigma_mv": eye.noise_sigma_v * 1e3,
        "rj_rms_ps": eye.rj_rms_s * 1e12,
        "dj_pp_ps": eye.dj_pp_s * 1e12,
        "dac_swing_vppd": swing(levels["dacp"], levels["dacn"]),
        "far_swing_vppd": swing(levels["farp"], levels["farn"]),
        "x_v": blocks.zero_current_level(levels),
        "pulse_data_margin_ps": pad.data_margin * 1e12,
        "level_gain_p": running.gains["dacp"],
        "level_gain_n": running.gains["dacn"],
        "clocked_shift_code31_mv": (levels["dacn"][-1] - running.dc["dacn"][-1]) * 1e3,
        "tail_dc_code31_v": running.dc["x16.tail"][-1],
        "tail_running_code31_v": running.clocked_ends["x16.tail"][-1],
    }
    for index, height in enumerate(replay.eye_heights_v):
        figures[f"eye{index}_height_mv"] = height * 1e3
    # outn from code 15 to 31 in ideal ladder steps and in the logic's half
    # taps, at code 15 and then at each answer
    for (_, low, high), answer, counted, name in zip(step.readings, step.answers, step.measured,
                                                     blocks.READING_NAMES):
        figures[f"swing_{name}_steps"] = (low - high) / (vdd * fullscale.LADDER_STEP_FRACTION)
        figures[f"swing_{name}_half_taps"] = counted
        figures[f"swing_{name}_code"] = answer

    params = {
        "generator": generator or (f"signoff sim signoff/orodac.toml model --corner {corner} "
                                   f"(benches/model_bench.py), kept by benches.model_bench --save"),
        "corner": corner,
        "vdd": vdd,
        "temp": temp,
        "iref_nominal_a": IREF_NOMINAL,
        "full_scale_code": code,
        "full_scale_steps": full_scale_steps(step.readings, vdd),
        "swing_readings_v": swing_readings(step.readings),
        "x_v": figures["x_v"],
        "levels_v": {"padp": levels["dacp"].tolist(), "padn": levels["dacn"].tolist()},
        "pad_levels_v": {"padp": levels["padp"].tolist(), "padn": levels["padn"].tolist()},
        "ladder": None,
        "comparator_offset_v": None,
        "rank1": None,
        "delays_ps": None,
        "readback_window": None,
        "readback_pass_mask": None,
        "pulse": {"dt_s": pulses.step, "code_units": 1,
                  "far_v": [float(f"{value:.6e}") for value in pulses.far]},
        "ffe_preset": preset,
    }

    timing = results.get("clock_path", timing)
    if timing is not None:
        try:
            params["rank1"], params["delays_ps"] = blocks.clock_tables(timing)
            if "rank1_setup" in results:
                params["rank1"]["setup_ps"] = results["rank1_setup"]
                figures["rank1_setup_ps"] = results["rank1_setup"]
            for name, value in params["delays_ps"].items():
                figures[f"delay_{name}_ps"] = value
        except blocks.MissingFunction as error:
            missing.append(str(error))
    if "readback" in results and timing is not None and "rank1_setup" in results:
        table = blocks.readback_table(results["readback"], timing, results["rank1_setup"])
        params["readback_window"] = table["window"]
        params["readback_pass_mask"] = table["pass_mask"]
        for s, window in enumerate(params["readback_window"]):
            figures[f"readback_window_s{s}"] = window
        figures["readback_pass_mask"] = params["readback_pass_mask"]
    if "comparator" in results:
        params["comparator_offset_v"] = results["comparator"]
        figures["comparator_offset_mv"] = results["comparator"] * 1e3
    if "ladder" in results:
        bottom, top = results["ladder"]
        params["ladder"] = {"bottom_v": bottom, "top_v": top, "taps": LADDER_TAPS}

    # cost, with every child waited for
    block_cpu = _cpu_seconds(resource.RUSAGE_CHILDREN) - children_start
    figures["cpu_block_runs_s"] = block_cpu
    figures["cpu_model_s"] = model_cpu
    figures["cpu_s"] = block_cpu + _cpu_seconds() - own_start
    figures["block_workers"] = runs.workers
    for name, seconds in sorted(runs.wall.items()):
        figures[f"wall_{name}_s"] = seconds
    figures["wall_s"] = time.monotonic() - wall_start
    if missing:
        raise MissingBlocks(missing, figures, params)
    return ModelRun(figures, params, timing)


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def write_params(params, path):
    """JSON with one line a key, so that a change shows against its key."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    entries = [f" {json.dumps(key)}: {json.dumps(value)}" for key, value in params.items()]
    path.write_text("{\n" + ",\n".join(entries) + "\n}\n")


def save_params(source):
    """Copy a finished run's parameters to model/params/<corner>.json."""
    source = Path(source)
    try:
        params = json.loads(source.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise blocks.BlockError(f"{source}: {error}") from None
    if not isinstance(params, dict) or list(params) != list(PARAM_KEYS):
        raise blocks.BlockError(f"{source} does not hold the model's parameter keys in order")
    empty = [key for key, value in params.items() if value is None]
    if empty:
        raise blocks.BlockError(f"{source} has no value for {', '.join(empty)}")
    target = PARAMS_DIR / f"{params['corner']}.json"
    write_params(params, target)
    return target


# ------------------------------------------------------------------------------
# Bench entry
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.model_bench")
    parser.add_argument("--save", type=Path, metavar="PARAMS_JSON",
                        help="copy a finished run's params.json to model/params/<corner>.json")
    parser.add_argument("--workers", type=int, metavar="N",
                        help=f"block runs at once (default ${WORKERS_VARIABLE} or {DEFAULT_WORKERS})")
    parser.add_argument("--clock-path", choices=("run", "skip"), default="run",
                        help="skip leaves out the clock-path run, whose delays no row of this "
                             "bench reads; its parameters then lack rank1 and delays_ps and "
                             "can't be saved")
    args = parser.parse_args(argv)
    if args.save:
        print(f"wrote {save_params(args.save)}")
        return 0

    run = runner.environment("build/model/run")
    try:
        figures, params = run_model(run.folder, run.includes, run.vdd, run.corner, temp=run.temp,
                                    workers=args.workers, clock_path=args.clock_path == "run")
    except MissingBlocks as error:
        runner.print_figures(error.figures, digits=6)
        write_params(error.params, run.folder / "params.json")
        raise
    runner.print_figures(figures, digits=6)
    write_params(params, run.folder / "params.json")
    return 0


if __name__ == "__main__":
    sys.exit(runner.run("model", main, (spice.SimulationError, ValueError, KeyError)))
