# ==============================================================================
# test_fullscale_decks.py  swing step of the decks against model/fullscale.py
# ==============================================================================

import re
from pathlib import Path

import pytest

from model import fullscale

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# decks that run the swing step on their own levels, and their supply node
DECKS = {
    "swing.sp":       "vdd",
    "return_loss.sp": "vdd",
    "clocks.sp":      "vdd",
    "bias_start.sp":  "supply",
}

CONSTANTS = {
    "step_fraction": fullscale.LADDER_STEP_FRACTION,
    "target_steps":  fullscale.TARGET_STEPS,
    "offset":        fullscale.OFFSET,
    "fs_code":       fullscale.RESET,
}


def control_block(name):
    text = (BENCHES / name).read_text()
    return text[text.index(".control"):text.index(".endc")]


def step_lines(name):
    """The swing step's loop, from the reset code to the printed answers."""
    lines = control_block(name).splitlines()
    start = next(index for index, line in enumerate(lines) if re.match(r"set fs_code\s*=", line))
    end = next(index for index, line in enumerate(lines) if line.startswith('echo "swing step answers'))
    supply = DECKS[name]
    return [line.replace(f"v({supply})", "v(vdd)") for line in lines[start:end + 1]]


# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck", sorted(DECKS))
@pytest.mark.parametrize("name", sorted(CONSTANTS))
def test_constant_matches_the_model(deck, name):
    found = re.findall(rf"^set {name}\s*=\s*(\S+)\s*$", control_block(deck), re.MULTILINE)
    assert len(found) == 1, f"{deck} sets {name} {len(found)} times"
    assert float(found[0]) == CONSTANTS[name]


# ------------------------------------------------------------------------------
# One step in every deck
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck", sorted(set(DECKS) - {"swing.sp"}))
def test_step_is_the_swing_decks(deck):
    assert step_lines(deck) == step_lines("swing.sp")


def test_step_reads_codes_15_and_31():
    text = "\n".join(step_lines("swing.sp"))
    assert f"alterparam code = {fullscale.LOW_CODE}" in text
    assert f"alterparam code = {fullscale.HIGH_CODE}" in text
    assert f"le {fullscale.CODE_MAX}" in text
