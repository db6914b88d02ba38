# ==============================================================================
# test_dac_bench.py  tests of the DAC mismatch bench's measurements
# ==============================================================================

import math
import re

import numpy as np
import pytest

from benches import dac, runner
from model.spice import SimulationError

SHOW_OUTPUT = """
 Vsource: Independent voltage source
     device                    vg                    vd
       nfin             ?????????             ?????????

 bsimcmg_va: A simulator independent device loaded with OSDI
     device              n.x2.nm2              n.x1.nm2              n.x2.nm1
      model             pmos_slvt             pmos_slvt             nmos_slvt
       nfin                     8                     4                    12

 bsimcmg_va: A simulator independent device loaded with OSDI
     device              n.x1.nm1
      model             nmos_slvt
       nfin                     6
"""

CML_MUX = """.subckt cml_mux d0 d0b d1 d1b d2 d2b d3 d3b p0 p1 p2 p3 vbn outp outn vdd vss
+ params: w=1
""" + "".join(f"""Nann{q} nand_n{q} p{q} stack_n{q} vss nmos_slvt nfin=3
Ninn{q} gate_n{q} nand_n{q} vss vss nmos_slvt nfin=3
Nanp{q} nand_p{q} p{q} stack_p{q} vss nmos_slvt nfin=3
Ninp{q} gate_p{q} nand_p{q} vss vss nmos_slvt nfin=3
""" for q in range(4)) + """Ncs tail vbn vss vss nmos_slvt nfin=28
.ends cml_mux
"""


def bowed(amplitude, lsb=6.5e-3, offset=0.1):
    codes = np.arange(dac.CODES)
    bow = amplitude * codes * (dac.CODES - 1 - codes) / 15.5**2
    return offset + lsb * (codes + bow)


def pwl_function(text):
    """Callable of a pwl(v(state), ...) table as the decks write it."""
    body = text[text.index("pwl(v(state),") + len("pwl(v(state),"):text.rindex(")")]
    numbers = [float(value) for value in re.sub(r"\s", "", body.replace("\n+", "")).split(",")]
    positions, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(positions) > 0)
    return lambda x: float(np.interp(x, positions, values))


def sweep_points(last_state=dac.STATES - 1):
    count = round((dac.read_position(last_state)) / dac.SWEEP_STEP)
    return np.arange(count + 1) * dac.SWEEP_STEP


def write_sweep(folder, levels, positions=None, hold=None, extra=None, residue=0.0):
    """levels.txt as wrdata writes it after the DC sweep, levels[quarter, code, side]."""
    positions = sweep_points() if positions is None else positions
    reads = {round(dac.read_position(state), 6): state for state in range(dac.STATES)}
    names = ["v-sweep", "v(hold)", "v(dacp)", "v(dacn)", *(extra or {})]
    rows = [" ".join(names)]
    for position in positions:
        state = reads.get(round(position, 6))
        if state is None:
            values = [0.01, 0.3, 0.3]
        else:
            quarter, code = dac.quarter_code(state)
            values = [residue * (-1) ** state, *levels[quarter, code]]
            if hold is not None and state == hold:
                values[0] = 1e-3
        for table in (extra or {}).values():
            values.append(table[dac.quarter_code(state)] if state is not None else 0.0)
        rows.append(" ".join(f"{value:.9e}" for value in [position, *values]))
    (folder / dac.LEVEL_FILE).write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------------
# INL
# ------------------------------------------------------------------------------

def test_inl_of_a_known_bow():
    inl = dac.inl_lsb(bowed(0.3))
    expected = 0.3 * 15 * 16 / 15.5**2
    assert np.max(np.abs(inl)) == pytest.approx(expected, rel=1e-9)
    assert inl[15] > 0
    assert inl[0] == pytest.approx(0) and inl[-1] == pytest.approx(0)


def test_inl_does_not_depend_on_scale_or_offset():
    assert np.allclose(dac.inl_lsb(bowed(0.2, lsb=1.0, offset=-3)), dac.inl_lsb(bowed(0.2)))


def test_inl_rejects_falling_short_or_garbled_levels():
    with pytest.raises(ValueError, match="rise"):
        dac.inl_lsb(bowed(0.1)[::-1])
    with pytest.raises(ValueError):
        dac.inl_lsb(bowed(0.1)[:31])
    levels = bowed(0.1)
    levels[4] = np.nan
    with pytest.raises(ValueError):
        dac.inl_lsb(levels)


# ------------------------------------------------------------------------------
# Gain and offset fit
# ------------------------------------------------------------------------------
# A parabola symmetric about mid-code has no straight-line part, so its
# residual is known: a * ((c - 15.5)^2 - 85.25), largest at the end codes
# with 155 a, in LSB of the measured transfer.

def parabola(amplitude):
    codes = np.arange(dac.CODES)
    return amplitude * ((codes - 15.5) ** 2 - 85.25)


@pytest.mark.parametrize("gain", [1.0, 2.0, 0.5])
def test_line_residual_of_a_known_bow_at_any_gain(gain):
    reference = bowed(0.0, lsb=13e-3, offset=-0.2)
    measured = gain * reference + 0.3 + gain * 13e-3 * parabola(2e-4)
    assert dac.line_residual_lsb(reference, measured) == pytest.approx(155 * 2e-4, rel=1e-6)


def test_line_residual_takes_out_gain_and_offset():
    reference = bowed(0.3)
    assert dac.line_residual_lsb(reference, 1.7 * reference - 0.25) == pytest.approx(0, abs=1e-9)


def test_swapped_sides_fail_the_fit():
    reference = bowed(0.0)
    with pytest.raises(ValueError, match="fall"):
        dac.line_residual_lsb(reference, -reference + 0.1)
    with pytest.raises(ValueError, match="rise"):
        dac.line_residual_lsb(reference[::-1], reference)


def test_line_fit_rejects_short_or_garbled_levels():
    reference = bowed(0.0)
    with pytest.raises(ValueError):
        dac.line_residual_lsb(reference[:31], reference[:31])
    garbled = reference.copy()
    garbled[7] = np.inf
    with pytest.raises(ValueError):
        dac.line_residual_lsb(reference, garbled)


def test_dc_clocked_takes_the_worst_quarter_in_either_order():
    reference = bowed(0.0, lsb=13e-3)
    clocked = reference + 13e-3 * parabola(1e-4)
    straight = np.array([reference] * 4)
    bent = straight.copy()
    bent[2] = reference + 13e-3 * parabola(4e-4)
    expected = dac.line_residual_lsb(bent[2], clocked)
    assert expected > dac.line_residual_lsb(reference, clocked) + 0.01
    assert dac.dc_clocked_lsb(bent, clocked) == pytest.approx(expected)
    assert dac.dc_clocked_lsb(bent[::-1], clocked) == pytest.approx(expected)


# ------------------------------------------------------------------------------
# Mismatch draws
# ------------------------------------------------------------------------------

def test_shifts_scale_with_fins_and_repeat_for_a_seed():
    devices = {f"n.x{index}.m": 4.0 for index in range(4000)}
    shifts = dac.draw_shifts(devices, seed=3)
    assert np.std(list(shifts.values())) == pytest.approx(5e-3, rel=0.05)
    assert shifts == dac.draw_shifts(devices, seed=3)
    assert shifts != dac.draw_shifts(devices, seed=4)


def test_one_fin_rms_of_known_shifts():
    devices = {"a": 4.0, "b": 1.0}
    rms = dac.one_fin_rms([{"a": 5e-3, "b": -10e-3}, {"a": -5e-3, "b": 10e-3}], devices)
    assert rms == pytest.approx(10e-3)


# ------------------------------------------------------------------------------
# Sweep path
# ------------------------------------------------------------------------------

def test_every_quarter_and_code_is_visited_once():
    visited = [dac.quarter_code(state) for state in range(dac.STATES)]
    assert sorted(visited) == [(q, c) for q in range(dac.QUARTERS) for c in range(dac.CODES)]


def test_each_step_toggles_one_cell_or_hands_over_at_the_same_code():
    path = dac.waypoints()
    data = [f"d{weight}" for weight in dac.WEIGHTS]
    pulses = [f"p{quarter}" for quarter in range(dac.QUARTERS)]
    for (before, old), (after, new) in zip(path, path[1:]):
        assert after == before + 1
        changed_data = [name for name in data if old[name] != new[name]]
        changed_pulses = [name for name in pulses if old[name] != new[name]]
        assert len(changed_data) + len(changed_pulses) == 1
        for name in changed_data:
            assert new[name + "b"] == 1 - new[name]
        if changed_pulses:
            # make before break: two pulses on halfway through a hand-over
            assert 1 <= sum(old[name] for name in pulses) <= 2
            assert 1 <= sum(new[name] for name in pulses) <= 2


def test_held_levels_follow_the_gating_logic():
    values = dac.logic_levels((1,), 0b10110)
    assert values[dac.held_node(16, "gate_n", 1)] == 1 and values[dac.held_node(16, "gate_p", 1)] == 0
    assert values[dac.held_node(1, "gate_n", 1)] == 0 and values[dac.held_node(1, "gate_p", 1)] == 1
    assert values[dac.held_node(16, "nand_n", 1)] == 0 and values[dac.held_node(1, "nand_p", 1)] == 0
    for quarter in (0, 2, 3):
        for weight in dac.WEIGHTS:
            assert values[dac.held_node(weight, "gate_n", quarter)] == 0
            assert values[dac.held_node(weight, "gate_p", quarter)] == 0
            assert values[dac.held_node(weight, "nand_n", quarter)] == 1


def test_holds_are_released_at_every_read_point_and_closed_between():
    hold = pwl_function(dac.hold_pwl(dac.waypoints()))
    for state in range(dac.STATES):
        position = dac.state_position(state)
        for offset in (-1e-6, 0, 1e-6):
            assert hold(dac.read_position(state) + offset) == 0
            assert hold(position + offset) == 1
            assert hold(position + 2 * dac.SWEEP_STEP + offset) == 1


def test_sources_hold_their_level_through_each_unit():
    path = dac.waypoints()
    for name in ("p1", "d16", "d1b", dac.held_node(2, "gate_p", 3)):
        source = pwl_function(dac.source_pwl(name, path))
        for position, values in path:
            for point in range(3):
                for offset in (-1e-6, 1e-6):
                    assert source(position + point * dac.SWEEP_STEP + offset) == values[name]


def test_dc_deck_carries_the_code_reference_and_holds():
    deck = dac.deck(".include header", "op", 0b10011)
    assert "Iref iref 0 1.0000e-04" in deck
    assert "Xbias iref en fs0 fs1 fs2 fs3 fs4 vbn supply 0 bias" in deck
    assert "Vfs0 fs0_src 0 {vdd}" in deck and "Vfs1 fs1_src 0 {vdd}" in deck
    assert "Vfs2 fs2_src 0 0" in deck and "Vfs4 fs4_src 0 {vdd}" in deck
    assert "Rfs3 fs3_src fs3 1000" in deck
    holds = [line for line in deck.splitlines() if line.startswith("Bhold_")]
    assert len(holds) == len(dac.WEIGHTS) * dac.QUARTERS * len(dac.HELD_NODES)
    clocked = dac.deck(".include header", "op", 15, clocked=True)
    assert "Bhold" not in clocked and clocked.count("PULSE(") == dac.QUARTERS


def test_adjacent_pulses_overlap_as_set():
    def crossings(quarter):
        words = dac.clock_pulse(quarter).split()
        delay, rise, fall, width = (float(word) for word in words[2:6])
        start = delay + rise / 2
        return start, start + rise / 2 + width + fall / 2

    for quarter in range(dac.QUARTERS):
        _, end = crossings(quarter)
        start, _ = crossings((quarter + 1) % dac.QUARTERS)
        overlap = (end - start) % dac.CLOCK_PERIOD
        assert overlap == pytest.approx(dac.PULSE_OVERLAP, abs=1e-15)


def test_held_nodes_must_be_in_cml_mux():
    dac.check_held_nodes(CML_MUX)
    with pytest.raises(SimulationError, match="gate_p2"):
        dac.check_held_nodes(CML_MUX.replace("gate_p2", "gp2"))


# ------------------------------------------------------------------------------
# Result files
# ------------------------------------------------------------------------------

def test_levels_read_at_each_release_point(tmp_path):
    levels = np.random.default_rng(1).uniform(0.4, 0.7, (dac.QUARTERS, dac.CODES, 2))
    gm = np.random.default_rng(2).uniform(8, 10, (dac.QUARTERS, dac.CODES))
    write_sweep(tmp_path, levels, extra={"@n.x1.ncs[gm]": gm}, residue=3e-13)
    read, values = dac.read_levels(tmp_path, extra=("@n.x1.ncs[gm]",))
    assert np.allclose(read, levels)
    assert np.allclose(values["@n.x1.ncs[gm]"], gm)


def test_short_held_or_garbled_sweeps_fail(tmp_path):
    levels = np.full((dac.QUARTERS, dac.CODES, 2), 0.5)
    write_sweep(tmp_path, levels, positions=sweep_points()[:-2])
    with pytest.raises(SimulationError, match="no point"):
        dac.read_levels(tmp_path)
    write_sweep(tmp_path, levels, hold=40)
    with pytest.raises(SimulationError, match="not released"):
        dac.read_levels(tmp_path)
    text = (tmp_path / dac.LEVEL_FILE).read_text().splitlines()
    text[5] = text[5].replace("e-01", "e-0x", 1)
    (tmp_path / dac.LEVEL_FILE).write_text("\n".join(text) + "\n")
    with pytest.raises(SimulationError, match="not numbers"):
        dac.read_levels(tmp_path)
    (tmp_path / dac.LEVEL_FILE).write_text("v-sweep v(dacp)\n0 1\n1 2\n")
    with pytest.raises(SimulationError, match="no column"):
        dac.read_levels(tmp_path)
    (tmp_path / dac.LEVEL_FILE).unlink()
    with pytest.raises(SimulationError, match="missing"):
        dac.read_levels(tmp_path)


def test_clocked_levels_are_period_averages(tmp_path, monkeypatch):
    monkeypatch.setattr(dac, "SETTLE_PERIODS", 5)
    levels = bowed(0.1, lsb=13e-3, offset=-0.2)
    time = np.arange(0, dac.hold_time(dac.CODES) + 0.5e-12, 1e-12)
    starts = [dac.hold_time(index) for index in range(dac.CODES)]
    index = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, None)
    differential = levels[[dac.clocked_code(i) for i in index]]
    ripple = 0.02 * np.sin(2 * np.pi * time / dac.CLOCK_PERIOD)
    rows = ["time v(dacp) v(dacn)"] + [f"{t:.9e} {0.6 + d / 2 + r:.9e} {0.6 - d / 2 + r / 3:.9e}"
                                      for t, d, r in zip(time, differential, ripple)]
    (tmp_path / dac.CLOCKED_FILE).write_text("\n".join(rows) + "\n")
    assert np.allclose(dac.read_clocked(tmp_path), levels, atol=1e-6)

    (tmp_path / dac.CLOCKED_FILE).write_text("\n".join(rows[: len(rows) // 2]) + "\n")
    with pytest.raises(SimulationError, match="before the last hold"):
        dac.read_clocked(tmp_path)


def test_clocked_run_holds_vbn_at_its_own_operating_point():
    deck = dac.deck("* includes", dac.clocked_control(), 17, clocked=True)
    control = deck.split(".control")[1]
    assert f"Rvbn_hold vbn vbn_hold {dac.VBN_OPEN_OHMS:.0e}" in deck
    assert control.index("op\n") < control.index("alter vvbn_hold dc = $&vbn_point")
    assert control.index(f"alter rvbn_hold = {dac.VBN_HOLD_OHMS}") < control.index("tran ")
    # the DC sweeps carry no hold on vbn
    assert "vbn_hold" not in dac.deck("* includes", dac.level_control(), 17)


def test_devices_from_show_output():
    assert dac.parse_devices(SHOW_OUTPUT) == {
        "n.x2.nm2": 8, "n.x1.nm2": 4, "n.x2.nm1": 12, "n.x1.nm1": 6}


def test_garbled_or_empty_device_list_fails():
    with pytest.raises(SimulationError, match="does not match"):
        dac.parse_devices(SHOW_OUTPUT.replace("                    12", ""))
    with pytest.raises(SimulationError, match="no transistor"):
        dac.parse_devices("nothing here")


def test_unit_source_found_by_its_gate():
    netlist = """.subckt cml_mux d0 vbn outp outn vdd vss w=1
Nsn0 outn gate_n0 tail vss nmos_slvt nfin=16
Ncs tail vbn vss vss nmos_slvt nfin=28
.ends cml_mux
.subckt bias iref en vbn vdd vss
Nref vbn vbn vss vss nmos_slvt nfin=11
.ends bias
"""
    assert dac.unit_source(netlist) == "ncs"
    with pytest.raises(SimulationError, match="one current source"):
        dac.unit_source(netlist.replace("Ncs tail vbn", "Ncs tail vbx"))


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(SimulationError, match="SIGNOFF_CORNER"):
        runner.variable("SIGNOFF_CORNER")


# ------------------------------------------------------------------------------
# Trim and figures
# ------------------------------------------------------------------------------

def test_trimmed_ratio_takes_the_worst_quarter_in_either_order():
    pytest.importorskip("model.rlm")
    ideal = 2 * np.arange(dac.CODES) - 31.0
    worse = ideal + 1.2 * np.sin(np.pi * np.arange(dac.CODES) / 31)
    differential = np.array([ideal, ideal, worse, ideal])
    ratio, codes = dac.trimmed_rlm(differential)
    from model import rlm
    expected = rlm.rlm(worse[list(codes)])
    assert ratio == pytest.approx(expected)
    assert ratio < rlm.rlm(ideal[list(codes)]) - 0.01
    assert dac.trimmed_rlm(differential[::-1])[0] == pytest.approx(expected)


def test_figures_report_the_worst_sample():
    devices = {"a": 1.0}
    flat = np.stack([bowed(0.0), np.zeros(dac.CODES)], axis=-1)
    good = dac.Sample(seed=1, levels=np.array([flat] * 4), shifts={"a": 0.01})
    bad_levels = np.array([flat] * 4)
    bad_levels[1, :, 0] = bowed(0.4)
    bad = dac.Sample(seed=2, levels=bad_levels, shifts={"a": -0.01})
    for order in ([good, bad], [bad, good]):
        values = dac.figures(np.array([flat] * 4), order, devices, 9.0)
        assert values["inl_max_lsb"] == pytest.approx(0.4 * 240 / 15.5**2)
        assert values["samples"] == 2
        assert values["vt_sigma_mv"] == pytest.approx(10.0)
        assert values["inl_nominal_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert math.isclose(values["unit_gm_per_i"], 9.0)
