# ==============================================================================
# test_crossed_corners.py  crossed-corner run script
# ==============================================================================

import pytest

from sweeps import crossed_corners as cc


def test_command_crosses_every_setting():
    case = ("fast_hot_low", "fast", ("temp=125", "vdd=0.665"))
    words = cc.command(case, "swing", cc.Path("build/x"))
    assert words[:5] == ["signoff", "sim", cc.CONFIG, "swing", "--corner"]
    assert words[5] == "fast"
    assert words[words.index("--out") + 1] == "build/x/fast_hot_low/swing"
    assert [words[i + 1] for i, w in enumerate(words) if w == "--at"] == ["temp=125", "vdd=0.665"]


def test_figures_line_found_for_its_bench_only():
    output = "clocks slow: overlap_ps=12.1\nswing slow: swing_vppd=0.44, lowest_pad_v=0.45\nNot a sign-off."
    assert cc.figures_line(output, "swing") == "swing_vppd=0.44, lowest_pad_v=0.45"
    assert cc.figures_line(output, "clocks") == "overlap_ps=12.1"


def test_figures_line_missing_is_none():
    assert cc.figures_line("SIGNOFF ERROR: bench swing not found", "swing") is None
    assert cc.figures_line("", "swing") is None


def test_every_case_starts_from_a_locked_corner():
    assert {corner for _, corner, _ in cc.CASES} <= {"tt", "slow", "fast"}


def test_unknown_bench_is_refused():
    with pytest.raises(SystemExit):
        cc.main(["nosuchbench"])


def test_row_verdicts_read_from_table():
    table = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
             "|---|---|---|---|---|---|---|---|\n"
             "| Full-scale swing | at least 0.3 | 0.28 | V | slow | 0.28 | 0.28 | missed on the schematic |\n")
    assert cc.row_verdicts(table) == ["Full-scale swing: 0.28 V against at least 0.3 (missed on the schematic)"]
    assert cc.row_verdicts("") == []
