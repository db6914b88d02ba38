# ==============================================================================
# latency.py  clock latencies and launch-flop figures of the SDC
# ==============================================================================

import argparse
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SDC = ROOT / "flow" / "constraint.sdc"
PARAMS = ROOT / "model" / "params"
CORNERS = {"slow": "SS", "fast": "FF"}
LIBERTY = "platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_{}_nldm_220123.lib"
LAUNCH_FLOP = "DFFHQNx1_ASAP7_75t_R"

BEGIN = "# begin of the block written by flow/latency.py"
END = "# end of the block written by flow/latency.py"

# Clocks of the SDC and the divider output whose delay from ck0 each carries.
# Every latency is taken against ld0 at the launch flops, so that early and
# late differ only by how the corners move one buffer against another.
CLOCK_NETS = {
    "load_clk":   "divider_lclk",
    "word_clk":   "divider_word_clk",
    "bank_ck0":   "divider_bank_ck0",
    "bank_ck180": "divider_bank_ck180",
    "ld0":        "divider_ld0",
    "ld180":      "divider_ld180",
    "ld270":      "divider_ld270",
}
REFERENCE = "divider_ld0"

# Table ranges in ps and fF. ld0 and ld180 rise in about 16 ps 10-90% at
# slow, the logic's output buffers drive 2 fF of route within 80 ps, and
# a readback flop drives the same 2 fF and one input pin.
CLOCK_SLEW = (5.0, 20.0)
DATA_SLEW = (5.0, 80.0)
READ_LOAD = (0.72, 2.88)


class LatencyError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Clock-path figures
# ------------------------------------------------------------------------------

def corner_delays(params_dir=PARAMS):
    """Divider delays in ps from ck0, by corner, from the model's parameter files."""
    delays = {}
    for corner in CORNERS:
        path = Path(params_dir) / f"{corner}.json"
        try:
            figures = json.loads(path.read_text())["delays_ps"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise LatencyError(f"{path}: no clock-path delays ({error})") from None
        missing = [name for name in (*CLOCK_NETS.values(), REFERENCE) if name not in figures]
        if missing:
            raise LatencyError(f"{path} has no {', '.join(missing)}; run make model-params")
        for name, value in figures.items():
            if not isinstance(value, (int, float)) or not 0 < value < 160:
                raise LatencyError(f"{path}: {name} = {value!r} is not a delay within one ck0 period")
        delays[corner] = figures
    return delays


def latencies(delays):
    """Early and late source latency of each clock in ps, against ld0."""
    result = {}
    for clock, net in CLOCK_NETS.items():
        values = [figures[net] - figures[REFERENCE] for figures in delays.values()]
        result[clock] = (min(values), max(values))
    return result


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def cell_text(text, cell):
    start = re.search(rf"^\s*cell \({re.escape(cell)}\)", text, re.MULTILINE)
    if not start:
        raise LatencyError(f"the Liberty holds no cell {cell}")
    following = re.search(r"^\s*cell \(", text[start.end():], re.MULTILINE)
    return text[start.start():start.end() + following.start() if following else len(text)]


def numbers(text):
    return [float(value) for value in re.split(r"[,\s\\\"]+", text) if value]


def tables(cell, pin, timing_type, kinds):
    """Each table of a pin's timing group as (index_1, index_2, rows)."""
    pin_text = re.search(rf"pin \({pin}\)(.*?)(?=\n    pin \(|\Z)", cell, re.DOTALL)
    if not pin_text:
        raise LatencyError(f"no pin {pin} in {LAUNCH_FLOP}")
    found = []
    for group in re.split(r"timing \(\) \{", pin_text.group(1))[1:]:
        if not re.search(rf"timing_type : {timing_type};", group):
            continue
        for kind in kinds:
            table = re.search(rf"{kind} \(\w+\) \{{\s*index_1 \(\"([^\"]+)\"\);\s*"
                              rf"index_2 \(\"([^\"]+)\"\);\s*values \((.*?)\);", group, re.DOTALL)
            if not table:
                raise LatencyError(f"{LAUNCH_FLOP} {pin} {timing_type} has no {kind} table")
            first, second = numbers(table.group(1)), numbers(table.group(2))
            values = numbers(table.group(3))
            if len(values) != len(first) * len(second):
                raise LatencyError(f"{LAUNCH_FLOP} {pin} {timing_type} {kind} table is not "
                                   f"{len(first)} by {len(second)}")
            rows = [values[row * len(second):(row + 1) * len(second)] for row in range(len(first))]
            found.append((first, second, rows))
    if not found:
        raise LatencyError(f"{LAUNCH_FLOP} {pin} has no {timing_type} group")
    return found


def within(found, first_range, second_range, pick):
    values = [rows[i][j]
              for first, second, rows in found
              for i, x in enumerate(first) if first_range[0] <= x <= first_range[1]
              for j, y in enumerate(second) if second_range[0] <= y <= second_range[1]]
    if not values:
        raise LatencyError("no table point lies within the slew and load ranges")
    return pick(values)


def flop_figures(flow_home):
    """Setup, hold and clock-to-output of the launch flop in ps, each at its worse corner."""
    figures = {}
    for corner, name in CORNERS.items():
        path = Path(flow_home) / LIBERTY.format(name)
        try:
            text = path.read_text()
        except OSError as error:
            raise LatencyError(f"{path}: {error}") from None
        if not re.search(r'time_unit : "1ps";', text):
            raise LatencyError(f"{path} is not in ps")
        cell = cell_text(text, LAUNCH_FLOP)
        kinds = ("rise_constraint", "fall_constraint")
        figures[corner] = {
            "setup": within(tables(cell, "D", "setup_rising", kinds), DATA_SLEW, CLOCK_SLEW, max),
            "hold": within(tables(cell, "D", "hold_rising", kinds), DATA_SLEW, CLOCK_SLEW, max),
            "late": within(tables(cell, "QN", "rising_edge", ("cell_rise", "cell_fall")),
                           CLOCK_SLEW, READ_LOAD, max),
            "early": within(tables(cell, "QN", "rising_edge", ("cell_rise", "cell_fall")),
                            CLOCK_SLEW, READ_LOAD, min),
        }
    return {
        "launch_setup": max(corner["setup"] for corner in figures.values()),
        "launch_hold": max(corner["hold"] for corner in figures.values()),
        "read_late": max(corner["late"] for corner in figures.values()),
        "read_early": min(corner["early"] for corner in figures.values()),
    }


# ------------------------------------------------------------------------------
# SDC block
# ------------------------------------------------------------------------------

def block(delays, flop):
    lines = [BEGIN,
             "# Generated from the clock-path figures of model/params (slow and fast) and",
             f"# the kit's SEQ RVT Liberty (SS and FF). Rerun python -m flow.latency.",
             ""]
    for corner, figures in delays.items():
        row = ", ".join(f"{net.removeprefix('divider_')} {figures[net]:.1f}"
                        for net in (REFERENCE, *CLOCK_NETS.values()) if net != REFERENCE)
        lines.append(f"# ck0 to ld0 at {corner} {figures[REFERENCE]:.1f} ps; {row}")
    lines.append("")
    for clock, (early, late) in latencies(delays).items():
        lines.append(f"set_clock_latency -source -early {early:7.2f} [get_clocks {clock}]")
        lines.append(f"set_clock_latency -source -late  {late:7.2f} [get_clocks {clock}]")
    lines.append("")
    for name, value in flop.items():
        lines.append(f"set {name:<13} {value:7.2f}")
    lines.append(END)
    return "\n".join(lines) + "\n"


def replace_block(text, new_block):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise LatencyError("the SDC must hold the generated block's two marker lines once each")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END + "\n", 1)
    return head + new_block + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the SDC's clock latencies and flop figures")
    parser.add_argument("--check", action="store_true", help="fail if the SDC's block is out of date")
    arguments = parser.parse_args(argv)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise LatencyError("FLOW_HOME is not set")
    text = SDC.read_text()
    updated = replace_block(text, block(corner_delays(), flop_figures(flow_home)))
    if arguments.check:
        if updated != text:
            raise LatencyError(f"{SDC} does not hold the latencies of model/params")
        print(f"{SDC.name} holds the latencies of model/params")
    elif updated != text:
        SDC.write_text(updated)
        print(f"wrote {SDC}")
    else:
        print(f"{SDC} is up to date")


if __name__ == "__main__":
    try:
        main()
    except LatencyError as error:
        print(f"latency: {error}", file=sys.stderr)
        sys.exit(1)
