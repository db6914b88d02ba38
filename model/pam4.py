# ==============================================================================
# pam4.py  PAM4 symbols, level map and FFE of the slice
# ==============================================================================

import numpy as np

CODE_MAX      = 31
CELL_WEIGHTS  = (16, 8, 4, 2, 1)
LEVEL_CODES   = (0, 10, 20, 30)
TAP_MIN       = -32
TAP_MAX       = 31
TAP_SUM       = 31

# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------


def _integer(name, value, minimum=None):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if minimum is not None and value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def check_levels(levels):
    symbols = np.asarray(levels)
    if symbols.ndim != 1 or symbols.size == 0:
        raise ValueError("levels must be a non-empty 1-D sequence")
    if not np.issubdtype(symbols.dtype, np.number):
        raise ValueError(f"levels must be integers 0..3, got {symbols.dtype} data")
    if not np.issubdtype(symbols.dtype, np.integer):
        if not np.isfinite(symbols).all() or (symbols != np.round(symbols)).any():
            raise ValueError("levels must be integers 0..3")
    if ((symbols < 0) | (symbols > 3)).any():
        raise ValueError("levels must be integers 0..3")
    return symbols.astype(np.uint8)


def _codes(codes):
    values = np.asarray(codes)
    if values.size == 0:
        raise ValueError("no codes given")
    if not np.issubdtype(values.dtype, np.number):
        raise ValueError(f"codes must be integers 0..{CODE_MAX}, got {values.dtype} data")
    if not np.issubdtype(values.dtype, np.integer):
        if not np.isfinite(values).all() or (values != np.round(values)).any():
            raise ValueError(f"codes must be integers 0..{CODE_MAX}")
    if ((values < 0) | (values > CODE_MAX)).any():
        raise ValueError(f"codes must be integers 0..{CODE_MAX}")
    return values.astype(np.int64)


# ------------------------------------------------------------------------------
# PRBS generators
# ------------------------------------------------------------------------------


def _prbs(n, seed, order, tap):
    """Fibonacci LFSR for x^order + x^tap + 1.

    The seed holds stages 1..order in bits 0..order-1. Every step feeds
    stage order XOR stage tap into stage 1, and that bit is the output.
    """
    n = _integer("bit count", n, 0)
    seed = _integer("seed", seed)
    mask = (1 << order) - 1
    if not 0 < seed <= mask:
        raise ValueError(f"seed must be 1..{mask:#x} for PRBS{order}, got {seed:#x}")

    state = seed
    bits = np.empty(n, dtype=np.uint8)
    for index in range(n):
        feedback = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | feedback) & mask
        bits[index] = feedback
    return bits


def prbs7(n, seed=0x7F):
    """PRBS7 bits, x^7 + x^6 + 1, period 127."""
    return _prbs(n, seed, 7, 6)


def prbs15(n, seed=0x7FFF):
    """PRBS15 bits, x^15 + x^14 + 1, period 32767."""
    return _prbs(n, seed, 15, 14)


# ------------------------------------------------------------------------------
# Gray map
# ------------------------------------------------------------------------------


def gray_encode(bit_pairs):
    """Levels 0..3 from bit pairs, MSB first: 00, 01, 11, 10 give 0, 1, 2, 3."""
    bits = np.asarray(bit_pairs)
    if bits.size == 0 or bits.size % 2:
        raise ValueError(f"Gray encode needs a non-empty even number of bits, got {bits.size}")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("Gray encode accepts only bits 0 and 1")
    pairs = bits.reshape(-1, 2).astype(np.uint8)
    msb, lsb = pairs[:, 0], pairs[:, 1]
    return (2 * msb + (msb ^ lsb)).astype(np.uint8)


def gray_decode(levels):
    """Bit pairs, shape (n, 2) with the MSB in column 0, from levels 0..3."""
    symbols = check_levels(levels)
    msb = symbols >> 1
    lsb = msb ^ (symbols & 1)
    return np.stack([msb, lsb], axis=1).astype(np.uint8)


def prbs7_symbols(count=127):
    """PAM4 levels from the PRBS7 bit stream, two bits a symbol.

    127 symbols take 254 bits, two periods of the bit sequence, so every
    7-bit pattern is sent and the symbol stream itself repeats every 127.
    """
    count = _integer("symbol count", count, 1)
    return gray_encode(prbs7(2 * count))


# ------------------------------------------------------------------------------
# Level map and FFE
# ------------------------------------------------------------------------------


def _tap(name, value):
    value = _integer(f"{name} tap", value)
    if not TAP_MIN <= value <= TAP_MAX:
        raise ValueError(f"{name} tap {value} is outside the 6-bit range {TAP_MIN}..{TAP_MAX}")
    return value


def ffe_codes(levels, level_codes=LEVEL_CODES, pre=0, main=31, post=0, wrap=True):
    """DAC codes of a symbol stream after the level map and the three-tap FFE.

    With u = level_code - 15.5 the FFE output is

        y[n]    = (pre * u[n+1] + main * u[n] + post * u[n-1]) / 31
        code[n] = clip(round(y[n] + 15.5), 0, 31)

    with signed 6-bit taps and rounding half up. It is computed in integers
    as floor((s + 992) / 62), s = sum of tap * (2 * level_code - 31), so that
    the logic can match it bit for bit. Taps with |pre| + main + |post| = 31
    keep every code inside 0..31. With wrap the stream is taken as periodic
    (a PRBS7 symbol stream repeats every 127), otherwise the neighbours
    beyond either end are held at mid-scale (u = 0).
    """
    symbols = check_levels(levels)
    table = _codes(level_codes)
    if table.shape != (4,):
        raise ValueError(f"four level codes are needed, got shape {table.shape}")
    pre, main, post = _tap("pre", pre), _tap("main", main), _tap("post", post)

    # odd integers 2u
    twice_u = 2 * table[symbols] - CODE_MAX
    if wrap:
        following = np.roll(twice_u, -1)
        preceding = np.roll(twice_u, 1)
    else:
        following = np.append(twice_u[1:], 0)
        preceding = np.insert(twice_u[:-1], 0, 0)

    total = pre * following + main * twice_u + post * preceding
    return np.clip((total + 992) // 62, 0, CODE_MAX).astype(np.uint8)


def ffe_presets(pulse, samples_per_ui, cursor_index):
    """FFE taps that zero-force the first pre- and post-cursor of a pulse.

    The pulse is the far-end response to one UI, sampled samples_per_ui
    times a UI, with its main cursor at cursor_index. Returns integers
    (pre, main, post) with |pre| + main + |post| = 31. A pulse with positive
    ISI on both sides gives pre <= 0 and post <= 0.
    """
    samples = np.asarray(pulse, dtype=float)
    if samples.ndim != 1 or samples.size == 0:
        raise ValueError("pulse must be a non-empty 1-D array")
    if not np.isfinite(samples).all():
        raise ValueError("pulse contains NaN or infinite samples")
    samples_per_ui = _integer("samples_per_ui", samples_per_ui, 1)
    cursor_index = _integer("cursor_index", cursor_index)
    first, last = cursor_index - 2 * samples_per_ui, cursor_index + 2 * samples_per_ui
    if first < 0 or last >= samples.size:
        raise ValueError(
            f"pulse of {samples.size} samples lacks two UI either side of cursor {cursor_index}"
        )

    # cursors h[-2] .. h[2]
    h = {k: samples[cursor_index + k * samples_per_ui] for k in (-2, -1, 0, 1, 2)}
    if h[0] <= 0:
        raise ValueError(f"main cursor {h[0]:.4g} is not positive")

    # equalised cursors g[k] = pre h[k+1] + main h[k] + post h[k-1], main = 1
    matrix = np.array([[h[0], h[-2]],
                       [h[2], h[0]]])
    rhs = -np.array([h[-1], h[1]])
    try:
        pre_ratio, post_ratio = np.linalg.solve(matrix, rhs)
    except np.linalg.LinAlgError as error:
        raise ValueError("pulse cursors give a singular zero-forcing system") from error

    scale = TAP_SUM / (abs(pre_ratio) + 1.0 + abs(post_ratio))
    pre = int(np.floor(pre_ratio * scale + 0.5))
    post = int(np.floor(post_ratio * scale + 0.5))
    main = TAP_SUM - abs(pre) - abs(post)
    if main <= 0:
        raise ValueError(f"zero forcing leaves no main tap (pre {pre}, post {post})")
    return pre, main, post


# ------------------------------------------------------------------------------
# DAC cells and levels
# ------------------------------------------------------------------------------


def cell_bits(codes):
    """Bits of the five cells, shape (5, n), row 0 the weight-16 cell."""
    values = np.atleast_1d(_codes(codes))
    if values.ndim != 1:
        raise ValueError("codes must be a scalar or a 1-D sequence")
    return np.stack([(values // weight) & 1 for weight in CELL_WEIGHTS]).astype(np.uint8)


def code_level(c, i_lsb, r_th):
    """Differential level of code c, (2c - 31) * I_lsb * R_th, in volts."""
    codes = _codes(c)
    for name, value in (("i_lsb", i_lsb), ("r_th", r_th)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return (2 * codes - CODE_MAX) * i_lsb * r_th
