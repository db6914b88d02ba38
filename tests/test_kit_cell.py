# ==============================================================================
# test_kit_cell.py  capacitance-only view of the kit flop
# ==============================================================================

import pytest

from benches import kit_cell

FLOP = "DFFHQNx1_ASAP7_75t_R"

SMALL = """
.SUBCKT PM_TOY%A vss 1 2 3
c1 1 vss 1f
r1 1 2 3.5
r2 2 3 4.0
c2 3 vss 0.5f
.ENDS
.SUBCKT TOY VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.1
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=2
x_PM_TOY%A vss A N_M0_g N_M1_g PM_TOY%A
cc_1 N_M0_g Y 0.25f
cc_2 A N_M1_g 0.1f
.ENDS
"""


def test_toy_cell_merges_resistor_chain():
    text, total, devices = kit_cell.reduce_cell(SMALL, "TOY")
    assert devices == 2
    assert "Nm0 y a vss vss nmos_rvt l=2e-08 nfin=3" in text
    assert "Nm1 y a vdd vdd pmos_rvt l=2e-08 nfin=2" in text
    # 1.5 fF to ground and 0.25 fF to y stay, the 0.1 fF inside one net drops out
    lines = [line for line in text.splitlines() if line.startswith("C")]
    values = sorted(float(line.split()[3]) for line in lines)
    assert values == pytest.approx([0.25e-15, 1.5e-15])


def test_kit_flop_keeps_devices_and_capacitance():
    text, total, devices = kit_cell.reduce_cell(kit_cell.KIT_NETLIST.read_text(), FLOP)
    assert devices == 24
    assert text.splitlines()[1].split()[2:] == ["vss", "vdd", "clk", "d", "qn"]
    assert 1e-15 < total < 10e-15


def test_missing_cell_fails():
    with pytest.raises(kit_cell.KitCellError):
        kit_cell.reduce_cell(SMALL, "NOKIT_CELL")


def test_garbled_value_fails():
    with pytest.raises(kit_cell.KitCellError):
        kit_cell.reduce_cell(SMALL.replace("0.5f", "half"), "TOY")


def test_shorted_ports_fail():
    with pytest.raises(kit_cell.KitCellError):
        kit_cell.reduce_cell(SMALL.replace("r2 2 3 4.0", "r2 2 3 4.0\nr3 1 vss 1.0"), "TOY")


def test_missing_kit_file_exits_nonzero(tmp_path):
    assert kit_cell.main([FLOP, str(tmp_path / "out.sp"), "--kit", str(tmp_path / "none.sp")]) == 1
