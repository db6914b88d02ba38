# ==============================================================================
# test_latency.py  tests of the SDC's latency block
# ==============================================================================

import json
import os
import shutil
from pathlib import Path

import pytest

from flow import latency

NETS = ("divider_ld0", "divider_ld180", "divider_ld270", "divider_lclk", "divider_word_clk",
        "divider_bank_ck0", "divider_bank_ck180")


def write_params(folder, slow, fast):
    for corner, figures in (("slow", slow), ("fast", fast)):
        (folder / f"{corner}.json").write_text(json.dumps({"corner": corner, "delays_ps": figures}))


def figures(ld0, lclk, word):
    values = dict.fromkeys(NETS, ld0)
    values.update({"divider_lclk": lclk, "divider_bank_ck0": lclk, "divider_bank_ck180": lclk,
                   "divider_word_clk": word})
    return values


# ------------------------------------------------------------------------------
# Latencies
# ------------------------------------------------------------------------------

def test_latencies_against_ld0(tmp_path):
    write_params(tmp_path, figures(40.0, 55.0, 105.0), figures(25.0, 29.0, 56.0))
    result = latency.latencies(latency.corner_delays(tmp_path))
    assert result["load_clk"] == (pytest.approx(4.0), pytest.approx(15.0))
    assert result["word_clk"] == (pytest.approx(31.0), pytest.approx(65.0))
    assert result["ld0"] == (0.0, 0.0)


def test_early_is_the_smaller_in_either_order(tmp_path):
    write_params(tmp_path, figures(25.0, 29.0, 56.0), figures(40.0, 55.0, 105.0))
    result = latency.latencies(latency.corner_delays(tmp_path))
    assert result["load_clk"] == (pytest.approx(4.0), pytest.approx(15.0))
    write_params(tmp_path, figures(40.0, 38.0, 105.0), figures(25.0, 29.0, 56.0))
    assert latency.latencies(latency.corner_delays(tmp_path))["bank_ck0"] == (
        pytest.approx(-2.0), pytest.approx(4.0))


@pytest.mark.parametrize("edit, message", [
    (lambda values: values.pop("divider_lclk"), "no divider_lclk"),
    (lambda values: values.update(divider_ld270="fast"), "not a delay"),
    (lambda values: values.update(divider_ld0=-3.0), "not a delay"),
    (lambda values: values.update(divider_word_clk=400.0), "not a delay"),
])
def test_bad_clock_path_figures_fail(tmp_path, edit, message):
    slow = figures(40.0, 55.0, 105.0)
    edit(slow)
    write_params(tmp_path, slow, figures(25.0, 29.0, 56.0))
    with pytest.raises(latency.LatencyError, match=message):
        latency.corner_delays(tmp_path)


def test_missing_corner_fails(tmp_path):
    write_params(tmp_path, figures(40.0, 55.0, 105.0), figures(25.0, 29.0, 56.0))
    (tmp_path / "fast.json").unlink()
    with pytest.raises(latency.LatencyError, match="fast.json: no clock-path delays"):
        latency.corner_delays(tmp_path)


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def flow_home():
    home = os.environ.get("FLOW_HOME")
    assert home, "FLOW_HOME must name the flow that holds the kit's Liberty"
    return Path(home)


def test_launch_flop_figures_from_the_kit():
    # SS setup_rising rise_constraint at 80 ps on D and 5 ps on CLK, SS
    # hold_rising fall_constraint at 5 ps on D and 20 ps on CLK, SS QN
    # fall at 20 ps on CLK into 2.88 fF, FF QN fall at 5 ps into 0.72 fF
    figures = latency.flop_figures(flow_home())
    assert figures == {"launch_setup": pytest.approx(34.2151), "launch_hold": pytest.approx(21.2029),
                       "read_late": pytest.approx(95.7604), "read_early": pytest.approx(32.221)}


def test_liberty_without_the_flop_fails(tmp_path):
    library = tmp_path / latency.LIBERTY.format("SS")
    library.parent.mkdir(parents=True)
    source = flow_home() / latency.LIBERTY.format("SS")
    library.write_text(source.read_text().replace(latency.LAUNCH_FLOP, "DFFHQNx9_ASAP7_75t_R"))
    with pytest.raises(latency.LatencyError, match="no cell DFFHQNx1_ASAP7_75t_R"):
        latency.flop_figures(tmp_path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(latency.LatencyError, match="No such file"):
        latency.flop_figures(tmp_path)


# ------------------------------------------------------------------------------
# SDC
# ------------------------------------------------------------------------------

def test_sdc_holds_the_clock_path_latencies():
    text = latency.SDC.read_text()
    expected = latency.block(latency.corner_delays(), latency.flop_figures(flow_home()))
    assert expected in text
    lines = [line.split() for line in expected.splitlines() if line.startswith("set_clock_latency")]
    delays = latency.corner_delays()
    slow, fast = delays["slow"], delays["fast"]
    word = sorted(figures["divider_word_clk"] - figures["divider_ld0"] for figures in (slow, fast))
    assert ["-early", f"{word[0]:.2f}"] == lines[2][2:4] and lines[2][5] == "word_clk]"
    assert ["-late", f"{word[1]:.2f}"] == lines[3][2:4] and lines[3][5] == "word_clk]"


def test_block_markers_must_stand_once():
    with pytest.raises(latency.LatencyError, match="marker lines once"):
        latency.replace_block("create_clock\n", "block\n")
    text = f"head\n{latency.BEGIN}\nold\n{latency.END}\ntail\n"
    assert latency.replace_block(text, "new\n") == "head\nnew\ntail\n"
