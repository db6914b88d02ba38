# ==============================================================================
# test_model_bench.py  tests of the model run around stand-in block results
# ==============================================================================

import json
import subprocess
import sys
import threading

import numpy as np
import pytest
import skrf
from scipy import special

from benches import model_bench
from model import blocks, channel, spice

STEP = 0.5e-12
TRIMMED = 17
SWING = blocks.SwingStep(code=TRIMMED, set=True, readings=((15, 0.62, 0.53), (17, 0.62, 0.52)),
                         answers=(TRIMMED, TRIMMED + 1), measured=(190, 212))


def stand_ins(monkeypatch, with_clock=False):
    """Block results of a known transmitter: 100 ohm, 4 mV per code at the pad.

    Returns the full-scale code that each DAC run was given, by run.
    """
    codes_used = {}
    monkeypatch.setattr(blocks, "swing_step", lambda *a: SWING)

    t = np.arange(0, 600e-12, STEP)
    edge = 6e-12
    shape = special.ndtr((t - 20e-12) / edge) - special.ndtr((t - 60e-12) / edge)

    def pulse(folder, includes, vdd, code):
        codes_used["pulse"] = code
        return blocks.PadPulse(t=t, v=0.124 * shape, step=STEP, data_margin=50e-12)
    monkeypatch.setattr(blocks, "pulse_response", pulse)

    f = blocks.AC_STEP * np.arange(1, blocks.AC_POINTS + 1)

    def impedance(folder, includes, code):
        codes_used["zout"] = code
        return f, np.full(f.size, 100.0 + 0j)
    monkeypatch.setattr(blocks, "output_impedance", impedance)

    codes = np.arange(32)
    levels = {"dacp": 0.5 + 0.0065 * codes, "dacn": 0.7 - 0.0065 * codes}
    levels.update(padp=levels["dacp"], padn=levels["dacn"],
                  farp=levels["dacp"] + 0.002, farn=levels["dacn"] - 0.002)

    def running(folder, includes, code):
        # DC levels that the bench must not take: it takes the running ones
        codes_used["levels"] = code
        dc = {node: values + 0.01 for node, values in levels.items()}
        dc["x16.tail"] = np.full(32, 0.29)
        ends = {"x16.tail": np.array([0.31, 0.31])}
        return blocks.RunningLevels(dc=dc, clocked_ends=ends, levels=levels,
                                    gains={node: 1.005 for node in levels})
    monkeypatch.setattr(blocks, "levels_running", running)

    def route(folder, points, step):
        grid = step * np.arange(1, points + 1)
        media = skrf.media.DefinedGammaZ0(skrf.Frequency.from_f(grid, unit="hz"),
                                          z0_port=100.0, z0=100.0,
                                          gamma=2j * np.pi * grid / 3e8)
        return media.line(0.03, unit="m")
    monkeypatch.setattr(channel, "sdd_from_ngspice", route)

    if with_clock:
        monkeypatch.setattr(blocks, "clock_timing", lambda *a: "timing")
        monkeypatch.setattr(blocks, "rank1_setup", lambda *a: 14.0)
        monkeypatch.setattr(blocks, "clock_readback", lambda folder, includes, vdd, timing: (
            "readback" if timing == "timing" else None))
        monkeypatch.setattr(blocks, "readback_table", lambda readback, timing, setup: (
            {"window": [0, 1, 1, 1], "pass_mask": 0b1101}
            if (readback, timing, setup) == ("readback", "timing", 14.0) else None))
        monkeypatch.setattr(blocks, "clock_tables", lambda timing: (
            {"offset_ps": [[0.0] * 4] * 4, "half_window_ps": [70.0] * 4}, {"ck0": 20.0}))
        monkeypatch.setattr(blocks, "comparator_offset", lambda *a: 1e-3)
        monkeypatch.setattr(blocks, "ladder_span", lambda *a: (0.43, 0.7))
    return codes_used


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
    # the walking one's readback on the clock path's own timing
    assert params["readback_window"] == [0, 1, 1, 1]
    assert params["readback_pass_mask"] == 0b1101
    assert params["rank1"]["setup_ps"] == 14.0 and figures["rank1_setup_ps"] == 14.0
    assert [figures[f"readback_window_s{s}"] for s in range(4)] == [0, 1, 1, 1]


def test_dac_runs_take_the_trimmed_code(monkeypatch, tmp_path):
    codes_used = stand_ins(monkeypatch, with_clock=True)
    figures, params = model_bench.run_model(tmp_path, "* includes", 0.7, "tt",
                                            rscale=1.0, cscale=1.0)
    assert codes_used == {"pulse": TRIMMED, "zout": TRIMMED, "levels": TRIMMED}
    assert params["full_scale_code"] == TRIMMED
    assert figures["full_scale_code"] == TRIMMED and figures["swing_flag"] == 0
    assert (figures["swing_first_code"], figures["swing_second_code"]) == (TRIMMED, TRIMMED + 1)
    assert figures["swing_first_steps"] == pytest.approx(0.09 / (0.7 * 1.4585e-3))


def test_flagged_swing_step_is_printed(monkeypatch, tmp_path):
    codes_used = stand_ins(monkeypatch, with_clock=True)
    flagged = blocks.SwingStep(code=31, set=False, readings=((15, 0.62, 0.58),), answers=(31,),
                               measured=(80,))
    monkeypatch.setattr(blocks, "swing_step", lambda *a: flagged)
    figures, params = model_bench.run_model(tmp_path, "* includes", 0.7, "tt",
                                            rscale=1.0, cscale=1.0)
    assert figures["swing_flag"] == 1 and figures["full_scale_code"] == 31
    assert "swing_second_code" not in figures
    assert params["full_scale_code"] == 31 and codes_used["levels"] == 31


def test_missing_blocks_fail_with_their_names(monkeypatch, tmp_path):
    stand_ins(monkeypatch, with_clock=True)

    def absent(*args):
        raise blocks.MissingFunction("benches.clock_path has no clock_tables()")
    monkeypatch.setattr(blocks, "clock_tables", absent)

    with pytest.raises(model_bench.MissingBlocks, match="clock_tables") as caught:
        model_bench.run_model(tmp_path, "* includes", 0.7, "tt", rscale=1.0, cscale=1.0)
    assert "eye_height_mv" in caught.value.figures


def test_swing_step_needs_the_comparator(monkeypatch, tmp_path):
    # the swing step counts its readings with the comparator's offset
    stand_ins(monkeypatch, with_clock=True)

    def absent(*args):
        raise blocks.MissingFunction("benches.trim_blocks has no comparator_offset()")
    monkeypatch.setattr(blocks, "comparator_offset", absent)
    with pytest.raises(blocks.MissingFunction, match="comparator_offset"):
        model_bench.run_model(tmp_path, "* includes", 0.7, "tt", rscale=1.0, cscale=1.0)


def test_clock_path_left_out(monkeypatch, tmp_path):
    stand_ins(monkeypatch, with_clock=True)

    def absent(*args):
        raise AssertionError("the clock path ran")
    monkeypatch.setattr(blocks, "clock_timing", absent)
    figures, params = model_bench.run_model(tmp_path, "* includes", 0.7, "tt", rscale=1.0,
                                            cscale=1.0, clock_path=False)
    assert params["rank1"] is None and params["delays_ps"] is None
    assert not any(name.startswith("delay_") for name in figures)
    assert "wall_clock_path_s" not in figures
    assert figures["eye_height_mv"] == pytest.approx(40.0, rel=0.03)


def test_clock_path_option_takes_run_or_skip():
    with pytest.raises(SystemExit):
        model_bench.main(["--clock-path", "nokit"])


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


# ------------------------------------------------------------------------------
# Block runs side by side
# ------------------------------------------------------------------------------

def test_first_runs_are_in_flight_together(monkeypatch, tmp_path):
    stand_ins(monkeypatch, with_clock=True)
    # each of the three first runs waits until all three have started
    meeting = threading.Barrier(3, timeout=60)

    def meet(result):
        def run(*args):
            meeting.wait()
            return result
        return run
    monkeypatch.setattr(blocks, "clock_timing", meet("timing"))
    monkeypatch.setattr(blocks, "comparator_offset", meet(1e-3))
    monkeypatch.setattr(blocks, "ladder_span", meet((0.43, 0.7)))
    figures, _ = model_bench.run_model(tmp_path, "* includes", 0.7, "tt", rscale=1.0, cscale=1.0,
                                       workers=4)
    assert figures["block_workers"] == 4
    assert {"wall_swing_s", "wall_clock_path_s", "wall_pulse_s", "wall_s"} <= set(figures)


@pytest.mark.parametrize("failing", ["swing", "zout", "clock_timing", "comparator_offset"])
def test_a_failed_block_run_fails_the_model(monkeypatch, tmp_path, failing):
    stand_ins(monkeypatch, with_clock=True)
    function = {"swing": "swing_step", "zout": "output_impedance"}.get(failing, failing)

    def broken(*args):
        raise spice.SimulationError(f"{failing}: ngspice exited with 1")
    monkeypatch.setattr(blocks, function, broken)
    with pytest.raises(model_bench.BlockRunError, match=f"{failing}: ngspice exited") as caught:
        model_bench.run_model(tmp_path, "* includes", 0.7, "tt", rscale=1.0, cscale=1.0)
    # main() turns a SimulationError into exit code 1
    assert isinstance(caught.value, spice.SimulationError)


def test_a_failure_stops_the_queued_runs(tmp_path):
    started = []

    def record(name):
        started.append(name)

    def broken():
        raise ValueError("garbled wrdata line")
    with pytest.raises(model_bench.BlockRunError, match="block run first failed: garbled"):
        with model_bench.BlockRuns(1) as runs:
            runs.submit("first", broken)
            runs.submit("second", record, "second")
            runs.result("second")
    assert started == []


def test_a_failure_nobody_asked_for_still_fails(tmp_path):
    def broken():
        raise spice.SimulationError("the run did not reach 'orodac_done'")
    with pytest.raises(model_bench.BlockRunError, match="orodac_done"):
        with model_bench.BlockRuns(2) as runs:
            runs.submit("unread", broken)
            runs.submit("read", lambda: 1)
            assert runs.result("read") == 1


def test_a_missing_function_is_returned_to_the_caller():
    def absent():
        raise blocks.MissingFunction("benches.trim_blocks has no ladder_range()")
    with model_bench.BlockRuns(2) as runs:
        runs.submit("ladder", absent)
        runs.submit("other", lambda: 2)
        with pytest.raises(blocks.MissingFunction):
            runs.result("ladder")
        assert runs.result("other") == 2


def test_block_cpu_counts_every_child(monkeypatch, tmp_path):
    stand_ins(monkeypatch, with_clock=True)
    burn = "import time; sum(i * i for i in range(4000000)); print(time.process_time())"
    spent = []

    def child(result):
        def run(*args):
            output = subprocess.run([sys.executable, "-c", burn], check=True,
                                    capture_output=True, text=True).stdout
            spent.append(float(output))
            return result
        return run
    monkeypatch.setattr(blocks, "swing_step", child(SWING))
    monkeypatch.setattr(blocks, "clock_timing", child("timing"))
    monkeypatch.setattr(blocks, "comparator_offset", child(1e-3))
    figures, _ = model_bench.run_model(tmp_path, "* includes", 0.7, "tt", rscale=1.0, cscale=1.0,
                                       workers=3)
    # each child's own count leaves out its start-up and exit
    assert len(spent) == 3
    assert sum(spent) <= figures["cpu_block_runs_s"] < sum(spent) + 3.0
    assert figures["cpu_s"] >= figures["cpu_block_runs_s"] + figures["cpu_model_s"]


@pytest.mark.parametrize("value, workers", [(None, 2), ("4", 4), ("1", 1)])
def test_workers_from_the_environment(monkeypatch, value, workers):
    if value is None:
        monkeypatch.delenv(model_bench.WORKERS_VARIABLE, raising=False)
    else:
        monkeypatch.setenv(model_bench.WORKERS_VARIABLE, value)
    assert model_bench.block_workers() == workers
    assert model_bench.block_workers(3) == 3


@pytest.mark.parametrize("value", ["0", "-2", "four", "2.5", ""])
def test_bad_worker_counts_fail(monkeypatch, value):
    monkeypatch.setenv(model_bench.WORKERS_VARIABLE, value)
    with pytest.raises(blocks.BlockError):
        model_bench.block_workers()


def test_swing_readings_keep_the_last_reading_of_each_code():
    readings = ((15, 0.62, 0.55), (25, 0.61, 0.53), (25, 0.612, 0.531))
    assert model_bench.swing_readings(readings) == [[15, 0.62, 0.55], [25, 0.612, 0.531]]


def test_full_scale_steps_keep_the_last_reading_of_each_code():
    step = 0.7 * 1.4585e-3
    readings = [(15, 0.60, 0.60 - 90 * step), (25, 0.60, 0.60 - 106 * step),
                (25, 0.60, 0.60 - 107 * step)]
    assert model_bench.full_scale_steps(readings, 0.7) == [[15, 90.0], [25, 107.0]]
    assert model_bench.full_scale_steps(readings[:1], 0.7) == [[15, 90.0]]
