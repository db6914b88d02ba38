# ==============================================================================
# trim_blocks.py  comparator offset and ladder range for the model
# ==============================================================================

from pathlib import Path

from model import spice

ROOT = Path(__file__).resolve().parents[1]
COMPARATOR_DECK = ROOT / "benches" / "comparator_tran.sp"
LADDER_DECK = ROOT / "benches" / "ladder_dc.sp"

COMPARATOR_FIGURES = ("comparator_offset_v", "offset_straight_mv", "offset_crossed_mv",
                      "offset_after_swap_mv", "offset_shifted_mv",
                      "offset_shifted_after_swap_mv", "decision_ps")
LADDER_FIGURES = ("ladder_bottom_v", "ladder_top_v", "step_mean_mv", "step_max_mv",
                  "tap_error_mv", "bias_tap_ratio", "ladder_current_ua")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def with_includes(text, includes):
    """The deck with the corner and cell includes placed after its title line."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith(("*", ".")):
        raise spice.SimulationError("the deck has no title line")
    return "\n".join([lines[0], includes, *lines[1:]]) + "\n"


def run_deck(deck, includes, folder, name):
    deck = Path(deck)
    if not deck.is_file():
        raise spice.SimulationError(f"{deck} is missing")
    return spice.run(with_includes(deck.read_text(), includes), Path(folder), name)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def comparator_figures(includes, folder):
    result = run_deck(COMPARATOR_DECK, includes, folder, "comparator")
    return spice.measures(result, COMPARATOR_FIGURES)


def ladder_figures(includes, folder):
    result = run_deck(LADDER_DECK, includes, folder, "ladder")
    figures = spice.measures(result, LADDER_FIGURES)
    if not figures["ladder_bottom_v"] < figures["ladder_top_v"]:
        raise spice.SimulationError(
            f"ladder bottom {figures['ladder_bottom_v']} V is not below its top "
            f"{figures['ladder_top_v']} V")
    return figures


def comparator_offset(includes, folder):
    """Input-referred offset in volts, positive when 'above' is said early."""
    return comparator_figures(includes, folder)["comparator_offset_v"]


def ladder_range(includes, folder):
    """Voltages of tap 0 and tap 255."""
    figures = ladder_figures(includes, folder)
    return figures["ladder_bottom_v"], figures["ladder_top_v"]
