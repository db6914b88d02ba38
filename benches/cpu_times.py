# ==============================================================================
# cpu_times.py  CPU time of each bench at one corner
# ==============================================================================

import argparse
import resource
import subprocess
import sys


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/orodac.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args()

    failed = []
    for bench in args.benches:
        before = child_seconds()
        run = subprocess.run(["signoff", "sim", args.config, bench, "--corner", args.corner],
                             capture_output=True, text=True)
        spent = child_seconds() - before
        status = "ok" if run.returncode == 0 else f"exit {run.returncode}"
        print(f"{bench:<14} {args.corner:<5} {spent / 60:8.2f} CPU min  {status}")
        if run.returncode != 0:
            failed.append(bench)
    if failed:
        print("failed: " + " ".join(failed), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
