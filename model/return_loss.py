# ==============================================================================
# return_loss.py  differential return loss from the pad AC run
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

REFERENCE_OHM = 100.0
CAP_DB        = 60.0
BAND_HZ       = (0.1e9, 12.5e9)
CODES         = (0, 15, 31)
COLUMNS       = ("frequency", "vdiff", "vdiff", "idiff", "idiff")


class ResultError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading the AC result
# ------------------------------------------------------------------------------


def read_ac(path):
    """Frequency, Vdiff and Idiff from a wrdata file of the return-loss deck."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path}: AC result is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ResultError(f"{path}: AC result is empty")
    if tuple(lines[0]) != COLUMNS:
        raise ResultError(f"{path}: expected columns {' '.join(COLUMNS)}, got {' '.join(lines[0])}")

    rows = lines[1:]
    if len(rows) < 2:
        raise ResultError(f"{path}: fewer than two frequency points")
    try:
        data = np.array([[float(item) for item in row] for row in rows])
    except ValueError as error:
        raise ResultError(f"{path}: unreadable number ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise ResultError(f"{path}: every row must hold {len(COLUMNS)} numbers")
    if not np.all(np.isfinite(data)):
        raise ResultError(f"{path}: result holds a value that is not finite")

    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise ResultError(f"{path}: frequencies do not rise")
    if frequency[0] > BAND_HZ[0] * (1 + 1e-6) or frequency[-1] < BAND_HZ[1] * (1 - 1e-6):
        raise ResultError(
            f"{path}: sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover "
            f"{BAND_HZ[0]:.4g} to {BAND_HZ[1]:.4g} Hz"
        )
    vdiff = data[:, 1] + 1j * data[:, 2]
    idiff = data[:, 3] + 1j * data[:, 4]
    if np.any(np.abs(idiff) == 0):
        raise ResultError(f"{path}: probe current is zero")
    return frequency, vdiff, idiff


# ------------------------------------------------------------------------------
# Return loss
# ------------------------------------------------------------------------------


def return_loss_db(zdd, reference=REFERENCE_OHM, cap=CAP_DB):
    """-20 log10 |gamma| of a differential impedance, capped for a matched load."""
    zdd = np.asarray(zdd, dtype=complex)
    gamma = np.abs((zdd - reference) / (zdd + reference))
    floor = 10 ** (-cap / 20)
    return -20 * np.log10(np.maximum(gamma, floor))


def worst_return_loss_db(path):
    """Lowest return loss over the band of one AC result."""
    frequency, vdiff, idiff = read_ac(path)
    band = (frequency >= BAND_HZ[0] * (1 - 1e-6)) & (frequency <= BAND_HZ[1] * (1 + 1e-6))
    return float(np.min(return_loss_db(vdiff[band] / idiff[band])))


# ------------------------------------------------------------------------------
# Figures of the bench
# ------------------------------------------------------------------------------


def figures(folder, codes=CODES):
    values = {f"rl_code{code}_db": worst_return_loss_db(Path(folder) / f"rl_code{code}.txt") for code in codes}
    values["rl_min_db"] = min(values.values())
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("return_loss: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(folder)
    except ResultError as error:
        print(f"return_loss: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
