# ==============================================================================
# cpu_times.py  CPU time of each bench and fault
# ==============================================================================

import argparse
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from benches import runner


def start(config, bench, corner, out):
    words = runner.signoff_sim(bench, corner, os.path.join(out, f"{bench}_{corner}") if out else None,
                               config=config)
    return subprocess.Popen(words, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)


def run(config, runs, jobs, out=None):
    """CPU seconds and exit code of every (bench, corner), at most jobs at a time."""
    waiting = list(runs)
    running = {}
    results = {}
    while waiting or running:
        while waiting and len(running) < jobs:
            bench, corner = waiting.pop(0)
            process = start(config, bench, corner, out)
            running[process.pid] = ((bench, corner), process)
        # the Popen objects stay referenced, so that nothing else reaps them
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        key, process = running.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        results[key] = (process.returncode, usage.ru_utime + usage.ru_stime)
    return results


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def read_config(path):
    """Benches without corners, row corners, and faults of a sign-off configuration."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"configuration {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            extra = tomllib.loads(Path(name).read_text())  # paths are from the project root
            for key in ("spec", "corner", "bench", "fault"):
                data[key] = data.get(key, []) + extra.get(key, [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    corners = [corner["name"] for corner in data.get("corner", [])]
    fixed = {bench["name"] for bench in data.get("bench", []) if "no_corners" in bench}
    rows = {}
    for spec in data.get("spec", []):
        bench = spec["figure"].split(".")[0]
        rows[spec["name"]] = (bench, spec.get("corners", corners))
    faults = []
    for fault in data.get("fault", []):
        kind, _, row = fault["fails"].partition(":")
        if kind != "spec" or row not in rows:
            raise ValueError(f"fault {fault['patch']} fails {fault['fails']!r}, not a row of the configuration")
        faults.append((fault["patch"], *rows[row]))
    return fixed, faults


def fault_cost(results, bench, corners, fixed):
    """CPU seconds of a fault's rerun, from the bench's own runs at the fault's corners."""
    keys = [(bench, "tt")] if bench in fixed else [(bench, corner) for corner in corners]
    missing = [key for key in keys if key not in results]
    if missing:
        raise ValueError(f"no run of {missing[0][0]} at {missing[0][1]} to price the fault on")
    return sum(results[key][1] for key in keys)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table(results, runs, faults=(), fixed=()):
    lines = [f"{'bench':<16} {'corner':<6} {'CPU min':>8}  status"]
    for bench, corner in runs:
        code, seconds = results[(bench, corner)]
        status = "ok" if code == 0 else f"exit {code}"
        lines.append(f"{bench:<16} {corner:<6} {seconds / 60:8.2f}  {status}")
    total = sum(seconds for _, seconds in results.values())
    lines.append(f"{'benches':<23} {total / 60:8.2f}")
    if faults:
        lines += ["", f"{'fault':<40} {'reruns':<18} {'CPU min':>8}"]
        fault_total = 0.0
        for patch, bench, corners in faults:
            seconds = fault_cost(results, bench, corners, fixed)
            fault_total += seconds
            where = "tt" if bench in fixed else ",".join(corners)
            lines.append(f"{Path(patch).name:<40} {bench + ' ' + where:<18} {seconds / 60:8.2f}")
        lines.append(f"{'faults':<59} {fault_total / 60:8.2f}")
        lines.append("A fault's figure is its bench's CPU at the fault's corners in this run, "
                     "not a run of the patched copy.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/orodac.toml")
    parser.add_argument("--corner", default="tt", help="corners, comma separated")
    parser.add_argument("-j", "--jobs", type=runner.jobs, default=1)
    parser.add_argument("--out", default="build/cpu_times")
    parser.add_argument("--faults", action="store_true",
                        help="price every [[fault]] of the configuration from the bench runs")
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args(argv)
    if len(set(args.benches)) != len(args.benches):
        parser.error("a bench is named twice")
    corners = [corner for corner in args.corner.split(",") if corner]
    if not corners or len(set(corners)) != len(corners):
        parser.error("--corner needs distinct corner names")

    fixed, faults = set(), []
    if args.faults:
        try:
            fixed, faults = read_config(args.config)
        except (ValueError, KeyError) as error:
            parser.error(str(error))
    runs = [(bench, corner) for bench in args.benches
            for corner in (["tt"] if bench in fixed else corners)]

    began = time.monotonic()
    results = run(args.config, runs, args.jobs, args.out)
    try:
        print(table(results, runs, faults, fixed))
    except ValueError as error:
        print(f"cpu_times: {error}", file=sys.stderr)
        return 1
    print(f"wall {(time.monotonic() - began) / 60:.1f} min on {args.jobs} jobs")
    failed = [f"{bench}@{corner}" for bench, corner in runs if results[(bench, corner)][0] != 0]
    if failed:
        print("failed: " + " ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
