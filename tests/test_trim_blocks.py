# ==============================================================================
# test_trim_blocks.py  tests of the comparator and ladder figure readers
# ==============================================================================

import pytest

from benches import trim_blocks
from model import spice
from model.spice import SimulationError

INCLUDES = ".param top = 0.8"


def divider_deck(figures):
    echoes = "\n".join(f'echo "{name} = $&{vector}"' for name, vector in figures)
    return f"""divider standing in for the ladder
Vtop top 0 {{top}}
R1 top bottom 1k
R2 bottom 0 3k
.control
op
let bottom_v = v(bottom)
let top_v = v(top)
let step = 1000 * (v(top) - v(bottom)) / 255
let one = 1
{echoes}
{spice.END_CONTROL}
.endc
.end
"""


LADDER_ECHOES = [("ladder_bottom_v", "bottom_v"), ("ladder_top_v", "top_v"),
                 ("step_mean_mv", "step"), ("step_max_mv", "step"), ("tap_error_mv", "one"),
                 ("bias_tap_ratio", "one"), ("ladder_current_ua", "one")]


def test_includes_go_after_the_title():
    text = trim_blocks.with_includes("title\nR1 a 0 1k\n", ".param x = 1")
    assert text.splitlines() == ["title", ".param x = 1", "R1 a 0 1k"]


def test_deck_without_title_fails():
    with pytest.raises(SimulationError, match="title"):
        trim_blocks.with_includes("* comment first\nR1 a 0 1k\n", "")


def test_ladder_range_of_a_known_divider(tmp_path, monkeypatch):
    deck = tmp_path / "divider.sp"
    deck.write_text(divider_deck(LADDER_ECHOES))
    monkeypatch.setattr(trim_blocks, "LADDER_DECK", deck)
    bottom, top = trim_blocks.ladder_range(INCLUDES, tmp_path / "run")
    assert bottom == pytest.approx(0.6, rel=1e-6)
    assert top == pytest.approx(0.8, rel=1e-6)


def test_swapped_ladder_ends_fail(tmp_path, monkeypatch):
    swapped = [("ladder_bottom_v", "top_v"), ("ladder_top_v", "bottom_v")] + LADDER_ECHOES[2:]
    deck = tmp_path / "divider.sp"
    deck.write_text(divider_deck(swapped))
    monkeypatch.setattr(trim_blocks, "LADDER_DECK", deck)
    with pytest.raises(SimulationError, match="not below"):
        trim_blocks.ladder_range(INCLUDES, tmp_path / "run")


def test_missing_figure_fails(tmp_path, monkeypatch):
    deck = tmp_path / "divider.sp"
    deck.write_text(divider_deck([("offset_straight_mv", "one")]))
    monkeypatch.setattr(trim_blocks, "COMPARATOR_DECK", deck)
    with pytest.raises(SimulationError, match="comparator_offset_v is missing"):
        trim_blocks.comparator_offset(INCLUDES, tmp_path / "run")


def test_comparator_offset_read_in_volts(tmp_path, monkeypatch):
    echoes = [(name, "one") for name in trim_blocks.COMPARATOR_FIGURES]
    echoes[0] = ("comparator_offset_v", "bottom_v")
    deck = tmp_path / "divider.sp"
    deck.write_text(divider_deck(echoes))
    monkeypatch.setattr(trim_blocks, "COMPARATOR_DECK", deck)
    assert trim_blocks.comparator_offset(INCLUDES, tmp_path / "run") == pytest.approx(0.6, rel=1e-6)


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trim_blocks, "LADDER_DECK", tmp_path / "absent.sp")
    with pytest.raises(SimulationError, match="missing"):
        trim_blocks.ladder_range(INCLUDES, tmp_path / "run")


# ------------------------------------------------------------------------------
# Ladder deck on stand-in blocks
# ------------------------------------------------------------------------------
# The ladder_dc deck runs on behavioural stand-ins with a known answer. The
# ladder puts tap k at bottom + k (VDD - bottom) / 255 plus planted errors, and
# the comparator's hold node follows its tap input plus a share of the other
# input, as an off switch would.

STANDIN_VDD = 0.7
STANDIN_BOTTOM = 0.44
STANDIN_STEP = (STANDIN_VDD - STANDIN_BOTTOM) / 255

STANDINS = """.param vdd = 0.7 rscale = 1 cscale = 1 cwire = 0.15f
.subckt ladder sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en tap vdd vss
Bcode code vss V = (v(sel0) + 2*v(sel1) + 4*v(sel2) + 8*v(sel3) + 16*v(sel4)
+ + 32*v(sel5) + 64*v(sel6) + 128*v(sel7)) / v(vdd, vss)
Rcode code vss 1meg
Vt0   t0   vss 0.44
Btap  tap  vss V = v(t0) + v(code) * (v(vdd, vss) - v(t0)) / 255
+ + {error64} * u(v(code) - 63.5) * u(64.5 - v(code))
+ + {error175} * u(v(code) - 174.5) * u(175.5 - v(code))
+ + {jump128} * u(v(code) - 127.5) + {jump240} * u(v(code) - 239.5)
Bload vdd  vss I = 100u * v(en, vss) / v(vdd, vss)
.ends ladder
.subckt sense outp outn psel en sense vdd vss
Rpass outp sense 1
.ends sense
.subckt comparator inp inn swap clk en outp outn vdd vss
Bhold gn vss V = v(inn) + {leak} * (v(inp) - v(inn)) + {hold_offset}
Rhold gn vss 1meg
.ends comparator
"""

DECK_FIGURES = trim_blocks.LADDER_FIGURES + ("bottom_ratio", "step_min_mv", "hold_error_mv",
                                             "ladder_off_current_na")


def ladder_deck_figures(tmp_path, error64=0.0, error175=0.0, jump128=0.0, jump240=0.0, leak=0.0,
                        hold_offset=0.0):
    planted = (f".param error64 = {error64} error175 = {error175} jump128 = {jump128} "
               f"jump240 = {jump240} leak = {leak} hold_offset = {hold_offset}")
    result = trim_blocks.run_deck(trim_blocks.LADDER_DECK, STANDINS + planted, tmp_path, "ladder")
    return spice.measures(result, DECK_FIGURES)


def test_ladder_deck_reads_an_ideal_ladder(tmp_path):
    figures = ladder_deck_figures(tmp_path)
    assert figures["ladder_bottom_v"] == pytest.approx(STANDIN_BOTTOM, abs=2e-6)
    assert figures["ladder_top_v"] == pytest.approx(STANDIN_VDD, abs=2e-6)
    assert figures["bottom_ratio"] == pytest.approx(STANDIN_BOTTOM / STANDIN_VDD, rel=1e-5)
    for name in ("step_mean_mv", "step_max_mv", "step_min_mv"):
        assert figures[name] == pytest.approx(1000 * STANDIN_STEP, abs=0.002), name
    assert figures["tap_error_mv"] < 0.002
    assert figures["hold_error_mv"] < 0.002
    assert figures["bias_tap_ratio"] == pytest.approx(
        (STANDIN_BOTTOM + 154 * STANDIN_STEP) / STANDIN_VDD, rel=1e-5)
    assert figures["ladder_current_ua"] == pytest.approx(100, rel=1e-4)
    assert figures["ladder_off_current_na"] < 1


@pytest.mark.parametrize("error64, error175", [(0.2e-3, -0.4e-3), (-0.4e-3, 0.2e-3)])
def test_ladder_deck_keeps_the_largest_tap_error(tmp_path, error64, error175):
    figures = ladder_deck_figures(tmp_path, error64=error64, error175=error175)
    assert figures["tap_error_mv"] == pytest.approx(0.4, abs=0.002)


@pytest.mark.parametrize("jump128, jump240", [(0.3e-3, -0.5e-3), (-0.5e-3, 0.3e-3)])
def test_ladder_deck_reads_steps_across_the_groups(tmp_path, jump128, jump240):
    figures = ladder_deck_figures(tmp_path, jump128=jump128, jump240=jump240)
    step_mv = 1000 * STANDIN_STEP
    assert figures["step_max_mv"] == pytest.approx(step_mv + 0.3, abs=0.002)
    assert figures["step_min_mv"] == pytest.approx(step_mv - 0.5, abs=0.002)
    assert figures["ladder_top_v"] == pytest.approx(STANDIN_VDD - 0.2e-3, abs=2e-6)


def test_ladder_deck_reads_the_hold_node(tmp_path):
    figures = ladder_deck_figures(tmp_path, hold_offset=-0.3e-3)
    assert figures["tap_error_mv"] < 0.002
    assert figures["hold_error_mv"] == pytest.approx(0.3, abs=0.002)


def test_ladder_deck_puts_the_dac_node_on_the_tap(tmp_path):
    # A DAC node left at 0.8 VDD would put up to 0.02 * 0.18 V on the hold node.
    figures = ladder_deck_figures(tmp_path, leak=0.02)
    assert figures["hold_error_mv"] < 0.002


def test_ladder_deck_without_a_ladder_fails(tmp_path):
    standins = STANDINS.replace(".subckt ladder", ".subckt absent").replace(".ends ladder", ".ends absent")
    planted = ".param error64 = 0 error175 = 0 jump128 = 0 jump240 = 0 leak = 0 hold_offset = 0"
    with pytest.raises(SimulationError, match="ngspice exited"):
        trim_blocks.run_deck(trim_blocks.LADDER_DECK, standins + planted, tmp_path, "ladder")
