# ==============================================================================
# test_cml_mux_tran_bench.py  figures of the cml_mux transient deck
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from model import spice

ROOT  = Path(__file__).resolve().parents[1]
DECK  = ROOT / "benches" / "cml_mux_tran.sp"
NAMES = ("gate_overlap_min_ps", "gate_overlap_max_ps", "cs_drain_min_v",
         "notch_equal_pct", "notch_equal_ps", "notch_different_pct",
         "notch_different_ps", "handovers_equal", "out_edge_ps", "supply_ma")

PERIOD   = 160e-12
QUARTER  = 40e-12
FIRST    = 20e-12
OVERLAP  = 13e-12
RAMP     = 8e-12
FULL     = 4e-3
SUPPLY   = 0.7
PERIODS  = 16
WINDOW   = 7               # first period whose quarter-0 hand-over follows 1 ns
STOP     = 2.5e-9

# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------
# Sources stand in for the weight-16 cell. Hand-over (n, k) passes the current
# into quarter k of period n at FIRST + n PERIOD + k QUARTER. The active gate of
# a quarter crosses half supply OVERLAP/2 before its own hand-over and
# OVERLAP/2 after the next one, and a notch is a triangle on the cell current.


def handover(n, k):
    return FIRST + n * PERIOD + k * QUARTER


def bits(seed=3):
    return np.random.default_rng(seed).integers(0, 2, size=(PERIODS, 4))


def window_index(j):
    return WINDOW + j // 4, j % 4


def pwl(points):
    points = sorted(points)
    text = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
    return f"PWL({text})"


def gate_points(data, k, side, overlaps):
    points = [(0.0, 0.0)]
    for n in range(PERIODS):
        if data[n, k] != side:
            continue
        start = handover(n, k)
        end = start + QUARTER
        rise = start - overlaps.get((n, k), OVERLAP) / 2
        next_n, next_k = (n, k + 1) if k < 3 else (n + 1, 0)
        fall = end + overlaps.get((next_n, next_k), OVERLAP) / 2
        points += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, SUPPLY),
                   (fall - RAMP / 2, SUPPLY), (fall + RAMP / 2, 0.0)]
    points.append((STOP, points[-1][1]))
    return points


def current_points(notches):
    points = [(0.0, FULL)]
    for (n, k), (depth, width) in sorted(notches.items()):
        centre = handover(n, k)
        points += [(centre - width, FULL), (centre, FULL * (1 - depth)), (centre + width, FULL)]
    points.append((STOP, FULL))
    return points


def pad_points(data, edge_at):
    """One 0.4 V step at hand-over edge_at, 0.05 V steps elsewhere."""
    points = [(0.0, 0.0)]
    level = 0.0
    for n in range(PERIODS):
        for k in range(4):
            start = handover(n, k) + 10e-12
            step = 0.4 if (n, k) == edge_at else 0.05 * (1 if data[n, k] else -1)
            points += [(start, level), (start + 10e-12, level + step)]
            level += step
    points.append((STOP, level))
    return points


def deck(data, overlaps, notches, edge_at, tail_low, drop=None):
    lines = ["cml_mux_tran stub",
             ".param fs_code = 15",
             f"Vsupply supply 0 {SUPPLY}",
             "Rload   supply 0 350",
             "Vdac    dacp   0 0.6",
             "Vdacn   dacn   0 0.6",
             "Vsensep dacp cellp 0",
             "Vsensen dacn celln 0",
             f"Icell   cellp  0 {pwl(current_points(notches))}",
             "Icelln  celln  0 0",
             f"Vpadp   padp   0 {pwl(pad_points(data, edge_at))}",
             "Vpadn   padn   0 0",
             f"Vtail   tail_ext 0 PWL(0 0.3 1.5n 0.3 1.51n {{{tail_low}}} 1.52n 0.3 {STOP} 0.3)"]
    ports = []
    for k in range(4):
        for side, name in ((1, "n"), (0, "p")):
            net = f"g{name}{k}"
            ports.append(net)
            lines.append(f"V{net} {net} 0 {pwl(gate_points(data, k, side, overlaps))}")
    lines.append(f"X16 {' '.join(ports)} tail_ext mux_stub")
    inner = [f"V{k} gate_{k[1]}{k[2]} {k} 0" for k in ports]
    lines += [f".subckt mux_stub {' '.join(ports)} tail_ext", *inner,
              "Vt tail tail_ext 0", ".ends"]
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc")]
    return "\n".join(lines) + "\n" + control + spice.END_CONTROL + "\n.endc\n.end\n"


def run(folder, data=None, overlaps=None, notches=None, edge_at=(10, 2), tail_low=0.21, drop=None,
        names=NAMES):
    data = bits() if data is None else data
    result = spice.run(deck(data, overlaps or {}, notches or {}, edge_at, tail_low, drop), folder)
    return spice.measures(result, names)


def equal_and_different(data):
    """First hand-over of the window with equal data on both sides, and the first with different."""
    equal = different = None
    for j in range(1, 31):
        n, k = window_index(j)
        before = window_index(j - 1)
        same = data[n, k] == data[before]
        if same and equal is None:
            equal = (n, k)
        if not same and different is None:
            different = (n, k)
    return equal, different


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_clean_hand_overs(tmp_path):
    data = bits()
    values = run(tmp_path, data=data)
    expected_equal = sum(data[window_index(j)] == data[window_index(j - 1)] if j else
                         data[WINDOW, 0] == data[WINDOW - 1, 3] for j in range(32))
    assert values["gate_overlap_min_ps"] == pytest.approx(13.0, abs=0.1)
    assert values["gate_overlap_max_ps"] == pytest.approx(13.0, abs=0.1)
    assert values["notch_equal_pct"] == pytest.approx(0.0, abs=0.01)
    assert values["notch_different_pct"] == pytest.approx(0.0, abs=0.01)
    assert values["handovers_equal"] == expected_equal
    assert values["cs_drain_min_v"] == pytest.approx(0.21, abs=1e-3)
    assert values["supply_ma"] == pytest.approx(2.0, abs=0.01)


def test_pad_edge(tmp_path):
    values = run(tmp_path)
    assert values["out_edge_ps"] == pytest.approx(6.0, abs=0.1)


@pytest.mark.parametrize("first, second", [(11e-12, 15e-12), (15e-12, 11e-12)])
def test_overlap_extremes_in_either_order(tmp_path, first, second):
    values = run(tmp_path, overlaps={(8, 1): first, (12, 3): second})
    assert values["gate_overlap_min_ps"] == pytest.approx(11.0, abs=0.1)
    assert values["gate_overlap_max_ps"] == pytest.approx(15.0, abs=0.1)


@pytest.mark.parametrize("equal_notch, different_notch", [((0.20, 6e-12), (0.10, 4e-12)),
                                                          ((0.10, 4e-12), (0.20, 6e-12))])
def test_notch_sorted_by_data(tmp_path, equal_notch, different_notch):
    data = bits()
    equal, different = equal_and_different(data)
    values = run(tmp_path, data=data, notches={equal: equal_notch, different: different_notch})
    assert values["notch_equal_pct"] == pytest.approx(100 * equal_notch[0], abs=0.2)
    assert values["notch_equal_ps"] == pytest.approx(equal_notch[1] * 1e12, abs=0.5)
    assert values["notch_different_pct"] == pytest.approx(100 * different_notch[0], abs=0.2)
    assert values["notch_different_ps"] == pytest.approx(different_notch[1] * 1e12, abs=0.5)


# ------------------------------------------------------------------------------
# Both ends of the trim codes
# ------------------------------------------------------------------------------
# The stub's tail dips further as the full-scale code rises, or falls.

@pytest.mark.parametrize("slope", [-1e-3, 1e-3])
def test_both_codes_and_the_worse(tmp_path, slope):
    names = NAMES + tuple(f"fs{code}_{name}" for code in (7, 27) for name in NAMES)
    values = run(tmp_path, tail_low=f"0.21 + {slope}*(fs_code - 7)", names=names)
    at7, at27 = 0.21, 0.21 + slope * 20
    assert values["fs7_cs_drain_min_v"] == pytest.approx(at7, abs=1e-3)
    assert values["fs27_cs_drain_min_v"] == pytest.approx(at27, abs=1e-3)
    assert values["cs_drain_min_v"] == pytest.approx(min(at7, at27), abs=1e-3)
    for name in NAMES:
        if name != "cs_drain_min_v":
            assert values[f"fs7_{name}"] == pytest.approx(values[f"fs27_{name}"], abs=1e-6)
            assert values[name] == pytest.approx(values[f"fs7_{name}"], abs=1e-6)


# ------------------------------------------------------------------------------
# Missing nodes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("drop", ["Vgn2", "Vsensen", "Vpadn"])
def test_missing_node_fails(tmp_path, drop):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, drop=drop)
