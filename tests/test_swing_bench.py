# ==============================================================================
# test_swing_bench.py  figures of the swing deck on known levels
# ==============================================================================

from pathlib import Path

import pytest

from model import spice

ROOT  = Path(__file__).resolve().parents[1]
DECK  = ROOT / "benches" / "swing.sp"
NAMES = ("swing_vppd", "pad_min_v", "cs_drain_v", "switch_vds_v",
         "fullscale_ma", "inl_systematic_lsb")

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
# Sources stand in for the DAC. The pads step 10 mV a code plus a bow in LSB,
# so every figure of the deck is known in closed form.

STUB = """* sources in place of the DAC
.param code = 31
.param lsb  = 10m
Vpadp   padp   0  {{0.7}}
Vpadn   padn   0  {{0.7 - lsb*code - lsb*({bow})}}
Vfarp   farp   0  {{0.69}}
Vfarn   farn   0  {{0.69 - 0.8*lsb*code}}
Vdacn   dacn   0  {{0.68 - lsb*code}}
Vsense  vsense_node 0 0
Isense  vsense_node 0 8m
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


def run_stub(folder, bow="0", tail4="0.28", drop=None):
    netlist = STUB.format(bow=bow, tail4=tail4)
    if drop:
        netlist = "\n".join(line for line in netlist.splitlines() if not line.startswith(drop))
    deck = "swing stub\n" + netlist + "\n" + control_block() + spice.END_CONTROL + "\n.endc\n.end\n"
    result = spice.run(deck, folder)
    return spice.measures(result, NAMES)


def gauss(centre, height):
    return f"{height}*exp(-(code - {centre})*(code - {centre}))"


# ------------------------------------------------------------------------------
# Known levels
# ------------------------------------------------------------------------------

def test_straight_line_figures(tmp_path):
    values = run_stub(tmp_path)
    assert values["swing_vppd"] == pytest.approx(0.8 * 0.31, abs=1e-6)
    assert values["pad_min_v"] == pytest.approx(0.7 - 0.31, abs=1e-6)
    assert values["cs_drain_v"] == pytest.approx(0.28, abs=1e-6)
    assert values["switch_vds_v"] == pytest.approx(0.68 - 0.31 - 0.33, abs=1e-6)
    assert values["fullscale_ma"] == pytest.approx(8.0, abs=1e-6)
    assert values["inl_systematic_lsb"] == pytest.approx(0.0, abs=1e-6)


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

@pytest.mark.parametrize("drop", ["X1 ", "Vdacn", "Vfarn"])
def test_missing_node_fails(tmp_path, drop):
    with pytest.raises(spice.SimulationError):
        run_stub(tmp_path, drop=drop)
