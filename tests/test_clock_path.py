# ==============================================================================
# test_clock_path.py  edge finding and phase choice of the clock path
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from benches import clock_path
from benches import slice_bench as sb
from model import spice

ROOT = Path(__file__).resolve().parents[1]


def timing(ckr_delay, spans):
    return clock_path.ClockTiming(
        ck0_first=0.0, ck_offsets=(40e-12, 80e-12, 120e-12), ckr_delay=ckr_delay,
        ld0_first=0.0, window_start=0.0, pulse_delay=20e-12, spans=spans,
        data_pulse_margin=30e-12, rank1_inverts=True, polarity_errors=0)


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



# ------------------------------------------------------------------------------
# Slice deck and bias point
# ------------------------------------------------------------------------------

def subcircuit_ports(path, name):
    lines = path.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    words = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def test_slice_ports_follow_the_subcircuit():
    ports = subcircuit_ports(ROOT / "circuits" / "slice.sp", "slice")
    assert sb.slice_ports()[:-2] == ports[:-2]
    assert ports[-2:] == ["vdd", "vss"] and sb.slice_ports()[-2:] == ["supply", "0"]
    assert ports[ports.index("en") + 1:ports.index("en") + 6] == list(sb.FULL_SCALE_PINS)


def test_slice_passes_the_code_to_the_bias():
    bias = subcircuit_ports(ROOT / "circuits" / "bias.sp", "bias")
    line = next(line for line in (ROOT / "circuits" / "slice.sp").read_text().splitlines()
                if line.startswith("Xbias"))
    assert line.split()[1:-1] == bias
    assert line.split()[-1] == "bias"


def test_deck_drives_the_full_scale_code_and_draws_iref():
    text, _ = sb.deck(sb.BenchSettings(stop=1e-9, full_scale_code=25), "* no models")
    # 25 is 11001 from fs4 down to fs0
    for pin, level in zip(sb.FULL_SCALE_PINS, (1, 0, 0, 1, 1)):
        assert f"V{pin} {pin}_src 0 {'{vdd}' if level else '0'}\n" in text
        assert f"R{pin} {pin}_src {pin} {sb.CONTROL_SOURCE_OHMS}\n" in text
        assert f"Cw_{pin} {pin} 0 {{cwire*cscale}}\n" in text
    assert "Iref iref 0 1.0000e-04\n" in text and "Iref 0 iref" not in text
    assert "Riref iref 0 1.0000e+06\n" in text


@pytest.mark.parametrize("code", [-1, 32, 15.0, True, None])
def test_deck_refuses_a_bad_full_scale_code(code):
    with pytest.raises(ValueError):
        sb.deck(sb.BenchSettings(stop=1e-9, full_scale_code=code), "* no models")


def test_bench_settings_need_the_code():
    with pytest.raises(TypeError):
        sb.BenchSettings(stop=1e-9)


def test_bias_point_at_the_full_scale_code(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        text = "v(vbn) = 3.012e-01\nv(xbias.mir) = 3.050e-01\nv(iref) = 4.200e-01\norodac_done\n"
        return spice.Result(folder=folder, deck=folder / f"{name}.sp", log=folder / f"{name}.log",
                            text=text)
    monkeypatch.setattr(spice, "run", run)
    point = sb.bias_point("* no models", tmp_path, 6)
    assert point == {"xs.vbn": 0.3012, "xs.xbias.mir": 0.305, "iref": 0.42}
    deck = decks[0]
    assert "Iref iref 0 1.0000e-04\n" in deck
    assert "Xbias iref en fs0 fs1 fs2 fs3 fs4 vbn supply 0 bias\n" in deck
    # 6 is 00110 from fs4 down to fs0
    for pin, level in zip(sb.FULL_SCALE_PINS, (0, 1, 1, 0, 0)):
        assert f"V{pin} {pin}_src 0 {'{vdd}' if level else '0'}\n" in deck


def test_bias_point_without_its_nodes_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: spice.Result(
        folder=folder, deck=folder / "b.sp", log=folder / "b.log", text="v(vbn) = 0.3\n"))
    with pytest.raises(spice.SimulationError, match="bias operating point"):
        sb.bias_point("* no models", tmp_path, 15)


# ------------------------------------------------------------------------------
# Launch polarity
# ------------------------------------------------------------------------------

def polarity_waves(stop, sent_of):
    """Data pairs that hold sent_of(bit, weight, stream) through each sample's pulse.

    ck0 rises every 160 ps from 0, ckr 90 ps later at s = 2, windows open
    5 ps after ck0, so the sample of period n reads window n, bit n mod 2.
    """
    time = np.arange(0, stop, 0.5e-12)
    ck0 = np.arange(0, stop, sb.CLOCK_PERIOD)
    ckr = ck0 + 90e-12
    waves = {"time": time}
    for weight in clock_path.PATH_CELLS:
        for stream in range(4):
            wave = np.zeros_like(time)
            for n in range(len(ck0)):
                middle = (n + clock_path.stream_offset(stream, 2)) * sb.CLOCK_PERIOD \
                    + stream * sb.UI + 20e-12 + sb.UI / 2
                inside = np.abs(time - middle) < 30e-12
                wave[inside] = 0.7 * sent_of(n % 2, weight, stream)
            waves[f"v(xs.xw{weight}.d{stream})"] = wave
    return waves, ck0, ckr


def polarity_errors(stop, sent_of):
    waves, ck0, ckr = polarity_waves(stop, sent_of)
    return clock_path.launch_polarity_errors(waves, 0.35, 2, ck0, ckr, 10e-12, 5e-12, 20e-12)


def test_launch_bit_on_outn_is_no_error():
    assert polarity_errors(2e-9, lambda bit, weight, stream: bit) == 0


def test_complement_on_outn_counts_every_sample():
    # samples from window 4 whose pulses end before 2 ns: periods 4 to 9
    errors = polarity_errors(2e-9, lambda bit, weight, stream: 1 - bit)
    assert errors == 6 * 2 * 4


def test_one_wrong_stream_of_one_cell():
    errors = polarity_errors(2e-9, lambda bit, weight, stream:
                             1 - bit if (weight, stream) == (1, 3) else bit)
    assert errors == 6


def test_run_too_short_for_polarity_fails():
    with pytest.raises(spice.SimulationError, match="polarity"):
        polarity_errors(1.0e-9, lambda bit, weight, stream: bit)
