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
RESET_STEPS = 200000


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def parse_reset(text):
    """unknown_outputs and reset_errors from the reset test's output."""
    if "reset_test_done" not in text:
        raise logic_run.LogicSimulationError("the reset test did not finish")
    figures = {}
    for name in ("unknown_outputs", "reset_errors"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise logic_run.LogicSimulationError(f"the reset test printed {name} {len(found)} times")
        figures[name] = int(found[0])
    return figures


def reset_test(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise logic_run.LogicSimulationError(f"{tool} is not on PATH")
    image = Path(folder) / "reset.vvp"
    sources = [str(p) for p in logic_run.rtl_sources()] + [str(RESET_BENCH)]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "tb_reset", "-o", str(image), *sources],
                              capture_output=True, text=True)
    (Path(folder) / "reset_build.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise logic_run.LogicSimulationError(f"reset test build failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         cwd=folder, timeout=600)
    (Path(folder) / "reset.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise logic_run.LogicSimulationError(f"reset test exited with {ran.returncode}")
    return parse_reset(ran.stdout)


# ------------------------------------------------------------------------------
# Bench entry
# ------------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    runner = logic_run.build(folder / "cocotb")
    cases = logic_run.run_cases(runner, CASES_MODULE, folder / "cocotb", test_dir=CASES_DIR)
    reset = reset_test(folder)

    failures = [name for name, passed, _ in cases if not passed]
    for name, passed, message in cases:
        print(f"case {name}: {'pass' if passed else 'FAIL ' + message.splitlines()[0][:160]}")
    reset_passed = reset["reset_errors"] == 0 and reset["unknown_outputs"] == 0
    print(f"case reset_test: {'pass' if reset_passed else 'FAIL'}"
          f" ({reset['reset_errors']} wrong reset values)")
    if not reset_passed:
        failures.append("reset_test")

    print(f"failures = {len(failures)}")
    print(f"cases = {len(cases) + 1}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except logic_run.LogicSimulationError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
