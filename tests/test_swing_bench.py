# ==============================================================================
# test_swing_bench.py  figures of the swing deck on known levels
# ==============================================================================

import re
from pathlib import Path

import pytest

from model import fullscale, plant, spice

ROOT  = Path(__file__).resolve().parents[1]
DECK  = ROOT / "benches" / "swing.sp"
NAMES = ("full_scale_code", "swing_flag", "swing_vppd", "dac_swing_vppd", "pad_min_v",
         "cs_drain_v", "switch_vds_v", "fullscale_ma", "inl_systematic_lsb")
VDD   = 0.7
LADDER_BOTTOM = 0.44      # tap 0 of the stub's ladder, a step of 1.02 mV
LADDER = {"vdd": VDD, "comparator_offset_v": 0.0,
          "ladder": {"bottom_v": LADDER_BOTTOM, "top_v": VDD, "taps": plant.TAPS}}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
# Sources stand in for the DAC. The pads step one LSB a code plus a bow in LSB,
# and the LSB follows the full-scale code as ((35 + code)/50)^power, so power
# 1 is the ideal trim and power 0 a trim that moves nothing. Every figure of
# the deck is then known in closed form.

STUB = """* sources in place of the DAC
.param code    = 31
.param fs_code = 15
.param unit    = {unit}
.param power   = {power}
.param gain    = {{pow((35 + fs_code)/50, power)}}
.param lsb     = {{unit*gain}}
Vdd     vdd    0  {vdd}
Vltop   ladder_top    0  {vdd}
Vlbot   ladder_bottom 0  {ladder_bottom}
Vpadp   padp   0  {{0.7}}
Vpadn   padn   0  {{0.7 - lsb*code - lsb*({bow})}}
Vfarp   farp   0  {{0.69}}
Vfarn   farn   0  {{0.69 - 0.8*lsb*code}}
Vdacp   dacp   0  {{0.68}}
Vdacn   dacn   0  {{0.68 - lsb*code}}
Vsense  vsense_node 0 0
Isense  vsense_node 0 {{8m*gain}}
Vvbn    vbn    0  0.3
Rvbn_hold vbn vbn_hold 1e12
Vvbn_hold vbn_hold 0 0
.subckt tail_stub a params: level=0.3
Rtie    a      tail  1k
Vtail   tail   0     {{level}}
.ends
X16     n16    tail_stub level=0.30
X8      n8     tail_stub level=0.31
X4      n4     tail_stub level={tail4}
X2      n2     tail_stub level=0.32
X1      n1     tail_stub level=0.33
"""


def control_block():
    text = DECK.read_text()
    start = text.index(".control")
    end = text.index(".endc")
    return text[start:end]


def run_stub(folder, bow="0", tail4="0.28", unit=6.5e-3, power=1, drop=None, answers=False):
    netlist = STUB.format(bow=bow, tail4=tail4, unit=unit, power=power, vdd=VDD,
                          ladder_bottom=LADDER_BOTTOM)
    if drop:
        netlist = "\n".join(line for line in netlist.splitlines() if not line.startswith(drop))
    deck = "swing stub\n" + netlist + "\n" + control_block() + spice.END_CONTROL + "\n.endc\n.end\n"
    result = spice.run(deck, folder)
    values = spice.measures(result, NAMES)
    if answers:
        return values, printed_answers(result.text)
    return values


def printed_answers(text):
    """Answers of the deck's swing step line, as integers."""
    found = re.findall(r"^swing step answers (.*), full-scale code (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise AssertionError(f"the deck printed {len(found)} swing step lines")
    return tuple(int(word) for word in found[0][0].split(", "))


def gauss(centre, height):
    return f"{height}*exp(-(code - {centre})*(code - {centre}))"


def model_step(unit, power):
    """The swing step of model/fullscale.py on the stub's levels of dacn,
    counted on the stub's ladder as the logic counts them."""
    def measure(code):
        lsb = unit * ((35 + code) / 50) ** power
        low, high = (0.68 - lsb * level for level in (fullscale.LOW_CODE, fullscale.HIGH_CODE))
        return sum(plant.point_counts(LADDER, low)) - sum(plant.point_counts(LADDER, high))
    return fullscale.swing_step(measure)


# ------------------------------------------------------------------------------
# Swing step
# ------------------------------------------------------------------------------
# 6.5 mV an LSB at code 15 asks for code 18, which the ideal trim confirms.

def test_step_sets_the_code(tmp_path):
    values = run_stub(tmp_path)
    assert model_step(6.5e-3, 1)["code"] == 18
    assert values["full_scale_code"] == 18
    assert values["swing_flag"] == 0


# A trim that moves nothing (power 0) ended flagged at code 21 while the step
# took two readings. It now reads code 21 as well, which asks for 24.
#
# The readings are counted in taps of the stub's ladder, as the logic counts
# them, since the step stopped counting in ideal ladder steps. Two cases moved
# with that change. At 12 mV an LSB, outn at code 31 lies below tap 0, so its
# count is 0 and the step reads too little current and asks for the top code,
# where in ideal steps it asked for code 0. No reading inside the ladder can
# ask for a code below 0 (that takes 154 taps between codes 15 and 31, and
# code 31 then lies 299 taps below code 15). The third answer above the range
# was 30 and is 29.
@pytest.mark.parametrize("unit, power, code, flag, answers", [
    (2.5e-3, 1,   31, 1, (31,)),          # first answer above the range
    (12e-3,  1,   31, 1, (31,)),          # outn at code 31 below the ladder
    (5.3e-3, 0,   31, 1, (30, 31)),       # second answer above the range
    (6.5e-3, 0.6, 18, 0, (18, 19)),       # second answer one code off
    (7.2e-3, 1,   13, 0, (13, 13)),
    (6.5e-3, 0.5, 20, 0, (18, 20, 21)),   # third answer one code off
    (6.5e-3, 0,   24, 1, (18, 21, 24)),   # third answer three codes off
    (6.5e-3, 0.3, 22, 1, (18, 20, 22)),   # third answer two codes off
    (5.8e-3, 0.5, 31, 1, (24, 29, 31)),   # third answer above the range
])
def test_step_ends_as_the_model_does(tmp_path, unit, power, code, flag, answers):
    values, printed = run_stub(tmp_path, unit=unit, power=power, answers=True)
    expected = model_step(unit, power)
    assert (expected["code"], int(not expected["set"]), expected["answers"]) == (code, flag, answers)
    assert values["full_scale_code"] == code
    assert values["swing_flag"] == flag
    assert printed == answers


# ------------------------------------------------------------------------------
# Figures at the trimmed code
# ------------------------------------------------------------------------------

def test_straight_line_figures(tmp_path):
    values = run_stub(tmp_path)
    lsb = 6.5e-3 * 53 / 50
    assert values["swing_vppd"] == pytest.approx(0.8 * 31 * lsb, abs=1e-6)
    assert values["dac_swing_vppd"] == pytest.approx(31 * lsb, abs=1e-6)
    assert values["pad_min_v"] == pytest.approx(0.7 - 31 * lsb, abs=1e-6)
    assert values["cs_drain_v"] == pytest.approx(0.28, abs=1e-6)
    assert values["switch_vds_v"] == pytest.approx(0.68 - 31 * lsb - 0.33, abs=1e-6)
    assert values["fullscale_ma"] == pytest.approx(8.0 * 53 / 50, abs=1e-6)
    assert values["inl_systematic_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_figures_follow_a_flagged_code(tmp_path):
    # This code was 21 while the step took two readings.
    values = run_stub(tmp_path, unit=6.5e-3, power=0)
    assert values["full_scale_code"] == 24
    assert values["fullscale_ma"] == pytest.approx(8.0, abs=1e-6)
    assert values["swing_vppd"] == pytest.approx(0.8 * 31 * 6.5e-3, abs=1e-6)


def test_bow_in_lsb(tmp_path):
    values = run_stub(tmp_path, bow="0.3*sin(3.14159265*code/31)")
    assert values["inl_systematic_lsb"] == pytest.approx(0.3 * 0.99872, abs=1e-4)


def test_negative_bow_counts(tmp_path):
    values = run_stub(tmp_path, bow="-0.2*sin(3.14159265*code/31)")
    assert values["inl_systematic_lsb"] == pytest.approx(0.2 * 0.99872, abs=1e-4)


@pytest.mark.parametrize("low, high", [(0.25, 0.1), (0.1, 0.25)])
def test_worst_code_in_either_place(tmp_path, low, high):
    bow = f"{gauss(5, low)} + {gauss(25, high)}"
    values = run_stub(tmp_path, bow=bow)
    assert values["inl_systematic_lsb"] == pytest.approx(0.25, abs=2e-3)


@pytest.mark.parametrize("tail4", ["0.28", "0.36"])
def test_lowest_drain_of_any_cell(tmp_path, tail4):
    values = run_stub(tmp_path, tail4=tail4)
    assert values["cs_drain_v"] == pytest.approx(min(float(tail4), 0.30), abs=1e-6)


# ------------------------------------------------------------------------------
# Missing nodes
# ------------------------------------------------------------------------------

# The swing step read VDD for its ladder step until it counted on the corner's
# ladder; the ladder's two ends stand where Vdd stood.
@pytest.mark.parametrize("drop", ["X1 ", "Vdacn", "Vfarn", "Vdacp", "Vltop", "Vlbot"])
def test_missing_node_fails(tmp_path, drop):
    with pytest.raises(spice.SimulationError):
        run_stub(tmp_path, drop=drop)
