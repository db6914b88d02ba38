# ==============================================================================
# test_blocks.py  tests of the model's block-run readers and decks
# ==============================================================================

import numpy as np
import pytest

from model import blocks

VDD = 0.7


# ------------------------------------------------------------------------------
# Static levels
# ------------------------------------------------------------------------------

def write_levels(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def level_rows(codes=range(32)):
    # scale column, code, dacp dacn padp padn farp farn
    return [[VDD, c, 0.5 + 0.0065 * c, 0.7 - 0.0065 * c, 0.5 + 0.0065 * c,
             0.7 - 0.0065 * c, 0.51 + 0.0064 * c, 0.7 - 0.0064 * c] for c in codes]


def test_levels_known_answer(tmp_path):
    path = tmp_path / "levels.txt"
    write_levels(path, level_rows())
    levels = blocks.read_levels(path)
    assert levels["dacp"][31] == pytest.approx(0.5 + 0.0065 * 31)
    assert levels["dacn"][0] == pytest.approx(0.7)
    assert levels["farn"][10] == pytest.approx(0.7 - 0.064)
    assert blocks.zero_current_level(levels) == pytest.approx(0.5 * (0.7015 + 0.7))


@pytest.mark.parametrize("rows", [level_rows(range(31)), level_rows(range(31, -1, -1)),
                                  [row[:-1] for row in level_rows()]])
def test_levels_incomplete_fail(tmp_path, rows):
    path = tmp_path / "levels.txt"
    write_levels(path, rows)
    with pytest.raises(blocks.BlockError):
        blocks.read_levels(path)


def test_levels_garbled_or_missing_fail(tmp_path):
    path = tmp_path / "levels.txt"
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.read_levels(path)
    write_levels(path, level_rows())
    path.write_text(path.read_text().replace("2.0000000000e+00", "two", 1))
    with pytest.raises(blocks.BlockError, match="not numbers"):
        blocks.read_levels(path)


# ------------------------------------------------------------------------------
# Output impedance
# ------------------------------------------------------------------------------

def write_impedance(path, f, vdiff, idiff):
    lines = [" frequency vdiff vdiff idiff idiff"]
    for row in zip(f, vdiff, idiff):
        lines.append(f" {row[0]:.6e} {row[1].real:.6e} {row[1].imag:.6e} "
                     f"{row[2].real:.6e} {row[2].imag:.6e}")
    path.write_text("\n".join(lines) + "\n")


def sweep():
    return blocks.AC_STEP * np.arange(1, blocks.AC_POINTS + 1)


def test_impedance_of_a_resistor_and_rc(tmp_path):
    # 100 ohm parallel 300 fF, driven by 1 A
    f = sweep()
    z = 100 / (1 + 2j * np.pi * f * 100 * 300e-15)
    write_impedance(tmp_path / "z.txt", f, z, np.ones(f.size, complex))
    read_f, read_z = blocks.read_impedance(tmp_path / "z.txt")
    assert read_f == pytest.approx(f)
    assert abs(read_z[0]) == pytest.approx(100, rel=1e-3)
    corner = np.argmin(np.abs(f - 1 / (2 * np.pi * 30e-12)))
    assert abs(read_z[corner]) == pytest.approx(100 / np.sqrt(2), rel=0.02)
    assert np.angle(read_z[corner]) < 0


def test_impedance_bad_sweep_or_probe_fail(tmp_path):
    f = sweep()
    write_impedance(tmp_path / "short.txt", f[:-1], np.ones(f.size - 1, complex),
                    np.ones(f.size - 1, complex))
    with pytest.raises(blocks.BlockError, match="sweep"):
        blocks.read_impedance(tmp_path / "short.txt")
    write_impedance(tmp_path / "open.txt", f, np.ones(f.size, complex), np.zeros(f.size, complex))
    with pytest.raises(blocks.BlockError, match="probe"):
        blocks.read_impedance(tmp_path / "open.txt")


# ------------------------------------------------------------------------------
# Pulse timing
# ------------------------------------------------------------------------------

def test_p0_window_known_edges():
    # p0 high from 30 to 80 ps after each clock source edge
    t = np.arange(0, 1.2e-9, 0.25e-12)
    phase = (t - blocks.CLOCK_START) % blocks.CLOCK_PERIOD
    p0 = np.where((phase > 30e-12) & (phase < 80e-12), VDD, 0.0)
    start = blocks.CLOCK_START + blocks.PULSE_PERIOD * blocks.CLOCK_PERIOD
    before, rise, fall = blocks.p0_window(t, p0, VDD)
    assert rise == pytest.approx(start + 30e-12, abs=0.3e-12)
    assert fall == pytest.approx(start + 80e-12, abs=0.3e-12)
    assert before == pytest.approx(start - blocks.CLOCK_PERIOD + 80e-12, abs=0.3e-12)


def test_p0_without_edges_fails():
    t = np.arange(0, 1.2e-9, 0.25e-12)
    with pytest.raises(blocks.BlockError, match="p0 rises 0 times"):
        blocks.p0_window(t, np.zeros(t.size), VDD)


# ------------------------------------------------------------------------------
# Decks and hooks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck", [blocks.pulse_deck("* includes"),
                                  blocks.pulse_deck("* includes", (500e-12, 640e-12)),
                                  blocks.levels_deck("* includes"),
                                  blocks.impedance_deck("* includes")])
def test_decks_follow_the_bench_rules(deck):
    assert "Vsupply supply 0 {vdd}" in deck
    assert "{cwire*cscale}" in deck
    assert "output_stage" in deck and "Xout dacp dacn padp padn supply 0 output_stage" in deck
    assert deck.count("cml_mux w=") == 5
    assert " eq " not in deck


def test_far_end_follows_the_corner():
    deck = blocks.pulse_deck("* includes")
    assert "{50*rscale}" in deck and "{150f*cscale}" in deck and "{0.7 + 0}" in deck


def test_missing_block_function_names_itself():
    with pytest.raises(blocks.MissingFunction, match="nokit_module"):
        blocks._function("benches.nokit_module", "comparator_offset")
    with pytest.raises(blocks.MissingFunction, match="no nokit_function"):
        blocks._function("model.pam4", "nokit_function")
