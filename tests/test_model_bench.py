# ==============================================================================
# test_model_bench.py  tests of the model run around stand-in block results
# ==============================================================================

import json

import numpy as np
import pytest
import skrf
from scipy import special

from benches import model_bench
from model import blocks, channel

STEP = 0.5e-12


def stand_ins(monkeypatch, with_clock=False):
    """Block results of a known transmitter: 100 ohm, 4 mV per code at the pad."""
    t = np.arange(0, 600e-12, STEP)
    edge = 6e-12
    shape = special.ndtr((t - 20e-12) / edge) - special.ndtr((t - 60e-12) / edge)
    monkeypatch.setattr(blocks, "pulse_response", lambda *a: blocks.PadPulse(
        t=t, v=0.124 * shape, step=STEP, data_margin=50e-12))

    f = blocks.AC_STEP * np.arange(1, blocks.AC_POINTS + 1)
    monkeypatch.setattr(blocks, "output_impedance", lambda *a: (f, np.full(f.size, 100.0 + 0j)))

    codes = np.arange(32)
    levels = {"dacp": 0.5 + 0.0065 * codes, "dacn": 0.7 - 0.0065 * codes}
    levels.update(padp=levels["dacp"], padn=levels["dacn"],
                  farp=levels["dacp"] + 0.002, farn=levels["dacn"] - 0.002)
    monkeypatch.setattr(blocks, "static_levels", lambda *a: levels)

    def route(folder, points, step):
        grid = step * np.arange(1, points + 1)
        media = skrf.media.DefinedGammaZ0(skrf.Frequency.from_f(grid, unit="hz"),
                                          z0_port=100.0, z0=100.0,
                                          gamma=2j * np.pi * grid / 3e8)
        return media.line(0.03, unit="m")
    monkeypatch.setattr(channel, "sdd_from_ngspice", route)

    if with_clock:
        monkeypatch.setattr(blocks, "clock_timing", lambda *a: "timing")
        monkeypatch.setattr(blocks, "clock_tables", lambda timing: (
            {"offset_ps": [[0.0] * 4] * 4, "half_window_ps": [70.0] * 4}, {"ck0": 20.0}))
        monkeypatch.setattr(blocks, "comparator_offset", lambda *a: 1e-3)
        monkeypatch.setattr(blocks, "ladder_span", lambda *a: (0.43, 0.7))


def test_model_on_a_clean_link(monkeypatch, tmp_path):
    stand_ins(monkeypatch, with_clock=True)
    figures, params = model_bench.run_model(tmp_path, "* includes", 0.7, "tt",
                                            rscale=1.0, cscale=1.0, temp=25.0)

    # 4 mV a code at the pad into a matched line and load: 10 codes, FFE off
    assert figures["ffe_preset"] == 0
    assert figures["eye_height_mv"] == pytest.approx(40.0, rel=0.03)
    assert figures["replay_symbol_errors"] == 0
    assert figures["symbols"] == 127
    assert 0.5 < figures["eye_width_1e12_ui"] < 1.0
    assert figures["delay_ck0_ps"] == 20.0
    assert list(params) == list(model_bench.PARAM_KEYS)
    assert params["levels_v"]["padp"][31] == pytest.approx(0.5 + 0.0065 * 31)


def test_missing_blocks_fail_with_their_names(monkeypatch, tmp_path):
    stand_ins(monkeypatch)

    def absent(*args):
        raise blocks.MissingFunction("benches.trim_blocks has no comparator_offset()")
    monkeypatch.setattr(blocks, "clock_timing", lambda *a: "timing")
    monkeypatch.setattr(blocks, "clock_tables", lambda timing: ({}, {}))
    monkeypatch.setattr(blocks, "comparator_offset", absent)

    with pytest.raises(model_bench.MissingBlocks, match="comparator_offset") as caught:
        model_bench.run_model(tmp_path, "* includes", 0.7, "tt", rscale=1.0, cscale=1.0)
    assert "eye_height_mv" in caught.value.figures
    assert caught.value.params["comparator_offset_v"] is None


def test_missing_corner_scale_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_RSCALE", raising=False)
    with pytest.raises(blocks.BlockError, match="SIGNOFF_RSCALE"):
        model_bench.run_model(tmp_path, "* includes", 0.7, "tt")


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def complete_params():
    return {key: 1 for key in model_bench.PARAM_KEYS} | {"corner": "nokit_corner"}


def test_save_writes_the_corner_file(monkeypatch, tmp_path):
    monkeypatch.setattr(model_bench, "PARAMS_DIR", tmp_path / "params")
    source = tmp_path / "params.json"
    source.write_text(json.dumps(complete_params()))
    target = model_bench.save_params(source)
    assert target == tmp_path / "params" / "nokit_corner.json"
    assert json.loads(target.read_text()) == complete_params()


@pytest.mark.parametrize("change", ["empty", "dropped", "garbled"])
def test_save_refuses_incomplete_params(monkeypatch, tmp_path, change):
    monkeypatch.setattr(model_bench, "PARAMS_DIR", tmp_path / "params")
    params = complete_params()
    if change == "empty":
        params["rank1"] = None
    elif change == "dropped":
        del params["ladder"]
    source = tmp_path / "params.json"
    source.write_text("{garbled" if change == "garbled" else json.dumps(params))
    with pytest.raises(blocks.BlockError):
        model_bench.save_params(source)
    assert not (tmp_path / "params").exists()
