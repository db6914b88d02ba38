# ==============================================================================
# test_blocks.py  tests of the model's block-run readers and decks
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from model import blocks, fullscale, spice

VDD = 0.7


# ------------------------------------------------------------------------------
# Static levels
# ------------------------------------------------------------------------------

def write_levels(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def level_rows(codes=range(32)):
    # scale column, code, dacp dacn padp padn farp farn, tail of the weight-16 cell
    return [[VDD, c, 0.5 + 0.0065 * c, 0.7 - 0.0065 * c, 0.5 + 0.0065 * c,
             0.7 - 0.0065 * c, 0.51 + 0.0064 * c, 0.7 - 0.0064 * c, 0.29] for c in codes]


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


def test_levels_of_the_swing_codes(tmp_path):
    path = tmp_path / "levels.txt"
    write_levels(path, level_rows(blocks.SWING_CODES))
    levels = blocks.read_levels(path, blocks.SWING_CODES)
    assert levels["dacn"] == pytest.approx([0.7 - 0.0065 * 15, 0.7 - 0.0065 * 31])
    with pytest.raises(blocks.BlockError, match="codes 15, 30 in order"):
        blocks.read_levels(path, (15, 30))
    with pytest.raises(blocks.BlockError):
        blocks.read_levels(path)


@pytest.mark.parametrize("codes", [(), (31, 15), (15, 15), (15, 32), (-1, 15), (15.0, 31)])
def test_levels_refuse_codes_out_of_order_or_range(codes):
    with pytest.raises(blocks.BlockError, match="DAC codes"):
        blocks.levels_deck("* includes", 15, codes)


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

DECKS = [lambda code: blocks.pulse_deck("* includes", code),
         lambda code: blocks.pulse_deck("* includes", code, (500e-12, 640e-12)),
         lambda code: blocks.levels_deck("* includes", code),
         lambda code: blocks.levels_deck("* includes", code, blocks.SWING_CODES),
         lambda code: blocks.impedance_deck("* includes", code),
         lambda code: blocks.clocked_levels_deck("* includes", code, blocks.RUNNING_CODES),
         lambda code: blocks.clocked_levels_deck("* includes", code, blocks.SWING_CODES)]


@pytest.mark.parametrize("build", DECKS)
def test_decks_follow_the_bench_rules(build):
    deck = build(15)
    assert "Vsupply supply 0 {vdd}" in deck
    assert "{cwire*cscale}" in deck
    assert "output_stage" in deck and "Xout dacp dacn padp padn supply 0 output_stage" in deck
    assert deck.count("cml_mux w=") == 5
    assert " eq " not in deck


@pytest.mark.parametrize("build", DECKS)
def test_decks_draw_iref_and_hold_the_full_scale_code(build):
    deck = build(25)
    assert "Iref iref 0 1.0000e-04\n" in deck and "Iref 0 iref" not in deck
    assert "Riref iref 0 {1.0000e+06*rscale}\n" in deck
    assert "Xbias iref en fs0 fs1 fs2 fs3 fs4 vbn supply 0 bias\n" in deck
    # 25 is 11001 from fs4 down to fs0
    for pin, level in zip(blocks.FULL_SCALE_PINS, (1, 0, 0, 1, 1)):
        assert f"V{pin} {pin}_src 0 {'{vdd}' if level else '0'}\n" in deck
        assert f"R{pin} {pin}_src {pin} {blocks.SOURCE_OHMS}\n" in deck
        assert f"Cw_{pin} {pin} 0 {{cwire*cscale}}" in deck


@pytest.mark.parametrize("code", [-1, 32, 15.0, True, None])
def test_decks_refuse_a_bad_full_scale_code(code):
    for build in DECKS:
        with pytest.raises(ValueError):
            build(code)


def test_levels_sweep_only_the_codes_asked_for():
    assert "foreach value 15 31\n" in blocks.levels_deck("* includes", 15, blocks.SWING_CODES)
    assert "foreach value 0 1 2 " in blocks.levels_deck("* includes", 15)


def test_far_end_follows_the_corner():
    deck = blocks.pulse_deck("* includes", 15)
    assert "{50*rscale}" in deck and "{150f*cscale}" in deck and "{0.7 + 0}" in deck


def test_missing_block_function_names_itself():
    with pytest.raises(blocks.MissingFunction, match="nokit_module"):
        blocks._function("benches.nokit_module", "comparator_offset")
    with pytest.raises(blocks.MissingFunction, match="no nokit_function"):
        blocks._function("model.pam4", "nokit_function")


# ------------------------------------------------------------------------------
# Swing step
# ------------------------------------------------------------------------------

def reading_of(steps_at):
    """Stand-in for swing_reading: outn falls steps_at[code] ladder steps from 15 to 31."""
    calls = []

    def reading(folder, includes, code):
        calls.append((folder.name, code))
        low = 0.62
        return low, low - steps_at(code) * VDD * fullscale.LADDER_STEP_FRACTION
    return reading, calls


def linear(steps_at_reset):
    return lambda code: steps_at_reset * fullscale.gain(code)


# A ladder whose step is the rule's ideal one, with outn at code 15 (0.62 V)
# half-way between two taps, so that a reading of n steps counts 2n half taps.
STEP_V = VDD * fullscale.LADDER_STEP_FRACTION
LADDER = (0.62 - 200.5 * STEP_V, 0.62 + 54.5 * STEP_V)


def swing_step(ladder=LADDER, offset=0.0):
    return blocks.swing_step(Path("swing"), "* includes", ladder, offset)


def test_swing_step_set_on_a_linear_current(monkeypatch):
    # 100 steps at code 15 ask for 50 x 108/100 - 35 = 19, where 108 are read
    reading, calls = reading_of(linear(100))
    monkeypatch.setattr(blocks, "swing_reading", reading)
    step = swing_step()
    assert (step.code, step.set, step.answers) == (19, True, (19, 19))
    assert calls == [("first", 15), ("second", 19)]
    assert [code for code, _, _ in step.readings] == [15, 19]
    assert step.readings[0][1] - step.readings[0][2] == pytest.approx(
        100 * VDD * fullscale.LADDER_STEP_FRACTION)


def test_swing_step_set_within_one_code(monkeypatch):
    # the second reading asks for code 20, one away from 19
    reading, _ = reading_of(lambda code: 100 if code == 15 else 107)
    monkeypatch.setattr(blocks, "swing_reading", reading)
    step = swing_step()
    assert (step.code, step.set, step.answers) == (19, True, (19, 20))


def test_swing_step_flagged_when_the_third_answer_moves_on(monkeypatch):
    # A current that never rises asks for 19, then 54 x 1.08 - 35 = 23, then
    # 58 x 1.08 - 35 = 28. The step reads a third time since the bias's own
    # step fell short of 2% a code, and still ends flagged here.
    reading, calls = reading_of(lambda code: 100)
    monkeypatch.setattr(blocks, "swing_reading", reading)
    step = swing_step()
    assert (step.code, step.set, step.answers) == (28, False, (19, 23, 28))
    assert calls == [("first", 15), ("second", 19), ("third", 23)]


def test_swing_step_settled_by_the_third_reading(monkeypatch):
    # the step reads 100, then 104 at 19 (asks for 21), then 108 at 21 (asks for 21)
    reading, calls = reading_of(lambda code: {15: 100, 19: 104, 21: 108}[code])
    monkeypatch.setattr(blocks, "swing_reading", reading)
    step = swing_step()
    assert (step.code, step.set, step.answers) == (21, True, (19, 21, 21))
    assert [code for _, code in calls] == [15, 19, 21]


@pytest.mark.parametrize("steps, end", [(60, 31), (200, 0)])
def test_swing_step_out_of_range_ends_after_one_reading(monkeypatch, steps, end):
    reading, calls = reading_of(linear(steps))
    monkeypatch.setattr(blocks, "swing_reading", reading)
    step = swing_step()
    assert (step.code, step.set, step.answers) == (end, False, (end,))
    assert calls == [("first", 15)]


def test_swing_step_second_answer_out_of_range(monkeypatch):
    reading, _ = reading_of(lambda code: 100 if code == 15 else 60)
    monkeypatch.setattr(blocks, "swing_reading", reading)
    step = swing_step()
    assert (step.code, step.set, step.answers) == (31, False, (19, 31))


def test_swing_step_counts_on_the_corner_ladder(monkeypatch):
    # The same 100 steps on a ladder 1% finer count 202 half taps, so the rule
    # asks for round(50 x 216/202) - 35 = 18 where the ideal ladder gives 19.
    reading, _ = reading_of(lambda code: 100)
    monkeypatch.setattr(blocks, "swing_reading", reading)
    bottom = LADDER[0]
    finer = (bottom, bottom + 255 * 0.99 * STEP_V)
    step = swing_step(ladder=finer)
    assert step.measured[0] == 202 and step.answers[0] == 18
    assert swing_step().measured[0] == 200


def test_swing_step_cancels_the_comparator_offset(monkeypatch):
    reading, _ = reading_of(lambda code: 100)
    monkeypatch.setattr(blocks, "swing_reading", reading)
    assert swing_step(offset=2.2 * STEP_V).measured == swing_step().measured


# ------------------------------------------------------------------------------
# Levels with clocks running
# ------------------------------------------------------------------------------

def test_clocked_deck_holds_vbn_at_its_own_operating_point():
    deck = blocks.clocked_levels_deck("* includes", 17, blocks.SWING_CODES)
    control = deck.split(".control")[1]
    # the op comes first with the hold open, then the hold closes at that point
    assert control.index("op\n") < control.index("alter vvbn_hold dc = $&vbn_point")
    assert control.index(f"alter rvbn_hold = {blocks.HOLD_OHMS}") < control.index("tran ")
    assert f"Rvbn_hold vbn vbn_hold {blocks.OPEN_OHMS:.0e}" in deck
    assert "Xpulse ck0 ck90 ck180 ck270 p0 p1 p2 p3 supply 0 pulse_generator" in deck
    stop = blocks.clocked_hold_end(1)
    assert f"tran {blocks.CLOCKED_STEP:.1e} {stop:.6e} " in control


def test_clocked_deck_changes_data_inside_a_hold_only():
    deck = blocks.clocked_levels_deck("* includes", 17, (0, 31))
    line = next(row for row in deck.splitlines() if row.startswith("Vd16 "))
    change = blocks.clocked_hold_end(0) + blocks.CLOCK_PERIOD / 8
    assert f"{change:.5e} {{0*vdd}}" in line and f"{change + blocks.SOURCE_EDGE:.5e} {{1*vdd}}" in line
    # the change and its edge lie before the averaged window of the next hold
    window = blocks.clocked_hold_end(1) - blocks.CLOCKED_AVERAGE * blocks.CLOCK_PERIOD
    assert change + blocks.SOURCE_EDGE < window


def write_clocked(path, codes, level_of, ripple=0.01):
    """Waveforms that hold level_of(node, code) through each hold with a
    ripple that averages to zero over a clock period."""
    stop = blocks.clocked_hold_end(len(codes) - 1)
    time = np.arange(0, stop + 1e-13, 0.5e-12)
    columns = [time]
    for node in blocks.LEVEL_NODES:
        values = np.empty(time.size)
        for index in range(len(codes)):
            # the code changes an eighth of a period into the hold, as in the deck
            start = 0 if index == 0 else blocks.clocked_hold_end(index - 1) + blocks.CLOCK_PERIOD / 8
            inside = time >= start
            values[inside] = level_of(node, codes[index])
        values += ripple * np.sin(2 * np.pi * time / blocks.CLOCK_PERIOD)
        columns.append(values)
    columns.append(np.full(time.size, 0.33))
    names = ["time", *(f"v({node})" for node in blocks.LEVEL_NODES), "v(vbn)"]
    path.write_text(" ".join(names) + "\n" + "\n".join(
        " ".join(f"{value:.12e}" for value in row) for row in np.array(columns).T) + "\n")


def test_clocked_levels_known_answer(tmp_path):
    path = tmp_path / "clocked.txt"
    level = lambda node, code: 0.7 - 0.001 * code - 0.1 * blocks.LEVEL_NODES.index(node)
    write_clocked(path, (0, 31), level)
    levels = blocks.read_clocked_levels(path, (0, 31))
    for node in blocks.LEVEL_NODES:
        assert levels[node] == pytest.approx([level(node, 0), level(node, 31)], abs=1e-6)


def test_clocked_levels_short_or_missing_fail(tmp_path):
    path = tmp_path / "clocked.txt"
    write_clocked(path, (0,), lambda node, code: 0.6)
    with pytest.raises(blocks.BlockError, match="before the last hold"):
        blocks.read_clocked_levels(path, (0, 31))
    with pytest.raises(spice.SimulationError):
        blocks.read_clocked_levels(tmp_path / "nokit.txt", (0, 31))


def linear_sides(gain=1.0, zero=0.7):
    codes = np.arange(32)
    drop_p, drop_n = 0.0068 * (31 - codes), 0.0068 * codes
    levels = {}
    for node, scale in (("dac", 1.0), ("pad", 0.98), ("far", 0.95)):
        levels[f"{node}p"] = zero - gain * scale * drop_p
        levels[f"{node}n"] = zero - gain * scale * drop_n
    return levels


def test_running_levels_scale_each_drop_from_zero_current():
    dc, clocked = linear_sides(), linear_sides(1.007)
    ends = {node: values[list(blocks.RUNNING_CODES)] for node, values in clocked.items()}
    gains = blocks.running_gains(dc, ends)
    assert all(value == pytest.approx(1.007) for value in gains.values())
    levels = blocks.running_levels(dc, gains)
    for node in dc:
        assert levels[node] == pytest.approx(clocked[node])


def test_running_gains_need_current_at_the_end_codes():
    dc = linear_sides()
    dc["dacn"] = np.full(32, 0.7)
    ends = {node: values[list(blocks.RUNNING_CODES)] for node, values in dc.items()}
    with pytest.raises(blocks.BlockError, match="dacn carries no DC current"):
        blocks.running_gains(dc, ends)


# ------------------------------------------------------------------------------
# Rank-1 setup time
# ------------------------------------------------------------------------------

def fake_retimer_run(monkeypatch, tmp_path, text):
    from benches import trim_blocks

    def run_deck(deck, includes, folder, name):
        assert Path(deck).name == "retimer_tran.sp" and Path(deck).is_file()
        return spice.Result(folder=tmp_path, deck=tmp_path / "retimer_tran.sp",
                            log=tmp_path / "retimer_tran.log", text=text)
    monkeypatch.setattr(trim_blocks, "run_deck", run_deck)


def test_rank1_setup_from_the_retimer_run(monkeypatch, tmp_path):
    fake_retimer_run(monkeypatch, tmp_path, "setup_ps = 13.9\nhold_ps = 2.0\n")
    assert blocks.rank1_setup(tmp_path, "* includes") == pytest.approx(13.9)


@pytest.mark.parametrize("text", ["setup_ps = 0\n", "setup_ps = 95\n", "hold_ps = 2.0\n"])
def test_rank1_setup_out_of_range_or_missing_fails(monkeypatch, tmp_path, text):
    fake_retimer_run(monkeypatch, tmp_path, text)
    with pytest.raises(spice.SimulationError, match="setup"):
        blocks.rank1_setup(tmp_path, "* includes")
