# ==============================================================================
# logic_harness.py  cocotb drivers of the transmitter logic and its plant
# ==============================================================================

from dataclasses import dataclass, field

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model import plant as plant_model

LOAD_PERIOD_PS = 640
WORD_PERIOD_PS = 1280

# Register addresses
CONTROL           = 0
FFE               = 1
FFE_PRESET        = 2
LEVEL_CODE        = 3
RETIMER_PHASE     = 4
STATUS            = 5
PHASE_MARGIN      = 6
READBACK_WINDOW   = 7
BIAS_TAP          = 8
FULL_SCALE_WINDOW = 9
TIMEOUT           = 10
TRIM_TIMEOUT      = 11
TRAIN_RESULT      = 12
FULL_SCALE        = 13
RATIO             = 14
FULL_SCALE_CODE   = 15
SWING_TARGET      = 16
SWING_TIMEOUT     = 17
SWING_STEP        = 18

# Status bits
BIAS_SETTLED  = 1 << 0
BIAS_TIMEOUT  = 1 << 1
PHASE_TRAINED = 1 << 2
PHASE_FAILED  = 1 << 3
TRIM_DONE     = 1 << 4
TRIM_RANGE    = 1 << 5
TRIM_LOW      = 1 << 6
TRIM_TIMEOUT  = 1 << 7
SWING_SET     = 1 << 8
SWING_FLAG    = 1 << 9

# CONTROL read bits
BUSY          = 1 << 4
TABLE_PENDING = 1 << 5

SOURCES = {"data": 0, "prbs7": 1, "prbs15": 2}
SEQUENCE_LIMIT = 20000
TABLE_LIMIT    = 400


# ------------------------------------------------------------------------------
# Field packing
# ------------------------------------------------------------------------------

def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def pack_taps(pre, main, post):
    return (pre & 63) | (main & 63) << 8 | (post & 63) << 16


def unpack_taps(word):
    return signed(word, 6), signed(word >> 8, 6), signed(word >> 16, 6)


def pack_codes(codes):
    return sum((c & 31) << (8 * i) for i, c in enumerate(codes))


def unpack_codes(word):
    return tuple(word >> (8 * i) & 31 for i in range(4))


def pack_bytes(values):
    return sum((v & 255) << (8 * i) for i, v in enumerate(values))


def pack_windows(windows):
    return sum((w & 3) << (2 * i) for i, w in enumerate(windows))


def unpack_windows(word):
    return [(word >> (2 * i)) & 3 for i in range(4)]


def value(handle):
    resolved = handle.value
    try:
        return resolved.to_unsigned() if hasattr(resolved, "to_unsigned") else int(resolved)
    except ValueError:
        raise AssertionError(f"{handle._name} is unknown: {resolved}") from None


# ------------------------------------------------------------------------------
# Clocks, reset and registers
# ------------------------------------------------------------------------------

_tasks = []


def spawn(coroutine):
    """Start a task that the next reset stops."""
    task = cocotb.start_soon(coroutine)
    _tasks.append(task)
    return task


async def start(dut):
    """Clocks running, inputs idle, reset released on a falling edge."""
    while _tasks:
        task = _tasks.pop()
        if not task.done():
            task.cancel()
    await Timer(1, unit="ps")
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    dut.word.value = 0
    dut.rb.value = 0
    dut.decision.value = 0
    # the bank clocks are ld0 and ld180 as the divider gives them
    spawn(Clock(dut.load_clk, LOAD_PERIOD_PS, unit="ps").start())
    spawn(Clock(dut.bank_ck0, LOAD_PERIOD_PS, unit="ps").start())
    spawn(Clock(dut.bank_ck180, LOAD_PERIOD_PS, unit="ps").start(start_high=False))
    spawn(Clock(dut.word_clk, WORD_PERIOD_PS, unit="ps").start())
    for _ in range(4):
        await FallingEdge(dut.load_clk)
    dut.rst_n.value = 1
    # the logic leaves reset two load edges after rst_n
    for _ in range(3):
        await FallingEdge(dut.load_clk)


async def write(dut, address, data):
    """The bus is taken into flops, so the register holds the data one edge later."""
    await FallingEdge(dut.load_clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data & 0xFFFFFFFF
    dut.reg_we.value = 1
    await FallingEdge(dut.load_clk)
    dut.reg_we.value = 0
    await FallingEdge(dut.load_clk)


async def read(dut, address):
    """Read data returns two load edges after the address."""
    await FallingEdge(dut.load_clk)
    dut.reg_addr.value = address
    await FallingEdge(dut.load_clk)
    await FallingEdge(dut.load_clk)
    return value(dut.reg_rdata)


async def cycles(dut, count):
    for _ in range(count):
        await FallingEdge(dut.load_clk)


async def table_loaded(dut, limit=TABLE_LIMIT):
    """Wait until the FFE table is rebuilt and copied on a word edge."""
    for _ in range(limit):
        if not await read(dut, CONTROL) & TABLE_PENDING:
            await cycles(dut, 2)
            return
    raise AssertionError(f"FFE table still pending after {limit} load periods")


# ------------------------------------------------------------------------------
# Launch recorder
# ------------------------------------------------------------------------------

@dataclass
class Record:
    vectors: list = field(default_factory=list)
    phases: list = field(default_factory=list)


async def record(dut, log, periods):
    """Launch vector and s of each load period, complete after the falling edge."""
    for _ in range(periods):
        await FallingEdge(dut.load_clk)
        await ReadOnly()
        log.vectors.append(value(dut.launch))
        log.phases.append(value(dut.s))


def emitted_codes(log):
    """Codes in symbol order, the window shift undone, from recorded vectors."""
    codes = {}
    for period, (vector, phase) in enumerate(zip(log.vectors, log.phases)):
        for window in range(4):
            for stream in range(4):
                group = 4 * period + window - plant_model.window_shift(stream, phase)
                codes[4 * group + stream] = plant_model.code_of_vector(vector, window, stream)
    first, last = min(codes) + 4, max(codes) - 4
    return [codes[i] for i in range(first, last + 1)]


# ------------------------------------------------------------------------------
# Plant driver
# ------------------------------------------------------------------------------

@dataclass
class Trace:
    decisions: list = field(default_factory=list)     # (period, code, outp, tap, swap, decision)
    readback: list = field(default_factory=list)      # (period, s, rb)
    full_scale: list = field(default_factory=list)    # (period, fs) at every change
    marked: int = 0
    errors: list = field(default_factory=list)


async def drive_plant(dut, slice_plant, trace):
    """Comparator decisions and readback for every load period, from the launch bits.

    The plant's full-scale code follows the fs port, and a decision taken
    before vbn has settled from a change of it is an error, except in the
    bias check.
    """
    history = []
    period = 0
    changed = None
    check_tap = plant_model.bias_tap(slice_plant.params)
    in_bias = True
    while True:
        await FallingEdge(dut.load_clk)
        await ReadOnly()
        vector = value(dut.launch)
        phase = value(dut.s)
        clocked = value(dut.comp_clock)
        enabled = value(dut.comp_en)
        tap, swap, outp = value(dut.tap), value(dut.swap), value(dut.sense_sel)
        history.append(vector)
        del history[:-8]

        full_scale = value(dut.fs)
        if not trace.full_scale or full_scale != trace.full_scale[-1][1]:
            if trace.full_scale:
                changed = period
            trace.full_scale.append((period, full_scale))
            slice_plant.full_scale_code = full_scale

        codes = {plant_model.code_of_vector(vector, w, k) for w in range(4) for k in range(4)}
        if codes and max(codes) == 1 and len(codes) == 2:
            trace.marked += 1

        decision = None
        if clocked:
            held = {plant_model.code_of_vector(v, w, k)
                    for v in history[-4:] for w in range(4) for k in range(4)}
            # The bias check's change to fs 31 comes with the enable, while the
            # bias starts up, and its decisions repeat until it passes, so they
            # are exempt from the settle. The check reads outn at code 31 on
            # its own tap, and every later step opens with another reading.
            in_bias = (in_bias and held == {plant_model.BIAS_POINT[0]}
                       and outp == plant_model.BIAS_POINT[1] and tap == check_tap
                       and full_scale == plant_model.BIAS_FULL_SCALE_CODE)
            if not enabled:
                trace.errors.append(f"period {period}: comparator clocked while isolated")
            elif len(history) < 4 or len(held) != 1:
                trace.errors.append(f"period {period}: comparison on a moving code {sorted(held)}")
            elif (not in_bias and changed is not None
                  and period - changed < plant_model.FULL_SCALE_SETTLE_PERIODS):
                trace.errors.append(f"period {period}: comparison {period - changed} periods "
                                    f"after the full-scale code changed")
            else:
                code = held.pop()
                node = slice_plant.level(code, bool(outp), period)
                decision = slice_plant.decide(node, tap, bool(swap))
                trace.decisions.append((period, code, outp, tap, swap, int(decision)))
        bits = slice_plant.readback(history, phase)
        trace.readback.append((period, phase, bits))

        await Timer(1, unit="ps")
        dut.rb.value = bits
        if decision is not None:
            dut.decision.value = int(decision)
        period += 1


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

async def configure(dut, params, margins=None, window_vppd=None):
    """Registers that the model gives the logic for one corner.

    readback_window keeps its reset value, the windows that the clock-path
    runs read at every corner, because the logic cannot know its corner.
    """
    margins = plant_model.phase_margins(params) if margins is None else margins
    window = plant_model.full_scale_window(params, *(window_vppd or ()))
    await write(dut, PHASE_MARGIN, pack_bytes(margins))
    await write(dut, BIAS_TAP, plant_model.bias_tap(params))
    await write(dut, FULL_SCALE_WINDOW, window[0] | window[1] << 16)


async def run_sequence(dut, limit=SEQUENCE_LIMIT):
    """Start the sequencer and wait until it is idle again. Returns the periods taken."""
    await write(dut, CONTROL, 1 | 1 << 3)
    for periods in range(limit):
        await FallingEdge(dut.load_clk)
        if not await read(dut, CONTROL) & BUSY:
            return periods
    raise AssertionError(f"sequencer still busy after {limit} load periods")


async def results(dut):
    ratio = await read(dut, RATIO)
    swing = await read(dut, SWING_STEP)
    return {
        "status": await read(dut, STATUS),
        "full_scale_code": await read(dut, FULL_SCALE_CODE),
        "fs": value(dut.fs),
        "swing": (signed(swing, 11), signed(swing >> 16, 11)),
        "phase": await read(dut, RETIMER_PHASE),
        "pass_mask": await read(dut, TRAIN_RESULT),
        "codes": unpack_codes(await read(dut, LEVEL_CODE)),
        "full_scale": signed(await read(dut, FULL_SCALE), 32),
        "ratio": (signed(ratio, 18), signed(ratio >> 18, 14)),
    }
