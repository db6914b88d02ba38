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
