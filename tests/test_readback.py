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
        data_pulse_margin=30 * PS, mux_inverts=True, retimer_inverts=False,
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


@pytest.mark.parametrize("inverts, level_of_mark", [(True, 1), (False, 0)])
def test_walking_launch_polarity_and_timing(inverts, level_of_mark):
    t = timing()
    t.mux_inverts = inverts
    launch = clock_path.walking_launch(t, 2)
    # load 1, port 1 is marked on stream 0 and launched on the ld180 before ld0(1)
    time, level = launch[(1, 0, 1)][1]
    assert time == pytest.approx(t.ld0(1) - 640 * PS)
    assert level == level_of_mark
    time, level = launch[(1, 1, 2)][1]
    assert time == pytest.approx(t.ld0(1) - 320 * PS)
    assert level == level_of_mark
    assert launch[(1, 2, 2)][1][1] == 1 - level_of_mark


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
                late_enable=(100 * PS, 420 * PS), wrong_stream=None, wrong_sample=None):
    """Waves of the sweep with ckr 10 ps + 40 s after ld0 and ckb 80 ps later.

    The sample read at s lies in window 0 of its load period for s = 0 and
    in window 1 for s = 1, 2 and 3.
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
        # mark at each captured sample, and alternates between the two delays
        values = []
        for n in range(len(ckr_edges)):
            if n in captured:
                s, load = captured[n]
                mark = clock_path.walking_mark(load, k, ports[s])
                values.append(1 - mark if k == wrong_sample else mark)
            else:
                values.append(n % 2)
        high, level, since = [], 0, 0.0
        for n, edge in enumerate(ckr_edges):
            if values[n] != level:
                change = edge + rank1[n % 2]
                if level:
                    high.append((since, change))
                level, since = values[n], change
        if level:
            high.append((since, time[-1] + PS))
        waves[f"v(xs.r1_{k})"] = square(time, high)
        held = [edge + 10 * PS for edge in ckb_edges]
        waves[f"v(xs.held{k})"] = square(time, list(zip(held[::2], held[1::2])))

        # rb low where the stream carries the mark of the captured window
        low = []
        for s, load in enumerate(clock_path.READ_LOADS):
            mark = clock_path.walking_mark(load, k, ports[s])
            if k in (wrong_stream, wrong_sample):
                mark = 1 - mark
            if mark:
                low.append((kit[s] + 50 * PS, kit[s] + 600 * PS))
        waves[f"v(rb{k})"] = VDD - square(time, low)
    return waves


def test_sweep_reads_the_walking_one():
    t = timing(ckr_delay=0.0)
    phases = clock_path.analyse_readback(sweep_waves(t), VDD, t)
    for s, result in phases.items():
        assert result.read == result.expected
        assert result.sampled == result.expected
        assert sum(result.expected) == 1
    assert [phases[s].window for s in range(4)] == [0, 1, 1, 1]
    # s = 0: enabled ckb at 90 and 250 ps, kit flop at 480 ps
    first = phases[0]
    assert first.capture_margin == pytest.approx(60 * PS, abs=1 * PS)
    assert first.enable_margin == pytest.approx(70 * PS, abs=1 * PS)
    assert first.kit_setup == pytest.approx(220 * PS, abs=1 * PS)
    assert first.kit_hold == pytest.approx(260 * PS, abs=1 * PS)


def test_sweep_flags_a_wrong_stream():
    t = timing(ckr_delay=0.0)
    phases = clock_path.analyse_readback(sweep_waves(t, wrong_stream=2), VDD, t)
    for result in phases.values():
        wrong = [a != b for a, b in zip(result.read, result.sampled)]
        assert wrong == [False, False, True, False]
        assert result.sampled == result.expected


def test_sweep_tells_a_rank1_miss_from_a_readback_miss():
    t = timing(ckr_delay=0.0, delays={"clock_buffer": 9 * PS})
    phases = clock_path.analyse_readback(sweep_waves(t, wrong_sample=1), VDD, t)
    figures = clock_path.report(t, phases)
    assert figures["readback_errors"] == 0
    assert [figures[f"rank1_wrong_s{s}"] for s in range(4)] == [1, 1, 1, 1]


@pytest.mark.parametrize("rank1, margin", [
    ((20 * PS, 50 * PS), 30 * PS),    # slow edges set the setup side
    ((50 * PS, 20 * PS), 30 * PS),
])
def test_capture_margin_takes_the_latest_rank1_change(rank1, margin):
    t = timing(ckr_delay=0.0)
    phases = clock_path.analyse_readback(sweep_waves(t, rank1=rank1), VDD, t)
    assert phases[0].capture_margin == pytest.approx(margin, abs=1 * PS)


@pytest.mark.parametrize("enable", [(20 * PS, 360 * PS), (40 * PS, 330 * PS)])
def test_enable_margin_takes_the_closer_edge(enable):
    t = timing(ckr_delay=0.0)
    phases = clock_path.analyse_readback(sweep_waves(t, enable=enable), VDD, t)
    assert phases[0].enable_margin == pytest.approx(50 * PS, abs=1 * PS)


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


def test_report_counts_readback_errors_of_every_phase():
    t = timing(ckr_delay=0.0, delays={"clock_buffer": 9 * PS})
    phases = clock_path.analyse_readback(sweep_waves(t, wrong_stream=1), VDD, t)
    figures = clock_path.report(t, phases)
    legal = [figures[f"readback_legal_s{s}"] for s in range(4)]
    # the sample of s = 0 sits on the window edge, which the rank-1 table shows
    assert legal == [0, 1, 1, 1]
    assert figures["readback_errors"] == 4
    assert figures["readback_wrong_s0"] == 1
    assert figures["rank1_wrong_s0"] == 0


def test_readback_table_gives_windows_and_passing_phases():
    t = timing(ckr_delay=0.0)
    table = clock_path.readback_table(clock_path.analyse_readback(sweep_waves(t), VDD, t), t)
    # the sample of s = 0 sits on the edge where window 1 arrives, so it reads
    # window 0 and fails; a sample inside its own window there reads window 1
    assert table == {"window": [1, 1, 1, 1], "pass_mask": 0b1110}


def test_readback_table_fails_a_phase_with_a_wrong_stream_or_sample():
    t = timing(ckr_delay=0.0)
    read_wrong = clock_path.analyse_readback(sweep_waves(t, wrong_stream=2), VDD, t)
    assert clock_path.readback_table(read_wrong, t)["pass_mask"] == 0
    t = timing(ckr_delay=0.0, delays={"clock_buffer": 9 * PS})
    sampled_wrong = clock_path.analyse_readback(sweep_waves(t, wrong_sample=1), VDD, t)
    assert clock_path.readback_table(sampled_wrong, t)["pass_mask"] == 0


def test_readback_table_needs_every_phase():
    t = timing(ckr_delay=0.0)
    phases = clock_path.analyse_readback(sweep_waves(t), VDD, t)
    del phases[3]
    with pytest.raises(spice.SimulationError, match="not 0 to 3"):
        clock_path.readback_table(phases, t)
