# ==============================================================================
# test_readback.py  rank-1 table, path delays and readback sweep analysis
# ==============================================================================

import numpy as np
import pytest

from benches import clock_path
from benches import slice_bench as sb
from model import spice

PS = 1e-12
VDD = 0.7


def timing(starts=None, spans=None, ckr_delay=15 * PS, delays=None):
    starts = starts or {(16, k): 0.0 for k in range(4)}
    spans = spans or {key: 140 * PS for key in starts}
    return clock_path.ClockTiming(
        ck0_first=0.0, ck_offsets=(40 * PS, 80 * PS, 120 * PS), ckr_delay=ckr_delay,
        ld0_first=0.0, window_start=20 * PS, pulse_delay=20 * PS, spans=spans,
        data_pulse_margin=30 * PS, rank1_inverts=True, polarity_errors=0,
        window_starts=starts, delays=delays or {})


# ------------------------------------------------------------------------------
# Rank-1 table
# ------------------------------------------------------------------------------

def test_offsets_from_the_window_centre():
    # window [0, 140] ps, ckr 15 ps after its phase: samples at 15, 55, 95, 135
    table = clock_path.rank1_table(timing())
    assert table["half_window_ps"] == pytest.approx([70.0] * 4)
    for s, expected in enumerate([-55.0, -15.0, 25.0, 65.0]):
        assert table["offset_ps"][s] == pytest.approx([expected] * 4)


@pytest.mark.parametrize("first, second", [
    ((0.0, 150 * PS), (5 * PS, 140 * PS)),
    ((5 * PS, 140 * PS), (0.0, 150 * PS)),
])
def test_window_shared_by_both_cells(first, second):
    starts = {(16, k): first[0] for k in range(4)} | {(1, k): second[0] for k in range(4)}
    spans = {(16, k): first[1] for k in range(4)} | {(1, k): second[1] for k in range(4)}
    table = clock_path.rank1_table(timing(starts, spans))
    # shared window [5, 145] ps, centre 75
    assert table["half_window_ps"] == pytest.approx([70.0] * 4)
    assert table["offset_ps"][2] == pytest.approx([20.0] * 4)


def test_window_across_the_period_boundary():
    starts = {(16, 0): 158 * PS, (1, 0): 2 * PS}
    spans = {(16, 0): 150 * PS, (1, 0): 150 * PS}
    start, end = timing(starts, spans).stream_window(0)
    assert (end - start) == pytest.approx(146 * PS)
    assert start % (160 * PS) == pytest.approx(2 * PS)


def test_offset_wraps_to_the_nearest_window():
    # s = 3 samples 10 ps after a 140 ps window that starts at 0 ends
    table = clock_path.rank1_table(timing(ckr_delay=30 * PS))
    assert table["offset_ps"][3][0] == pytest.approx(80.0 - 160.0)


def test_stream_without_window_fails():
    with pytest.raises(ValueError):
        clock_path.rank1_table(timing(starts={(16, 0): 0.0}, spans={(16, 0): 140 * PS}))


def test_delays_in_picoseconds():
    result = clock_path.delays_ps(timing(delays={"rank1_w1": 21 * PS, "clock_buffer": 9 * PS}))
    assert result == pytest.approx({"clock_buffer": 9.0, "rank1_w1": 21.0})


def test_no_delays_fails():
    with pytest.raises(ValueError):
        clock_path.delays_ps(timing())


def test_delay_from_the_latest_clock_edge():
    clock = np.array([0.0, 160, 320]) * PS
    edges = np.array([-5.0, 20, 185, 330]) * PS
    assert clock_path.delays_after(edges, clock) == pytest.approx(np.array([20, 25, 10]) * PS)
    assert clock_path.mean_delay("test", edges, clock, limit=22 * PS) == pytest.approx(15 * PS)


def test_no_edge_for_a_delay_fails():
    with pytest.raises(spice.SimulationError):
        clock_path.mean_delay("test", np.array([]), np.array([0.0]))


# ------------------------------------------------------------------------------
# Sweep plan
# ------------------------------------------------------------------------------

def test_walking_one_marks_one_stream_a_window():
    for load in range(4):
        for port in range(4):
            marks = [clock_path.walking_mark(load, k, port) for k in range(4)]
            assert sum(marks) == 1
    assert clock_path.walking_mark(1, 0, 1) == 1
    assert clock_path.walking_mark(1, 1, 2) == 1
    assert clock_path.walking_mark(2, 3, 1) == 1


def test_phase_steps_switch_before_each_read():
    t = timing()
    s0, s1 = clock_path.phase_steps(t)
    switches = [t.ld0(load) - clock_path.SWITCH_LEAD for load in clock_path.READ_LOADS]
    assert [time for time, _ in s0[1:]] == pytest.approx(switches)
    assert [level for _, level in s0[1:]] == [0, 1, 0, 1]
    assert [level for _, level in s1[1:]] == [0, 0, 1, 1]


def test_walking_launch_carries_the_logic_mark():
    t = timing()
    launch = clock_path.walking_launch(t, 2)
    # load 1, port 1 is marked on stream 0 and launched on the ld180 before ld0(1)
    time, level = launch[(1, 0, 1)][1]
    assert time == pytest.approx(t.ld0(1) - 640 * PS)
    assert level == 1
    time, level = launch[(1, 1, 2)][1]
    assert time == pytest.approx(t.ld0(1) - 320 * PS)
    assert level == 1
    assert launch[(1, 2, 2)][1][1] == 0
    assert set(launch) == {(1, k, j) for k in range(4) for j in range(4)}


def test_sweep_deck_drives_s_by_pwl():
    text, _ = clock_path.sweep_deck(timing(), "* no models", {}, 15)
    assert "Vs0 s0_src 0 PWL(" in text
    assert "Vs1 s1_src 0 PWL(" in text
    assert "Vs0 s0_src 0 0\n" not in text


def test_toggled_launch_bits():
    launch = clock_path.constant_launch()
    toggled = launch[(clock_path.TOGGLED_CELL, clock_path.TOGGLED_STREAM, 3)]
    assert [level for _, level in toggled[:3]] == [1, 0, 1]
    assert toggled[1][0] == pytest.approx(clock_path.LD0_ESTIMATE + 320 * PS)
    early = launch[(clock_path.TOGGLED_CELL, clock_path.TOGGLED_STREAM, 0)]
    assert early[1] == (pytest.approx(clock_path.LD0_ESTIMATE), 1)
    for weight in clock_path.PATH_CELLS:
        for port in range(4):
            assert launch[(weight, clock_path.TOGGLED_STREAM, port)] == [(0.0, port % 2)]


# ------------------------------------------------------------------------------
# Sweep analysis on made-up waves
# ------------------------------------------------------------------------------

def square(time, high_intervals):
    wave = np.zeros_like(time)
    for start, end in high_intervals:
        wave = np.maximum(wave, np.clip((time - start) / PS + 0.5, 0, 1)
                          * np.clip((end - time) / PS + 0.5, 0, 1))
    return wave * VDD


def clock(time, edges, width=80 * PS):
    return square(time, [(edge, edge + width) for edge in edges])


def sweep_waves(t, rank1=(20 * PS, 20 * PS), enable=(20 * PS, 330 * PS),
                late_enable=(100 * PS, 420 * PS), wrong_stream=None, wrong_sample=None,
                slow=None, ckr_runt=None):
    """Waves of the sweep with ckr 10 ps + 40 s after ld0 and ckb 80 ps later.

    The sample read at s lies in window 0 of its load period for s = 0 and
    in window 1 for s = 1, 2 and 3. slow = (s, delay) gives rank 1 that
    delay throughout the load period of s, and ckr_runt puts a runt ckr edge
    25 ps into the load period of that s.
    """
    time = np.arange(0, t.ld0(6), 0.5 * PS)
    ckr, ckb, kit, en = [], [], [], []
    for s, load in enumerate(clock_path.READ_LOADS):
        first, last = t.ld0(load) - 60 * PS, t.ld0(load + 1) - 60 * PS
        for edges, delay in ((ckr, 10), (ckb, 90)):
            edges += [edge for edge in t.ld0(load) + (delay + 40 * s + 160 * np.arange(-1, 4)) * PS
                      if first <= edge < last]
        kit.append(t.ld0(load) + 480 * PS)
        rise, fall = enable if s < 2 else late_enable
        en.append((t.ld0(load) + rise, t.ld0(load) + fall))
    ckr_wave = clock(time, ckr)
    if ckr_runt is not None:
        runt = t.ld0(clock_path.READ_LOADS[ckr_runt]) + 25 * PS
        ckr_wave = np.maximum(ckr_wave, square(time, [(runt, runt + 10 * PS)]))
    ckb_wave = clock(time, ckb)
    ckr_edges = sb.crossings(time, ckr_wave, VDD / 2)
    ckb_edges = sb.crossings(time, ckb_wave, VDD / 2)
    waves = {"time": time, "v(xs.ckr)": ckr_wave, "v(xs.ckb)": ckb_wave,
             "v(xs.ld270)": clock(time, kit, 320 * PS),
             "v(xs.xrb.en)": square(time, en)}
    ports = (0, 1, 1, 1)

    # ckr edge whose sample the readback holds, for each phase
    captured = {}
    for s, load in enumerate(clock_path.READ_LOADS):
        rise, fall = enable if s < 2 else late_enable
        start = t.ld0(load)
        enabled = [e for e in ckb_edges if start + rise < e < start + fall]
        captured[int(np.argmin(np.abs(ckr_edges - (enabled[-1] - 80 * PS))))] = (s, load)

    for k in range(4):
        # rank 1 toggles every period, except that it holds the walking one's
        # mark at each captured sample, as the launch flop's QN where rank 1
        # inverts, and alternates between the two delays
        values = []
        for n in range(len(ckr_edges)):
            if n in captured:
                s, load = captured[n]
                mark = clock_path.walking_mark(load, k, ports[s])
                held = 1 - mark if k == wrong_sample else mark
                values.append(held ^ int(t.rank1_inverts))
            else:
                values.append(n % 2)
        high, level, since = [], 0, 0.0
        for n, edge in enumerate(ckr_edges):
            if values[n] != level:
                change = edge + rank1[n % 2]
                if slow is not None:
                    load = clock_path.READ_LOADS[slow[0]]
                    if t.ld0(load) < edge < t.ld0(load + 1) - 60 * PS:
                        change = edge + slow[1]
                if level:
                    high.append((since, change))
                level, since = values[n], change
        if level:
            high.append((since, time[-1] + PS))
        waves[f"v(xs.r1_{k})"] = square(time, high)
        held = [edge + 10 * PS for edge in ckb_edges]
        waves[f"v(xs.held{k})"] = square(time, list(zip(held[::2], held[1::2])))

        # rb high where the stream carries the mark of the captured window
        high = []
        for s, load in enumerate(clock_path.READ_LOADS):
            mark = clock_path.walking_mark(load, k, ports[s])
            if k in (wrong_stream, wrong_sample):
                mark = 1 - mark
            if mark:
                high.append((kit[s] + 50 * PS, kit[s] + 600 * PS))
        waves[f"v(rb{k})"] = square(time, high)
    return waves


NEEDS = clock_path.CaptureRequirements(
    capture_setup=10 * PS, capture_hold=8 * PS, enable_rise_setup=20 * PS,
    enable_rise_hold=5 * PS, enable_fall_setup=25 * PS, enable_fall_hold=6 * PS)


def test_sweep_reads_the_walking_one():
    t = timing(ckr_delay=0.0)
    phases = clock_path.analyse_readback(sweep_waves(t), VDD, t)
    for s, result in phases.items():
        assert result.read == result.expected
        assert result.sampled == result.expected
        assert sum(result.expected) == 1
    assert [phases[s].window for s in range(4)] == [0, 1, 1, 1]
    # s = 0: enabled ckb at 90 and 250 ps after ckr at 10 and 170 ps, kit flop at 480 ps
    first = phases[0]
    assert first.capture_lead == pytest.approx(60 * PS, abs=1 * PS)
    assert first.capture_lag == pytest.approx(100 * PS, abs=1 * PS)
    assert first.capture_margin(NEEDS) == pytest.approx(50 * PS, abs=1 * PS)
    assert first.enable_distance == pytest.approx(70 * PS, abs=1 * PS)
    assert first.kit_setup == pytest.approx(220 * PS, abs=1 * PS)
    assert first.kit_hold == pytest.approx(260 * PS, abs=1 * PS)


@pytest.mark.parametrize("inverts", [True, False])
def test_rank1_sense_is_taken_from_the_timing_run(inverts):
    t = timing(ckr_delay=0.0)
    t.rank1_inverts = inverts
    waves = sweep_waves(t)
    phases = clock_path.analyse_readback(waves, VDD, t)
    assert all(result.sampled == result.expected for result in phases.values())
    # the same waves read with the other sense hold the complement of every mark
    t.rank1_inverts = not inverts
    phases = clock_path.analyse_readback(waves, VDD, t)
    for result in phases.values():
        assert result.sampled == tuple(1 - mark for mark in result.expected)
        assert result.read == result.expected


def test_sweep_flags_a_wrong_stream():
    t = timing(ckr_delay=0.0)
    phases = clock_path.analyse_readback(sweep_waves(t, wrong_stream=2), VDD, t)
    for result in phases.values():
        wrong = [a != b for a, b in zip(result.read, result.sampled)]
        assert wrong == [False, False, True, False]
        assert result.sampled == result.expected


def test_sweep_tells_a_rank1_miss_from_a_readback_miss():
    t = timing(ckr_delay=0.0, delays=PATH_DELAYS)
    phases = clock_path.analyse_readback(sweep_waves(t, wrong_sample=1), VDD, t)
    figures = clock_path.report(t, phases, NEEDS, 0.0)
    assert figures["readback_errors"] == 0
    assert [figures[f"rank1_wrong_s{s}"] for s in range(4)] == [1, 1, 1, 1]


@pytest.mark.parametrize("rank1, lead", [
    ((20 * PS, 50 * PS), 30 * PS),    # slow edges set the setup side
    ((50 * PS, 20 * PS), 30 * PS),
])
def test_capture_lead_takes_the_latest_rank1_change(rank1, lead):
    t = timing(ckr_delay=0.0)
    phases = clock_path.analyse_readback(sweep_waves(t, rank1=rank1), VDD, t)
    assert phases[0].capture_lead == pytest.approx(lead, abs=1 * PS)
    assert phases[0].capture_lag == pytest.approx(100 * PS, abs=1 * PS)


@pytest.mark.parametrize("slow_phase", [1, 3])
def test_rank1_delay_is_taken_per_phase(slow_phase):
    # one phase's slow resolution leaves the other phases' margins alone
    t = timing(ckr_delay=0.0)
    phases = clock_path.analyse_readback(sweep_waves(t, slow=(slow_phase, 70 * PS)), VDD, t)
    for s, result in phases.items():
        expected = 10 * PS if s == slow_phase else 60 * PS
        assert result.capture_lead == pytest.approx(expected, abs=1 * PS)


def test_ckr_runts_are_left_out():
    t = timing(ckr_delay=0.0)
    waves = sweep_waves(t, ckr_runt=1)
    phases = clock_path.analyse_readback(waves, VDD, t)
    assert phases[1].ckr_runts == 1
    assert phases[1].capture_lead == pytest.approx(60 * PS, abs=1 * PS)
    assert phases[0].ckr_runts == 0


@pytest.mark.parametrize("enable", [(20 * PS, 360 * PS), (40 * PS, 330 * PS)])
def test_enable_distance_takes_the_closer_edge(enable):
    t = timing(ckr_delay=0.0)
    phases = clock_path.analyse_readback(sweep_waves(t, enable=enable), VDD, t)
    assert phases[0].enable_distance == pytest.approx(50 * PS, abs=1 * PS)


def test_enable_margin_against_each_requirement():
    # rise 70 ps ahead of the edge it enables and 90 ps after the one before,
    # fall 50 ps ahead of the edge it leaves out and 110 ps after the last one
    t = timing(ckr_delay=0.0)
    result = clock_path.analyse_readback(sweep_waves(t, enable=(20 * PS, 360 * PS)), VDD, t)[0]
    needs = clock_path.CaptureRequirements(
        capture_setup=0.0, capture_hold=0.0, enable_rise_setup=30 * PS,
        enable_rise_hold=10 * PS, enable_fall_setup=35 * PS, enable_fall_hold=12 * PS)
    assert result.enable_margin(needs) == pytest.approx(15 * PS, abs=1 * PS)
    swapped = clock_path.CaptureRequirements(
        capture_setup=0.0, capture_hold=0.0, enable_rise_setup=35 * PS,
        enable_rise_hold=12 * PS, enable_fall_setup=30 * PS, enable_fall_hold=10 * PS)
    assert result.enable_margin(swapped) == pytest.approx(20 * PS, abs=1 * PS)


def test_flat_readback_clock_fails():
    t = timing(ckr_delay=0.0)
    waves = sweep_waves(t)
    waves["v(xs.ckb)"] = np.zeros_like(waves["time"])
    with pytest.raises(spice.SimulationError):
        clock_path.analyse_readback(waves, VDD, t)


def test_missing_enable_fails():
    t = timing(ckr_delay=0.0)
    waves = sweep_waves(t)
    del waves["v(xs.xrb.en)"]
    with pytest.raises(KeyError):
        clock_path.analyse_readback(waves, VDD, t)


def test_enable_that_never_falls_fails():
    t = timing(ckr_delay=0.0)
    waves = sweep_waves(t, enable=(20 * PS, 900 * PS))
    with pytest.raises(spice.SimulationError, match="enable toggled"):
        clock_path.analyse_readback(waves, VDD, t)


def test_report_counts_readback_errors_at_legal_phases_only():
    t = timing(ckr_delay=0.0, delays=PATH_DELAYS)
    phases = clock_path.analyse_readback(sweep_waves(t, wrong_stream=1), VDD, t)
    figures = clock_path.report(t, phases, NEEDS, 0.0)
    legal = [figures[f"readback_legal_s{s}"] for s in range(4)]
    # the sample of s = 0 sits on the window edge, which the rank-1 table shows
    assert legal == [0, 1, 1, 1]
    assert figures["readback_errors"] == 3
    assert figures["readback_wrong_s0"] == 1
    assert figures["launch_polarity_errors"] == 0 and figures["rank1_inverts"] == 1
    assert figures["rank1_wrong_s0"] == 0
    assert figures["readback_enable_margin_s0_ps"] == pytest.approx(50.0, abs=1)
    assert figures["readback_capture_margin_s0_ps"] == pytest.approx(50.0, abs=1)


def test_report_needs_the_requirements():
    t = timing(ckr_delay=0.0, delays=PATH_DELAYS)
    phases = clock_path.analyse_readback(sweep_waves(t), VDD, t)
    with pytest.raises(ValueError, match="requirements"):
        clock_path.report(t, phases)


def test_readback_table_gives_windows_and_passing_phases():
    t = timing(ckr_delay=0.0)
    table = clock_path.readback_table(clock_path.analyse_readback(sweep_waves(t), VDD, t), t, 0.0)
    # the sample of s = 0 sits on the edge where window 1 arrives, so it reads
    # window 0 and fails; a sample inside its own window there reads window 1
    assert table == {"window": [1, 1, 1, 1], "pass_mask": 0b1110}


def test_readback_table_takes_the_setup_allowance():
    # samples 8 ps after the edge where their window arrives at s = 0
    t = timing(ckr_delay=8 * PS)
    phases = clock_path.analyse_readback(sweep_waves(t), VDD, t)
    assert clock_path.readback_table(phases, t, 0.0)["pass_mask"] == 0b1111
    table = clock_path.readback_table(phases, t, 10 * PS)
    assert table["pass_mask"] == 0b1110
    assert table["window"][0] == 1


def test_readback_table_fails_a_phase_with_a_wrong_stream_or_sample():
    t = timing(ckr_delay=0.0)
    read_wrong = clock_path.analyse_readback(sweep_waves(t, wrong_stream=2), VDD, t)
    assert clock_path.readback_table(read_wrong, t, 0.0)["pass_mask"] == 0
    t = timing(ckr_delay=0.0, delays={"clock_buffer": 9 * PS})
    sampled_wrong = clock_path.analyse_readback(sweep_waves(t, wrong_sample=1), VDD, t)
    assert clock_path.readback_table(sampled_wrong, t, 0.0)["pass_mask"] == 0


@pytest.mark.parametrize("slips, expected", [
    ([0, 0, -1, -1], 0), ([-1, -1, 0, 0], -1), ([0, -1, -1, -1], -1), ([1, 0, 0, 0], 0)])
def test_common_value_of_split_streams(slips, expected):
    assert clock_path.common_value(slips) == expected


def test_readback_table_fails_a_phase_split_two_to_two():
    # streams 0 and 1 sample 8 ps after their window opens, streams 2 and 3 inside
    starts = {(16, k): (0.0 if k < 2 else -20 * PS) for k in range(4)}
    t = timing(starts=starts, ckr_delay=8 * PS)
    phases = clock_path.analyse_readback(sweep_waves(t), VDD, t)
    table = clock_path.readback_table(phases, t, 10 * PS)
    assert not table["pass_mask"] & 1
    assert table["window"][0] == (phases[0].window + 1) % 4


def test_readback_table_needs_every_phase():
    t = timing(ckr_delay=0.0)
    phases = clock_path.analyse_readback(sweep_waves(t), VDD, t)
    del phases[3]
    with pytest.raises(spice.SimulationError, match="not 0 to 3"):
        clock_path.readback_table(phases, t, 0.0)


# ------------------------------------------------------------------------------
# Readback by the model's equations
# ------------------------------------------------------------------------------
# ck0 at 0, ld0 40 ps after it, ckr 35 ps and ckb 38 ps after their phases,
# windows from 69 ps for 149 ps. Hand figures at load period 1:
#   s = 0: en 820 to 1158 ps (ck270 retime), ckb 918 and 1078 enabled
#   s = 1: en 712 to 1050 ps (ld0), ckb 798 and 958 enabled
#   s = 2: en 772 to 1108 ps (ck180 retime), ckb 838 and 998 enabled
#   s = 3: en 772 to 1108 ps, ckb 878 and 1038 enabled
# and the last ckr before the last enabled edge in window 5 at every phase.

PATH_DELAYS = {"divider_ld0": 40 * PS, "divider_ld0_fall": 42 * PS,
               "readback_early_rise": 28 * PS, "readback_early_fall": 30 * PS,
               "readback_late_rise": 30 * PS, "readback_late_fall": 32 * PS,
               "readback_premux_rise": 10 * PS, "readback_premux_fall": 12 * PS,
               "readback_select_rise": 22 * PS, "readback_select_fall": 36 * PS,
               "rank1_w1": 20 * PS}


def model_timing():
    starts = {(16, k): 69 * PS for k in range(4)}
    spans = {key: 149 * PS for key in starts}
    t = timing(starts=starts, spans=spans, ckr_delay=35 * PS, delays=PATH_DELAYS)
    t.ld0_first = 40 * PS
    t.window_start = 69 * PS
    t.ckb_delay = 38 * PS
    return t


def test_model_enable_edges():
    t = model_timing()
    hand = {0: (820, 1158), 1: (712, 1050), 2: (772, 1108), 3: (772, 1108)}
    for s, (rise, fall) in hand.items():
        assert np.array(clock_path.enable_edges(t, s, 1)) / PS == pytest.approx([rise, fall])


def test_model_readback_windows_and_margins():
    predicted = clock_path.predict_readback(model_timing(), NEEDS, 0.0)
    assert predicted["window"] == [1, 1, 1, 1]
    assert predicted["pass_mask"] == 0b1111
    assert np.array(predicted["enable_margin"]) / PS == pytest.approx([55, 43, 25, 49])
    assert np.array(predicted["capture_margin"]) / PS == pytest.approx([53, 53, 53, 53])


def test_model_readback_with_the_setup_allowance():
    # the sample of s = 1 lies 6 ps after its window opens: the allowance
    # fails the phase, and the window kept is still the one it lies in
    predicted = clock_path.predict_readback(model_timing(), NEEDS, 10 * PS)
    assert predicted["pass_mask"] == 0b1101
    assert predicted["window"] == [1, 1, 1, 1]


def test_model_readback_fails_a_short_enable():
    needs = clock_path.CaptureRequirements(**{**vars(NEEDS), "enable_fall_setup": 60 * PS})
    predicted = clock_path.predict_readback(model_timing(), needs, 0.0)
    assert predicted["pass_mask"] == 0b1011


def test_model_mismatches_count_windows_and_pass_bits():
    table = {"window": [1, 1, 1, 1], "pass_mask": 0b1101}
    assert clock_path.model_mismatches({"window": [1, 1, 1, 1], "pass_mask": 0b1101}, table) == 0
    assert clock_path.model_mismatches({"window": [1, 2, 1, 1], "pass_mask": 0b1101}, table) == 1
    assert clock_path.model_mismatches({"window": [1, 2, 1, 1], "pass_mask": 0b1111}, table) == 1
    assert clock_path.model_mismatches({"window": [0, 1, 1, 1], "pass_mask": 0b0101}, table) == 2


def test_missing_path_delay_fails():
    t = model_timing()
    del t.delays["readback_premux_fall"]
    with pytest.raises(KeyError):
        clock_path.predict_readback(t, NEEDS, 0.0)


# ------------------------------------------------------------------------------
# Capture requirements
# ------------------------------------------------------------------------------

LEAF = {"capture_setup_ps": 12.0, "capture_hold_ps": 4.0, "enable_rise_setup_ps": 18.0,
        "enable_rise_hold_ps": -3.0, "enable_fall_setup_ps": 25.3, "enable_fall_hold_ps": 2.0}


def test_requirements_from_the_leaf_figures():
    needs = clock_path.requirements_from(LEAF)
    assert needs.enable_fall_setup == pytest.approx(25.3 * PS)
    assert needs.enable_rise_hold == pytest.approx(-3 * PS)
    assert needs.capture_setup == pytest.approx(12 * PS)


@pytest.mark.parametrize("change", [{"capture_hold_ps": None}, {"enable_fall_setup_ps": 95.0},
                                    {"capture_setup_ps": -120.0}])
def test_missing_or_wild_leaf_figure_fails(change):
    figures = {**LEAF, **change}
    figures = {name: value for name, value in figures.items() if value is not None}
    with pytest.raises(spice.SimulationError):
        clock_path.requirements_from(figures)
