# ==============================================================================
# test_clock_path.py  edge finding and phase choice of the clock path
# ==============================================================================

import numpy as np
import pytest

from benches import clock_path
from benches import slice_bench as sb
from model import spice


def timing(ckr_delay, spans):
    return clock_path.ClockTiming(
        ck0_first=0.0, ck_offsets=(40e-12, 80e-12, 120e-12), ckr_delay=ckr_delay,
        ld0_first=0.0, window_start=0.0, pulse_delay=20e-12, spans=spans,
        data_pulse_margin=30e-12, mux_inverts=False, retimer_inverts=False)


def test_crossings_of_a_ramp_pair():
    time = np.linspace(0, 100e-12, 101)
    value = np.where(time < 50e-12, time / 50e-12, 2 - time / 50e-12)
    assert sb.crossings(time, value, 0.5, True) == pytest.approx([25e-12])
    assert sb.crossings(time, value, 0.5, False) == pytest.approx([75e-12])
    assert sb.both_crossings(time, value, 0.5) == pytest.approx([25e-12, 75e-12])


@pytest.mark.parametrize("spans", [
    {(16, 0): 150e-12, (1, 0): 140e-12},
    {(16, 0): 140e-12, (1, 0): 150e-12},
])
def test_phase_with_widest_margin_in_the_shortest_window(spans):
    # ckr 15 ps after its phase: s = 1 samples 55 ps into a 140 ps window
    phase, margin = clock_path.choose_phase(timing(15e-12, spans))
    assert phase == 1
    assert margin == pytest.approx(55e-12)


def test_margins_of_every_phase():
    margins = [timing(15e-12, {(1, 0): 140e-12}).sample_margins(s) for s in range(4)]
    early = [m[0] for m in margins]
    late = [m[1] for m in margins]
    assert early == pytest.approx([15e-12, 55e-12, 95e-12, 135e-12])
    assert late == pytest.approx([125e-12, 85e-12, 45e-12, 5e-12])


def test_flat_clock_fails():
    time = np.linspace(0, 2e-9, 2001)
    waves = {"time": time}
    for vector in clock_path.probes():
        waves[vector] = np.zeros_like(time)
    with pytest.raises(spice.SimulationError):
        clock_path.analyse(waves, 0.7, 2)


def test_missing_vector_fails():
    with pytest.raises(KeyError):
        clock_path.analyse({"time": np.linspace(0, 1e-9, 11)}, 0.7, 2)
