# ==============================================================================
# runner.py  environment, printing and exit codes of benches and sweeps
# ==============================================================================

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from model import spice

CONFIG = "signoff/orodac.toml"


# ------------------------------------------------------------------------------
# Command benches
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Environment:
    folder:   Path
    includes: str
    vdd:      float
    corner:   str
    temp:     float | None
    netlist:  Path


def variable(name):
    value = os.environ.get(name)
    if not value:
        raise spice.SimulationError(f"{name} is not set")
    return value


def number(name):
    text = variable(name)
    try:
        return float(text)
    except ValueError:
        raise spice.SimulationError(f"{name} = {text!r} is not a number") from None


def environment(default_folder):
    """The run that signoff sim describes in its SIGNOFF_ variables."""
    includes = spice.signoff_includes()
    temp = number("SIGNOFF_TEMP") if os.environ.get("SIGNOFF_TEMP") else None
    return Environment(folder=Path(os.environ.get("SIGNOFF_DIR", default_folder)),
                       includes=includes,
                       vdd=number("SIGNOFF_VDD"),
                       corner=os.environ.get("SIGNOFF_CORNER", "unnamed"),
                       temp=temp,
                       netlist=Path(variable("SIGNOFF_NETLIST")))


def print_figures(figures, digits=5):
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}")


def run(name, body, errors=(spice.SimulationError, ValueError)):
    """Exit code of body(): 1 with one line on stderr when it fails in a known way."""
    try:
        code = body()
    except errors as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        return 1
    return 0 if code is None else code


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def jobs(text):
    """argparse type of -j: a whole number of at least 1."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError("must be at least 1")
    return value


def known(parser, names, choices, what):
    """Stop the parser on a name that is not among choices."""
    unknown = [name for name in names if name not in choices]
    if unknown:
        parser.error(f"unknown {what} {', '.join(unknown)}; choose from {', '.join(choices)}")


def signoff_sim(bench, corner, out=None, settings=(), config=CONFIG):
    """Words of one signoff sim run, one job a run."""
    words = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1"]
    if out is not None:
        words += ["--out", str(out)]
    for setting in settings:
        words += ["--at", setting]
    return words


def finish(count, failed, results):
    """Summary line of a sweep, and its exit code."""
    print(f"{count - failed} finished, {failed} failed; written to {results}")
    return 1 if failed else 0
