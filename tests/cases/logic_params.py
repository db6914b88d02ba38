# ==============================================================================
# logic_params.py  synthetic model parameters for the logic bench
# ==============================================================================
#
# Writes tests/cases/logic_{tt,slow,fast}.json:
#     .venv/bin/python tests/cases/logic_params.py
# The levels are those of ideal cells with a small compression and cell
# error, at the full-scale current that code 15 gives at each corner. Those
# currents (7.98, 7.63 and 8.52 mA) come from schematic DC runs of the swing
# bench's DAC and are not computed here.

import copy
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from model import plant  # noqa: E402
GENERATOR = ".venv/bin/python tests/cases/logic_params.py"

WEIGHTS = (16, 8, 4, 2, 1)
READBACK_WINDOW = (1, 1, 1, 1)
# rank-1 setup in ps, those of the retimer bench's sweep in the sign-off run
# of commit e393d7e (schematic)
RANK1_SETUP = {"tt": 10.0, "slow": 14.6, "fast": 7.6}
CELL_ERROR = (0.004, -0.006, 0.008, -0.01, 0.012)
COMPRESSION_PER_V = 0.08

#            vdd    temp  R_th   I_fs      offset   half window  rank-1 offsets at s = 0
CORNERS = {
    "tt":   (0.700,  27, 25.00, 7.98e-3,  0.003,  (72, 70, 71, 73), (-85, -83, -86, -84)),
    "slow": (0.665, 125, 28.75, 7.63e-3, -0.004,  (65, 64, 66, 65), (-50, -52, -49, -51)),
    "fast": (0.735, -40, 21.25, 8.52e-3,  0.002,  (75, 76, 74, 75), (-95, -96, -94, -93)),
}


def pad_levels(x, r_th, full_scale):
    unit = full_scale / 31
    cells = [w * unit * (1 + e) for w, e in zip(WEIGHTS, CELL_ERROR)]
    total = sum(cells)
    padp, padn = [], []
    for code in range(32):
        outn = sum(c for c, w in zip(cells, WEIGHTS) if code & w)
        for current, levels in ((total - outn, padp), (outn, padn)):
            drop = r_th * current
            levels.append(round(x - drop * (1 - COMPRESSION_PER_V * drop), 7))
    return padp, padn


def corner(name):
    vdd, temp, r_th, full_scale, offset, half, first = CORNERS[name]
    x = (vdd + 0.7) / 2
    padp, padn = pad_levels(x, r_th, full_scale)
    params = {
        "corner": name,
        "generator": GENERATOR,
        "vdd": vdd,
        "temp": temp,
        "iref_nominal_a": 100e-6,
        "full_scale_code": 15,
        "x_v": x,
        "levels_v": {"padp": padp, "padn": padn},
        "ladder": {"bottom_v": round(0.62 * vdd, 6), "top_v": vdd, "taps": 256},
        "comparator_offset_v": offset,
        "rank1": {
            "offset_ps": [[f + 40 * s for f in first] for s in range(4)],
            "half_window_ps": list(half),
            "setup_ps": RANK1_SETUP[name],
        },
        # the windows that the clock-path runs read at every corner, which
        # the logic keeps as its reset value
        "readback_window": list(READBACK_WINDOW),
        "readback_pass_mask": 0,
        "ffe_preset": 6,
    }
    # the transistor readback passes what the model's legal test passes
    params["readback_pass_mask"] = plant.pass_mask(params)
    return params


def with_readback(params):
    """Copy of older model parameters with the readback windows, pass mask and rank-1 setup added."""
    changed = copy.deepcopy(params)
    changed["readback_window"] = list(READBACK_WINDOW)
    changed["rank1"]["setup_ps"] = RANK1_SETUP[changed["corner"]]
    changed["readback_pass_mask"] = plant.pass_mask(changed)
    return changed


def main():
    for name in CORNERS:
        path = HERE / f"logic_{name}.json"
        path.write_text(json.dumps(corner(name), indent=1) + "\n")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
