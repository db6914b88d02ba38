# ==============================================================================
# trim_path.py  trim readings of the transistor slice against the model
# ==============================================================================

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import clock_path, runner
from benches import slice_bench as sb
from model import plant, spice

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl" / "tx_sequencer.sv"

# code held and the side read, outn for the bias check and the top trim points
READINGS = ((31, False),)
MARGIN_TAPS = 3

# The run starts from the trim path's operating point at its tap, so the
# first slot opened before time zero. Its clock rises on this ld0 edge, while
# the string and the channel still recover from the start-up (about 5 ns), so
# only decisions whose whole slot lies in the run are judged against the model.
# A longer start would not leave the run within its 60 minutes.
FIRST_CLOCK_LOADS = 3
DECISIONS = 2

# One load period holds four clock periods, so the ripple of the held code
# averages out of the tracked means.
TRACK_WINDOW = sb.LOAD_PERIOD

# The output latch holds the decision while the clock is low, so it is read
# 0.2 ns after the clock falls instead of at the slot's end, where the logic
# samples it. That saves a nanosecond of the whole slice.
READ_DELAY = 200e-12
LATCH_CHECK = 50e-12
STOP_MARGIN = 50e-12

PROBES = {
    "decision": "v(decision)",
    "clock":    "v(comp_clock)",
    "swap":     "v(swap)",
    "dacp":     "v(xs.dacp)",
    "dacn":     "v(xs.dacn)",
    "sense":    "v(xs.xtrim.sense)",
    "tap":      "v(xs.xtrim.ref)",
    "hold_p":   "v(xs.xtrim.xcmp.gp)",
    "hold_n":   "v(xs.xtrim.xcmp.gn)",
    "vbn":      "v(xs.vbn)",
}
TRACKED = ("dacp", "dacn", "sense", "tap", "vbn")
NODE_FIGURES = ("dac", "sense", "held", "tap", "held_tap", "other_dac", "vbn")


# ------------------------------------------------------------------------------
# Sequencer timing
# ------------------------------------------------------------------------------
# Design note 31 gives 11.5 ns from a tap change to the comparator clock,
# nine periods of the 1.28 ns word clock. The sequencer runs on the 640 ps
# load clock, so in the RTL the clock rises 5.76 ns after the tap and swap
# change. The bench follows the RTL.

@dataclass(frozen=True)
class SequencerTiming:
    decision_cycles: int    # load periods a decision
    clock_cycle: int        # load periods from a slot's start to the clock's rise

    @property
    def slot(self):
        return self.decision_cycles * sb.LOAD_PERIOD

    @property
    def settle(self):
        return self.clock_cycle * sb.LOAD_PERIOD


@dataclass(frozen=True)
class Slot:
    swap: bool
    start: float            # tap set and swap changed
    rise: float             # comparator clock rises, the hold switches open
    fall: float
    read: float

    @property
    def whole(self):
        """The slot opens inside the run, so its swap and tap change are simulated."""
        return self.start >= 0


def sequencer_timing(text):
    """Decision slot and comparator clock of the sequencer, from its RTL."""
    cycles = re.search(r"parameter\s+int\s+DECISION_CYCLES\s*=\s*(\d+)", text)
    decided = re.search(r"assign\s+decided\s*=\s*deciding\s*&&\s*decision_count\s*==\s*"
                        r"\d+'\(DECISION_CYCLES\s*-\s*1\)", text)
    clock = re.search(r"comp_clock\s*<=\s*deciding\s*&&\s*decision_count\s*==\s*"
                      r"\d+'\(DECISION_CYCLES\s*-\s*(\d+)\)", text)
    swap = re.search(r"if\s*\(decided\)\s*swap\s*<=\s*!swap\s*;", text)
    missing = [name for name, found in (("DECISION_CYCLES", cycles), ("decided", decided),
                                        ("comp_clock", clock), ("swap", swap)) if not found]
    if missing:
        raise ValueError(f"sequencer timing not found in the RTL: {', '.join(missing)}")

    # comp_clock is a register set on count DECISION_CYCLES - lead, so it
    # rises one period after that count begins and falls a period later
    decision_cycles = int(cycles.group(1))
    clock_cycle = decision_cycles - int(clock.group(1)) + 1
    if not 0 < clock_cycle < decision_cycles:
        raise ValueError(f"comparator clock at period {clock_cycle} of a {decision_cycles}-period decision")
    return SequencerTiming(decision_cycles, clock_cycle)


def rtl_timing(path=SEQUENCER):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"sequencer RTL {path} is missing")
    return sequencer_timing(path.read_text())


def schedule(timing, ld0_first, count=DECISIONS):
    """Slots of the decisions, swap alternating from straight as at a new point."""
    rise = ld0_first + FIRST_CLOCK_LOADS * sb.LOAD_PERIOD
    start = rise - timing.settle
    slots = []
    for index in range(count):
        rise = start + timing.settle
        fall = rise + sb.LOAD_PERIOD
        slots.append(Slot(swap=bool(index % 2), start=start, rise=rise, fall=fall,
                          read=fall + READ_DELAY))
        start += timing.slot
    return slots


def stop_time(slots):
    return slots[-1].read + STOP_MARGIN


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
    # a few nanoseconds before the first clock.
    nodes = {}
    for line in result.text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith("xtrim."):
            nodes[f"xs.{words[0]}"] = float(words[2])
    if len(nodes) < 10:
        raise spice.SimulationError(f"trim path operating point not found in {result.log}")
    return nodes


def held_launch(code):
    """Every launch pin of every cell holding one code, as the logic holds it."""
    steps = {}
    for weight in sb.WEIGHTS:
        bit = (code // weight) & 1
        for stream in range(4):
            for port in range(4):
                steps[(weight, stream, port)] = [(0.0, bit)]
    return steps


def control_levels(outp, tap, vdd):
    """Bench nodes of the trim path at the levels the run starts from."""
    levels = {"comp_en": vdd, "sense_sel": vdd if outp else 0.0, "swap": 0.0, "comp_clock": 0.0}
    levels.update({f"tap{bit}": vdd if tap >> bit & 1 else 0.0 for bit in range(sb.TAP_BITS)})
    return levels


# The whole slice steps from uic at time zero, and the charging DAC nodes and
# tails kick vbn by millivolts through the current sources. Its filter
# (10 kohm, 1 pF) would carry that through every decision, so a switch holds
# vbn at the bias point through the start-up and lets it go as the first
# judged slot opens. Released at 1.5 ns, vbn still took 0.1 mV from the
# settling channel, which moves the DAC node by 0.2 mV.

def bias_release(slots):
    """Start of the first slot that lies whole in the run."""
    whole = [slot for slot in slots if slot.whole]
    if not whole:
        raise ValueError("no decision has its whole slot inside the run")
    return whole[0].start


def hold_bias(text, vbn, release):
    """Deck with vbn held at the bias point until the release."""
    lines = ["* vbn held at the bias point through the start-up",
             f"Vbias_hold bias_hold 0 {vbn:.7f}",
             "Sbias_hold bias_hold xs.vbn bias_release 0 bias_switch",
             f"Vbias_release bias_release 0 PWL(0 1 {release:.4e} 1 "
             f"{release + sb.SOURCE_EDGE:.4e} 0)",
             ".model bias_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12",
             ""]
    marker = "\n.control\n"
    if text.count(marker) != 1:
        raise ValueError("deck has no single .control block for the bias hold")
    return text.replace(marker, "\n" + "\n".join(lines) + marker, 1)


def reading_settings(code, outp, tap, initial, full_scale_code, slots):
    # The tap is held across both polarities, as at a bisection's last step,
    # where both polarities read the same tap or its neighbour.
    if slots[0].swap:
        raise ValueError("the first decision must be straight, as the operating point is")
    swap = [(0.0, 0)] + [(slot.start, int(slot.swap)) for slot in slots[1:]]
    clock = []
    for slot in slots:
        clock += [(slot.rise, 1), (slot.fall, 0)]
    trim = {"comp_en": [(0.0, 1)],
            "sense_sel": [(0.0, int(outp))],
            "swap": swap,
            "comp_clock": clock}
    phase = clock_path.RESET_PHASE
    return sb.BenchSettings(stop=stop_time(slots), full_scale_code=full_scale_code, phase=phase,
                            latched=clock_path.latched_streams(phase),
                            launch=held_launch(code), initial=initial, tap=tap, trim=trim,
                            probes=tuple(PROBES.values()))


# ------------------------------------------------------------------------------
# Decisions and tracked voltages
# ------------------------------------------------------------------------------

def value_at(waves, vector, time):
    if waves["time"][-1] < time:
        raise ValueError(f"run stops at {waves['time'][-1] * 1e9:.2f} ns, before {time * 1e9:.2f} ns")
    return float(np.interp(time, waves["time"], waves[vector]))


def decisions(waves, vdd, slots):
    """Each decision read as level above tap, from the latched output."""
    readings = []
    for slot in slots:
        latched = value_at(waves, PROBES["decision"], slot.fall - LATCH_CHECK) > vdd / 2
        high = value_at(waves, PROBES["decision"], slot.read) > vdd / 2
        if high != latched:
            raise ValueError(f"decision at {slot.rise * 1e9:.2f} ns changed after the clock fell")
        readings.append(high != slot.swap)
    return readings


def read_waves(folder, vectors):
    """Waves of a case run, with every probe that the figures need."""
    missing = [vector for vector in PROBES.values() if vector not in vectors]
    if missing:
        raise ValueError(f"the deck does not save {', '.join(missing)}")
    return spice.read_wrdata(Path(folder) / "waves.txt", ["time", *vectors])


def mean_between(waves, vector, window):
    """Time average over the window.

    The run's steps crowd into the hand-over edges, so a plain mean of the
    samples weights the ripple's spikes, which read the DAC node 1.7 mV low
    at typical.
    """
    time = waves["time"]
    start, end = window
    if not (time[0] <= start < end <= time[-1]):
        raise ValueError(f"no samples of {vector} cover {start} to {end} s")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, waves[vector])
    return float(np.trapezoid(values, points) / (end - start))


def reading(node, threshold, offset, swap):
    """Level above tap, as the logic reads the comparator with its offset."""
    if swap:
        return not threshold - node + offset > 0
    return node - threshold + offset > 0


def tracked(waves, slots):
    """Means over the tracking window before each clock, and the hold nodes as it rises."""
    nodes = []
    for slot in slots:
        values = {name: mean_between(waves, PROBES[name], (slot.rise - TRACK_WINDOW, slot.rise))
                  for name in TRACKED}
        # swapped, the sense node is held on gn and the tap on gp
        sense_hold, tap_hold = ("hold_n", "hold_p") if slot.swap else ("hold_p", "hold_n")
        values["held"] = value_at(waves, PROBES[sense_hold], slot.rise)
        values["held_tap"] = value_at(waves, PROBES[tap_hold], slot.rise)
        nodes.append(values)
    return nodes


def check_code(params, code, outp, nodes):
    """The DAC node must lie nearer the held code's level than its complement's."""
    model = plant.Plant(params)
    level = model.level(code, outp)
    complement = model.level(plant.CODE_MAX - code, outp)
    for values in nodes:
        node = values["dacp" if outp else "dacn"]
        if abs(node - level) >= abs(node - complement):
            raise ValueError(f"DAC node at {node:.4f} V reads the complement of code {code} "
                             f"({level:.4f} V expected), so the launch polarity is wrong")


def node_errors(nodes, outp, level, other_level, tap_v, vbn):
    """Errors in mV of one decision's nodes against the model and the bias point."""
    side, other = ("dacp", "dacn") if outp else ("dacn", "dacp")
    return {"dac":       (nodes[side] - level) * 1e3,
            "sense":     (nodes["sense"] - level) * 1e3,
            "held":      (nodes["held"] - level) * 1e3,
            "tap":       (nodes["tap"] - tap_v) * 1e3,
            "held_tap":  (nodes["held_tap"] - tap_v) * 1e3,
            "other_dac": (nodes[other] - other_level) * 1e3,
            "vbn":       (nodes["vbn"] - vbn) * 1e3}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def case_result(waves, params, case, vdd, slots):
    code, outp, tap, above = case
    nodes = tracked(waves, slots)
    check_code(params, code, outp, nodes)
    return {"read": decisions(waves, vdd, slots), "expected": above, "nodes": nodes}


def run_case(folder, includes, vdd, params, bias, case, full_scale_code, slots):
    code, outp, tap, above = case
    folder = Path(folder)
    initial = dict(bias)
    initial.update(control_levels(outp, tap, vdd))
    initial.update(trim_point(includes, params, code, outp, tap, folder))
    settings = reading_settings(code, outp, tap, initial, full_scale_code, slots)
    text, vectors = sb.deck(settings, includes, title="orodac trim path")
    spice.run(hold_bias(text, bias["xs.vbn"], bias_release(slots)), folder, "trim_path")
    return case_result(read_waves(folder, vectors), params, case, vdd, slots)


def case_figures(params, case, result, slots, vbn):
    """Figures of one case, and the counts and errors of its judged decisions."""
    code, outp, tap, above = case
    model = plant.Plant(params)
    level = model.level(code, outp)
    other_level = model.level(code, not outp)
    tap_v = plant.tap_voltage(params, tap)
    offset = params["comparator_offset_v"]
    key = f"code{code}_{'p' if outp else 'n'}_tap{tap}"

    figures = {f"{key}_model_level_mv": level * 1e3,
               f"{key}_above": sum(result["read"])}
    counts = {"decisions": 0, "decisions_agree": 0, "decisions_judged": 0, "decisions_as_model": 0}
    errors = []
    for slot, read, nodes in zip(slots, result["read"], result["nodes"]):
        polarity = "swapped" if slot.swap else "straight"
        error = node_errors(nodes, outp, level, other_level, tap_v, vbn)
        for name in NODE_FIGURES:
            figures[f"{key}_{polarity}_{name}_error_mv"] = error[name]
        counts["decisions"] += 1
        counts["decisions_agree"] += read == reading(nodes["held"], nodes["held_tap"], offset,
                                                     slot.swap)
        if slot.whole:
            counts["decisions_judged"] += 1
            counts["decisions_as_model"] += read == above
            errors.append(error)
    return figures, counts, errors


def summary(params, timing, slots, cases, results, vbn):
    figures = {"tap_to_clock_ns": timing.settle * 1e9,
               "decision_slot_ns": timing.slot * 1e9,
               "first_clock_ns": slots[0].rise * 1e9}
    totals = {}
    errors = []
    for case, result in zip(cases, results):
        case_values, counts, case_errors = case_figures(params, case, result, slots, vbn)
        figures.update(case_values)
        for name, count in counts.items():
            totals[name] = totals.get(name, 0) + count
        errors += case_errors
    figures.update(totals)
    figures["decisions_missed"] = totals["decisions"] - totals["decisions_agree"]
    if not errors:
        raise ValueError("no decision has its whole slot inside the run")

    # range of every node's error over the judged decisions
    for name in NODE_FIGURES:
        values = [error[name] for error in errors]
        figures[f"{name}_error_min_mv"] = min(values)
        figures[f"{name}_error_max_mv"] = max(values)
    return figures


def run_trim_path(folder, includes, vdd, params):
    folder = Path(folder)
    timing = rtl_timing()

    # slice at the full-scale code that the plant's levels stand for
    model = plant.Plant(params)
    full_scale_code = model.full_scale_code
    bias = sb.bias_point(includes, folder, full_scale_code)
    slots = schedule(timing, clock_path.LD0_ESTIMATE)
    cases = reading_cases(params)
    with ThreadPoolExecutor(len(cases)) as pool:
        results = list(pool.map(
            lambda item: run_case(folder / f"case{item[0]}", includes, vdd, params,
                                  bias, item[1], full_scale_code, slots),
            enumerate(cases)))
    return summary(params, timing, slots, cases, results, bias["xs.vbn"])


def main():
    run = runner.environment("build/trim_path")
    corner = runner.variable("SIGNOFF_CORNER")
    params = plant.load_params(ROOT / "model" / "params" / f"{corner}.json")
    runner.print_figures(run_trim_path(run.folder, run.includes, run.vdd, params))


if __name__ == "__main__":
    sys.exit(runner.run("trim path", main, (spice.SimulationError, ValueError, KeyError,
                                            FileNotFoundError)))
