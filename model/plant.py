# ==============================================================================
# plant.py  the slice as the logic sees it
# ==============================================================================

import json
from pathlib import Path

import numpy as np

from model import fullscale, rlm

ROOT = Path(__file__).resolve().parents[1]
PARAMS_DIR = ROOT / "model" / "params"

CODE_MAX = 31
CELL_WEIGHTS = (16, 8, 4, 2, 1)
TAPS = 256
BIAS_FRACTION = 0.85
READBACK_CELL = 4
READBACK_LATENCY = 3

# Trim points in the order of the logic: (code, side), side 1 = outp
TRIM_POINTS = tuple(
    [(c, 1) for c in rlm.CANDIDATES[0] + rlm.CANDIDATES[1]]
    + [(c, 0) for c in rlm.CANDIDATES[2] + rlm.CANDIDATES[3]]
    + [(15, 1), (15, 0)]
)
REFERENCE_POINTS = (18, 19)
LOWEST_POINT, TOP_POINT = 0, 17
FULL_SCALE_WINDOW_VPPD = (0.30, 0.55)

# Bias check, swing readings as (code, side), and the settle after a full-scale code change
BIAS_POINT = (31, 0)
BIAS_FULL_SCALE_CODE = fullscale.CODE_MAX
SWING_POINTS = ((fullscale.LOW_CODE, 0), (fullscale.HIGH_CODE, 0))
SWING_TARGET = 2 * fullscale.TARGET_STEPS
FULL_SCALE_SETTLE_PERIODS = 256


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def _number(source, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise ValueError(f"{source}: {name} must be a finite number, got {value!r}")
    return float(value)


def _numbers(source, name, values, count):
    if not isinstance(values, list) or len(values) != count:
        raise ValueError(f"{source}: {name} must be a list of {count} numbers")
    return [_number(source, f"{name}[{i}]", v) for i, v in enumerate(values)]


def check_params(params, source="parameters"):
    """Checked copy of a model parameter dictionary, with the keys the logic reads."""
    if not isinstance(params, dict):
        raise ValueError(f"{source}: not a JSON object")
    for key in ("corner", "vdd", "x_v", "iref_nominal_a", "full_scale_code", "levels_v",
                "ladder", "comparator_offset_v", "rank1"):
        if key not in params:
            raise ValueError(f"{source}: key {key!r} is missing")

    checked = dict(params)
    checked["vdd"] = _number(source, "vdd", params["vdd"])
    checked["x_v"] = _number(source, "x_v", params["x_v"])
    checked["comparator_offset_v"] = _number(source, "comparator_offset_v",
                                             params["comparator_offset_v"])
    try:
        code = fullscale.check_code(params["full_scale_code"], "full_scale_code")
    except ValueError as error:
        raise ValueError(f"{source}: {error}") from None
    checked["full_scale_code"] = code
    if "full_scale_steps" in params:
        checked["full_scale_steps"] = check_full_scale_steps(params["full_scale_steps"], code, source)
    if "swing_readings_v" in params:
        checked["swing_readings_v"] = check_swing_readings(params["swing_readings_v"], source)

    levels = params["levels_v"]
    if not isinstance(levels, dict) or set(levels) != {"padp", "padn"}:
        raise ValueError(f"{source}: levels_v must hold exactly padp and padn")
    checked["levels_v"] = {side: _numbers(source, f"levels_v.{side}", levels[side], 32)
                           for side in ("padp", "padn")}

    ladder = params["ladder"]
    if not isinstance(ladder, dict) or not {"bottom_v", "top_v", "taps"} <= set(ladder):
        raise ValueError(f"{source}: ladder must hold bottom_v, top_v and taps")
    if ladder["taps"] != TAPS:
        raise ValueError(f"{source}: ladder has {ladder['taps']!r} taps, the logic drives {TAPS}")
    bottom = _number(source, "ladder.bottom_v", ladder["bottom_v"])
    top = _number(source, "ladder.top_v", ladder["top_v"])
    if not 0 <= bottom < top:
        raise ValueError(f"{source}: ladder bottom {bottom} V must lie below its top {top} V")
    checked["ladder"] = {"bottom_v": bottom, "top_v": top, "taps": TAPS}

    rank1 = params["rank1"]
    if (not isinstance(rank1, dict)
            or not {"offset_ps", "half_window_ps", "setup_ps"} <= set(rank1)):
        raise ValueError(f"{source}: rank1 must hold offset_ps, half_window_ps and setup_ps")
    offsets = rank1["offset_ps"]
    if not isinstance(offsets, list) or len(offsets) != 4:
        raise ValueError(f"{source}: rank1.offset_ps must hold four phases")
    checked["rank1"] = {
        "offset_ps": [_numbers(source, f"rank1.offset_ps[{s}]", row, 4)
                      for s, row in enumerate(offsets)],
        "half_window_ps": _numbers(source, "rank1.half_window_ps", rank1["half_window_ps"], 4),
        "setup_ps": _number(source, "rank1.setup_ps", rank1["setup_ps"]),
    }
    if not 0 <= checked["rank1"]["setup_ps"] < min(checked["rank1"]["half_window_ps"]):
        raise ValueError(f"{source}: rank1.setup_ps must lie from 0 to the half window")

    # The window that the capture reads at each phase and the phases that
    # pass, from the clock-path run's readback at the same corner. No
    # default: a window assumed is how training came to expect window 0
    # where the transistors read window 1.
    if "readback_window" not in params:
        raise ValueError(f"{source}: key 'readback_window' is missing")
    window = params["readback_window"]
    if (not isinstance(window, list) or len(window) != 4
            or any(isinstance(w, bool) or w not in (0, 1, 2, 3) for w in window)):
        raise ValueError(f"{source}: readback_window must be four windows 0..3")
    checked["readback_window"] = [int(w) for w in window]
    if "readback_pass_mask" not in params:
        raise ValueError(f"{source}: key 'readback_pass_mask' is missing")
    mask = params["readback_pass_mask"]
    if isinstance(mask, bool) or not isinstance(mask, int) or not 0 <= mask <= 15:
        raise ValueError(f"{source}: readback_pass_mask must be a 4-bit mask")
    checked["readback_pass_mask"] = mask
    return checked


def _code_rows(rows, key, shape, source):
    """Rows [full-scale code, number, ...] of a parameter, each code once, by code."""
    if not isinstance(rows, list) or not rows:
        raise ValueError(f"{source}: {key} must list {shape} rows")
    checked = []
    for index, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != len(shape.split(",")):
            raise ValueError(f"{source}: {key}[{index}] must be {shape}")
        try:
            code = fullscale.check_code(row[0], f"{key}[{index}] code")
        except ValueError as error:
            raise ValueError(f"{source}: {error}") from None
        checked.append([code, *(_number(source, f"{key}[{index}]", value) for value in row[1:])])
    codes = [row[0] for row in checked]
    if len(set(codes)) != len(codes):
        raise ValueError(f"{source}: {key} names a code twice")
    return sorted(checked)


def check_swing_readings(rows, source="parameters"):
    """Transistor readings [[full-scale code, outn at 15, outn at 31], ...], by code."""
    checked = _code_rows(rows, "swing_readings_v", "[code, outn15, outn31]", source)
    for code, low, high in checked:
        if not high < low:
            raise ValueError(f"{source}: swing_readings_v at code {code}: outn does not fall "
                             "from 15 to 31")
    return checked


def check_full_scale_steps(points, code, source="parameters"):
    """Measured outn steps [[full-scale code, step], ...], the file's own code among them.

    A single point, when the swing step read only the reset code, leaves the
    plant on the ideal (35 + code)/50.
    """
    checked = _code_rows(points, "full_scale_steps", "[code, step]", source)
    for point_code, step in checked:
        if step <= 0:
            raise ValueError(f"{source}: full_scale_steps at code {point_code}: step must be positive")
    if code not in [point[0] for point in checked]:
        raise ValueError(f"{source}: full_scale_steps must include the levels' own code {code}")
    return checked


def load_params(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"model parameter file {path} is missing")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not valid JSON ({error})") from None
    return check_params(params, str(path))


def corner_params(corner):
    return load_params(PARAMS_DIR / f"{corner}.json")


# ------------------------------------------------------------------------------
# Phase training
# ------------------------------------------------------------------------------

def window_slip(offset, half_window, setup=0.0):
    """-1 reads the window before, +1 the window after, 0 a legal sample.

    A negative offset lies towards the edge where the window's data arrive.
    A sample less than rank 1's setup time after that edge takes the window
    before, as s = 1 does at slow on transistors.
    """
    if offset <= setup - half_window:
        return -1
    if offset >= half_window:
        return 1
    return 0


def sample_slip(rank1, phase, stream):
    return window_slip(rank1["offset_ps"][phase][stream], rank1["half_window_ps"][stream],
                       rank1["setup_ps"])


def window_shift(stream, phase):
    """Windows by which the logic delays stream k at retimer phase s."""
    return int(stream > phase)


def pass_mask(params):
    """Bit s set when every stream samples its own window at phase s."""
    rank1 = params["rank1"]
    mask = 0
    for s in range(4):
        if all(sample_slip(rank1, s, k) == 0 for k in range(4)):
            mask |= 1 << s
    return mask


def phase_margins(params):
    """Distance in ps of each phase's worst sample from a window edge, clipped to 0..255."""
    rank1 = params["rank1"]
    margins = []
    for s in range(4):
        # to the arriving edge less the setup time, and to the leaving edge
        worst = min(min(rank1["half_window_ps"][k] + rank1["offset_ps"][s][k] - rank1["setup_ps"],
                        rank1["half_window_ps"][k] - rank1["offset_ps"][s][k])
                    for k in range(4))
        margins.append(int(np.clip(np.floor(worst), 0, 255)))
    return margins


def choose_phase(mask, margins):
    """Phase the logic keeps from a pass mask, or None when nothing passes.

    Three passing phases keep the middle one. Of two, or of the middle two
    of four, the larger margin wins and a tie goes to the later phase.
    """
    if not isinstance(mask, int) or not 0 <= mask <= 15:
        raise ValueError(f"pass mask must be 0..15, got {mask!r}")
    passing = [s for s in range(4) if mask >> s & 1]
    if not passing:
        return None
    if len(passing) == 1:
        return passing[0]
    if len(passing) == 3:
        missing = ({0, 1, 2, 3} - set(passing)).pop()
        return (missing + 2) % 4
    if len(passing) == 4:
        first, second = 1, 2
    elif passing == [0, 3]:
        first, second = 3, 0
    else:
        first, second = passing
    return second if margins[second] >= margins[first] else first


# ------------------------------------------------------------------------------
# Ladder and bias check
# ------------------------------------------------------------------------------

def tap_voltage(params, tap):
    ladder = params["ladder"]
    return ladder["bottom_v"] + tap * (ladder["top_v"] - ladder["bottom_v"]) / (TAPS - 1)


def tap_step(params):
    ladder = params["ladder"]
    return (ladder["top_v"] - ladder["bottom_v"]) / (TAPS - 1)


def decide(params, node, tap, swap):
    """Comparator decision with the DAC node on inp and the tap on inn."""
    offset = params["comparator_offset_v"]
    threshold = tap_voltage(params, tap)
    if swap:
        return threshold - node + offset > 0
    return node - threshold + offset > 0


def bisect(params, node, swap):
    """Taps the logic counts below the node in one polarity."""
    low, high = 0, TAPS
    for _ in range(9):
        if low < high:
            middle = (low + high) // 2
            decision = decide(params, node, middle, swap)
            above = (not decision) if swap else decision
            if above:
                low = middle + 1
            else:
                high = middle
    return low


def point_counts(params, node):
    """Counts of both polarities at one node voltage, as the logic takes a point."""
    return [bisect(params, node, swap) for swap in (False, True)]


def bias_tap(params):
    """Tap nearest 0.85 VDD."""
    target = BIAS_FRACTION * params["vdd"]
    tap = round((target - params["ladder"]["bottom_v"]) / tap_step(params))
    if not 0 <= tap < TAPS:
        raise ValueError(f"0.85 VDD ({target:.3f} V) lies outside the ladder")
    return tap


def full_scale_window(params, window_vppd=FULL_SCALE_WINDOW_VPPD):
    """Full-scale limits in the logic's units, twice the differential level in taps."""
    return tuple(int(round(2 * v / tap_step(params))) for v in window_vppd)


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

def swing_register(measured):
    """First and last swing readings as the swing_step register holds them.

    A step that ended on its first reading leaves the last one at 0.
    """
    return (measured[0], measured[-1] if len(measured) > 1 else 0)


def code_of_vector(vector, window, stream):
    code = 0
    for column, weight in enumerate(CELL_WEIGHTS):
        code += weight * (vector >> (16 * column + 4 * stream + window) & 1)
    return code


class Plant:
    """Static levels, ladder, comparator and rank-1 readback of one corner.

    iref_factor scales every pad's current, and so does the bias's
    full-scale code, relative to the code at which the parameter file's
    levels were taken. A level moves to x_v + f * (level - x_v). The code
    starts at the file's own, and the cocotb harness drives it from the
    logic's fs port. The bias holds no current for its first bias_delay
    load periods.
    """

    def __init__(self, params, iref_factor=1.0, bias_delay=200,
                 readback_latency=READBACK_LATENCY, full_scale_code=None):
        self.params = check_params(params)
        self.swing_readings = {code: (low, high)
                               for code, low, high in self.params.get("swing_readings_v", [])}
        self.iref_factor = float(iref_factor)
        self.bias_delay = int(bias_delay)
        self.readback_latency = int(readback_latency)
        if full_scale_code is None:
            full_scale_code = self.params["full_scale_code"]
        self.full_scale_code = fullscale.check_code(full_scale_code, "full_scale_code")

    def current_factor(self, full_scale_code=None):
        """Pad current over the current at which the levels were taken.

        Where the file holds measured outn steps at two or more full-scale
        codes, the current follows the straight lines through them, and the
        end lines beyond, because the bias's step is 82 to 90% of the ideal
        2% a code. Otherwise it follows the ideal (35 + code)/50.
        """
        code = self.full_scale_code if full_scale_code is None else full_scale_code
        return self.iref_factor * self.full_scale_gain(code) / self.full_scale_gain(
            self.params["full_scale_code"])

    def full_scale_gain(self, code):
        code = fullscale.check_code(code, "full_scale_code")
        points = self.params.get("full_scale_steps")
        if points is None or len(points) < 2:
            return fullscale.gain(code)
        codes = [point[0] for point in points]
        steps = [point[1] for point in points]
        index = min(max(int(np.searchsorted(codes, code)), 1), len(codes) - 1)
        (low_code, low_step), (high_code, high_step) = points[index - 1], points[index]
        return low_step + (code - low_code) * (high_step - low_step) / (high_code - low_code)

    def level(self, code, outp, period=None, full_scale_code=None):
        """DAC-node level of one side at a code, in volts.

        outn at codes 15 and 31 at a full-scale code that the model bench's
        swing step read is that reading, so that the logic's step on the
        model counts what the transistors gave and ends where the bench did.
        """
        params = self.params
        side = "padp" if outp else "padn"
        full_scale = self.full_scale_code if full_scale_code is None else full_scale_code
        x = params["x_v"]
        if period is not None and period < self.bias_delay:
            return x
        swing_codes = [point for point, _ in SWING_POINTS]
        if not outp and code in swing_codes and full_scale in self.swing_readings:
            read = self.swing_readings[full_scale][swing_codes.index(code)]
            return x + self.iref_factor * (read - x)
        factor = self.current_factor(full_scale)
        return x + factor * (params["levels_v"][side][code] - x)

    def decide(self, node, tap, swap):
        return decide(self.params, node, tap, swap)

    def readback(self, history, phase):
        """rb[3:0] from launch vectors, oldest first, at retimer phase s.

        Rank 1 of stream k reads window w(s) of the vector readback_latency
        periods back, or a neighbouring window when its sample lies outside
        its own.
        """
        rank1 = self.params["rank1"]
        window = self.params["readback_window"][phase]
        index = len(history) - 1 - self.readback_latency
        if index < 1:
            return 0
        bits = 0
        for k in range(4):
            slip = sample_slip(rank1, phase, k)
            period, position = divmod(window + slip, 4)
            vector = history[index + period]
            bits |= (vector >> (16 * READBACK_CELL + 4 * k + position) & 1) << k
        return bits

    # reference of the trim ------------------------------------------------------

    def point_sum(self, code, outp, full_scale_code=None):
        """Sum of both polarities' counts at one point, and whether both lie inside the ladder."""
        counts = point_counts(self.params, self.level(code, outp, full_scale_code=full_scale_code))
        return sum(counts), all(0 < c < TAPS for c in counts)

    def trim_sums(self, full_scale_code=None):
        """Sums of both polarities at every trim point, as the logic stores them."""
        sums, in_range = [], True
        for code, outp in TRIM_POINTS:
            total, inside = self.point_sum(code, outp, full_scale_code)
            in_range &= inside
            sums.append(total)
        return sums, in_range

    def expected_bias(self):
        """Whether the settled bias passes, outn below the check tap in both polarities."""
        code, outp = BIAS_POINT
        node = self.level(code, bool(outp), full_scale_code=BIAS_FULL_SCALE_CODE)
        tap = bias_tap(self.params)
        return not self.decide(node, tap, False) and self.decide(node, tap, True)

    def swing_measured(self, full_scale_code):
        """outn at code 15 less outn at code 31, in the logic's sums of two polarities."""
        (low, _), (high, _) = (self.point_sum(code, outp, full_scale_code)
                               for code, outp in SWING_POINTS)
        return low - high

    def expected_swing(self, start=fullscale.RESET, target=SWING_TARGET):
        """Full-scale code, flags and measured steps the swing step must report."""
        return fullscale.swing_step(self.swing_measured, start, target)

    def expected_trim(self, window=None, full_scale_code=None):
        """Codes, ratio, full scale and flags the logic must report."""
        sums, in_range = self.trim_sums(full_scale_code)
        reference = sums[REFERENCE_POINTS[0]] + sums[REFERENCE_POINTS[1]]
        measured = {}
        for (code, outp), total in zip(TRIM_POINTS, sums):
            if code == 15:
                continue
            measured[code] = 2 * total - reference if outp else reference - 2 * total
        span = measured[31] - measured[0]
        window = window or full_scale_window(self.params)
        try:
            codes, ratio = rlm.best_codes(measured)
        except ValueError:
            codes, ratio = None, None
        span_ok = in_range and window[0] <= span <= window[1]
        ratio_ok = ratio is not None and ratio >= rlm.RATIO_MIN
        return {"codes": codes, "ratio": ratio, "full_scale": span,
                "span_ok": span_ok, "ratio_ok": ratio_ok, "sums": sums}

    def differential_levels(self, full_scale_code=None):
        return [self.level(c, True, full_scale_code=full_scale_code)
                - self.level(c, False, full_scale_code=full_scale_code)
                for c in range(CODE_MAX + 1)]
