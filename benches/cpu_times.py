# ==============================================================================
# cpu_times.py  CPU time of each bench at one corner
# ==============================================================================

import argparse
import os
import subprocess
import sys
import time


def start(config, bench, corner, out):
    words = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1"]
    if out:
        words += ["--out", os.path.join(out, bench)]
    return subprocess.Popen(words, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)


def run(config, benches, corner, jobs, out=None):
    """CPU seconds and exit code of every bench, at most jobs at a time."""
    waiting = list(benches)
    running = {}
    results = {}
    while waiting or running:
        while waiting and len(running) < jobs:
            bench = waiting.pop(0)
            process = start(config, bench, corner, out)
            running[process.pid] = (bench, process)
        # the Popen objects stay referenced, so that nothing else reaps them
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        bench, process = running.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        results[bench] = (process.returncode, usage.ru_utime + usage.ru_stime)
    return results


def table(results, benches, corner):
    lines = [f"{'bench':<16} {'corner':<6} {'CPU min':>8}  status"]
    for bench in benches:
        code, seconds = results[bench]
        status = "ok" if code == 0 else f"exit {code}"
        lines.append(f"{bench:<16} {corner:<6} {seconds / 60:8.2f}  {status}")
    total = sum(seconds for _, seconds in results.values())
    lines.append(f"{'total':<16} {corner:<6} {total / 60:8.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/orodac.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--out", default="build/cpu_times")
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if len(set(args.benches)) != len(args.benches):
        parser.error("a bench is named twice")

    began = time.monotonic()
    results = run(args.config, args.benches, args.corner, args.jobs, args.out)
    print(table(results, args.benches, args.corner))
    print(f"wall {(time.monotonic() - began) / 60:.1f} min on {args.jobs} jobs")
    failed = [bench for bench in args.benches if results[bench][0] != 0]
    if failed:
        print("failed: " + " ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
