# ==============================================================================
# test_flow.py  tests of the flow bench's readers and settings
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

from flow import flow

CASES = Path(__file__).parent / "cases" / "flow"
SDC = flow.ROOT / "flow" / "constraint.sdc"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Synthesis report
# ------------------------------------------------------------------------------

def test_synthesis_figures():
    assert flow.synthesis(case("synth_stat.txt"), "tx_logic") == {
        "cells": 12, "area_um2": pytest.approx(4.155), "flops": 6}


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("Chip area", "Area"), "area of tx_logic 0 times"),
    (lambda text: text.replace("4.16E+00 cells", "4.16E+00 gates"), "cell count 0 times"),
    (lambda text: text.replace("12 4.16E+00 cells", "twelve 4.16E+00 cells"), "cell count 0 times"),
    (lambda text: text.replace("=== tx_logic ===", "=== tx_prbs ==="), "no section"),
    (lambda text: text.replace("4.155000", "four"), "area of tx_logic 0 times"),
    (lambda text: "", "area of tx_logic 0 times"),
])
def test_garbled_synthesis_report_fails(edit, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.synthesis(edit(case("synth_stat.txt")), "tx_logic")


def test_hierarchical_synthesis_counts_every_module_once():
    assert flow.synthesis(case("synth_stat_hierarchy.txt"), "tx_logic") == {
        "cells": 10, "area_um2": 4.5, "flops": 7}
    cut = case("synth_stat_hierarchy.txt").split("=== design hierarchy ===")[0]
    with pytest.raises(flow.FlowError, match="2 modules and no design hierarchy"):
        flow.synthesis(cut, "tx_logic")


def test_synthesis_of_another_design_fails():
    with pytest.raises(flow.FlowError, match="area of tx_prbs 0 times"):
        flow.synthesis(case("synth_stat.txt"), "tx_prbs")


# ------------------------------------------------------------------------------
# Step logs
# ------------------------------------------------------------------------------

def test_usage_of_a_step():
    assert flow.usage(case("step_log.txt"), "step.log") == (pytest.approx(12.34), pytest.approx(32.0),
                                                        pytest.approx(2.0))


def test_usage_with_hours():
    wall, cpu, peak = flow.usage(case("route_log.txt"), "route.log")
    assert wall == pytest.approx(3723.5)
    assert cpu == pytest.approx(9124.0)
    assert peak == pytest.approx(4096.0)


@pytest.mark.parametrize("text, message", [
    ("", "0 time lines"),
    ("Elapsed time: 0:12.34[h:]min:sec. CPU time: user x sys 1.50 (259%). Peak memory: 2048KB.\n",
     "0 time lines"),
])
def test_garbled_usage_fails(text, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.usage(text, "step.log")


def test_usage_twice_fails():
    with pytest.raises(flow.FlowError, match="2 time lines"):
        flow.usage(case("step_log.txt") * 2, "step.log")


def step_logs():
    names = ["1_1_yosys_canonicalize.log", "1_2_yosys.log", "2_1_floorplan.log", "3_3_place_gp.log",
             "4_1_cts.log", "5_1_grt.log", "5_2_route.log", "6_report.log"]
    logs = {name: case("step_log.txt") for name in names}
    logs["5_2_route.log"] = case("route_log.txt")
    return logs


def test_steps_sum_their_logs():
    figures = flow.step_usage(step_logs())
    assert figures["synth_wall_s"] == pytest.approx(2 * 12.34)
    assert figures["synth_cpu_s"] == pytest.approx(2 * 32.0)
    assert figures["route_wall_s"] == pytest.approx(12.34 + 3723.5)
    assert figures["route_cpu_s"] == pytest.approx(32.0 + 9124.0)
    assert figures["finish_cpu_s"] == pytest.approx(32.0)
    assert len(figures) == 12


def test_step_without_log_fails():
    logs = step_logs()
    del logs["4_1_cts.log"]
    with pytest.raises(flow.FlowError, match="no log of the cts step"):
        flow.step_usage(logs)


def test_unfinished_step_log_fails():
    logs = step_logs()
    logs["3_3_place_gp.log"] = "[INFO GPL-0001] started\n"
    with pytest.raises(flow.FlowError, match="3_3_place_gp.log has 0 time lines"):
        flow.step_usage(logs)


# ------------------------------------------------------------------------------
# Detailed route
# ------------------------------------------------------------------------------

def test_route_violations_agree():
    assert flow.route_violations(case("route_log.txt"), case("route_drc.txt")) == 2


def test_clean_route():
    log = case("route_log.txt").replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.route_violations(log, "") == 0


@pytest.mark.parametrize("edit_log, report, message", [
    (lambda text: text, "", "log leaves 2 violations and its report lists 0"),
    (lambda text: text.replace("Number of violations = 2.", "Number of violations = 0."),
     case("route_drc.txt"), "log leaves 0 violations and its report lists 2"),
    (lambda text: text.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
     case("route_drc.txt"), "does not reach the end"),
    (lambda text: re.sub(r".*Number of violations.*\n", "", text), case("route_drc.txt"),
     "no violation count"),
    (lambda text: "", "", "does not reach the end"),
])
def test_garbled_route_fails(edit_log, report, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.route_violations(edit_log(case("route_log.txt")), report)


# ------------------------------------------------------------------------------
# Read-back
# ------------------------------------------------------------------------------

def test_readback_per_corner():
    corners = flow.readback(case("readback.txt"))
    assert corners["slow"]["setup_slack_ns"] == pytest.approx(-0.0125)
    assert corners["slow"]["setup_path"] == ("sequencer/ratio_reg[3]$_DFF_P_/CLK",
                                             "sequencer/best_reg[0]$_DFF_P_/D")
    assert corners["fast"]["setup_slack_ns"] == pytest.approx(0.140)
    assert corners["slow"]["hold_slack_ns"] == pytest.approx(0.03125)
    assert corners["fast"]["hold_slack_ns"] == pytest.approx(0.00875)
    assert corners["fast"]["hold_path"] == ("toggle_seen$_DFF_PN0_/CLK", "bank_rise[3]$_DFF_PN0_/D")
    assert corners["slow"]["late"] == pytest.approx(1.05)
    assert corners["fast"]["early"] == pytest.approx(0.95)


@pytest.mark.parametrize("name", ["readback.txt", "readback_swapped.txt"])
def test_worst_of_both_corners(name):
    figures = flow.worst(flow.readback(case(name)))
    assert figures == {"setup_slack_ns": pytest.approx(-0.0125), "hold_slack_ns": pytest.approx(0.00875),
                       "derate_pct": 5.0}


def test_readback_in_nanoseconds():
    text = case("readback.txt").replace("time_unit = 9.999999960041972e-13", "time_unit = 1e-09")
    assert flow.readback(text)["slow"]["setup_slack_ns"] == pytest.approx(-12.5)


def with_derate(text, corner, late, early):
    text = re.sub(rf"derate {corner} late = .*", f"derate {corner} late = {late}", text)
    return re.sub(rf"derate {corner} early = .*", f"derate {corner} early = {early}", text)


def test_derate_of_ten_percent():
    text = with_derate(case("readback.txt"), "slow", "1.10", "0.90")
    text = with_derate(text, "fast", "1.1000002", "0.8999998")
    assert flow.worst(flow.readback(text))["derate_pct"] == 10.0


@pytest.mark.parametrize("late, early, derate", [
    ("1.10", "0.90", 5.0),
    ("1.05", "1.0", 0.0),
    ("1.0", "0.95", 0.0),
    ("0.95", "1.05", -5.0),
    ("1.025", "0.975", 2.5),
])
@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_derate_is_the_smallest_side(corner, late, early, derate):
    text = with_derate(case("readback.txt"), corner, late, early)
    assert flow.worst(flow.readback(text))["derate_pct"] == pytest.approx(derate)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("readback done\n", ""), "did not finish"),
    (lambda text: text + "readback error: no max path at slow\n", "no max path at slow"),
    (lambda text: text.replace("hold fast slack = 8.75", "hold fast slack = INF"),
     "hold fast slack is not a number"),
    (lambda text: text.replace("setup slow slack = -12.5", "setup slow slack = -12.5ps"),
     "setup slow slack is not a number"),
    (lambda text: re.sub(r"setup slow from = .*\n", "", text), "setup slow from 0 times"),
    (lambda text: text.replace("derate slow early", "derate slow Early"), "derate slow early 0 times"),
    (lambda text: text + "setup fast slack = 3.0\n", "setup fast slack 2 times"),
    (lambda text: text.replace("time_unit = 9.999999960041972e-13", "time_unit = 0"), "not positive"),
    (lambda text: "", "did not finish"),
])
def test_garbled_readback_fails(edit, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.readback(edit(case("readback.txt")))


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

def flow_variables(tmp_path, *names):
    """Variables as the stock flow's Makefile sees them with the committed config."""
    if not os.environ.get("FLOW_HOME"):
        pytest.fail("FLOW_HOME is not set")
    words = ["make", "-s", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
             f"DESIGN_CONFIG={flow.CONFIG}", *[f"print-{name}" for name in names]]
    printed = subprocess.run(words, cwd=tmp_path, capture_output=True, text=True, check=True).stdout
    return dict(re.findall(r"^(\w+): ?(.*)$", printed, re.MULTILINE))


def test_config_settings(tmp_path):
    names = ["DESIGN_NAME", "PLATFORM", "VERILOG_FILES", "SDC_FILE", "SYNTH_HDL_FRONTEND", "CORNER",
             "CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "WC_NLDM_LIB_FILES", "BC_NLDM_LIB_FILES",
             "HOLD_SLACK_MARGIN", "PLACE_DENSITY", "CORE_UTILIZATION", "ADDER_MAP_FILE"]
    values = flow_variables(tmp_path, *names)
    assert values["DESIGN_NAME"] == "tx_logic"
    assert values["PLATFORM"] == "asap7"
    assert values["VERILOG_FILES"].split() == [str(path) for path in sorted((flow.ROOT / "rtl").glob("*.sv"))]
    assert Path(values["SDC_FILE"]) == SDC
    assert values["SYNTH_HDL_FRONTEND"] == "slang"
    assert values["CORNER"] == "WC"
    assert values["CORNERS"].split() == ["slow", "fast"]
    assert values["SLOW_LIB_FILES"] == values["WC_NLDM_LIB_FILES"]
    assert values["FAST_LIB_FILES"] == values["BC_NLDM_LIB_FILES"]
    assert "_SS_" in values["SLOW_LIB_FILES"] and "_FF_" in values["FAST_LIB_FILES"]
    assert float(values["HOLD_SLACK_MARGIN"]) > 0
    assert 0.5 <= float(values["PLACE_DENSITY"]) <= 0.6
    assert 0 < float(values["CORE_UTILIZATION"]) < 100
    assert values["ADDER_MAP_FILE"] == ""


def sdc_commands():
    return [line.strip() for line in SDC.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")]


def test_clocks_load_clock_first():
    clocks = [line.split() for line in sdc_commands() if line.startswith("create_clock")]
    assert [(words[2], words[4]) for words in clocks] == [
        ("load_clk", "640"), ("word_clk", "1280"), ("bank_ck0", "640"), ("bank_ck180", "640"),
        ("ld0", "640"), ("ld180", "640"), ("ld270", "640")]
    waveforms = {words[2]: " ".join(words[5:8]) for words in clocks if "-waveform" in words}
    assert waveforms == {"bank_ck180": "-waveform {320 640}", "ld180": "-waveform {320 640}",
                         "ld270": "-waveform {480 800}"}


def test_launch_banks_against_their_load_clocks():
    commands = [" ".join(line.split()) for line in sdc_commands()]
    for bank in ("ld180", "ld0"):
        assert f"set_output_delay -clock {bank} -max $launch_setup $launch_{bank}" in commands
        assert f"set_output_delay -clock {bank} -min [expr {{-$launch_hold}}] $launch_{bank}" in commands
    assert "set_input_delay -clock ld270 -max $read_late [get_ports rb[*]]" in commands
    assert "set_input_delay -clock ld270 -min $read_early [get_ports rb[*]]" in commands


def test_derate_in_constraints():
    commands = [" ".join(line.split()) for line in sdc_commands()]
    assert "set_timing_derate -early 0.95" in commands
    assert "set_timing_derate -late 1.05" in commands


# ------------------------------------------------------------------------------
# Launch budgets and power
# ------------------------------------------------------------------------------

def test_budgets_per_corner():
    slacks = flow.budgets(case("readback.txt"))
    assert len(slacks) == 16
    assert slacks[("launch ld180", "setup", "slow")] == pytest.approx(0.0434)
    assert slacks[("launch ld0", "setup", "slow")] == pytest.approx(0.06225)
    assert slacks[("readback", "setup", "slow")] == pytest.approx(-0.0205)
    assert slacks[("word to load", "hold", "fast")] == pytest.approx(0.00675)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("launch ld0 setup slow slack = 62.25\n", ""), "launch ld0 setup slow slack 0 times"),
    (lambda text: text.replace("= 62.25", "= nan"), "not a number"),
    (lambda text: text.replace("= 62.25", "= fast"), "not a number"),
    (lambda text: text.replace("time_unit", "unit"), "no time unit"),
    (lambda text: text + "readback setup slow slack = -20.5\n", "readback setup slow slack 2 times"),
])
def test_garbled_budgets_fail(edit, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.budgets(edit(case("readback.txt")))


def test_power_of_both_corners():
    assert flow.power(case("finish_power.txt")) == {"slow": pytest.approx(15.5), "fast": pytest.approx(18.6)}
    swapped = case("finish_power.txt").replace("Corner: slow", "Corner: other")
    swapped = swapped.replace("Corner: fast", "Corner: slow").replace("Corner: other", "Corner: fast")
    assert flow.power(swapped) == {"slow": pytest.approx(18.6), "fast": pytest.approx(15.5)}


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("finish report_power", "finish report"), "0 power sections"),
    (lambda text: text.split("Corner: fast")[0], "no power table for fast"),
    (lambda text: text.replace("1.86e-02 100.0%", "lots 100.0%"), "table for fast is garbled"),
    (lambda text: text.replace("Corner: fast", "Corner: slow"), "table for slow is garbled"),
])
def test_garbled_power_fails(edit, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.power(edit(case("finish_power.txt")))


# ------------------------------------------------------------------------------
# Bench entry
# ------------------------------------------------------------------------------
# The flow itself is replaced by a run that writes the test inputs, so that
# what is checked is the folder, the order of the steps and the printing.

def fake_run(monkeypatch, violations):
    runs = []

    def make(folder, env, config, *targets, log):
        runs.append((folder, targets[0]))
        if targets[0] == "finish":
            logs = folder / "logs" / "asap7" / "tx_logic" / "base"
            reports = folder / "reports" / "asap7" / "tx_logic" / "base"
            logs.mkdir(parents=True)
            reports.mkdir(parents=True)
            for name, text in step_logs().items():
                (logs / name).write_text(text)
            (reports / "synth_stat.txt").write_text(case("synth_stat.txt"))
            (reports / "5_route_drc.rpt").write_text(violations)
            (reports / "6_finish.rpt").write_text(case("finish_power.txt"))
            return ""
        return case("readback.txt")
    monkeypatch.setattr(flow, "make", make)
    return runs


def test_entry_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    runs = fake_run(monkeypatch, case("route_drc.txt"))
    flow.main([])
    assert runs == [(tmp_path / "orfs", "finish"), (tmp_path / "orfs", "run")]
    out = capsys.readouterr().out
    for line in ("setup_slack_ns = -0.0125", "hold_slack_ns = 0.00875", "derate_pct = 5",
                 "route_violations = 2", "cells = 12", "flops = 6", "route_peak_mb = 4096"):
        assert f"\n{line}\n" in out
    assert "setup at slow: -0.0125 ns from sequencer/ratio_reg[3]$_DFF_P_/CLK" in out
    assert "launch ld180 setup at slow: 0.0434 ns" in out
    assert "power at fast: 18.60 mW" in out


def test_entry_with_a_report_that_disagrees_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    fake_run(monkeypatch, "")
    with pytest.raises(flow.FlowError, match="leaves 2 violations and its report lists 0"):
        flow.main([])


def test_failed_make_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    (tmp_path / "Makefile").write_text("finish:\n\t@echo routing failed; exit 3\n")
    with pytest.raises(flow.FlowError, match="make finish exited with 2:\nrouting failed"):
        flow.main([])


# ------------------------------------------------------------------------------
# Layout plot
# ------------------------------------------------------------------------------

def test_layout_plot_without_a_run_fails(tmp_path):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name the Python that holds the klayout module"
    ran = subprocess.run([python, str(flow.ROOT / "flow" / "plot_layout.py"), "--run", str(tmp_path),
                          "--out", str(tmp_path / "layout.png")], capture_output=True, text=True)
    assert ran.returncode != 0
    assert "6_final.gds is missing" in ran.stderr
    assert not (tmp_path / "layout.png").exists()
