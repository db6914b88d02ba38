# ==============================================================================
# test_channel.py  tests of the channel ladder and its pulse
# ==============================================================================

import numpy as np
import pytest

from model import channel
from model.spice import SimulationError

# near-lossless route for the impedance check
LOW_LOSS = {
    f"channel_{section}_{name}": value
    for section in channel.SECTIONS
    for name, value in (("rdc", 1e-6), ("rs", 1e-3), ("tand", 1e-6))
}

NAMES = ["v(fip,fin)", "v(fop,fon)", "v(rip,rin)", "v(rop,ron)"]


@pytest.fixture(scope="module")
def ladder(tmp_path_factory):
    return channel.sdd_from_ngspice(tmp_path_factory.mktemp("sdd"))


def write_sdd(path, rows):
    header = " frequency " + " ".join(f"{name} {name}" for name in NAMES)
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


# ------------------------------------------------------------------------------
# Loss and impedance
# ------------------------------------------------------------------------------

def test_loss_at_nyquist(ladder):
    loss = channel.loss_db(ladder.f, ladder.s[:, 1, 0])
    assert loss == pytest.approx(8.0, abs=0.2)


def test_ladder_follows_equations(ladder):
    equations = channel.sdd_from_equations(ladder.f)
    band = ladder.f <= 25e9
    ratio = ladder.s[band, 1, 0] / equations.s[band, 1, 0]
    assert np.max(np.abs(20 * np.log10(np.abs(ratio)))) < 0.25
    assert np.max(np.abs(np.degrees(np.angle(ratio)))) < 5.0
    assert np.allclose(ladder.s[:, 0, 1], ladder.s[:, 1, 0], atol=1e-6)


def test_odd_mode_impedance(tmp_path):
    network = channel.sdd_from_ngspice(tmp_path, points=100, step=250e6, overrides=LOW_LOSS)
    for port in (0, 1):
        gamma = network.s[:, port, port]
        z_odd = 0.5 * 100 * (1 + gamma) / (1 - gamma)
        assert np.max(np.abs(z_odd / 50 - 1)) < 0.03


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------

def test_fft_pulse_of_a_delay():
    f = 10e6 * np.arange(1, 5001)
    s21 = 0.5 * np.exp(-2j * np.pi * f * 100e-12)
    t, v = channel.pulse_from_sdd21(f, s21, ui=40e-12, rise=20e-12)

    assert np.max(v) == pytest.approx(0.5, rel=0.01)
    above = t[v > 0.25]
    assert above[0] == pytest.approx(110e-12, abs=1e-12)
    assert above[-1] == pytest.approx(150e-12, abs=1e-12)


def test_transient_pulse_matches_fft(ladder, tmp_path):
    t_fft, v_fft = channel.pulse_from_sdd21(ladder.f, ladder.s[:, 1, 0])
    t, v = channel.pulse_from_ngspice(tmp_path)
    reference = np.interp(t, t_fft, v_fft)

    peak = np.max(reference)
    assert peak > 0.3
    assert np.max(v) == pytest.approx(peak, rel=0.03)
    assert np.sqrt(np.mean((v - reference) ** 2)) < 0.02 * peak
    assert abs(t[np.argmax(v)] - t[np.argmax(reference)]) <= 2e-12


# ------------------------------------------------------------------------------
# AC results
# ------------------------------------------------------------------------------

def test_sdd_of_a_matched_through(tmp_path):
    path = tmp_path / "sdd.txt"
    write_sdd(path, [f"{k * 1e7:e} 0.5 0 0 -0.5 0 -0.5 0.5 0" for k in (1, 2, 3)])
    network = channel.read_sdd(path, points=3, step=1e7)
    assert np.allclose(network.s[:, 0, 0], 0)
    assert np.allclose(network.s[:, 1, 0], -1j)
    assert np.allclose(network.s[:, 0, 1], -1j)
    assert np.allclose(network.s[:, 1, 1], 0)


def test_missing_ac_result_fails(tmp_path):
    with pytest.raises(SimulationError):
        channel.read_sdd(tmp_path / "sdd.txt", points=3, step=1e7)


def test_garbled_ac_result_fails(tmp_path):
    path = tmp_path / "sdd.txt"
    write_sdd(path, ["1e7 0.5 0 0 -0.5 0 -0.5 0.5 0",
                     "2e7 0.5 0 0 -0.5 0 -0.5 0.5",
                     "3e7 0.5 0 0 -0.5 0 -0.5 0.5 0"])
    with pytest.raises(SimulationError):
        channel.read_sdd(path, points=3, step=1e7)


def test_truncated_ac_result_fails(tmp_path):
    path = tmp_path / "sdd.txt"
    write_sdd(path, [f"{k * 1e7:e} 0.5 0 0 -0.5 0 -0.5 0.5 0" for k in (1, 2)])
    with pytest.raises(SimulationError, match="sweep"):
        channel.read_sdd(path, points=3, step=1e7)


def test_loss_plot(ladder, tmp_path):
    path = tmp_path / "loss.png"
    channel.plot_loss(ladder, path)
    assert 0 < path.stat().st_size < 100_000


def test_channel_at_dc_is_the_routes_resistance():
    """channel_dc, which the decks take at DC, against the route's rdc times length."""
    text = channel.CHANNEL_DECK.read_text()
    body = text[text.index(".subckt channel_dc "):text.index(".ends channel_dc")]
    params = channel.read_params(channel.CHANNEL_DECK)
    resistors = [line.split() for line in body.splitlines()[1:] if line.startswith("R")]
    assert [words[1:3] for words in resistors] == [["inp", "outp"], ["inn", "outn"]]
    route = channel.read_route()
    expected = sum(section.rdc * section.length for section in route.sections)
    for words in resistors:
        expression = " ".join(words[3:]).strip("{}")
        value = eval(expression, {"__builtins__": {}}, dict(params))
        assert value == pytest.approx(expected, rel=1e-12)
