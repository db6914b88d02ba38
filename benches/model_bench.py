# ==============================================================================
# model_bench.py  block runs, link model and its figures at one corner
# ==============================================================================

import argparse
import json
import os
import resource
import sys
from pathlib import Path

from model import blocks, channel, link, pam4, spice, stateye
from model.presets import PRESETS

ROOT = Path(__file__).resolve().parents[1]
PARAMS_DIR = ROOT / "model" / "params"

SYMBOLS      = 127
IREF_NOMINAL = blocks.IREF
LADDER_TAPS  = 256
PARAM_KEYS   = ("generator", "corner", "vdd", "temp", "iref_nominal_a", "x_v", "levels_v",
                "pad_levels_v", "ladder", "comparator_offset_v", "rank1", "delays_ps", "pulse",
                "ffe_preset")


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


def _cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------

def run_model(folder, includes, vdd, corner, level_codes=pam4.LEVEL_CODES, timing=None,
              rscale=None, cscale=None, temp=None, generator=None):
    """Block runs at one corner, then the link model.

    Returns the figures and the parameter file's contents. timing, a
    ClockTiming of benches.clock_path, saves the clock-path run when the
    caller has one. A block result that another bench does not provide yet
    raises MissingBlocks, which carries everything else.
    """
    folder = Path(folder)
    start = _cpu_seconds()
    rscale = corner_scale("rscale") if rscale is None else rscale
    cscale = corner_scale("cscale") if cscale is None else cscale

    # DAC and output network
    pad = blocks.pulse_response(folder / "pulse", includes, vdd)
    f_out, z_out = blocks.output_impedance(folder / "zout", includes)
    levels = blocks.static_levels(folder / "levels", includes)
    network = channel.sdd_from_ngspice(folder / "channel", blocks.CHANNEL_POINTS,
                                       blocks.CHANNEL_STEP)
    dac_runs = _cpu_seconds()

    # far-end pulse of one code unit
    def far_end(f):
        return link.far_end_impedance(f, rscale, cscale)

    pulses = link.cascade(pad.t, pad.v / pam4.CODE_MAX, network, f_out, z_out, far_end, far_end)
    scale = link.effective_codes(levels["dacp"] - levels["dacn"])

    # FFE preset, statistical eye and replay
    preset, eye, _ = stateye.choose_preset(pulses.far, pulses.step, level_codes)
    taps = PRESETS[preset]
    replay = link.replay(pulses.far, pulses.step, pam4.prbs7_symbols(SYMBOLS), level_codes,
                         taps, scale)
    model_done = _cpu_seconds()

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
    }
    for index, height in enumerate(replay.eye_heights_v):
        figures[f"eye{index}_height_mv"] = height * 1e3

    params = {
        "generator": generator or (f"signoff sim signoff/orodac.toml model --corner {corner} "
                                   f"(benches/model_bench.py), kept by benches.model_bench --save"),
        "corner": corner,
        "vdd": vdd,
        "temp": temp,
        "iref_nominal_a": IREF_NOMINAL,
        "x_v": figures["x_v"],
        "levels_v": {"padp": levels["dacp"].tolist(), "padn": levels["dacn"].tolist()},
        "pad_levels_v": {"padp": levels["padp"].tolist(), "padn": levels["padn"].tolist()},
        "ladder": None,
        "comparator_offset_v": None,
        "rank1": None,
        "delays_ps": None,
        "pulse": {"dt_s": pulses.step, "code_units": 1,
                  "far_v": [float(f"{value:.6e}") for value in pulses.far]},
        "ffe_preset": preset,
    }

    # blocks of other benches
    missing = []
    clock_start = _cpu_seconds()
    try:
        if timing is None:
            timing = blocks.clock_timing(folder / "clock_path", includes, vdd)
        params["rank1"], params["delays_ps"] = blocks.clock_tables(timing)
        for name, value in params["delays_ps"].items():
            figures[f"delay_{name}_ps"] = value
    except blocks.MissingFunction as error:
        missing.append(str(error))
    trim_start = _cpu_seconds()
    try:
        offset = blocks.comparator_offset(folder / "comparator", includes)
        params["comparator_offset_v"] = offset
        figures["comparator_offset_mv"] = offset * 1e3
        bottom, top = blocks.ladder_span(folder / "ladder", includes)
        params["ladder"] = {"bottom_v": bottom, "top_v": top, "taps": LADDER_TAPS}
    except blocks.MissingFunction as error:
        missing.append(str(error))

    finish = _cpu_seconds()
    figures["cpu_dac_runs_s"] = dac_runs - start
    figures["cpu_model_s"] = model_done - dac_runs
    figures["cpu_clock_path_s"] = trim_start - clock_start
    figures["cpu_trim_blocks_s"] = finish - trim_start
    figures["cpu_s"] = finish - start
    if missing:
        raise MissingBlocks(missing, figures, params)
    return figures, params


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

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.model_bench")
    parser.add_argument("--save", type=Path, metavar="PARAMS_JSON",
                        help="copy a finished run's params.json to model/params/<corner>.json")
    args = parser.parse_args(argv)
    if args.save:
        print(f"wrote {save_params(args.save)}")
        return 0

    includes = spice.signoff_includes()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model/run"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    temp = float(os.environ["SIGNOFF_TEMP"]) if "SIGNOFF_TEMP" in os.environ else None
    try:
        figures, params = run_model(folder, includes, vdd, corner, temp=temp)
    except MissingBlocks as error:
        print_figures(error.figures)
        write_params(error.params, folder / "params.json")
        raise
    print_figures(figures)
    write_params(params, folder / "params.json")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
