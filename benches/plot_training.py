# ==============================================================================
# plot_training.py  training trace of the logic on the model
# ==============================================================================
#
# .venv/bin/python -m benches.plot_training PARAMS.json [OUT.png]

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches import logic_run  # noqa: E402
from model import plant  # noqa: E402

DEFAULT_OUT = plant.ROOT / "doc" / "plots" / "training_trace.png"


def training_span(trace):
    """Load periods of the pause in comparator decisions during which s steps.

    The swing step's code settles are pauses of about the same length, so
    the pause is chosen by the phases read back in it, not by its length.
    """
    periods = [d[0] for d in trace["decisions"]]
    if len(periods) < 2:
        raise ValueError("the trace holds no bias check or no trim")
    spans = []
    for first, last in zip(periods[:-1], periods[1:]):
        phases = {r[1] for r in trace["readback"] if first < r[0] < last}
        if len(phases) > 1:
            spans.append((last - first, first, last))
    if not spans:
        raise ValueError("no pause in the decisions holds the phase training")
    _, first, last = max(spans)
    return first, last


def segments(periods, phases, shortest=32):
    """(s, first, last) of each run of one phase at least shortest periods long."""
    runs, start = [], 0
    for index in range(1, len(phases) + 1):
        if index == len(phases) or phases[index] != phases[start]:
            if index - start >= shortest:
                runs.append((int(phases[start]), periods[start], periods[index - 1] + 1))
            start = index
    return runs


def plot(params, result, out, source):
    trace = result.trace
    first, last = training_span(trace)
    readback = [r for r in trace["readback"] if first < r[0] < last]
    periods = np.array([r[0] for r in readback]) - first
    phases = np.array([r[1] for r in readback])
    bits = np.array([[r[2] >> k & 1 for k in range(4)] for r in readback]).T

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(9, 7), height_ratios=(1, 1.4))

    # readback of the walking one
    for k in range(4):
        top.step(periods, k + 0.7 * bits[k], where="post", color="black", lw=0.9)
    for s, start, stop in segments(periods, phases)[:4]:
        passed = result.pass_mask >> s & 1
        top.axvspan(start, stop, color="tab:green" if passed else "tab:red", alpha=0.15, lw=0)
        top.text((start + stop) / 2, 4.05, f"s = {s}, {'pass' if passed else 'fail'}",
                 ha="center", fontsize=9)
    top.set_ylim(-0.3, 4.4)
    top.set_yticks(range(4))
    top.set_ylabel("rb of stream")
    top.set_xlabel("load period after the swing step")
    top.set_title(f"Phase training, kept s = {result.phase}")

    # trim bisection
    decisions = [d for d in trace["decisions"] if d[0] > last - 1]
    steps = np.arange(len(decisions))
    taps = np.array([d[3] for d in decisions])
    swaps = np.array([d[4] for d in decisions])
    for swap, colour in ((0, "tab:blue"), (1, "tab:orange")):
        chosen = swaps == swap
        bottom.plot(steps[chosen], taps[chosen], ".", ms=3, color=colour,
                    label=f"swap = {swap}")
    bottom.set_xlabel("comparator decision")
    bottom.set_ylabel("ladder tap")
    codes = ", ".join(str(c) for c in result.level_codes)
    bottom.set_title(f"Trim, level codes {codes}, ratio {result.ratio:.3f}")
    bottom.legend(loc="lower right", fontsize=8)

    figure.suptitle(f"RTL in Icarus on the model of corner {params['corner']} ({source})",
                    fontsize=11)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__ or "usage: plot_training PARAMS.json [OUT.png]", file=sys.stderr)
        return 2
    params = plant.load_params(argv[1])
    out = Path(argv[2]) if len(argv) == 3 else DEFAULT_OUT
    result = logic_run.train(params, folder=plant.ROOT / "build" / "logic" / "plot")
    plot(params, result, out, Path(argv[1]).name)
    print(f"wrote {out}: s = {result.phase}, codes {result.level_codes}, status {result.status:08b}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
