# ==============================================================================
# wire2x.py  lane and output benches with every wire load doubled
# ==============================================================================

import argparse
import sys
from pathlib import Path

from benches import runner
from sweeps import crossed_corners as runs

RESULTS = Path("doc/results/wire2x.rst")
DOUBLED = "cwire=0.30e-15"
CASES = tuple((f"{corner}_wire2x", corner, (DOUBLED,)) for corner in ("tt", "slow", "fast"))
BENCHES = ("lane", "return_loss", "swing", "model")
INTRO = ("Every wire load was doubled (0.30 fF on every local net, the benches' own "
         "nets included) in place of analog layout. A line that starts with FAILED is a "
         "bench that did not finish, recorded as it ended.")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=runner.jobs, default=4)
    parser.add_argument("--out", default="build/wire2x")
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    args = parser.parse_args(argv)
    runner.known(parser, args.benches, BENCHES, "bench")

    results, count, failed = runs.run_all(CASES, args.benches, Path(args.out), args.jobs)
    runs.write(results, Path(args.results), title="Doubled wire loads",
               generator="sweeps/wire2x.py (make wire2x)", intro=INTRO)
    return runner.finish(count, failed, args.results)


if __name__ == "__main__":
    sys.exit(main())
