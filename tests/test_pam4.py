# ==============================================================================
# test_pam4.py  tests of the PAM4 symbols, level map and FFE
# ==============================================================================

import itertools

import numpy as np
import pytest

from model import pam4

# ------------------------------------------------------------------------------
# PRBS
# ------------------------------------------------------------------------------


def test_prbs7_first_bits_from_all_ones():
    # b[n] = b[n-6] ^ b[n-7] with b[-7..-1] = 1
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    assert pam4.prbs7(14).tolist() == expected


def test_prbs15_first_bits_from_all_ones():
    expected = [0] * 14 + [1] + [0] * 13 + [1]
    assert pam4.prbs15(29).tolist() == expected


@pytest.mark.parametrize(
    "generator, period, order, divisors",
    [
        (pam4.prbs7, 127, 7, [1]),
        (pam4.prbs15, 32767, 15, [1, 7, 31, 151, 217, 1057, 4681]),
    ],
)
def test_prbs_period(generator, period, order, divisors):
    bits = generator(2 * period)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits[:period], bits[period:])
    assert int(bits[:period].sum()) == 2 ** (order - 1)
    for divisor in divisors:
        assert not np.array_equal(bits[:period - divisor], bits[divisor:period])


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.5, None])
def test_prbs7_bad_seed(seed):
    with pytest.raises(ValueError, match="seed"):
        pam4.prbs7(10, seed=seed)


def test_prbs_bad_count():
    with pytest.raises(ValueError, match="bit count"):
        pam4.prbs15(-1)


# ------------------------------------------------------------------------------
# Gray map and symbols
# ------------------------------------------------------------------------------


def test_gray_map():
    assert pam4.gray_encode([[0, 0], [0, 1], [1, 1], [1, 0]]).tolist() == [0, 1, 2, 3]
    assert pam4.gray_decode([0, 1, 2, 3]).tolist() == [[0, 0], [0, 1], [1, 1], [1, 0]]


def test_gray_round_trip():
    bits = pam4.prbs15(1000)
    assert np.array_equal(pam4.gray_decode(pam4.gray_encode(bits)).ravel(), bits)


@pytest.mark.parametrize("bits", [[0, 1, 1], [0, 2], [], ["a", "b"]])
def test_gray_encode_garbled(bits):
    with pytest.raises(ValueError):
        pam4.gray_encode(bits)


@pytest.mark.parametrize("levels", [[0, 4], [-1], [1.5], [], [[0, 1]]])
def test_gray_decode_garbled(levels):
    with pytest.raises(ValueError, match="levels"):
        pam4.gray_decode(levels)


def test_prbs7_symbols():
    symbols = pam4.prbs7_symbols()
    assert symbols.size == 127

    # bits 00 00 00 10 00 00 11
    assert symbols[:7].tolist() == [0, 0, 0, 3, 0, 0, 2]

    # pairs of an m-sequence: 00 appears 31 times, the others 32
    assert np.bincount(symbols, minlength=4).tolist() == [31, 32, 32, 32]
    longer = pam4.prbs7_symbols(254)
    assert np.array_equal(longer[:127], longer[127:])


# ------------------------------------------------------------------------------
# Level map and FFE
# ------------------------------------------------------------------------------


def test_level_map_with_ffe_off():
    assert pam4.ffe_codes([0, 1, 2, 3, 2, 0]).tolist() == [0, 10, 20, 30, 20, 0]
    assert pam4.ffe_codes([3, 0], level_codes=(1, 11, 21, 31)).tolist() == [31, 1]


def test_ffe_saturating_taps():
    # s = sum of tap * (2c - 31), code = floor((s + 992) / 62), clipped
    levels = [0, 3, 0, 0, 3, 3, 1]
    open_ends = pam4.ffe_codes(levels, pre=-6, main=31, post=-12, wrap=False)
    assert open_ends.tolist() == [0, 31, 0, 3, 31, 25, 4]

    # first and last symbols see each other
    wrapped = pam4.ffe_codes(levels, pre=-6, main=31, post=-12)
    assert wrapped.tolist() == [0, 31, 0, 3, 31, 25, 7]

    # pre and post exchanged
    swapped = pam4.ffe_codes(levels, pre=-12, main=31, post=-6, wrap=False)
    assert swapped.tolist() == [0, 31, 3, 0, 27, 29, 7]


def test_normalised_taps_never_clip():
    level_codes = (0, 10, 20, 31)
    for pre, main, post in [(-4, 23, -4), (-9, 22, 0), (0, 19, -12), (-15, 1, -15)]:
        for pattern in itertools.product(range(4), repeat=3):
            code = pam4.ffe_codes(pattern, level_codes, pre, main, post, wrap=False)[1]
            u = np.array([level_codes[level] for level in pattern]) - 15.5
            y = (pre * u[2] + main * u[1] + post * u[0]) / 31
            assert 0 <= y + 15.5 <= 31
            assert code == np.floor(y + 16.0)


@pytest.mark.parametrize(
    "arguments",
    [
        {"pre": -33},
        {"post": 32},
        {"main": 31.0},
        {"level_codes": (0, 10, 20)},
        {"level_codes": (0, 10, 20, 32)},
        {"levels": [0, 4]},
        {"levels": [np.nan]},
    ],
)
def test_ffe_garbled(arguments):
    call = {"levels": [0, 1, 2, 3]} | arguments
    with pytest.raises(ValueError):
        pam4.ffe_codes(**call)


def _pulse(cursors, samples_per_ui=8, cursor_index=40):
    pulse = 0.01 * np.sin(np.arange(96) * 0.7)
    for offset, value in cursors.items():
        pulse[cursor_index + offset * samples_per_ui] = value
    return pulse


def test_ffe_presets_known_cursors():
    # pre = -0.10 m, post = -0.25 m, 1.35 m = 31
    pulse = _pulse({-2: 0.0, -1: 0.10, 0: 1.0, 1: 0.25, 2: 0.0})
    assert pam4.ffe_presets(pulse, 8, 40) == (-2, 23, -6)

    # negative post-cursor ISI needs a positive post tap
    pulse = _pulse({-2: 0.0, -1: 0.20, 0: 1.0, 1: -0.25, 2: 0.0})
    assert pam4.ffe_presets(pulse, 8, 40) == (-4, 22, 5)


def test_ffe_presets_zero_force():
    h = {-2: 0.03, -1: 0.15, 0: 0.8, 1: 0.35, 2: 0.12}
    pre, main, post = pam4.ffe_presets(_pulse(h), 8, 40)
    assert abs(pre) + main + abs(post) == 31
    g_before = pre * h[0] + main * h[-1] + post * h[-2]
    g_after = pre * h[2] + main * h[1] + post * h[0]

    # within a tenth of the ISI left with the FFE off
    assert abs(g_before) < 0.1 * 31 * h[-1]
    assert abs(g_after) < 0.1 * 31 * h[1]


@pytest.mark.parametrize(
    "pulse, cursor_index",
    [
        (_pulse({0: np.nan}), 40),
        (_pulse({0: 1.0}), 10),
        (_pulse({0: 1.0}), 90),
        (-_pulse({0: 1.0}), 40),
        ([], 0),
    ],
)
def test_ffe_presets_garbled(pulse, cursor_index):
    with pytest.raises(ValueError):
        pam4.ffe_presets(pulse, 8, cursor_index)


# ------------------------------------------------------------------------------
# DAC cells and levels
# ------------------------------------------------------------------------------


def test_cell_bits():
    assert pam4.cell_bits(21).ravel().tolist() == [1, 0, 1, 0, 1]
    bits = pam4.cell_bits([16, 1, 31, 0])
    assert bits.shape == (5, 4)
    assert bits[:, 0].tolist() == [1, 0, 0, 0, 0]
    assert bits[:, 1].tolist() == [0, 0, 0, 0, 1]
    assert bits[:, 2].tolist() == [1, 1, 1, 1, 1]
    assert bits[:, 3].tolist() == [0, 0, 0, 0, 0]


@pytest.mark.parametrize("codes", [32, -1, [3.5], [np.nan], []])
def test_cell_bits_garbled(codes):
    with pytest.raises(ValueError, match="code"):
        pam4.cell_bits(codes)


def test_code_level():
    i_lsb = 8e-3 / 31
    assert pam4.code_level(31, i_lsb, 25.0) == pytest.approx(0.200)
    assert pam4.code_level(0, i_lsb, 25.0) == pytest.approx(-0.200)
    assert pam4.code_level(16, i_lsb, 25.0) == pytest.approx(6.452e-3, rel=1e-3)
    with pytest.raises(ValueError):
        pam4.code_level(10, i_lsb, float("nan"))
