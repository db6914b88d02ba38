# ==============================================================================
# test_readback_tran.py  figures of the readback capture deck
# ==============================================================================

import re
from pathlib import Path

import pytest

from model import spice

ROOT  = Path(__file__).resolve().parents[1]
DECK  = ROOT / "benches" / "readback_tran.sp"
NAMES = ("capture_setup_ps", "capture_hold_ps",
         "enable_rise_setup_ps", "enable_rise_hold_ps",
         "enable_fall_setup_ps", "enable_fall_hold_ps")

PERIOD  = 160e-12
SUPPLY  = 0.7
RAMP    = 10e-12
TCQ     = 25e-12
LATE    = 2 * TCQ
STOP    = 28.0e-9
SUFFIX  = {"p": 1e-12, "n": 1e-9, "": 1.0}


# ------------------------------------------------------------------------------
# Deck timing
# ------------------------------------------------------------------------------

def deck_params():
    params = {}
    for line in DECK.read_text().splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(-?[\d.]+)([pn]?)\s*$", line)
        if match:
            params[match.group(1)] = float(match.group(2)) * SUFFIX[match.group(3)]
    return params


P = deck_params()


def edge_time(index):
    return P["tck"] + PERIOD * index


def data_leads(stage):
    """Lead of every data sample of a stage before its ckb edge, with the edge's index."""
    shift = P["data_interleave"] if stage >= 2 else 0.0
    return [(int(P["data_first"]) + k, P["data_lead"] + P["data_step"] * k - shift)
            for k in range(int(P["data_samples"]))]


def enable_leads(skew):
    """Lead of en's rise before edge A of each frame and of its fall before edge A + 2."""
    frames = []
    for f in range(-1, int(P["enable_frames"])):
        edge = int(P["enable_first"]) + 3 * f
        rise = P["enable_lead"] - P["enable_step"] * f
        frames.append((edge, rise, rise - skew))
    return frames


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------
# Sources stand in for both readback instances. A behavioural flop updates h
# on every ckb edge, TCQ after it when the sample is clean and LATE after it
# inside the window between the setup and hold limits, where it still takes
# the new value. The settling rule must reject those late samples.

def pwl(points):
    points = sorted(points)
    text = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
    return f"PWL({text})"


def steps(start, changes):
    """Points of a waveform from its start level and its (time, level) changes."""
    points = [(0.0, SUPPLY * start)]
    level = start
    for time, value in sorted(changes):
        if value != level:
            points += [(time - RAMP / 2, SUPPLY * level), (time + RAMP / 2, SUPPLY * value)]
            level = value
    points.append((STOP, SUPPLY * level))
    return points


def clock_points():
    points = [(0.0, 0.0)]
    index = 0
    while edge_time(index) + PERIOD < STOP:
        rise = edge_time(index)
        fall = rise + PERIOD / 2
        points += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, SUPPLY),
                   (fall - RAMP / 2, SUPPLY), (fall + RAMP / 2, 0.0)]
        index += 1
    points.append((STOP, 0.0))
    return points, index


def flop(edges, sample):
    """h changes of a flop that starts low. sample(index) gives (captured, value, late)."""
    changes, level = [], 0
    for index in range(edges):
        captured, value, late = sample(index)
        if captured and value != level:
            changes.append((edge_time(index) + (LATE if late else TCQ), value))
            level = value
    return changes


def data_waveforms(stage, limits, edges):
    """rk and h of one data stage. limits maps 1 (rk rising) and 0 to (setup, hold)."""
    rising_first = stage in (0, 2)
    changes = {}
    for k, (edge, lead) in enumerate(data_leads(stage)):
        value = int((k % 2 == 0) == rising_first)
        changes[edge] = (edge_time(edge) - lead, value, lead)
    start = 0 if rising_first else 1
    rk = [(time, value) for time, value, _ in changes.values()]

    def sample(index):
        if index in changes:
            _, value, lead = changes[index]
            setup, hold = limits[value]
            if lead >= setup:
                return True, value, False
            if -lead >= hold:
                return True, 1 - value, False
            return True, value, True
        level = start
        for time, value, _ in changes.values():
            if time < edge_time(index):
                level = value
        return True, level, False

    return steps(start, rk), steps(0, flop(edges, sample))


def enable_level(stage, index, still=None):
    """rk of an enable stage at ckb edge index: a lone bit on edge A or A + 1."""
    if stage == still:
        return 0
    phase = (index - int(P["enable_first"])) % 3
    high = int(phase == (0 if stage in (0, 2) else 1))
    return high if stage in (0, 1) else 1 - high


def enable_waveforms(rise_limits, fall_limits, skew, edges, still=None):
    """en and h of the four enable stages."""
    frames = enable_leads(skew)
    en = []
    transitions = {}
    for edge, rise, fall in frames:
        en += [(edge_time(edge) - rise, 1), (edge_time(edge + 2) - fall, 0)]
        transitions[edge] = ("rise", rise)
        transitions[edge + 2] = ("fall", fall)

    def enabled(index):
        if index in transitions:
            kind, lead = transitions[index]
            if kind == "rise":
                setup, hold = rise_limits
                if lead >= setup:
                    return True, False
                if -lead >= hold:
                    return False, False
                return True, True
            setup, hold = fall_limits
            if lead >= setup:
                return False, False
            if -lead >= hold:
                return True, False
            return True, True
        level = 0
        for time, value in sorted(en):
            if time < edge_time(index):
                level = value
        return bool(level), False

    stages = []
    for stage in range(4):
        def sample(index, stage=stage):
            captured, late = enabled(index)
            return captured, enable_level(stage, index, still), late

        rk = [(edge_time(index) + PERIOD / 2, enable_level(stage, index + 1, still))
              for index in range(edges)]
        stages.append((steps(enable_level(stage, 0, still), rk), steps(0, flop(edges, sample))))
    return steps(0, en), stages


def control():
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def deck(data_limits, rise_limits, fall_limits, skew=3e-12, drop=None, still=None):
    clock, edges = clock_points()
    lines = ["readback_tran stub"]
    lines += [line for line in DECK.read_text().splitlines()
              if line.startswith((".param", ".csparam"))]
    lines += [f"Vdd supply 0 {SUPPLY}",
              f"Vckbd data_ckb 0 {pwl(clock)}",
              f"Vckbe enable_ckb 0 {pwl(clock)}"]
    limits = {1: data_limits[0], 0: data_limits[1]}
    for stage in range(4):
        rk, h = data_waveforms(stage, limits, edges)
        lines += [f"Vrd{stage} data_r{stage} 0 {pwl(rk)}",
                  f"Vhd{stage} data_h{stage} 0 {pwl(h)}"]
    en, stages = enable_waveforms(rise_limits, fall_limits, skew, edges, still)
    for stage, (rk, h) in enumerate(stages):
        lines += [f"Vre{stage} enable_r{stage} 0 {pwl(rk)}",
                  f"Vhe{stage} enable_h{stage} 0 {pwl(h)}"]
    lines += ["Xenable supply enable_stub",
              ".subckt enable_stub supply",
              f"Ven en 0 {pwl(en)}",
              ".ends"]
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    return "\n".join(lines) + "\n" + control() + "\n.end\n"


def run(folder, data_limits, rise_limits, fall_limits, skew=3e-12, drop=None, names=NAMES):
    result = spice.run(deck(data_limits, rise_limits, fall_limits, skew, drop), folder)
    return spice.measures(result, names)


# ------------------------------------------------------------------------------
# Expected figures
# ------------------------------------------------------------------------------
# Each figure is the sampled lead or lag nearest above its limit.

def above(values, limit):
    return min(value for value in values if value >= limit) * 1e12


def capture_leads(value):
    leads = []
    for stage in range(4):
        rising_first = stage in (0, 2)
        for k, (_, lead) in enumerate(data_leads(stage)):
            if int((k % 2 == 0) == rising_first) == value:
                leads.append(lead)
    return leads


def frame_leads(skew, column):
    return [frame[column] for frame in enable_leads(skew)[1:]]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# Rising rk (1) and falling rk (0) carry (setup, hold) limits in seconds.

DATA_EQUAL  = {1: (17.5e-12, 6.5e-12), 0: (17.5e-12, 6.5e-12)}
RISE_LIMITS = (23e-12, -15e-12)
FALL_LIMITS = (26e-12, -20e-12)


def test_control_ends_as_every_deck():
    assert control()[:-len(".endc")].rstrip().endswith(spice.END_CONTROL)


def test_known_figures(tmp_path):
    values = run(tmp_path, (DATA_EQUAL[1], DATA_EQUAL[0]), RISE_LIMITS, FALL_LIMITS)
    assert values["capture_setup_ps"] == pytest.approx(18.0, abs=0.05)
    assert values["capture_hold_ps"] == pytest.approx(7.0, abs=0.05)
    assert values["enable_rise_setup_ps"] == pytest.approx(24.0, abs=0.05)
    assert values["enable_rise_hold_ps"] == pytest.approx(-14.0, abs=0.05)
    assert values["enable_fall_setup_ps"] == pytest.approx(27.0, abs=0.05)
    assert values["enable_fall_hold_ps"] == pytest.approx(-19.0, abs=0.05)


@pytest.mark.parametrize("rising, falling", [((20.5e-12, 3.5e-12), (12.5e-12, 8.5e-12)),
                                             ((12.5e-12, 8.5e-12), (20.5e-12, 3.5e-12))])
def test_worse_of_rising_and_falling(tmp_path, rising, falling):
    values = run(tmp_path, (rising, falling), RISE_LIMITS, FALL_LIMITS,
                 names=("capture_setup_ps", "capture_hold_ps"))
    setup = max(above(capture_leads(1), rising[0]), above(capture_leads(0), falling[0]))
    hold = max(above([-lead for lead in capture_leads(1)], rising[1]),
               above([-lead for lead in capture_leads(0)], falling[1]))
    assert setup == pytest.approx(21.0, abs=0.05)
    assert hold == pytest.approx(9.0, abs=0.05)
    assert values["capture_setup_ps"] == pytest.approx(setup, abs=0.05)
    assert values["capture_hold_ps"] == pytest.approx(hold, abs=0.05)


# The second case has the window after the edge, so the holds come out positive.
@pytest.mark.parametrize("rise_limits, fall_limits, skew",
                         [((23e-12, -15e-12), (26e-12, -20e-12), 3e-12),
                          ((-5e-12, 11e-12), (-8e-12, 16e-12), -5e-12)])
def test_enable_figures(tmp_path, rise_limits, fall_limits, skew):
    values = run(tmp_path, (DATA_EQUAL[1], DATA_EQUAL[0]), rise_limits, fall_limits, skew)
    rises = frame_leads(skew, 1)
    falls = frame_leads(skew, 2)
    expected = {
        "enable_rise_setup_ps": above(rises, rise_limits[0]),
        "enable_rise_hold_ps": above([-lead for lead in rises], rise_limits[1]),
        "enable_fall_setup_ps": above(falls, fall_limits[0]),
        "enable_fall_hold_ps": above([-lead for lead in falls], fall_limits[1]),
    }
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=0.05), name


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("drop", ["Ven", "Vhd2", "Vckbe", "Vre1"])
def test_missing_node_fails(tmp_path, drop):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, (DATA_EQUAL[1], DATA_EQUAL[0]), RISE_LIMITS, FALL_LIMITS, drop=drop)


# Limits beyond the sweep leave every sample on one side of them.
@pytest.mark.parametrize("name, data_limits, rise_limits, fall_limits", [
    ("capture_setup_ps", ((-90e-12, 95e-12), (17.5e-12, 6.5e-12)), RISE_LIMITS, FALL_LIMITS),
    ("capture_hold_ps", ((17.5e-12, 6.5e-12), (90e-12, -85e-12)), RISE_LIMITS, FALL_LIMITS),
    ("enable_rise_setup_ps", (DATA_EQUAL[1], DATA_EQUAL[0]), (-90e-12, 95e-12), FALL_LIMITS),
    ("enable_rise_hold_ps", (DATA_EQUAL[1], DATA_EQUAL[0]), (90e-12, -85e-12), FALL_LIMITS),
    ("enable_fall_setup_ps", (DATA_EQUAL[1], DATA_EQUAL[0]), RISE_LIMITS, (90e-12, -85e-12)),
    ("enable_fall_hold_ps", (DATA_EQUAL[1], DATA_EQUAL[0]), RISE_LIMITS, (-90e-12, 95e-12)),
])
def test_sweep_without_transition_fails(tmp_path, name, data_limits, rise_limits, fall_limits):
    result = spice.run(deck(data_limits, rise_limits, fall_limits), tmp_path)
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.measures(result, [name])


# Stage 0 holds rk low, so h never differs from it and its rising enable
# edges can't be judged. They must not pass as taken.
def test_enable_edge_without_new_data_fails(tmp_path):
    result = spice.run(deck((DATA_EQUAL[1], DATA_EQUAL[0]), RISE_LIMITS, FALL_LIMITS, still=0),
                       tmp_path)
    assert spice.measures(result, ["enable_fall_setup_ps"])["enable_fall_setup_ps"] == \
        pytest.approx(27.0, abs=0.05)
    for name in ("enable_rise_setup_ps", "enable_rise_hold_ps"):
        with pytest.raises(spice.SimulationError, match="missing"):
            spice.measures(result, [name])
