# ==============================================================================
# test_spice.py  tests of the ngspice runner
# ==============================================================================

import numpy as np
import pytest

from model import spice
from model.spice import SimulationError

TAU = 1e-9


def rc_deck(measures: str = "", control: str = spice.END_CONTROL) -> str:
    return f"""rc step
Vin in 0 PWL(0 0 1e-12 1)
R1 in out 1k
C1 out 0 1p
.tran 1e-12 5e-9
.meas tran t63 when v(out)=0.6321 rise=1
.meas tran v2tau find v(out) at=2e-9
{measures}
.control
run
set wr_singlescale
set wr_vecnames
wrdata rc.txt v(out) v(in)
{control}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Runs and measures
# ------------------------------------------------------------------------------

def test_rc_time_constant(tmp_path):
    result = spice.run(rc_deck(), tmp_path, "rc")
    values = spice.measures(result, ["t63", "v2tau"])
    assert values["t63"] == pytest.approx(TAU, rel=0.01)
    assert values["v2tau"] == pytest.approx(1 - np.exp(-2), rel=0.005)

    data = spice.read_wrdata(tmp_path / "rc.txt", ["time", "v(out)"])
    expected = 1 - np.exp(-np.clip(data["time"] - 1e-12, 0, None) / TAU)
    assert np.max(np.abs(data["v(out)"] - expected)) < 0.005
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1")


def test_missing_measure_raises(tmp_path):
    result = spice.run(rc_deck(), tmp_path)
    with pytest.raises(SimulationError, match="missing"):
        spice.measures(result, ["t63", "t90"])


def test_failed_measure_raises(tmp_path):
    # v(out) never reaches 2 V, so ngspice reports the measure as failed
    result = spice.run(rc_deck(".meas tran tnever when v(out)=2 rise=1"), tmp_path)
    with pytest.raises(SimulationError, match="measure tnever failed"):
        spice.measures(result, ["tnever"])
    assert spice.measures(result, ["t63"])["t63"] == pytest.approx(TAU, rel=0.01)


def test_failed_measure_with_old_value_raises(tmp_path):
    # the second run is too short to reach 0.5 V, and ngspice keeps the first value
    deck = f"""measure twice
Vin in 0 PWL(0 0 1e-12 1)
R1 in out 1k
C1 out 0 1p
.control
tran 1e-12 5e-9
meas tran thalf when v(out)=0.5 rise=1
tran 1e-12 0.3e-9
meas tran thalf when v(out)=0.5 rise=1
{spice.END_CONTROL}
.endc
.end
"""
    result = spice.run(deck, tmp_path)
    assert "thalf" in result.text.lower()
    with pytest.raises(SimulationError, match="measure thalf failed"):
        spice.measures(result, ["thalf"])


def test_aborted_operating_point_raises(tmp_path):
    # two sources in parallel leave no operating point, yet ngspice reaches the echo
    deck = f"""aborted op
V1 a 0 1
V2 a 0 2
R1 a 0 1k
.control
op
print v(a)
{spice.END_CONTROL}
.endc
.end
"""
    with pytest.raises(SimulationError):
        spice.run(deck, tmp_path)


def test_missing_sentinel_raises(tmp_path):
    with pytest.raises(SimulationError, match=spice.DONE):
        spice.run(rc_deck(control="quit"), tmp_path)


def test_unknown_subcircuit_raises(tmp_path):
    deck = f"""unknown subcircuit
V1 a 0 1
X1 a 0 nothing
.control
op
{spice.END_CONTROL}
.endc
.end
"""
    with pytest.raises(SimulationError):
        spice.run(deck, tmp_path)


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def test_wrdata_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(a) v(a) v(b)\n 1e9 0.5 -0.25 2\n 2e9 0.125 0.75 3\n")
    data = spice.read_wrdata(path, ["frequency", "v(a)", "v(b)"])
    assert np.allclose(data["frequency"], [1e9, 2e9])
    assert np.allclose(data["v(a)"], [0.5 - 0.25j, 0.125 + 0.75j])
    assert np.allclose(data["v(b)"], [2, 3])


@pytest.mark.parametrize("text", [
    "",
    " time v(out)\n",
    " time v(out)\n 0 0\n 1e-12 garbage\n",
    " time v(out)\n 0 0\n 1e-12\n",
    " time v(out)\n 0 0\n 1e-12 nan\n",
])
def test_garbled_wrdata_raises(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        spice.read_wrdata(path, ["time", "v(out)"])


def test_missing_wrdata_raises(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        spice.read_wrdata(tmp_path / "none.txt", ["time"])


def test_missing_wrdata_column_raises(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" time v(out)\n 0 0\n 1e-12 0.5\n")
    with pytest.raises(SimulationError, match="v\\(in\\)"):
        spice.read_wrdata(path, ["time", "v(in)"])


# ------------------------------------------------------------------------------
# Signoff includes
# ------------------------------------------------------------------------------

def test_signoff_includes(tmp_path, monkeypatch):
    header = tmp_path / "header.sp"
    netlist = tmp_path / "netlist.sp"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert spice.signoff_includes().splitlines() == [f'.include "{header}"', f'.include "{netlist}"']


def test_signoff_includes_unset_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER"):
        spice.signoff_includes()


def test_signoff_includes_missing_file_raises(tmp_path, monkeypatch):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(SimulationError, match="does not exist"):
        spice.signoff_includes()
