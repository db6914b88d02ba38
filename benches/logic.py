# ==============================================================================
# logic.py  cocotb cases and Icarus reset test of the logic
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from benches import logic_run

ROOT = logic_run.ROOT
CASES_MODULE = "cases"
CASES_DIR = ROOT / "tests" / "logic"
RESET_BENCH = CASES_DIR / "tb_reset.sv"
TABLE_BENCH = CASES_DIR / "tb_ffe_table.sv"


# ------------------------------------------------------------------------------
# Icarus benches
# ------------------------------------------------------------------------------

def parse_figures(text, done, names):
    """Figures printed once each by an Icarus bench that printed its done line."""
    if done not in text:
        raise logic_run.LogicSimulationError(f"the Icarus bench did not finish ({done} missing)")
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise logic_run.LogicSimulationError(f"the Icarus bench printed {name} {len(found)} times")
        figures[name] = int(found[0])
    return figures


def parse_reset(text):
    """unknown_outputs and reset_errors from the reset test's output."""
    return parse_figures(text, "reset_test_done", ("unknown_outputs", "reset_errors"))


def parse_table(text):
    """builds and table_errors from the FFE table test's output."""
    return parse_figures(text, "table_test_done", ("builds", "table_errors"))


def icarus(folder, bench, top, name):
    """Compile the RTL with one testbench and run it. Returns its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise logic_run.LogicSimulationError(f"{tool} is not on PATH")
    image = Path(folder) / f"{name}.vvp"
    sources = [str(p) for p in logic_run.rtl_sources()] + [str(bench)]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *sources],
                              capture_output=True, text=True)
    (Path(folder) / f"{name}_build.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise logic_run.LogicSimulationError(f"{name} build failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         cwd=folder, timeout=600)
    (Path(folder) / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise logic_run.LogicSimulationError(f"{name} exited with {ran.returncode}")
    return ran.stdout


def reset_test(folder):
    return parse_reset(icarus(folder, RESET_BENCH, "tb_reset", "reset"))


def table_test(folder):
    return parse_table(icarus(folder, TABLE_BENCH, "tb_ffe_table", "ffe_table"))


# ------------------------------------------------------------------------------
# Bench entry
# ------------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    runner = logic_run.build(folder / "cocotb")
    cases = logic_run.run_cases(runner, CASES_MODULE, folder / "cocotb", test_dir=CASES_DIR)
    reset = reset_test(folder)
    table = table_test(folder)

    failures = [name for name, passed, _ in cases if not passed]
    for name, passed, message in cases:
        print(f"case {name}: {'pass' if passed else 'FAIL ' + message.splitlines()[0][:160]}")
    reset_passed = reset["reset_errors"] == 0 and reset["unknown_outputs"] == 0
    print(f"case reset_test: {'pass' if reset_passed else 'FAIL'}"
          f" ({reset['reset_errors']} wrong reset values)")
    if not reset_passed:
        failures.append("reset_test")

    table_passed = table["table_errors"] == 0 and table["builds"] > 0
    print(f"case ffe_table_every_weight: {'pass' if table_passed else 'FAIL'}"
          f" ({table['table_errors']} wrong entries in {table['builds']} builds)")
    if not table_passed:
        failures.append("ffe_table_every_weight")

    print(f"failures = {len(failures)}")
    print(f"cases = {len(cases) + 2}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except logic_run.LogicSimulationError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
