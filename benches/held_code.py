# ==============================================================================
# held_code.py  slice holding code 31 on its launch pins
# ==============================================================================

import sys
from pathlib import Path

from benches import clock_path, runner, trim_path
from benches import slice_bench as sb
from model import plant, spice

ROOT = Path(__file__).resolve().parents[1]

# The bias check's point: every launch pin at 1 at the highest full-scale code
CODE = plant.BIAS_POINT[0]
FULL_SCALE_CODE = plant.BIAS_FULL_SCALE_CODE

# The launch flops take the code on the first ld0 and ld180 edges and the DAC
# steps about 1 ns into the run. The means are taken over the last load
# period, 1.5 ns after that step, where the far end's step residual is a few
# millivolts of the 0.25 V that it carries.
STOP = 3.2e-9
MEAN_WINDOW = sb.LOAD_PERIOD

PROBES = {"dacp": "v(xs.dacp)", "dacn": "v(xs.dacn)"}


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def settings(initial):
    phase = clock_path.RESET_PHASE
    return sb.BenchSettings(stop=STOP, full_scale_code=FULL_SCALE_CODE, phase=phase,
                            latched=clock_path.latched_streams(phase),
                            launch=trim_path.held_launch(CODE), initial=initial,
                            probes=tuple(PROBES.values()))


def run(folder, includes):
    folder = Path(folder)
    bench = settings(sb.bias_point(includes, folder, FULL_SCALE_CODE))
    text, vectors = sb.deck(bench, includes, title="orodac held code")
    spice.run(text, folder, "held_code")
    return spice.read_wrdata(folder / "waves.txt", ["time", *vectors])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def levels(waves, stop=STOP):
    """Means of the DAC nodes, pads and far end over the last load period."""
    window = (stop - MEAN_WINDOW, stop)
    mean = lambda vector: trim_path.mean_between(waves, vector, window)
    return {"outp": mean(PROBES["dacp"]), "outn": mean(PROBES["dacn"]),
            "pad": mean("v(padp)") - mean("v(padn)"),
            "far_end": mean("v(farp)") - mean("v(farn)")}


def polarity_errors(model, outp, outn):
    """DAC nodes that lie nearer the model's level of the complementary code."""
    errors = 0
    for side, node in ((True, outp), (False, outn)):
        level = model.level(CODE, side, full_scale_code=FULL_SCALE_CODE)
        complement = model.level(plant.CODE_MAX - CODE, side, full_scale_code=FULL_SCALE_CODE)
        errors += int(abs(node - level) >= abs(node - complement))
    return errors


def figures(waves, params):
    model = plant.Plant(params)
    found = levels(waves)
    tap_v = plant.tap_voltage(params, plant.bias_tap(params))
    result = {
        "outp_v": found["outp"],
        "outn_v": found["outn"],
        "pad_v": found["pad"],
        "far_end_v": found["far_end"],
        "model_outp_v": model.level(CODE, True, full_scale_code=FULL_SCALE_CODE),
        "model_outn_v": model.level(CODE, False, full_scale_code=FULL_SCALE_CODE),
        "model_polarity_errors": polarity_errors(model, found["outp"], found["outn"]),
        "bias_tap_v": tap_v,
        "bias_margin_mv": (tap_v - found["outn"]) * 1e3,
    }
    result["outn_model_error_mv"] = (found["outn"] - result["model_outn_v"]) * 1e3
    return result


def main():
    environment = runner.environment("build/held_code")
    corner = runner.variable("SIGNOFF_CORNER")
    params = plant.load_params(ROOT / "model" / "params" / f"{corner}.json")
    waves = run(environment.folder, environment.includes)
    runner.print_figures(figures(waves, params))


if __name__ == "__main__":
    sys.exit(runner.run("held code", main, (spice.SimulationError, ValueError, KeyError,
                                            FileNotFoundError)))
