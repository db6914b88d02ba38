# ==============================================================================
# trim_path.py  trim readings of the transistor slice against the model
# ==============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import clock_path
from benches import slice_bench as sb
from model import plant, spice

ROOT = Path(__file__).resolve().parents[1]

# code held and the side read, outn for the bias check and the top trim points
READINGS = ((31, False),)
MARGIN_TAPS = 3
DECISION_HIGH = 1.28e-9
FIRST_DECISION = 5.0e-9
SECOND_DECISION = FIRST_DECISION + 2 * DECISION_HIGH
STOP = SECOND_DECISION + DECISION_HIGH + 0.1e-9
TRACK_WINDOW = 0.3e-9


# ------------------------------------------------------------------------------
# Expected readings
# ------------------------------------------------------------------------------

def flip_tap(params, node):
    """Highest tap that the model's comparator still reads below the node."""
    offset = params["comparator_offset_v"]
    taps = [tap for tap in range(plant.TAPS) if node + offset - plant.tap_voltage(params, tap) > 0]
    if not taps or taps[-1] == plant.TAPS - 1:
        raise ValueError(f"node {node:.4f} V does not cross the ladder")
    return taps[-1]


def reading_cases(params):
    """(code, outp, tap, expected above) for taps on both sides of each level."""
    model = plant.Plant(params)
    cases = []
    for code, outp in READINGS:
        flip = flip_tap(params, model.level(code, outp))
        cases.append((code, outp, flip - MARGIN_TAPS, True))
        cases.append((code, outp, flip + 1 + MARGIN_TAPS, False))
    return cases


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def trim_point_deck(includes, params, code, outp, tap):
    """Operating point of the trim path alone, tracking the model's level."""
    model = plant.Plant(params)
    lines = ["orodac trim path operating point", includes,
             f".include {ROOT / 'circuits' / 'slice.sp'}",
             "Vdd supply 0 {vdd}",
             f"Vdacp dacp 0 {model.level(code, True):.6f}",
             f"Vdacn dacn 0 {model.level(code, False):.6f}",
             "Ven comp_en 0 {vdd}",
             f"Vsel sense_sel 0 {'{vdd}' if outp else '0'}",
             "Vswap swap 0 0",
             "Vclk comp_clock 0 0"]
    for bit in range(sb.TAP_BITS):
        lines.append(f"Vtap{bit} tap{bit} 0 {'{vdd}' if tap >> bit & 1 else '0'}")
    lines += ["Xtrim dacp dacn " + " ".join(f"tap{bit}" for bit in range(sb.TAP_BITS))
              + " comp_en sense_sel swap comp_clock decision supply 0 trim_path",
              "Cdecision decision 0 {0.5f*cscale}",
              ".control",
              "op",
              "print all",
              'echo "orodac_done"',
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def trim_point(includes, params, code, outp, tap, folder):
    """Node voltages inside the trim path, named as in the slice."""
    result = spice.run(trim_point_deck(includes, params, code, outp, tap), folder, "trim_point")
    # The devices' internal nodes can't take an initial condition, so the
    # first step of the run still disturbs the string, which settles within
    # a few nanoseconds. Decisions are therefore judged against the voltages
    # that the comparator tracked, and the tap error includes that settling.
    nodes = {}
    for line in result.text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith("xtrim."):
            nodes[f"xs.{words[0]}"] = float(words[2])
    if len(nodes) < 10:
        raise spice.SimulationError(f"trim path operating point not found in {result.log}")
    return nodes


def held_launch(code, invert):
    """Every launch pin of every cell holding one code."""
    steps = {}
    for weight in sb.WEIGHTS:
        bit = (code // weight) & 1
        for stream in range(4):
            for port in range(4):
                steps[(weight, stream, port)] = [(0.0, bit ^ int(invert))]
    return steps


def control_levels(outp, tap, vdd):
    """Bench nodes of the trim path at the levels the run starts from."""
    levels = {"comp_en": vdd, "sense_sel": vdd if outp else 0.0, "swap": 0.0, "comp_clock": 0.0}
    levels.update({f"tap{bit}": vdd if tap >> bit & 1 else 0.0 for bit in range(sb.TAP_BITS)})
    return levels


def reading_settings(code, outp, tap, invert, initial):
    clock = []
    for start in (FIRST_DECISION, SECOND_DECISION):
        clock += [(start, 1), (start + DECISION_HIGH, 0)]
    trim = {"comp_en": [(0.0, 1)],
            "sense_sel": [(0.0, int(outp))],
            "swap": [(FIRST_DECISION + 1.5 * DECISION_HIGH, 1)],
            "comp_clock": clock}
    phase = clock_path.RESET_PHASE
    return sb.BenchSettings(stop=STOP, phase=phase, latched=clock_path.latched_streams(phase),
                            launch=held_launch(code, invert), initial=initial, tap=tap, trim=trim,
                            probes=("v(decision)", "v(comp_clock)", "v(xs.xtrim.sense)",
                                    "v(xs.xtrim.ref)"))


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

def decisions(waves, vdd):
    """Decision at the end of each comparator clock pulse, read as level above tap."""
    time = waves["time"]
    readings = []
    for start, swap in ((FIRST_DECISION, False), (SECOND_DECISION, True)):
        at = start + DECISION_HIGH - 50e-12
        if time[-1] < at:
            raise ValueError(f"run stops at {time[-1] * 1e9:.2f} ns, before the decision at {at * 1e9:.2f} ns")
        high = bool(np.interp(at, time, waves["v(decision)"]) > vdd / 2)
        readings.append(high != swap)
    return readings


def mean_between(waves, vector, window):
    time = waves["time"]
    keep = (time >= window[0]) & (time <= window[1])
    if keep.sum() < 2:
        raise ValueError(f"no samples of {vector} between {window[0]} and {window[1]} s")
    return float(np.mean(waves[vector][keep]))


def reading(node, threshold, offset, swap):
    """Level above tap, as the logic reads the comparator with its offset."""
    if swap:
        return not threshold - node + offset > 0
    return node - threshold + offset > 0


def tracked(waves, vector):
    """Mean of a comparator input over the end of each tracking phase."""
    return [mean_between(waves, vector, (start - TRACK_WINDOW, start))
            for start in (FIRST_DECISION, SECOND_DECISION)]


def run_case(folder, includes, vdd, params, invert, bias, case):
    code, outp, tap, above = case
    folder = Path(folder)
    initial = dict(bias)
    initial.update(control_levels(outp, tap, vdd))
    initial.update(trim_point(includes, params, code, outp, tap, folder))
    settings = reading_settings(code, outp, tap, invert, initial)
    text, vectors = sb.deck(settings, includes, title="orodac trim path")
    spice.run(text, folder, "trim_path")
    waves = spice.read_wrdata(folder / "waves.txt", ["time", *vectors])
    return {"read": decisions(waves, vdd),
            "expected": above,
            "node_v": tracked(waves, "v(xs.xtrim.sense)"),
            "tap_v": tracked(waves, "v(xs.xtrim.ref)")}


def run_trim_path(folder, includes, vdd, params):
    folder = Path(folder)
    timing = clock_path.measure(folder / "clock_path", includes, vdd)
    invert = not (timing.mux_inverts ^ timing.retimer_inverts)
    bias = sb.bias_point(includes, folder)
    cases = reading_cases(params)
    with ThreadPoolExecutor(len(cases)) as pool:
        results = list(pool.map(
            lambda item: run_case(folder / f"case{item[0]}", includes, vdd, params, invert, bias, item[1]),
            enumerate(cases)))

    model = plant.Plant(params)
    offset = params["comparator_offset_v"]
    figures = {"decisions": 0, "decisions_agree": 0, "decisions_as_model": 0}
    for (code, outp, tap, above), result in zip(cases, results):
        side = "p" if outp else "n"
        key = f"code{code}_{side}_tap{tap}"
        for swap, read, node, threshold in zip((False, True), result["read"],
                                                result["node_v"], result["tap_v"]):
            figures["decisions"] += 1
            figures["decisions_agree"] += read == reading(node, threshold, offset, swap)
            figures["decisions_as_model"] += read == above
        figures[f"{key}_above"] = sum(result["read"])
        figures[f"{key}_tap_error_mv"] = (result["tap_v"][-1] - plant.tap_voltage(params, tap)) * 1e3
        figures[f"{key}_level_error_mv"] = (result["node_v"][-1] - model.level(code, outp)) * 1e3
    figures["decisions_missed"] = figures["decisions"] - figures["decisions_agree"]
    return figures


def main():
    includes = spice.signoff_includes()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/trim_path"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    params = plant.load_params(ROOT / "model" / "params" / f"{corner}.json")
    figures = run_trim_path(folder, includes, vdd, params)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"trim path failed: {error}", file=sys.stderr)
        sys.exit(1)
