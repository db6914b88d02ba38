# ==============================================================================
# flow.py  tx_logic through the stock OpenROAD flow
# ==============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
READBACK = ROOT / "flow" / "readback.tcl"
PLATFORM = "asap7"
CORNERS = ("slow", "fast")
STEPS = {"synth": "1", "floorplan": "2", "place": "3", "cts": "4", "route": "5", "finish": "6"}
ROUTE_LOG = "5_2_route.log"
ROUTE_REPORT = "5_route_drc.rpt"
NUMBER = r"[0-9.]+(?:[Ee][+-]?\d+)?"


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def synthesis(text, design):
    """cells, area_um2 and flops of the synthesised netlist from yosys's stat report.

    A hierarchical netlist is read from its design hierarchy section, which
    counts every module's cells once.
    """
    modules = re.findall(r"^=== (.+) ===$", text, re.MULTILINE)
    if "design hierarchy" in modules:
        kind, heading = "top module", "=== design hierarchy ==="
    elif len(modules) > 1:
        raise FlowError(f"synthesis report holds {len(modules)} modules and no design hierarchy")
    else:
        kind, heading = "module", f"=== {design} ==="
    area = re.findall(rf"^\s*Chip area for {kind} '\\{design}': ({NUMBER})\s*$", text, re.MULTILINE)
    if len(area) != 1:
        raise FlowError(f"synthesis report gives the area of {design} {len(area)} times")
    section = text.split(heading, 1)
    if len(section) != 2:
        raise FlowError(f"synthesis report has no section for {design}")
    body = section[1].split("Chip area for", 1)[0]
    cells = re.findall(rf"^\s*(\d+)\s+{NUMBER}\s+cells\s*$", body, re.MULTILINE)
    if len(cells) != 1:
        raise FlowError(f"synthesis report gives the cell count {len(cells)} times")
    flops = sum(int(count) for count, name in
                re.findall(rf"^\s*(\d+)\s+{NUMBER}\s+(\S+)\s*$", body, re.MULTILINE)
                if re.match(r"(ASYNC_)?DFF", name))
    return {"cells": int(cells[0]), "area_um2": float(area[0]), "flops": flops}


def usage(text, name):
    """Wall seconds, CPU seconds and peak memory in MB from a step log's time line."""
    found = re.findall(r"^Elapsed time: (?:(\d+):)?(\d+):([0-9.]+)\[h:\]min:sec\. "
                       r"CPU time: user ([0-9.]+) sys ([0-9.]+) \(\d+%\)\. "
                       r"Peak memory: (\d+)KB\.$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{name} has {len(found)} time lines")
    hours, minutes, seconds, user, system, peak = found[0]
    wall = 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds)
    return wall, float(user) + float(system), int(peak) / 1024


def step_usage(logs):
    """Wall and CPU seconds of each step, summed over its logs, by file name."""
    figures = {}
    for step, prefix in STEPS.items():
        names = sorted(name for name in logs if re.match(rf"{prefix}_.*\.log$", name))
        if not names:
            raise FlowError(f"no log of the {step} step")
        wall = cpu = 0.0
        for name in names:
            step_wall, step_cpu, _ = usage(logs[name], name)
            wall += step_wall
            cpu += step_cpu
        figures[f"{step}_wall_s"] = wall
        figures[f"{step}_cpu_s"] = cpu
    return figures


def route_violations(log_text, report_text):
    """Violations left by the detailed router, from its log and its DRC report, which must agree."""
    if "Complete detail routing." not in log_text:
        raise FlowError("the detailed route log does not reach the end of routing")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if listed != int(counts[-1]):
        raise FlowError(f"the router's log leaves {counts[-1]} violations and its report lists {listed}")
    return listed


def readback(text, corners=CORNERS):
    """Slack in ns and paths of each corner, and the derate that the timer applied."""
    if "readback error" in text or not re.search(r"^readback done$", text, re.MULTILINE):
        errors = re.findall(r"^readback error: .*$", text, re.MULTILINE)
        raise FlowError(errors[0] if errors else "the read-back did not finish")

    def value(key):
        found = re.findall(rf"^{re.escape(key)} = (.+?)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the read-back gives {key} {len(found)} times")
        return found[0]

    def number(key):
        try:
            result = float(value(key))
        except ValueError:
            result = math.nan
        if not math.isfinite(result):
            raise FlowError(f"the read-back's {key} is not a number")
        return result

    unit = number("time_unit")
    if unit <= 0:
        raise FlowError(f"the read-back's time unit {unit} is not positive")
    corner_figures = {}
    for corner in corners:
        figures = {}
        for check in ("setup", "hold"):
            figures[f"{check}_slack_ns"] = number(f"{check} {corner} slack") * unit / 1e-9
            figures[f"{check}_path"] = (value(f"{check} {corner} from"), value(f"{check} {corner} to"))
        figures["late"] = number(f"derate {corner} late")
        figures["early"] = number(f"derate {corner} early")
        corner_figures[corner] = figures
    return corner_figures


BUDGETS = ("launch ld180", "launch ld0", "readback", "word to load")


def budgets(text, corners=CORNERS):
    """Worst slack in ns of the launch banks, the readback inputs and the word-to-load paths."""
    unit = None
    found = re.findall(r"^time_unit = (\S+)$", text, re.MULTILINE)
    if len(found) == 1:
        try:
            unit = float(found[0])
        except ValueError:
            pass
    if not unit or unit <= 0:
        raise FlowError("the read-back gives no time unit")
    result = {}
    for name in BUDGETS:
        for check in ("setup", "hold"):
            for corner in corners:
                key = f"{name} {check} {corner} slack"
                values = re.findall(rf"^{re.escape(key)} = (\S+)$", text, re.MULTILINE)
                if len(values) != 1:
                    raise FlowError(f"the read-back gives {key} {len(values)} times")
                try:
                    value = float(values[0]) * unit / 1e-9
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise FlowError(f"the read-back's {key} is not a number")
                result[(name, check, corner)] = value
    return result


def power(text, corners=CORNERS):
    """Total power in mW of each corner from the finish report's power section."""
    sections = text.split("report_power\n")
    if len(sections) != 2:
        raise FlowError(f"the finish report has {len(sections) - 1} power sections")
    tables = {}
    for block in re.split(r"^Corner: ", sections[1], flags=re.MULTILINE)[1:]:
        corner = block.split(None, 1)[0]
        if not re.match(r"\S+\nGroup\s+Internal\s+Switching\s+Leakage\s+Total", block):
            break
        total = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s", block, re.MULTILINE)
        if len(total) != 1 or corner in tables:
            raise FlowError(f"the finish report's power table for {corner} is garbled")
        tables[corner] = float(total[0]) * 1e3
    missing = [corner for corner in corners if corner not in tables]
    if missing:
        raise FlowError(f"the finish report has no power table for {', '.join(missing)}")
    return {corner: tables[corner] for corner in corners}


def worst(corner_figures):
    """Row figures: the worse slack of the corners and the smallest derate in force."""
    setup = min(figures["setup_slack_ns"] for figures in corner_figures.values())
    hold = min(figures["hold_slack_ns"] for figures in corner_figures.values())
    derate = min(min(figures["late"] - 1, 1 - figures["early"]) for figures in corner_figures.values())
    # The arrivals come from the timer with a few decimals of a ps, which
    # leaves the ratio some parts in a million off.
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "derate_pct": round(100 * derate, 2)}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def environment():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["TMPDIR"] = "/tmp"
    env.setdefault("TERM", "dumb")
    if not env.get("NUM_CORES"):
        env["NUM_CORES"] = str(len(os.sched_getaffinity(0)))
    return env


def make(folder, env, config, *targets, log):
    words = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={config}", *targets]
    with open(log, "w") as output:
        ran = subprocess.run(words, cwd=folder, env=env, stdout=output, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"make {' '.join(targets)} exited with {ran.returncode}:\n" + "\n".join(tail))
    return Path(log).read_text(errors="replace")


def read_file(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def design_folders(folder):
    """Log and report folders of the one design that the run holds."""
    found = sorted((folder / "logs" / PLATFORM).glob("*/base"))
    if len(found) != 1:
        raise FlowError(f"{folder} holds {len(found)} designs' logs")
    design = found[0].parent.name
    return design, found[0], folder / "reports" / PLATFORM / design / "base"


def main(argv=None):
    parser = argparse.ArgumentParser(description="tx_logic through the stock OpenROAD flow")
    parser.add_argument("--config", type=Path, default=CONFIG, help="design configuration of the flow")
    parser.add_argument("--read-only", action="store_true",
                        help="read the run already in the folder without running the flow")
    arguments = parser.parse_args(argv)
    config = arguments.config.resolve()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "orfs"
    env = environment()
    if not arguments.read_only:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        make(folder, env, config, "finish", log=folder / "make.log")
    elif not folder.is_dir():
        raise FlowError(f"{folder} holds no run to read")

    # Read-back
    readback_text = make(folder, env, config, "run", f"RUN_SCRIPT={READBACK}",
                         "RUN_LOG_NAME_STEM=7_readback", log=folder / "readback.log")
    design, logs_dir, reports_dir = design_folders(folder)
    logs = {path.name: path.read_text(errors="replace") for path in logs_dir.glob("[1-6]_*.log")}

    synthesised = synthesis(read_file(reports_dir / "synth_stat.txt"), design)
    timed = readback(readback_text)
    steps = step_usage(logs)
    route_log = read_file(logs_dir / ROUTE_LOG)
    violations = route_violations(route_log, read_file(reports_dir / ROUTE_REPORT))
    *_, route_peak = usage(route_log, ROUTE_LOG)
    slacks = budgets(readback_text)
    powers = power(read_file(reports_dir / "6_finish.rpt"))

    # Paths
    for corner, figures in timed.items():
        for check in ("setup", "hold"):
            start, end = figures[f"{check}_path"]
            print(f"{check} at {corner}: {figures[f'{check}_slack_ns']:.4f} ns from {start} to {end}")
        print(f"derate at {corner}: late {figures['late']:.4f}, early {figures['early']:.4f}")

    for (name, check, corner), slack in slacks.items():
        print(f"{name} {check} at {corner}: {slack:.4f} ns")
    for corner, milliwatts in powers.items():
        print(f"power at {corner}: {milliwatts:.2f} mW (default activity of the finish report)")

    # Figures
    figures = worst(timed)
    figures["route_violations"] = violations
    figures.update(synthesised)
    figures.update(steps)
    figures["route_peak_mb"] = route_peak
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
