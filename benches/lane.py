# ==============================================================================
# lane.py  PRBS7 through the transistor slice, pads and channel
# ==============================================================================

import resource
import sys
import time
from pathlib import Path

import numpy as np

from benches import clock_path, logic_run, model_bench, runner
from benches import slice_bench as sb
from model import eye, fullscale, link, pam4, plant, spice
from model.presets import PRESETS

SYMBOLS = 127
SETTLE_SYMBOLS = 12
FIRST_VALID_LOAD = 1
EXTRA_PERIODS = 12
LATENCY_RANGE = (100e-12, 500e-12)
TAIL = 0.6e-9
BIT_RATE = 50e9


# ------------------------------------------------------------------------------
# Launch bits
# ------------------------------------------------------------------------------

def symbol_plan(timing, phase, first_period, periods):
    """Rank-1 samples mapped to windows and to the symbols that they send.

    Returns (period, stream, window, symbol index) for every sample in the run.
    """
    plan = []
    for period in range(first_period, first_period + periods):
        window = timing.window_of(timing.sample_time(period, phase))
        for stream in range(4):
            index = 4 * (period + clock_path.stream_offset(stream, phase)) + stream
            plan.append((period, stream, window, index))
    return plan


def lane_samples(timing, phase):
    """Rank-1 samples of the whole run, from the first load period on."""
    first_period = int(np.ceil((timing.ld0_first - timing.ck0_first) / sb.CLOCK_PERIOD))
    periods = int(np.ceil((SETTLE_SYMBOLS + SYMBOLS) / 4)) + EXTRA_PERIODS
    return symbol_plan(timing, phase, first_period, periods)


def vectors_needed(plan):
    """Launch vectors that cover every window the plan samples, from load period 0."""
    return max(window for _, _, window, _ in plan) // 4 + 1


def launch_steps(timing, vectors):
    """PWL steps of every launch pin from the logic's launch vectors.

    Vector m goes to load period m: inputs 2 and 3 are launched on ld0 of
    period m and inputs 0 and 1 on the ld180 before it, so each pin changes
    half a load period before its launch edge. Every pin takes the logic's
    bit as it is.
    """
    steps = {}
    for load, vector in enumerate(vectors):
        for port in range(4):
            launch_edge = timing.ld0(load) - (sb.LOAD_PERIOD / 2 if port < 2 else 0.0)
            change = launch_edge - sb.LOAD_PERIOD / 2
            for cell, weight in enumerate(sb.WEIGHTS):
                for stream in range(4):
                    bit = vector >> (16 * cell + 4 * stream + port) & 1
                    steps.setdefault((weight, stream, port), []).append((change, bit))
    return steps


def emitted_codes(plan, vectors):
    """Code that each symbol index carries, from the window its sample reads."""
    codes = {}
    for _, stream, window, index in plan:
        load, port = divmod(window, 4)
        if 0 <= load < len(vectors):
            codes[index] = plant.code_of_vector(vectors[load], port, stream)
    return codes


def first_valid_symbol(plan):
    valid = [index for _, _, window, index in plan if window >= 4 * FIRST_VALID_LOAD]
    return min(valid)


def align(sent, expected):
    """Cyclic shift of expected that best matches sent, and the codes that differ."""
    sent = np.asarray(sent)
    expected = np.asarray(expected)
    if sent.shape != expected.shape or sent.ndim != 1 or sent.size == 0:
        raise ValueError(f"cannot align {sent.shape} codes with {expected.shape}")
    matches = [int(np.sum(sent == np.roll(expected, -shift))) for shift in range(expected.size)]
    shift = int(np.argmax(matches))
    return shift, expected.size - matches[shift]


# ------------------------------------------------------------------------------
# Lane
# ------------------------------------------------------------------------------

class LanePlan:
    """Launch vectors of the logic, placed on the transistor clock path."""

    def __init__(self, timing, training, vectors):
        self.timing = timing
        self.training = training
        self.phase = training.phase
        self.full_scale_code = logic_full_scale_code(training)
        self.latched = clock_path.latched_streams(self.phase)
        self.vectors = list(vectors)

        self.samples = lane_samples(timing, self.phase)
        if len(self.vectors) < vectors_needed(self.samples):
            raise ValueError(f"{len(self.vectors)} launch vectors do not cover the "
                             f"{vectors_needed(self.samples)} load periods of the run")
        self.start = first_valid_symbol(self.samples) + SETTLE_SYMBOLS

        # symbols the logic sends, found from its codes
        codes = emitted_codes(self.samples, self.vectors)
        missing = [i for i in range(self.start, self.start + SYMBOLS) if i not in codes]
        if missing:
            raise ValueError(f"no launch window carries symbols {missing[:4]}...")
        sent = [codes[i] for i in range(self.start, self.start + SYMBOLS)]
        symbols = pam4.prbs7_symbols(SYMBOLS)
        expected = pam4.ffe_codes(symbols, training.level_codes, *PRESETS[training.preset], wrap=True)
        shift, self.code_mismatches = align(sent, expected)
        self.levels = np.roll(symbols, -shift)

    def emitted(self, index):
        period, stream = divmod(index, 4)
        return self.timing.ck0(period) + stream * sb.UI + self.timing.pulse_delay

    def settings(self, initial):
        steps = launch_steps(self.timing, self.vectors)
        stop = self.emitted(self.start + SYMBOLS) + TAIL
        return sb.BenchSettings(stop=stop, full_scale_code=self.full_scale_code, phase=self.phase,
                                latched=self.latched, launch=steps, initial=initial)


def evaluate(plan, waves, vdd):
    time = waves["time"]
    far = waves["v(farp)"] - waves["v(farn)"]
    first = plan.emitted(plan.start)
    result = eye.measure(time, far, plan.levels, sb.UI, first, LATENCY_RANGE)

    window = (first, plan.emitted(plan.start + SYMBOLS))
    energy = eye.energy_pj_per_bit(time, -waves["i(vdd)"], vdd, 50e9, window=window)

    figures = {
        "symbol_errors": result.symbol_errors,
        "symbols": result.symbols,
        "eye_height_mv": result.eye_height_v * 1e3,
        "eye_width_ui": result.eye_width_ui,
        "energy_pj_per_bit": energy,
        "retimer_phase": plan.phase,
        "code_mismatches": plan.code_mismatches,
        "data_pulse_margin_ps": plan.timing.data_pulse_margin * 1e12,
        "latency_ps": result.latency_s * 1e12,
    }
    for index, height in enumerate(result.eye_heights_v):
        figures[f"eye{index}_height_mv"] = height * 1e3
    for index, width in enumerate(result.eye_widths_ui):
        figures[f"eye{index}_width_ui"] = width

    pad = waves["v(padp)"] - waves["v(padn)"]
    inside = time > window[0]
    rise, fall = eye.edge_20_80(time[inside], pad[inside])
    figures["pad_edge_ps"] = max(rise, fall) * 1e12
    return figures, result


# ------------------------------------------------------------------------------
# Model and logic ahead of the transistor run
# ------------------------------------------------------------------------------

def logic_full_scale_code(training):
    """Full-scale code that the logic's swing step ended at."""
    code = getattr(training, "full_scale_code", None)
    if code is None:
        raise ValueError("the logic's training holds no full_scale_code, so the lane has "
                         "no full-scale code to run its deck at")
    return fullscale.check_code(code, "the logic's full_scale_code")


def model_replay(params, training):
    """Model eye over the lane's symbols with the codes and preset the logic found."""
    pulse = np.asarray(params["pulse"]["far_v"], dtype=float)
    levels = params["levels_v"]
    scale = link.effective_codes(np.asarray(levels["padp"]) - np.asarray(levels["padn"]))
    return link.replay(pulse, params["pulse"]["dt_s"], pam4.prbs7_symbols(SYMBOLS),
                       training.level_codes, PRESETS[training.preset], scale)


def logic_plan(timing, params, training, folder):
    """Launch vectors recorded from the logic, placed on the clock path."""
    count = vectors_needed(lane_samples(timing, training.phase))
    vectors = logic_run.launch_words(params, training, count, folder=folder)
    return LanePlan(timing, training, vectors)


def run_lane(folder, includes, vdd, corner, workers=None):
    folder = Path(folder)
    start = time.monotonic()

    # clock path and the model's block runs side by side
    run = model_bench.run_corner(folder / "model", includes, vdd, corner, workers=workers)
    timing, params, model_figures = run.timing, run.params, run.figures
    model_bench.write_params(params, folder / "params.json")

    # logic on the model, then the deck at the logic's full-scale code
    training = logic_run.train(params, folder=folder / "logic")
    if not training.trained:
        raise ValueError(f"the logic did not train on the model (status {training.status:#012b})")
    plan = logic_plan(timing, params, training, folder / "logic")

    settings = plan.settings(sb.bias_point(includes, folder, plan.full_scale_code))
    text, vectors = sb.deck(settings, includes, title="orodac transistor lane")
    pre_deck_wall = time.monotonic() - start
    pre_deck_cpu = cpu_seconds(own=True)
    before = cpu_seconds()
    spice.run(text, folder, "lane")
    deck_cpu = cpu_seconds() - before
    waves = spice.read_wrdata(folder / "waves.txt", ["time", *vectors])
    figures, _ = evaluate(plan, waves, vdd)

    replay = model_replay(params, training)
    figures["model_eye_height_mv"] = replay.eye_height_v * 1e3
    figures.update(agreement(replay.eye_height_v, figures["eye_height_mv"] / 1e3))
    # pass sets as masks, bit s for phase s
    # The transistor mask and windows are those of the walking one read back
    # in this lane's clock-path run. The model took the windows, and the
    # logic keeps its own from reset, read back after training.
    figures["model_pass_mask"] = plant.pass_mask(params)
    figures["transistor_pass_mask"] = params["readback_pass_mask"]
    figures["logic_pass_mask"] = training.pass_mask
    for s, window in enumerate(params["readback_window"]):
        figures[f"readback_window_s{s}"] = window
    for s, window in enumerate(training.windows):
        figures[f"logic_readback_window_s{s}"] = window
    figures["ffe_preset"] = training.preset
    for index, code in enumerate(training.level_codes):
        figures[f"level_code{index}"] = code
    figures["model_ffe_preset"] = model_figures["ffe_preset"]
    figures["full_scale_code"] = plan.full_scale_code
    figures["model_full_scale_code"] = params["full_scale_code"]
    figures["model_swing_flag"] = model_figures["swing_flag"]

    # cost: the deck per simulated bit, the whole bench per bit compared
    figures["pre_deck_wall_s"] = pre_deck_wall
    figures["pre_deck_cpu_s"] = pre_deck_cpu
    figures["model_wall_s"] = model_figures["wall_s"]
    figures["deck_cpu_s"] = deck_cpu
    figures["deck_cpu_s_per_bit"] = deck_cpu / (settings.stop * BIT_RATE)
    figures["lane_cpu_s_per_bit"] = cpu_seconds(own=True) / (2 * SYMBOLS)
    return figures


def cpu_seconds(own=False):
    """CPU time of finished child processes, and of this process with own."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = usage.ru_utime + usage.ru_stime
    if own:
        usage = resource.getrusage(resource.RUSAGE_SELF)
        total += usage.ru_utime + usage.ru_stime
    return total


def agreement(model_height, transistor_height):
    """model_eye_error_pct, or nothing when the transistor eye is closed.

    A closed eye leaves the model nothing to agree with. The lane still prints
    its other figures, and the agreement row then reads unmeasured.
    """
    if np.isfinite(transistor_height) and transistor_height <= 0:
        print(f"model_eye_error_pct not printed: the transistor eye is closed "
              f"({transistor_height * 1e3:.2f} mV)", file=sys.stderr)
        return {}
    return {"model_eye_error_pct": eye_error_pct(model_height, transistor_height)}


def eye_error_pct(model_height, transistor_height):
    """Model eye height against the transistor eye height, in percent of the latter."""
    for name, value in (("model", model_height), ("transistor", transistor_height)):
        if not np.isfinite(value):
            raise ValueError(f"{name} eye height {value!r} is not finite")
    if transistor_height <= 0:
        raise ValueError(f"transistor eye is closed ({transistor_height * 1e3:.2f} mV), "
                         "so the model has nothing to agree with")
    return abs(model_height - transistor_height) / transistor_height * 100


def remeasure(folder, vdd):
    """Plan, waves and figures of a finished run, without simulating again."""
    folder = Path(folder)
    clock_waves = spice.read_wrdata(folder / "model" / "clock_path" / "waves.txt",
                                    ["time", *sb.BASE_VECTORS, *clock_path.probes()])
    timing = clock_path.analyse(clock_waves, vdd, clock_path.RESET_PHASE)
    params = plant.load_params(folder / "params.json")
    training = logic_run.train(params, folder=folder / "logic")
    plan = logic_plan(timing, params, training, folder / "logic")
    waves = spice.read_wrdata(folder / "waves.txt", ["time", *sb.BASE_VECTORS])
    figures, result = evaluate(plan, waves, vdd)
    return plan, waves, figures, result


def main():
    run = runner.environment("build/lane")
    runner.print_figures(run_lane(run.folder, run.includes, run.vdd, run.corner))


if __name__ == "__main__":
    sys.exit(runner.run("lane", main, (spice.SimulationError, logic_run.LogicSimulationError,
                                       ValueError)))
