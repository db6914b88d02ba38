# ==============================================================================
# test_dac_bench.py  tests of the DAC mismatch bench's measurements
# ==============================================================================

import math

import numpy as np
import pytest

from benches import dac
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


def bowed(amplitude, lsb=6.5e-3, offset=0.1):
    codes = np.arange(dac.CODES)
    bow = amplitude * codes * (dac.CODES - 1 - codes) / 15.5**2
    return offset + lsb * (codes + bow)


def write_levels(folder, levels, stop_early=False):
    timeline = dac.Timeline()
    rows = ["time v(dacp) v(dacn)"]
    segments = timeline.segments[:-1] if stop_early else timeline.segments
    for index, (quarter, code) in enumerate(segments):
        p, n = levels[quarter, code]
        for time in (timeline.start(index) + 1e-12, timeline.start(index) + timeline.hold):
            rows.append(f"{time:.9e} {p:.9e} {n:.9e}")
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
# Parsing
# ------------------------------------------------------------------------------

def test_devices_from_show_output():
    assert dac.parse_devices(SHOW_OUTPUT) == {
        "n.x2.nm2": 8, "n.x1.nm2": 4, "n.x2.nm1": 12, "n.x1.nm1": 6}


def test_garbled_or_empty_device_list_fails():
    with pytest.raises(SimulationError, match="does not match"):
        dac.parse_devices(SHOW_OUTPUT.replace("                    12", ""))
    with pytest.raises(SimulationError, match="no transistor"):
        dac.parse_devices("nothing here")


def test_timeline_snakes_through_quarters():
    timeline = dac.Timeline()
    assert timeline.segments[0] == (0, 0) and timeline.segments[31] == (0, 31)
    assert timeline.segments[32] == (1, 31) and timeline.segments[63] == (1, 0)
    assert timeline.sample_time(1) == pytest.approx(2 * dac.HOLD + dac.EDGE - dac.SETTLED)
    assert sorted(timeline.segments) == [(q, c) for q in range(4) for c in range(32)]


def test_levels_read_at_the_end_of_each_hold(tmp_path):
    levels = np.random.default_rng(1).uniform(0.4, 0.7, (dac.QUARTERS, dac.CODES, 2))
    write_levels(tmp_path, levels)
    assert np.allclose(dac.read_levels(tmp_path), levels)


def test_short_or_missing_waves_fail(tmp_path):
    levels = np.full((dac.QUARTERS, dac.CODES, 2), 0.5)
    write_levels(tmp_path, levels, stop_early=True)
    with pytest.raises(SimulationError, match="before the last hold"):
        dac.read_levels(tmp_path)
    (tmp_path / dac.LEVEL_FILE).write_text("time v(dacp)\n0 1\n1 2\n")
    with pytest.raises(SimulationError, match="no column"):
        dac.read_levels(tmp_path)
    (tmp_path / dac.LEVEL_FILE).unlink()
    with pytest.raises(SimulationError, match="missing"):
        dac.read_levels(tmp_path)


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


# ------------------------------------------------------------------------------
# Trim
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


# ------------------------------------------------------------------------------
# Retries
# ------------------------------------------------------------------------------

def test_stopped_run_is_retried_with_the_next_settings(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, folder, name):
        decks.append(deck)
        if len(decks) == 1:
            raise SimulationError("run.sp: doAnalyses: TRAN:  Timestep too small; time = 1e-9")
        return "result"

    monkeypatch.setattr(dac.spice, "run", fake_run)
    result, timeline = dac.run_levels("", tmp_path, "seed01", 15)
    assert result == "result" and len(decks) == 2
    assert timeline.edge == dac.SETTINGS[1][0]


def test_other_failures_and_exhausted_settings_fail(tmp_path, monkeypatch):
    def garbled(deck, folder, name):
        raise SimulationError("run.sp: measure missing")

    monkeypatch.setattr(dac.spice, "run", garbled)
    with pytest.raises(SimulationError, match="measure missing"):
        dac.run_levels("", tmp_path, "seed01", 15)

    def stopped(deck, folder, name):
        raise SimulationError("run.sp: Timestep too small")

    monkeypatch.setattr(dac.spice, "run", stopped)
    with pytest.raises(SimulationError, match="every setting"):
        dac.run_levels("", tmp_path, "seed01", 15)


def test_deck_drives_the_trim_code_and_draws_iref():
    text = dac.deck("* includes", "op", dac.Timeline(), 21)
    assert "Xbias iref en fs0 fs1 fs2 fs3 fs4 vbn supply 0 bias" in text
    assert "Iref iref 0 1.0000e-04" in text
    # 21 = 10101, fs0 the least significant bit
    for bit, level in enumerate(("{vdd}", "0", "{vdd}", "0", "{vdd}")):
        assert f"Vfs{bit} fs{bit}_src 0 {level}" in text
