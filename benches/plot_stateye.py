# ==============================================================================
# plot_stateye.py  statistical eye and bathtub from a parameter file
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import pam4, stateye
from model.presets import PRESETS

CONTOURS = (1e-3, 1e-6, 1e-9, 1e-12)


def load(path):
    params = json.loads(Path(path).read_text())
    pulse = params["pulse"]
    return params, np.asarray(pulse["far_v"], dtype=float), float(pulse["dt_s"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.plot_stateye")
    parser.add_argument("params", type=Path, help="model/params/<corner>.json")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)

    try:
        params, pulse, step = load(args.params)
        taps = PRESETS[params["ffe_preset"]]
    except (OSError, ValueError, KeyError, TypeError, IndexError) as error:
        print(f"{args.params}: {error}", file=sys.stderr)
        return 1
    eye = stateye.statistical_eye(pulse, step, pam4.LEVEL_CODES, taps, keep_map=True)

    figure, (left, right) = plt.subplots(1, 2, figsize=(9.0, 3.6), dpi=100)

    # contours
    phase = eye.offsets_ui
    millivolts = eye.volts * 1e3
    colours = plt.cm.viridis(np.linspace(0.0, 0.85, len(CONTOURS)))
    for ber, colour in zip(CONTOURS, colours):
        left.contour(phase, millivolts, eye.ber_map.T, levels=[ber], colors=[colour],
                     linewidths=0.9)
        left.plot([], [], color=colour, lw=0.9, label=f"BER {ber:.0e}")
    left.axvline(phase[eye.best], color="k", lw=0.5, ls=":")
    reach = 1.3 * np.max(np.abs(millivolts[eye.ber_map.min(axis=0) < 0.1]))
    left.set_ylim(-reach, reach)
    left.set_xlabel("Sampling phase from the main cursor (UI)")
    left.set_ylabel("Far-end threshold (mV)")
    left.set_title(f"{params['corner']}, preset {params['ffe_preset']} {taps}", fontsize=9)
    left.legend(fontsize=7, loc="upper right")

    # bathtubs
    for index in range(stateye.EYES):
        right.semilogy(phase, np.maximum(eye.bathtub[index], 1e-30), label=f"eye {index}")
    right.axhline(eye.ber, color="k", lw=0.5, ls="--")
    right.set_ylim(1e-18, 1)
    right.set_xlabel("Sampling phase from the main cursor (UI)")
    right.set_ylabel("BER at the best threshold")
    right.set_title(f"noise {eye.noise_sigma_v * 1e3:.2g} mV, RJ {eye.rj_rms_s * 1e12:.2g} ps, "
                    f"DJ {eye.dj_pp_s * 1e12:.2g} ps", fontsize=9)
    right.legend(fontsize=8)
    for axis in (left, right):
        axis.grid(alpha=0.3)

    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    plt.close(figure)
    print(f"eye_height_1e12_mv = {eye.eye_height_v * 1e3:.4g}")
    print(f"eye_width_1e12_ui = {eye.eye_width_ui:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
