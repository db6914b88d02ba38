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
