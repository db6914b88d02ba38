# ==============================================================================
# test_wire_blocks.py  one block's wire loads doubled at a time
# ==============================================================================

import math
import subprocess

import pytest

from sweeps import wire_blocks as wb
from sweeps.wire_blocks import Figure, Row, Run

TWO_BLOCKS = """\
* two blocks
.subckt first a b vdd vss
Nfirst  a b vss vss nmos_slvt l=20n nfin=2
Cw_a    a  vss {cwire*cscale}
Cw_b    b  vss {cwire*cscale}
.ends first

.subckt second a b vdd vss
Xinner  a b vdd vss first
Cw_mid  mid vss {cwire*cscale}
.ends second

.subckt bare a vss
Rbare   a vss {1k*rscale}
.ends bare
"""


# ------------------------------------------------------------------------------
# Patcher
# ------------------------------------------------------------------------------

def test_only_the_named_block_is_doubled():
    text, count = wb.double_block(TWO_BLOCKS, "first")
    assert count == 2
    first = text[text.index(".subckt first"):text.index(".ends first")]
    second = text[text.index(".subckt second"):]
    assert first.count(wb.DOUBLED) == 2 and wb.WIRE not in first
    assert second == TWO_BLOCKS[TWO_BLOCKS.index(".subckt second"):]


def test_the_other_block_alone_is_doubled():
    text, count = wb.double_block(TWO_BLOCKS, "second")
    assert count == 1
    assert text[:text.index(".subckt second")] == TWO_BLOCKS[:TWO_BLOCKS.index(".subckt second")]
    assert "Cw_mid  mid vss {2*cwire*cscale}" in text


def test_slice_file_holds_three_blocks_each_doubled_alone():
    text = open("circuits/slice.sp").read()
    counts = {}
    for block in ("dac_cell", "trim_path", "slice"):
        patched, counts[block] = wb.double_block(text, block)
        assert patched.count(wb.DOUBLED) == counts[block]
        assert patched.count(wb.WIRE) == text.count(wb.WIRE) - counts[block]
    assert sum(counts.values()) == text.count(wb.WIRE)


def test_block_without_wire_load_fails_clearly():
    with pytest.raises(wb.WireError, match="bare carries no wire load"):
        wb.double_block(TWO_BLOCKS, "bare")


def test_unknown_block_fails():
    with pytest.raises(wb.WireError, match="no subcircuit nokit_block"):
        wb.double_block(TWO_BLOCKS, "nokit_block")
    with pytest.raises(wb.WireError, match="unknown block nokit_block"):
        wb.block_file(".", "nokit_block")


def test_block_name_is_not_matched_as_a_prefix():
    with pytest.raises(wb.WireError, match="no subcircuit firs in"):
        wb.double_block(TWO_BLOCKS, "firs")
    text, _ = wb.double_block(TWO_BLOCKS.replace("first", "first_long", 1), "first_long")
    assert "Cw_a    a  vss {2*cwire*cscale}" in text


def test_every_listed_block_has_wire_loads_in_the_tree():
    for block in wb.BLOCKS:
        path = wb.block_file(".", block)
        _, count = wb.double_block(path.read_text(), block)
        assert count > 0


# ------------------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------------------

def small_tree(root, deck_text):
    (root / "circuits").mkdir()
    (root / "circuits" / "blocks.sp").write_text(TWO_BLOCKS)
    (root / "benches").mkdir()
    (root / "benches" / "one.sp").write_text(deck_text)
    (root / "signoff").mkdir()
    (root / "signoff" / "orodac.toml").write_text(
        '[[bench]]\nname = "one"\ndeck = "benches/one.sp"\n')


def test_bench_reaches_blocks_through_the_hierarchy(tmp_path):
    small_tree(tmp_path, "title\nXtop a b supply 0\n+ second\n.end\n")
    assert wb.bench_blocks(tmp_path, "one") == {"second", "first"}


def test_bench_without_the_block_is_seen(tmp_path):
    small_tree(tmp_path, "title\nXtop a b supply 0 first\n.end\n")
    assert "second" not in wb.bench_blocks(tmp_path, "one")


def test_unknown_bench_fails(tmp_path):
    small_tree(tmp_path, "title\n.end\n")
    with pytest.raises(wb.WireError, match="defines bench nokit_bench 0 times"):
        wb.bench_blocks(tmp_path, "nokit_bench")


def test_every_block_is_instantiated_by_its_benches():
    for block, benches in wb.BLOCKS.items():
        for bench in benches:
            assert block in wb.bench_blocks(".", bench), (block, bench)


def test_prepared_trees_differ_from_the_baseline_in_one_block(tmp_path):
    source = tmp_path / "source"
    source.mkdir()
    small_tree(source, "title\nXtop a b supply 0 second\n.end\n")
    (source / "build" / "kit").mkdir(parents=True)
    (source / "build" / "kit" / "cell.sp").write_text("* kit\n")
    (source / ".venv").mkdir()
    subprocess.run(["git", "init", "-q"], cwd=source, check=True)
    subprocess.run(["git", "add", "circuits", "benches", "signoff"], cwd=source, check=True)
    saved = dict(wb.BLOCKS)
    wb.BLOCKS.clear()
    wb.BLOCKS.update({"first": ("one",), "second": ("one",)})
    try:
        trees = wb.prepare(source, tmp_path / "out", ["first", "second"])
    finally:
        wb.BLOCKS.clear()
        wb.BLOCKS.update(saved)
    baseline = (trees[None] / "circuits" / "blocks.sp").read_text()
    assert baseline == TWO_BLOCKS
    for block in ("first", "second"):
        patched = (trees[block] / "circuits" / "blocks.sp").read_text()
        assert patched == wb.double_block(TWO_BLOCKS, block)[0]
        assert (trees[block] / "build" / "kit" / "cell.sp").is_file()
        assert (trees[block] / ".venv").resolve() == (source / ".venv").resolve()


def test_prepare_refuses_a_bench_without_the_block(tmp_path):
    source = tmp_path / "source"
    source.mkdir()
    small_tree(source, "title\nXtop a b supply 0 first\n.end\n")
    (source / "build" / "kit").mkdir(parents=True)
    (source / "build" / "kit" / "cell.sp").write_text("* kit\n")
    (source / ".venv").mkdir()
    subprocess.run(["git", "init", "-q"], cwd=source, check=True)
    subprocess.run(["git", "add", "circuits", "benches", "signoff"], cwd=source, check=True)
    saved = dict(wb.BLOCKS)
    wb.BLOCKS.clear()
    wb.BLOCKS.update({"second": ("one",)})
    try:
        with pytest.raises(wb.WireError, match="bench one does not instantiate block second"):
            wb.prepare(source, tmp_path / "out", ["second"])
    finally:
        wb.BLOCKS.clear()
        wb.BLOCKS.update(saved)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

LOG = """\
Note: Simulation executed from .control section
gate_overlap_min_ps = 15.04
cs_drain_min_v = 0.2241
rise_g0             =  1.234e-09 targ= 1.2e-09
window_span_w1_k0_ps = 144.7
window_span_w16_k3_ps = 139.2
"""

OUTPUT = ("cml_mux_tran slow cwire=3e-16: gate_overlap_min_ps=9.9\n"
          "cml_mux_tran slow: gate_overlap_min_ps=15.04, cs_drain_min_v=0.2241 and 3 more\n"
          "Not a sign-off.\n")


def test_summary_line_of_the_plain_corner_only():
    shown = wb.summary_line(OUTPUT, "cml_mux_tran", "slow")
    assert shown == {"gate_overlap_min_ps": "15.04", "cs_drain_min_v": "0.2241"}
    assert wb.summary_line(OUTPUT, "clocks", "slow") is None


def test_figures_read_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    figures = (Figure("gate_overlap_min_ps", "ps"), Figure("cs_drain_min_v", "V"),
               Figure("window_span_*_ps", "ps"))
    values = wb.read_figures([log], figures, {"gate_overlap_min_ps": "15.04"})
    assert values == {"gate_overlap_min_ps": 15.04, "cs_drain_min_v": 0.2241,
                      "window_span_*_ps": 139.2}


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    with pytest.raises(wb.WireError, match="notch_depth_pct is not printed"):
        wb.read_figures([log], (Figure("notch_depth_pct", "%"),))


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG.replace("0.2241", "0.22.41"))
    with pytest.raises(wb.WireError, match="cs_drain_min_v is not printed"):
        wb.read_figures([log], (Figure("cs_drain_min_v", "V"),))


def test_log_that_disagrees_with_signoff_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    with pytest.raises(wb.WireError, match="reads 15.04 in the log and 7.52 from signoff"):
        wb.read_figures([log], (), {"gate_overlap_min_ps": "7.52"})


def test_figure_printed_twice_differently_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG + "cs_drain_min_v = 0.1120\n")
    with pytest.raises(wb.WireError, match="different values"):
        wb.read_figures([log], (Figure("cs_drain_min_v", "V"),))


def test_run_folder_without_log_fails(tmp_path):
    with pytest.raises(wb.WireError, match="holds no log"):
        wb.run_logs(tmp_path, "swing", "slow")


# ------------------------------------------------------------------------------
# Judging a run
# ------------------------------------------------------------------------------

SWING_LOG = "swing_vppd = 0.41\ncs_drain_v = 0.25\ninl_systematic_lsb = 0.05\n"
SWING_SHOWN = "swing slow: swing_vppd=0.41, cs_drain_v=0.25, inl_systematic_lsb=0.05\n"
MISSED_ROW = "row swing_min, missed on the schematic: 0.41 (at least 0.5) at slow\n"


def swing_run(tmp_path):
    run = tmp_path / "spec" / "swing" / "slow"
    run.mkdir(parents=True)
    (run / "run.log").write_text(SWING_LOG)
    return wb.Run(None, "swing", "slow", [])


def test_run_that_misses_a_row_keeps_its_figures(tmp_path):
    result = wb.judge(swing_run(tmp_path), MISSED_ROW + SWING_SHOWN, 1, tmp_path)
    assert result.failure is None
    assert result.missed == ("swing_min",)
    assert result.figures["swing_vppd"] == 0.41


@pytest.mark.parametrize("output, code", [(SWING_SHOWN, 1), (MISSED_ROW + SWING_SHOWN, 2),
                                          (MISSED_ROW, 1), ("", 0)])
def test_run_that_did_not_finish_fails(tmp_path, output, code):
    result = wb.judge(swing_run(tmp_path), output, code, tmp_path)
    assert result.failure is not None and result.figures is None


def test_reread_takes_the_kept_exit_code(tmp_path):
    swing_run(tmp_path)
    (tmp_path / "signoff.log").write_text(MISSED_ROW + SWING_SHOWN)
    (tmp_path / wb.EXIT_FILE).write_text("2\n")
    assert wb.reread_one(None, "swing", "slow", tmp_path).failure.startswith("exit 2")
    (tmp_path / wb.EXIT_FILE).unlink()
    result = wb.reread_one(None, "swing", "slow", tmp_path)
    assert result.failure is None and result.missed == ("swing_min",)


def test_reread_without_a_log_fails(tmp_path):
    assert "is missing" in wb.reread_one(None, "swing", "slow", tmp_path).failure


def test_reread_needs_the_commit_of_the_runs(tmp_path):
    results = tmp_path / "wire_blocks.rst"
    with pytest.raises(wb.WireError, match="is missing"):
        wb.reread_source(results)
    results.write_text("Wire loads doubled\n")
    with pytest.raises(wb.WireError, match="does not name the commit"):
        wb.reread_source(results)
    results.write_text(".. Generated by ``x`` on commit abc1234. Do not edit.\n")
    assert wb.reread_source(results) == "commit abc1234, its runs' logs read again"


def test_every_bench_has_figures_and_bounds_in_range():
    for block, benches in wb.BLOCKS.items():
        for bench in benches:
            assert wb.FIGURES[bench]
    for figures in wb.FIGURES.values():
        for figure in figures:
            assert figure.better in ("", "higher", "lower", "either")
    assert wb.PHASE_MARGIN in [f.name for f in wb.FIGURES["clock_path"]]


# ------------------------------------------------------------------------------
# Ranking
# ------------------------------------------------------------------------------

MARGIN = Figure("rl_min_db", "dB", "higher", 7)
CEILING = Figure("gate_overlap_max_ps", "ps", "lower", 16)
DELAY = Figure("delay_divider_sel_ps", "ps", "either")


def test_share_of_a_margin_and_its_sign():
    assert wb.share_taken(MARGIN, 11.0, 10.0) == pytest.approx(0.25)
    assert wb.share_taken(MARGIN, 10.0, 11.0) == pytest.approx(-1 / 3)
    assert wb.share_taken(CEILING, 14.0, 15.0) == pytest.approx(0.5)
    assert wb.share_taken(CEILING, 15.0, 14.0) == pytest.approx(-1.0)


def test_delay_is_charged_either_way_to_the_phase_margin():
    assert wb.share_taken(DELAY, 40.0, 42.0, phase_margin=20.0) == pytest.approx(0.1)
    assert wb.share_taken(DELAY, 42.0, 40.0, phase_margin=20.0) == pytest.approx(0.1)


def test_figure_past_its_bound_is_not_ranked_and_a_crossing_ranks_first():
    assert wb.share_taken(MARGIN, 6.0, 5.0) is None
    errors = Figure("readback_errors", "", "lower", 0)
    assert wb.share_taken(errors, 0, 2) == math.inf
    assert wb.share_taken(errors, 0, 0) is None
    assert wb.share_taken(Figure("decision_ps", "ps"), 133.0, 140.0) is None


def ranked_rows(shares):
    table = []
    for index, share in enumerate(shares):
        row = Row("slow", f"block{index}", "return_loss", MARGIN, 11.0, 11.0 - 4 * share)
        row.share = share
        table.append(row)
    return table


def test_ranking_largest_share_first_in_both_orders():
    shares = [0.01, 0.3, 0.05, 0.2, -0.4, 0.1, 0.02]
    for order in (shares, shares[::-1]):
        top = wb.ranked(ranked_rows(order))
        assert [row.share for row in top] == [0.3, 0.2, 0.1, 0.05, 0.02]


def test_ranking_keeps_only_losses():
    assert wb.ranked(ranked_rows([-0.1, 0.0])) == []
    assert [r.share for r in wb.ranked(ranked_rows([0.2, math.inf, 0.4]))] == [math.inf, 0.4, 0.2]


def test_rows_pair_each_doubled_run_with_its_baseline():
    figures = {"return_loss": {f.name: 11.0 for f in wb.FIGURES["return_loss"]},
               "swing": {f.name: 0.4 for f in wb.FIGURES["swing"]}}
    doubled = dict(figures["return_loss"], rl_min_db=10.0)
    results = [Run(None, "return_loss", "slow", [], figures["return_loss"]),
               Run("sense", "return_loss", "slow", [], doubled),
               Run(None, "swing", "slow", [], figures["swing"]),
               Run("output_stage", "swing", "slow", [], failure="exit 1: ngspice aborted"),
               Run("output_stage", "return_loss", "slow", [], figures["return_loss"])]
    table = wb.rows(results, ["sense", "output_stage"], ["slow"])
    sense = [r for r in table if r.block == "sense"]
    assert [r.figure.name for r in sense] == [f.name for f in wb.FIGURES["return_loss"]]
    assert sense[0].movement == pytest.approx(-1.0)
    assert sense[0].share == pytest.approx(0.25)
    swing = [r for r in table if r.bench == "swing"]
    assert swing and all(r.failure == "doubled run failed" for r in swing)


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def test_results_written_for_a_small_set(tmp_path):
    base = {"clock_path": {f.name: 30.0 for f in wb.FIGURES["clock_path"]}}
    base["clock_path"]["readback_errors"] = 0
    doubled = dict(base["clock_path"], phase3_margin_ps=27.0, delay_divider_sel_ps=31.5)
    results = [Run(None, "clock_path", "slow", [], base["clock_path"]),
               Run("divider", "clock_path", "slow", [], doubled),
               Run("slice", "clock_path", "slow", [], failure="exit 1: clock path failed")]
    table = wb.rows(results, ["divider", "slice"], ["slow"])
    path = tmp_path / "wire_blocks.rst"
    wb.write(table, results, ["slow"], path, generator="wire_blocks -j 3", source="commit abc1234")
    text = path.read_text()
    assert text.startswith(".. Generated by ``wire_blocks -j 3`` on commit abc1234. Do not edit.")
    assert "phase3_margin_ps on clock_path with the divider doubled, 30 to 27 ps (-3 ps, 10.0%" in text
    assert "delay_divider_sel_ps on clock_path with the divider doubled, 30 to 31.5 ps (+1.5 ps, 5.0%" in text
    assert text.index("phase3_margin_ps on clock_path") < text.index("delay_divider_sel_ps on clock_path")
    assert "At slow the two largest movements, by the share of margin taken, are " in text
    assert "shortest window_span_ps (ps)" in text
    assert "FAILED slice clock_path slow: exit 1: clock path failed" in text
    slice_rows = [line for line in text.splitlines() if line.startswith("slow    slice")]
    assert len(slice_rows) == len(wb.FIGURES["clock_path"])
    assert all("FAILED" in line for line in slice_rows)


def test_snapshot_names_the_commit_of_the_tree():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    assert wb.snapshot(".").startswith(f"commit {head.stdout.strip()}")


def test_snapshot_outside_a_repository_fails(tmp_path):
    with pytest.raises(wb.WireError, match="git cannot read the commit"):
        wb.snapshot(tmp_path)


def test_results_say_when_nothing_takes_margin(tmp_path):
    values = {f.name: 11.0 for f in wb.FIGURES["return_loss"]}
    results = [Run(None, "return_loss", "slow", [], values),
               Run("sense", "return_loss", "slow", [], dict(values, rl_min_db=11.5))]
    table = wb.rows(results, ["sense"], ["slow"])
    path = tmp_path / "wire_blocks.rst"
    wb.write(table, results, ["slow"], path)
    text = path.read_text()
    assert "At slow no doubled block takes margin from any ranked figure." in text
    assert "Every run finished and every figure was read." in text


def test_unknown_block_or_corner_is_refused():
    with pytest.raises(SystemExit):
        wb.main(["nokit_block"])
    with pytest.raises(SystemExit):
        wb.main(["--corner", "nokit", "bias"])
