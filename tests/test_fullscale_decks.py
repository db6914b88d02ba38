# ==============================================================================
# test_fullscale_decks.py  swing step of the decks against model/fullscale.py
# ==============================================================================

import importlib.util
import re
from pathlib import Path

import pytest

from model import fullscale

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CIRCUITS = ROOT / "circuits"

# decks that run the swing step on their own levels, and their supply node
DECKS = {
    "swing.sp":       "vdd",
    "return_loss.sp": "vdd",
    "clocks.sp":      "vdd",
    "bias_start.sp":  "supply",
}

# quarter held on at the operating points
HELD = {
    "swing.sp":       0,
    "return_loss.sp": 0,
    "clocks.sp":      3,
    "bias_start.sp":  0,
}

CONSTANTS = {
    "target_counts": 2 * fullscale.TARGET_STEPS,
    "offset":        fullscale.OFFSET,
    "fs_code":       fullscale.RESET,
}

CLOCK_PERIOD    = 160e-12
FIRST_PERIODS   = 6           # start-up of the clock buffer and pulse generator
AVERAGE_PERIODS = 2
MAX_STEP        = 2e-12

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def control_block(name):
    text = (BENCHES / name).read_text()
    return text[text.index(".control"):text.index(".endc")]


def step_lines(name):
    """The swing step's loop, from the reset code to the printed answers."""
    lines = control_block(name).splitlines()
    start = next(index for index, line in enumerate(lines) if re.match(r"set fs_code\s*=", line))
    end = next(index for index, line in enumerate(lines) if line.startswith('echo "swing step answers'))
    supply = DECKS[name]
    return [line.replace(f"v({supply})", "v(vdd)") for line in lines[start:end + 1]]


def netlist(name):
    text = (BENCHES / name).read_text()
    return [line.split("$")[0].split() for line in text[:text.index(".control")].splitlines()
            if line.strip() and not line.startswith(("*", "+"))]


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?s?", text.lower())
    assert match, f"{text} is not a number"
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def readings(name):
    """The loop's lines for each reading, from its code to its release of vbn."""
    lines = [line.strip() for line in step_lines(name)]
    starts = [index for index, line in enumerate(lines) if line.startswith("alterparam code =")]
    found = []
    for start in starts:
        end = next(index for index in range(start, len(lines))
                   if lines[index] == "alter rvbn_hold = 1e12")
        found.append(lines[start:end + 1])
    return found


# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck", sorted(DECKS))
@pytest.mark.parametrize("name", sorted(CONSTANTS))
def test_constant_matches_the_model(deck, name):
    found = re.findall(rf"^set {name}\s*=\s*(\S+)\s*$", control_block(deck), re.MULTILINE)
    assert len(found) == 1, f"{deck} sets {name} {len(found)} times"
    assert float(found[0]) == CONSTANTS[name]


# ------------------------------------------------------------------------------
# One step in every deck
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck", sorted(set(DECKS) - {"swing.sp"}))
def test_step_is_the_swing_decks(deck):
    assert step_lines(deck) == step_lines("swing.sp")


def test_step_reads_codes_15_and_31():
    text = "\n".join(step_lines("swing.sp"))
    assert f"alterparam code = {fullscale.LOW_CODE}" in text
    assert f"alterparam code = {fullscale.HIGH_CODE}" in text
    assert f"le {fullscale.CODE_MAX}" in text


# ------------------------------------------------------------------------------
# Readings with clocks running
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck", sorted(DECKS))
def test_readings_are_averages_with_vbn_held(deck):
    found = readings(deck)
    assert [lines[0] for lines in found] == [f"alterparam code = {fullscale.LOW_CODE}",
                                              f"alterparam code = {fullscale.HIGH_CODE}"]
    for lines in found:
        assert lines[1:6] == ["reset", "op", "let vbn_point = v(vbn)",
                              "alter vvbn_hold dc = $&vbn_point", "alter rvbn_hold = 1"]

        tran = lines[6].split()
        assert tran[0] == "tran" and len(tran) == 5 and number(tran[3]) == 0
        stop = number(tran[2])
        assert stop >= FIRST_PERIODS * CLOCK_PERIOD
        assert number(tran[4]) <= MAX_STEP

        meas = re.fullmatch(r"meas tran outn avg v\(dacn\) from=(\S+) to=(\S+) > /dev/null", lines[7])
        assert meas, f"{deck} reads {lines[7]!r}"
        start, end = (number(value) for value in meas.groups())
        assert end == pytest.approx(stop, rel=1e-9)
        assert end - start == pytest.approx(AVERAGE_PERIODS * CLOCK_PERIOD, rel=1e-9)

    # the step is taken on the two averages and on nothing read at DC
    assert found[0][8] == "set outn_low = $&outn"
    text = "\n".join(step_lines(deck))
    assert "let measured   = count_low - count_high" in text
    assert text.count("v(dacn)") == 2


@pytest.mark.parametrize("deck", sorted(DECKS))
def test_vbn_hold_is_open_outside_the_readings(deck):
    elements = {words[0].lower(): words[1:] for words in netlist(deck)}
    assert elements["rvbn_hold"] == ["vbn", "vbn_hold", "1e12"]
    assert elements["vvbn_hold"] == ["vbn_hold", "0", "0"]
    lines = [line.strip() for line in step_lines(deck)]
    holds = [index for index, line in enumerate(lines) if line == "alter rvbn_hold = 1"]
    releases = [index for index, line in enumerate(lines) if line == "alter rvbn_hold = 1e12"]
    assert len(holds) == len(releases) == 2
    assert all(hold < release for hold, release in zip(holds, releases))
    assert releases[0] < holds[1]


@pytest.mark.parametrize("deck", sorted(DECKS))
def test_cells_take_the_pulse_generators_quarters(deck):
    elements = netlist(deck)
    buffers = [words for words in elements if words[-1] == "clock_buffer"]
    pulses = [words for words in elements if words[-1] == "pulse_generator"]
    assert len(buffers) == 1 and len(pulses) == 1
    phases = buffers[0][5:9]
    assert pulses[0][1:5] == phases
    quarters = pulses[0][5:9]

    cells = [words for words in elements if "cml_mux" in words]
    assert len(cells) == 5
    for words in cells:
        assert words[9:13] == quarters, f"{deck}: {words[0]} takes {words[9:13]}"


def clock_sources(deck):
    """Level at DC and at t = 0, as a fraction of the supply, and period of each
    clock input, in the clock buffer's port order."""
    elements = netlist(deck)
    inputs = next(words for words in elements if words[-1] == "clock_buffer")[1:5]
    found = {}
    for node in inputs:
        sources = [words for words in elements if words[0].lower().startswith("v")
                   and words[1] in (node, f"{node}_src", f"{node}_source")]
        assert len(sources) == 1, f"{deck}: {node} has {len(sources)} sources"
        text = " ".join(sources[0][3:]).lower()
        pulse = re.search(r"pulse\((.*)\)", text)
        assert pulse, f"{deck}: {node} is not clocked"
        arguments = re.findall(r"\{[^}]*\}|\S+", pulse.group(1))
        first = 1.0 if arguments[0] == "{vdd}" else number(arguments[0])
        dc = re.match(r"dc\s+(\S+)", text)
        level = first if dc is None else (1.0 if dc.group(1) == "{vdd}" else number(dc.group(1)))
        found[node] = (level, first, number(arguments[-1]))
    return found


@pytest.mark.parametrize("deck", sorted(DECKS))
def test_clocks_start_from_the_held_quarter(deck):
    sources = clock_sources(deck)
    assert all(period == pytest.approx(CLOCK_PERIOD) for _, _, period in sources.values())
    assert all(level == first for level, first, _ in sources.values()), \
        f"{deck}: a transient would not start from the operating point"

    # ck0, ck90, ck180 and ck270 follow cki_p, ckq_p, cki_n and ckq_n, and
    # quarter k is ck(90k) and ck(90k - 90)
    cki_p, cki_n, ckq_p, ckq_n = (level for level, _, _ in sources.values())
    phases = [cki_p, ckq_p, cki_n, ckq_n]
    quarters = [bool(phases[k]) and bool(phases[k - 1]) for k in range(4)]
    assert quarters == [k == HELD[deck] for k in range(4)]


# ------------------------------------------------------------------------------
# The corner's ladder
# ------------------------------------------------------------------------------

def generator():
    spec = importlib.util.spec_from_file_location("generate_ladder", CIRCUITS / "generate_ladder.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_ladder_files_are_the_generators():
    module = generator()
    assert (CIRCUITS / "ladder.sp").read_text() == module.netlist()
    assert (CIRCUITS / "ladder_string.sp").read_text() == module.string_netlist()


def subckt_elements(path, name):
    text = path.read_text()
    body = text[text.index(f".subckt {name} "):text.index(f".ends {name}")]
    return [line.split("$")[0].split() for line in body.splitlines()[1:]
            if line.strip() and not line.startswith("*")]


def test_string_is_the_ladders_string():
    ladder = {words[0]: words for words in subckt_elements(CIRCUITS / "ladder.sp", "ladder")}
    string = {words[0]: words for words in subckt_elements(CIRCUITS / "ladder_string.sp", "ladder_string")}
    assert set(string) == {"Rstring", "Rbottom", "Nfoot"}

    # the string's steps run from t0 to VDD in one chain
    steps = [words for name, words in ladder.items() if re.fullmatch(r"R\d+", name)]
    ohms = {re.fullmatch(r"\{(\d+)\*rscale\}", words[3]).group(1) for words in steps}
    assert len(ohms) == 1
    assert len(steps) == 255
    assert string["Rstring"][1:] == ["vdd", "bottom", f"{{{255 * int(ohms.pop())}*rscale}}"]

    assert ladder["Rbottom"][1:] == ["t0", "foot", string["Rbottom"][3]]
    assert string["Rbottom"][1:3] == ["bottom", "foot"]
    assert ladder["Nfoot"][1:] == string["Nfoot"][1:]


@pytest.mark.parametrize("deck", sorted(DECKS))
def test_deck_counts_on_the_corners_ladder(deck):
    elements = {words[0].lower(): words[1:] for words in netlist(deck)}
    assert elements["xladder"] == ["ladder_bottom", "ladder_top", "ladder_top", "0", "ladder_string"]
    assert elements["vladder"] == ["ladder_top", "0", "{vdd}"]
    assert ".include $ROOT/circuits/ladder_string.sp" in (BENCHES / deck).read_text()
    text = "\n".join(step_lines(deck))
    assert "let tap_step   = (v(ladder_top)[0] - bottom)/255" in text
