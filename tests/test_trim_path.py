# ==============================================================================
# test_trim_path.py  trim readings of the slice bench
# ==============================================================================

import numpy as np
import pytest

from benches import slice_bench as sb
from benches import trim_path as tp
from model import plant, spice

LD0_FIRST = 330e-12


def params():
    levels = {"padp": [0.70 - 0.006 * (31 - c) for c in range(32)],
              "padn": [0.70 - 0.006 * c for c in range(32)]}
    return {"corner": "tt", "vdd": 0.7, "x_v": 0.70, "iref_nominal_a": 100e-6,
            "full_scale_code": 15, "levels_v": levels, "ladder": {"bottom_v": 0.434, "top_v": 0.700, "taps": 256},
            "comparator_offset_v": 0.0,
            "rank1": {"offset_ps": [[0.0] * 4] * 4, "half_window_ps": [20.0] * 4, "setup_ps": 5.0},
            "readback_window": [0, 1, 1, 1], "readback_pass_mask": 15}


def slots():
    return tp.schedule(tp.rtl_timing(), LD0_FIRST)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def test_flip_tap_known_answer():
    p = params()
    step = (0.700 - 0.434) / 255
    node = 0.434 + 40.5 * step
    assert tp.flip_tap(p, node) == 40
    p["comparator_offset_v"] = step
    assert tp.flip_tap(p, node) == 41


def test_flip_tap_outside_ladder_fails():
    with pytest.raises(ValueError):
        tp.flip_tap(params(), 0.40)
    with pytest.raises(ValueError):
        tp.flip_tap(params(), 0.75)


def test_cases_bracket_the_level():
    p = params()
    cases = tp.reading_cases(p)
    (code, outp, below, above_expected), (_, _, above, below_expected) = cases
    assert (code, outp) == (31, False)
    node = plant.Plant(p).level(31, False)
    assert plant.tap_voltage(p, below) < node < plant.tap_voltage(p, above)
    assert above - below == 2 * tp.MARGIN_TAPS + 1
    assert above_expected and not below_expected


def test_held_launch_holds_each_weight_bit():
    steps = tp.held_launch(21)
    assert steps[(16, 0, 0)] == [(0.0, 1)]
    assert steps[(8, 3, 2)] == [(0.0, 0)]
    assert steps[(4, 1, 1)] == [(0.0, 1)]
    assert steps[(1, 2, 3)] == [(0.0, 1)]
    assert tp.held_launch(10)[(16, 0, 0)] == [(0.0, 0)]
    assert len(steps) == 5 * 16


# ------------------------------------------------------------------------------
# Sequencer timing
# ------------------------------------------------------------------------------

def test_timing_as_the_rtl_gives_it():
    timing = tp.rtl_timing()
    assert timing.decision_cycles == 12
    assert timing.clock_cycle == 9
    assert timing.settle == pytest.approx(5.76e-9)
    assert timing.slot == pytest.approx(7.68e-9)


def test_timing_follows_the_rtl_parameter():
    text = tp.SEQUENCER.read_text().replace("DECISION_CYCLES    = 12", "DECISION_CYCLES    = 16")
    timing = tp.sequencer_timing(text)
    assert (timing.decision_cycles, timing.clock_cycle) == (16, 13)


def test_timing_without_the_clock_register_fails():
    text = tp.SEQUENCER.read_text().replace("comp_clock  <= deciding", "comp_clock  <= 1'b0 &&")
    with pytest.raises(ValueError, match="comp_clock"):
        tp.sequencer_timing(text)
    with pytest.raises(FileNotFoundError):
        tp.rtl_timing(tp.ROOT / "rtl" / "missing.sv")


def test_schedule_follows_the_sequencer():
    first, second = slots()
    assert first.rise == pytest.approx(LD0_FIRST + tp.FIRST_CLOCK_LOADS * sb.LOAD_PERIOD)
    assert (first.swap, second.swap) == (False, True)
    for slot in (first, second):
        assert slot.rise - slot.start == pytest.approx(9 * sb.LOAD_PERIOD)
        assert slot.fall - slot.rise == pytest.approx(sb.LOAD_PERIOD)
        assert slot.fall < slot.read < slot.start + 12 * sb.LOAD_PERIOD
    assert second.start - first.start == pytest.approx(12 * sb.LOAD_PERIOD)
    assert tp.stop_time([first, second]) > second.read


def test_deck_clocks_and_swaps_on_the_schedule():
    first, second = slots()
    settings = tp.reading_settings(31, False, 40, {}, 17, [first, second])
    assert settings.trim["swap"] == [(0.0, 0), (second.start, 1)]
    assert settings.trim["comp_clock"] == [(first.rise, 1), (first.fall, 0),
                                           (second.rise, 1), (second.fall, 0)]
    assert settings.stop == pytest.approx(tp.stop_time([first, second]))
    assert settings.tap == 40
    assert set(tp.PROBES.values()) <= set(settings.probes)


def test_first_decision_must_be_straight():
    first, second = slots()
    with pytest.raises(ValueError):
        tp.reading_settings(31, False, 40, {}, 17, [second, first])


def test_reading_runs_at_the_full_scale_code_it_is_given():
    settings = tp.reading_settings(31, False, 40, {}, 17, slots())
    assert settings.full_scale_code == 17
    text, _ = sb.deck(settings, "* no models")
    assert "Vfs0 fs0_src 0 {vdd}\n" in text and "Vfs4 fs4_src 0 {vdd}\n" in text
    assert "Vfs1 fs1_src 0 0\n" in text


def test_bias_held_until_the_judged_slot_opens():
    first, second = slots()
    assert tp.bias_release(slots()) == second.start
    with pytest.raises(ValueError):
        tp.bias_release([first])

    settings = tp.reading_settings(31, False, 40, {}, 17, slots())
    text, _ = sb.deck(settings, "* no models")
    held = tp.hold_bias(text, 0.3317, second.start)
    assert "Vbias_hold bias_hold 0 0.3317000\n" in held
    assert "Sbias_hold bias_hold xs.vbn bias_release 0 bias_switch\n" in held
    assert f"PWL(0 1 {second.start:.4e} 1 " in held
    assert held.index("Sbias_hold") < held.index(".control")
    with pytest.raises(ValueError):
        tp.hold_bias("* no control block\n", 0.3317, second.start)


# ------------------------------------------------------------------------------
# Decisions and node errors
# ------------------------------------------------------------------------------

def waves(first, second, stop=None, flip_after_fall=False):
    first_slot, second_slot = slots()
    stop = tp.stop_time(slots()) if stop is None else stop
    time = np.linspace(0, stop, 8001)
    decision = np.zeros_like(time)
    decision[(time > first_slot.rise + 0.1e-9) & (time < second_slot.rise)] = 0.7 * first
    decision[time > second_slot.rise + 0.1e-9] = 0.7 * second
    if flip_after_fall:
        decision[time > second_slot.fall] = 0.7 * (1 - second)
    return {"time": time, "v(decision)": decision}


def test_decisions_read_with_swap():
    # above the tap: high while straight, low while swapped
    assert tp.decisions(waves(1, 0), 0.7, slots()) == [True, True]
    assert tp.decisions(waves(0, 1), 0.7, slots()) == [False, False]
    assert tp.decisions(waves(1, 1), 0.7, slots()) == [True, False]


def test_decisions_of_a_short_run_fail():
    with pytest.raises(ValueError):
        tp.decisions(waves(1, 0, stop=slots()[1].fall), 0.7, slots())


def test_decision_that_moves_after_the_clock_falls_fails():
    with pytest.raises(ValueError, match="changed"):
        tp.decisions(waves(1, 0, flip_after_fall=True), 0.7, slots())


def test_mean_between_needs_samples():
    w = {"time": np.array([0.0, 1e-9]), "v(x)": np.array([0.1, 0.3])}
    with pytest.raises(ValueError):
        tp.mean_between(w, "v(x)", (2e-9, 3e-9))
    with pytest.raises(ValueError):
        tp.mean_between(w, "v(x)", (0.5e-9, 0.5e-9))


def test_mean_between_weights_time_not_samples():
    # 0.1 V for 90 ps sampled twice, then a 10 ps spike to 0.5 V sampled 200 times
    time = np.concatenate(([0.0, 89.9e-12], np.linspace(90e-12, 100e-12, 200)))
    value = np.where(time < 90e-12, 0.1, 0.5)
    w = {"time": time, "v(x)": value}
    assert tp.mean_between(w, "v(x)", (0.0, 100e-12)) == pytest.approx(0.14, abs=0.001)
    assert tp.mean_between(w, "v(x)", (10e-12, 50e-12)) == pytest.approx(0.1)


def node_waves(p, tap, shift_mv):
    """Constant nodes offset from the model by known amounts, the sense node
    moving before each tracking window only."""
    model = plant.Plant(p)
    level = model.level(31, False)
    tap_v = plant.tap_voltage(p, tap)
    first, second = slots()
    time = np.linspace(0, tp.stop_time([first, second]), 20001)
    sense = np.full_like(time, level + shift_mv["sense"] * 1e-3)
    sense[time < first.rise - tp.TRACK_WINDOW - 10e-12] = 0.2
    # straight, gp holds the sense node; swapped, gn does
    held_sense = level + shift_mv["held"] * 1e-3
    held_tap = tap_v + shift_mv["held_tap"] * 1e-3
    swapped = time > second.start
    return {"time": time,
            "v(xs.dacn)": np.full_like(time, level + shift_mv["dac"] * 1e-3),
            "v(xs.dacp)": np.full_like(time, model.level(31, True) + shift_mv["other_dac"] * 1e-3),
            "v(xs.xtrim.sense)": sense,
            "v(xs.xtrim.ref)": np.full_like(time, tap_v + shift_mv["tap"] * 1e-3),
            "v(xs.xtrim.xcmp.gp)": np.where(swapped, held_tap, held_sense),
            "v(xs.xtrim.xcmp.gn)": np.where(swapped, held_sense, held_tap),
            "v(xs.vbn)": np.full_like(time, 0.33 + shift_mv["vbn"] * 1e-3)}


def test_node_errors_known_answer():
    p = params()
    tap = 30
    shift = {"dac": -0.3, "sense": -1.2, "held": -1.5, "tap": 0.4, "held_tap": 0.7,
             "other_dac": 0.1, "vbn": 0.05}
    w = node_waves(p, tap, shift)
    case = (31, False, tap, True)
    result = {"read": [True, False], "nodes": tp.tracked(w, slots())}
    figures, counts, errors = tp.case_figures(p, case, result, slots(), 0.33)
    for polarity in ("straight", "swapped"):
        for name, value in shift.items():
            assert figures[f"code31_n_tap{tap}_{polarity}_{name}_error_mv"] == pytest.approx(value, abs=1e-6)
    assert figures["code31_n_tap30_model_level_mv"] == pytest.approx(514.0)
    assert figures["code31_n_tap30_above"] == 1
    # level 514.0 mV against tap 30 at 465.3 mV: both read above, so the
    # swapped decision misses, and only it has its whole slot in the run
    assert counts == {"decisions": 2, "decisions_agree": 1, "decisions_judged": 1,
                      "decisions_as_model": 0}
    assert len(errors) == 1
    assert errors[0]["dac"] == pytest.approx(-0.3)


def test_only_whole_slots_are_judged():
    first, second = slots()
    assert first.start < 0 and not first.whole
    assert second.start > 0 and second.whole


def test_summary_ranges_over_judged_decisions():
    p = params()
    tap = 30
    cases = [(31, False, tap, True), (31, False, tap + 7, True)]
    results = []
    for dac in (-0.3, -0.5):
        shift = {"dac": dac, "sense": -1.2, "held": -1.5, "tap": 0.4, "held_tap": 0.7,
                 "other_dac": 0.1, "vbn": 0.05}
        w = node_waves(p, tap, shift)
        # the first decision falls in the start-up, far from the model
        w["v(xs.dacn)"][w["time"] < slots()[0].rise + 1e-9] -= 0.010
        results.append({"read": [True, True], "nodes": tp.tracked(w, slots())})
    figures = tp.summary(p, tp.rtl_timing(), slots(), cases, results, 0.33)
    assert figures["decisions"] == 4
    assert figures["decisions_judged"] == 2
    assert figures["decisions_as_model"] == 2
    assert figures["dac_error_min_mv"] == pytest.approx(-0.5, abs=1e-6)
    assert figures["dac_error_max_mv"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["code31_n_tap30_straight_dac_error_mv"] == pytest.approx(-10.3, abs=1e-6)
    assert figures["tap_to_clock_ns"] == pytest.approx(5.76)


def test_summary_without_a_whole_slot_fails():
    p = params()
    first = slots()[0]
    w = node_waves(p, 30, {name: 0.0 for name in tp.NODE_FIGURES})
    result = {"read": [True], "nodes": tp.tracked(w, [first])}
    with pytest.raises(ValueError):
        tp.summary(p, tp.rtl_timing(), [first], [(31, False, 30, True)], [result], 0.33)


def test_node_errors_follow_the_side_read():
    p = params()
    nodes = {"dacp": 0.701, "dacn": 0.514, "sense": 0.7005, "held": 0.7004, "tap": 0.6,
             "held_tap": 0.6, "vbn": 0.33}
    errors = tp.node_errors(nodes, True, 0.700, 0.514, 0.6, 0.33)
    assert errors["dac"] == pytest.approx(1.0)
    assert errors["sense"] == pytest.approx(0.5)
    assert errors["held"] == pytest.approx(0.4)
    assert errors["other_dac"] == pytest.approx(0.0)


def test_missing_probe_vector_fails(tmp_path):
    vectors = [v for v in tp.PROBES.values() if v != "v(xs.dacn)"]
    with pytest.raises(ValueError, match="dacn"):
        tp.read_waves(tmp_path, vectors)

    # saved by the deck but absent from the file that the run wrote
    vectors = list(tp.PROBES.values())
    header = ["time"] + [v for v in vectors if v != "v(xs.dacn)"]
    rows = [" ".join(["0"] * len(header)), " ".join(["1e-12"] * len(header))]
    (tmp_path / "waves.txt").write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(spice.SimulationError, match="dacn"):
        tp.read_waves(tmp_path, vectors)


def test_missing_node_in_waves_fails():
    w = node_waves(params(), 30, {name: 0.0 for name in tp.NODE_FIGURES})
    del w["v(xs.vbn)"]
    with pytest.raises(KeyError):
        tp.tracked(w, slots())


def test_reading_offset_cancels_with_swap():
    # 0.2 mV above the tap with 0.5 mV offset: straight reads above, swapped below
    assert tp.reading(0.5002, 0.5, 0.0005, False) is True
    assert tp.reading(0.5002, 0.5, 0.0005, True) is False
    assert tp.reading(0.501, 0.5, 0.0005, True) is True
    assert tp.reading(0.499, 0.5, 0.0, False) is False


def test_complementary_code_on_the_dac_node_fails():
    p = params()
    model = plant.Plant(p)
    nodes = [{"dacn": model.level(31, False) - 0.004, "dacp": model.level(31, True)}]
    tp.check_code(p, 31, False, nodes)
    nodes = [{"dacn": model.level(0, False) - 0.004, "dacp": model.level(0, True)}]
    with pytest.raises(ValueError, match="polarity"):
        tp.check_code(p, 31, False, nodes)
