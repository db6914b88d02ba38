# ==============================================================================
# plot_eye.py  far-end eye of a finished lane run
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import lane
from benches import slice_bench as sb
from model import spice


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="lane run folder")
    parser.add_argument("output", type=Path)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    try:
        plan, waves, figures, result = lane.remeasure(args.run, args.vdd)
    except (spice.SimulationError, ValueError) as error:
        print(f"{args.run}: {error}", file=sys.stderr)
        return 1

    time = waves["time"]
    far = (waves["v(farp)"] - waves["v(farn)"]) * 1e3
    first = plan.emitted(plan.start) + result.latency_s
    grid = first + np.arange(result.symbols * 64 + 64) * sb.UI / 64
    folded = np.interp(grid, time, far).reshape(-1, 64)
    phase = np.linspace(0, 1, 64, endpoint=False)

    traces = np.concatenate([folded[:-1], folded[1:]], axis=1)
    phases = np.tile(np.concatenate([phase, phase + 1]), (len(traces), 1))
    density, xedges, yedges = np.histogram2d(phases.ravel(), traces.ravel(), bins=(128, 120))

    fig, axis = plt.subplots(figsize=(5, 3.4), dpi=90)
    axis.imshow(np.log1p(density.T), origin="lower", aspect="auto", cmap="Blues",
                extent=(xedges[0], xedges[-1], yedges[0], yedges[-1]))
    for sample in (result.sample_phase_ui, result.sample_phase_ui + 1):
        axis.axvline(sample % 2, color="tab:red", lw=0.6, ls="--")
    axis.set_xlabel("Time (UI)")
    axis.set_ylabel("Far-end differential (mV)")
    axis.set_title(args.title, fontsize=9)
    fig.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.output)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
