# ==============================================================================
# test_runner.py  environment, printing and exit codes of benches and sweeps
# ==============================================================================

import argparse

import pytest

from benches import runner
from model import spice


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    for name, value in (("HEADER", header), ("NETLIST", netlist), ("VDD", "0.7"),
                        ("CORNER", "tt"), ("DIR", tmp_path / "run")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    return tmp_path


def test_environment(signoff_run):
    run = runner.environment("build/unused")
    assert run.folder == signoff_run / "run"
    assert run.vdd == 0.7 and run.corner == "tt" and run.temp is None
    assert run.netlist == signoff_run / "cells.spice"
    assert str(signoff_run / "header.spice") in run.includes


@pytest.mark.parametrize("name", ["VDD", "NETLIST", "HEADER"])
def test_missing_variable_fails(signoff_run, monkeypatch, name):
    monkeypatch.delenv(f"SIGNOFF_{name}")
    with pytest.raises(spice.SimulationError, match=f"SIGNOFF_{name}"):
        runner.environment("build/unused")


def test_supply_that_is_not_a_number_fails(signoff_run, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7V")
    with pytest.raises(spice.SimulationError, match="not a number"):
        runner.environment("build/unused")


def test_figures_and_exit_codes(capsys):
    runner.print_figures({"eye_mv": 29.501234, "errors": 0}, digits=4)
    assert capsys.readouterr().out == "eye_mv = 29.5\nerrors = 0\n"

    def broken():
        raise ValueError("no eye")

    assert runner.run("lane", lambda: None) == 0
    assert runner.run("model", lambda: 3) == 3
    assert runner.run("lane", broken) == 1
    assert capsys.readouterr().err == "lane failed: no eye\n"
    with pytest.raises(KeyError):
        runner.run("lane", lambda: {}["unknown"])


@pytest.mark.parametrize("text", ["0", "-2", "two"])
def test_jobs_must_be_a_positive_count(text):
    with pytest.raises(argparse.ArgumentTypeError):
        runner.jobs(text)


def test_unknown_name_stops_the_parser():
    parser = argparse.ArgumentParser()
    runner.known(parser, ["swing"], ["swing", "lane"], "bench")
    with pytest.raises(SystemExit):
        runner.known(parser, ["nokit_bench"], ["swing", "lane"], "bench")


def test_signoff_sim_words():
    words = runner.signoff_sim("swing", "fast", "build/x", ("temp=125",))
    assert words == ["signoff", "sim", runner.CONFIG, "swing", "--corner", "fast", "-j", "1",
                     "--out", "build/x", "--at", "temp=125"]


# ------------------------------------------------------------------------------
# Benches on the runner
# ------------------------------------------------------------------------------
# Each bench's entry is run with its simulation replaced, so that what is
# checked is the environment, the printing and the exit code.

def test_lane_entry(signoff_run, monkeypatch, capsys):
    from benches import lane
    seen = {}

    def run_lane(folder, includes, vdd, corner):
        seen.update(folder=folder, vdd=vdd, corner=corner)
        return {"symbol_errors": 0, "eye_height_mv": 29.4971}
    monkeypatch.setattr(lane, "run_lane", run_lane)
    lane.main()
    assert seen == {"folder": signoff_run / "run", "vdd": 0.7, "corner": "tt"}
    assert capsys.readouterr().out == "symbol_errors = 0\neye_height_mv = 29.497\n"


def test_clock_path_entry(signoff_run, monkeypatch, capsys):
    from benches import clock_path
    monkeypatch.setattr(clock_path, "measure", lambda folder, includes, vdd, code: "timing")
    monkeypatch.setattr(clock_path, "measure_readback",
                        lambda folder, includes, vdd, timing, code: (folder.name, timing))
    monkeypatch.setattr(clock_path, "capture_requirements",
                        lambda folder, includes: f"needs from {folder.name}")
    monkeypatch.setattr(clock_path, "rank1_setup", lambda folder, includes: 14e-12)
    seen = {}

    def report(timing, readback, needs, setup):
        seen.update(timing=timing, readback=readback, needs=needs, setup=setup)
        return {"readback_errors": 0}
    monkeypatch.setattr(clock_path, "report", report)
    clock_path.main()
    assert capsys.readouterr().out == "readback_errors = 0\n"
    assert seen == {"timing": "timing", "readback": ("readback", "timing"),
                    "needs": "needs from leaf", "setup": 14e-12}


def test_trim_path_entry_needs_the_corner(signoff_run, monkeypatch, capsys):
    from benches import trim_path
    seen = {}
    monkeypatch.setattr(trim_path.plant, "load_params", lambda path: seen.setdefault("path", path))
    monkeypatch.setattr(trim_path, "run_trim_path", lambda folder, includes, vdd, params: {"a": 1})
    trim_path.main()
    assert seen["path"].name == "tt.json"
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(spice.SimulationError, match="SIGNOFF_CORNER"):
        trim_path.main()


def test_dac_entry_reads_the_netlist(signoff_run, monkeypatch):
    from benches import dac
    seen = {}

    def check(text):
        seen["netlist"] = text
        raise dac.CheckFailed("stop after the netlist")
    monkeypatch.setattr(dac, "check_held_nodes", check)
    assert runner.run("dac bench", dac.main, (dac.CheckFailed,)) == 1
    assert seen["netlist"] == "* cells\n"
