# ==============================================================================
# lane.py  PRBS7 through the transistor slice, pads and channel
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from benches import clock_path
from benches import slice_bench as sb
from model import eye, pam4, spice

SYMBOLS = 127
SETTLE_SYMBOLS = 12
FIRST_VALID_LOAD = 1
LEVEL_CODES = (0, 10, 20, 30)

# Presets zero-forcing the first pre- and post-cursor of the channel's pulse
# for a 20 ps edge (model.pam4.ffe_presets on model.channel's FFT pulse). They
# stand in for the logic's registers until the logic exists.
FFE_TAPS = (-1, 24, -6)
LATENCY_RANGE = (100e-12, 500e-12)
TAIL = 0.6e-9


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


def launch_steps(timing, plan, bits_of, invert):
    """PWL steps of every launch pin from the plan.

    Window (m, j) of inputs 2 and 3 is launched on ld0 of load period m, and
    of inputs 0 and 1 on the ld180 before it, so each pin changes half a load
    period before its launch edge.
    """
    steps = {}
    for _, stream, window, index in plan:
        load, port = divmod(window, 4)
        if load < FIRST_VALID_LOAD - 1:
            continue
        launch_edge = timing.ld0(load) - (sb.LOAD_PERIOD / 2 if port < 2 else 0.0)
        change = launch_edge - sb.LOAD_PERIOD / 2
        for cell, weight in enumerate(sb.WEIGHTS):
            bit = int(bits_of(index)[cell])
            level = bit ^ int(invert)
            steps.setdefault((weight, stream, port), []).append((change, level))
    for key in steps:
        steps[key].sort()
    return steps


def first_valid_symbol(plan):
    valid = [index for _, _, window, index in plan if window >= 4 * FIRST_VALID_LOAD]
    return min(valid)


# ------------------------------------------------------------------------------
# Lane
# ------------------------------------------------------------------------------

class LanePlan:
    """Launch bits and symbol timing of one lane run, from the clock path."""

    def __init__(self, timing):
        self.timing = timing
        self.phase, self.sample_margin = clock_path.choose_phase(timing)
        self.latched = clock_path.latched_streams(self.phase)

        first_period = int(np.ceil((timing.ld0_first - timing.ck0_first) / sb.CLOCK_PERIOD))
        periods = int(np.ceil((SETTLE_SYMBOLS + SYMBOLS) / 4)) + 12
        self.samples = symbol_plan(timing, self.phase, first_period, periods)
        self.start = first_valid_symbol(self.samples) + SETTLE_SYMBOLS

        self.levels = pam4.prbs7_symbols(SYMBOLS)
        codes = pam4.ffe_codes(self.levels, LEVEL_CODES, *FFE_TAPS, wrap=True)
        self.bits = pam4.cell_bits(codes)

    def bits_of(self, index):
        return self.bits[:, (index - self.start) % SYMBOLS]

    def emitted(self, index):
        period, stream = divmod(index, 4)
        return self.timing.ck0(period) + stream * sb.UI + self.timing.pulse_delay

    def settings(self, initial):
        invert = not (self.timing.mux_inverts ^ self.timing.retimer_inverts)
        steps = launch_steps(self.timing, self.samples, self.bits_of, invert)
        stop = self.emitted(self.start + SYMBOLS) + TAIL
        return sb.BenchSettings(stop=stop, phase=self.phase, latched=self.latched,
                                launch=steps, initial=initial)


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
        "sample_margin_ps": plan.sample_margin * 1e12,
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


def run_lane(folder, includes, vdd):
    folder = Path(folder)
    timing = clock_path.measure(folder / "clock_path", includes, vdd)
    plan = LanePlan(timing)
    settings = plan.settings(sb.bias_point(includes, folder))
    text, vectors = sb.deck(settings, includes, title="orodac transistor lane")
    spice.run(text, folder, "lane")
    waves = spice.read_wrdata(folder / "waves.txt", ["time", *vectors])
    figures, _ = evaluate(plan, waves, vdd)
    return figures


def remeasure(folder, vdd):
    """Plan, waves and figures of a finished run, without simulating again."""
    folder = Path(folder)
    clock_waves = spice.read_wrdata(folder / "clock_path" / "waves.txt",
                                    ["time", *sb.BASE_VECTORS, *clock_path.probes()])
    plan = LanePlan(clock_path.analyse(clock_waves, vdd, clock_path.RESET_PHASE))
    waves = spice.read_wrdata(folder / "waves.txt", ["time", *sb.BASE_VECTORS])
    figures, result = evaluate(plan, waves, vdd)
    return plan, waves, figures, result


def main():
    includes = spice.signoff_includes()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/lane"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = run_lane(folder, includes, vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
