# ==============================================================================
# spice.py  ngspice runs from Python
# ==============================================================================

from __future__ import annotations

import math
import os
import re
import subprocess
from collections.abc import Iterable
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI     = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"

SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
osdi {OSDI}
"""

# Every deck ends its .control block with END_CONTROL. ngspice can abort and
# still exit with 0, so a run without the mark is void. The quit keeps batch
# mode from running the netlist's own analyses a second time.
DONE        = "orodac_done"
END_CONTROL = f'echo "{DONE}"\nquit'

# Log lines that void a run. Failed measures are left to measures().
VOID_PATTERNS = [
    re.compile(r"^\s*error\b(?!:\s*measure\b)", re.IGNORECASE),
    re.compile(r"fatal", re.IGNORECASE),
    re.compile(r"aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"no simulations run", re.IGNORECASE),
    re.compile(r"solution failed", re.IGNORECASE),
    re.compile(r"is not available or has zero length", re.IGNORECASE),
]

MEASURE_COMMANDS = {".meas", ".measure", "meas", "measure"}


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Result:
    folder: Path
    deck: Path
    log: Path
    text: str


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(deck: str, folder: Path, name: str = "run") -> Result:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not OSDI.is_file():
        raise SimulationError(f"BSIM-CMG model library {OSDI} is missing")

    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"

    try:
        with log.open("w") as stream:
            process = subprocess.run(
                ["ngspice", "-b", path.name],
                cwd=folder,
                stdin=subprocess.DEVNULL,
                stdout=stream,
                stderr=subprocess.STDOUT,
                check=False,
            )
    except OSError as error:
        raise SimulationError(f"ngspice could not be started: {error}") from error

    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited with {process.returncode}, see {log}")

    voided = [line.strip() for line in text.splitlines()
              if any(pattern.search(line) for pattern in VOID_PATTERNS)]
    if voided:
        raise SimulationError(f"{path}: {voided[0]} (see {log})")

    if DONE not in (line.strip() for line in text.splitlines()):
        raise SimulationError(f"{path}: the run did not reach {DONE!r}, see {log}")

    return Result(folder=folder, deck=path, log=log, text=text)


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def _failed(line: str, name: str) -> bool:
    words = line.lower().split()
    if len(words) < 3:
        return False
    if words[0] in MEASURE_COMMANDS and words[2] == name and "failed" in line.lower():
        return True
    return words[0] == "error:" and words[1] == "measure" and words[2] == name


def measures(result: Result, names: Iterable[str]) -> dict[str, float]:
    lines = result.text.splitlines()
    values = {}
    for name in names:
        key = name.lower()
        if any(_failed(line, key) for line in lines):
            raise SimulationError(f"measure {name} failed in {result.log}")

        pattern = re.compile(rf"^\s*{re.escape(key)}\s*=\s*(\S+)", re.IGNORECASE)
        found = [match.group(1) for line in lines if (match := pattern.match(line))]
        if not found:
            raise SimulationError(f"measure {name} is missing from {result.log}")

        # ngspice prints a measure again on every run, so the last one counts
        try:
            value = float(found[-1])
        except ValueError:
            raise SimulationError(f"measure {name} = {found[-1]!r} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"measure {name} = {found[-1]} is not finite")
        values[name] = value
    return values


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path: Path, columns: Iterable[str]) -> dict[str, np.ndarray]:
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path} holds no data")

    header = lines[0].lower().split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise SimulationError(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path} has rows that do not match its {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds values that are not finite")

    # A complex vector is written as two columns under the same name
    vectors = {}
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            vectors[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            vectors[name] = data[:, index]
            index += 1

    selected = {}
    for column in columns:
        if column.lower() not in vectors:
            raise SimulationError(f"{path} has no column {column}")
        selected[column] = vectors[column.lower()]
    return selected


# ------------------------------------------------------------------------------
# Signoff corner files
# ------------------------------------------------------------------------------

def signoff_includes() -> str:
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(variable)
        if not value:
            raise SimulationError(f"{variable} is not set")
        path = Path(value)
        if not path.is_file():
            raise SimulationError(f"{variable} names {path}, which does not exist")
        lines.append(f'.include "{path.resolve()}"')
    return "\n".join(lines)
