# ==============================================================================
# test_return_loss.py  tests of the pad return-loss script
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import fullscale, plant, return_loss, spice

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "return_loss.py"
DECK   = ROOT / "benches" / "return_loss.sp"
CODES  = (0, 15, 31)
EDGE   = 12.5e9

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def closed_form_db(resistance, capacitance, frequency=EDGE):
    """RL of R parallel C per side against 50 ohm per side."""
    x = 2 * np.pi * frequency * resistance * capacitance
    side = resistance / (1 + 1j * x)
    gamma = abs((side - 50) / (side + 50))
    return -20 * np.log10(gamma)


def write_synthetic(path, resistance, capacitance, points=125):
    frequency = np.linspace(0.1e9, EDGE, points)
    side = resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)
    vdiff = 2 * side
    lines = ["frequency vdiff vdiff idiff idiff"]
    for f, v in zip(frequency, vdiff):
        lines.append(f"{f:.8e} {v.real:.8e} {v.imag:.8e} 1.0 0.0")
    Path(path).write_text("\n".join(lines) + "\n")


def run_script(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)],
                            capture_output=True, text=True, cwd=ROOT)
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return result.returncode, values, result.stderr


def run_ngspice(folder, load):
    """Probe a per-side load the way the bench does and write the three codes."""
    deck = f"""return loss test load
{load}
Iprobe padn probe dc 0 ac 1
Vprobe probe padp 0
.control
set wr_singlescale
set wr_vecnames
foreach value 0 15 31
  ac lin 125 0.1G 12.5G
  let vdiff = v(padp) - v(padn)
  let idiff = i(vprobe)
  wrdata rl_code{{$value}}.txt vdiff idiff
end
.endc
.end
"""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "load.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "load.sp"], cwd=folder, capture_output=True, text=True, timeout=120)


# ------------------------------------------------------------------------------
# Known loads through ngspice
# ------------------------------------------------------------------------------


def test_lone_resistor_is_capped(tmp_path):
    run_ngspice(tmp_path, "Rp padp 0 50\nRn padn 0 50")
    code, values, error = run_script(tmp_path)
    assert code == 0, error
    assert values["rl_min_db"] == pytest.approx(return_loss.CAP_DB)
    for item in CODES:
        assert values[f"rl_code{item}_db"] == pytest.approx(return_loss.CAP_DB)


def test_resistor_with_shunt_capacitor(tmp_path):
    run_ngspice(tmp_path, "Rp padp 0 50\nRn padn 0 50\nCp padp 0 150f\nCn padn 0 150f")
    code, values, error = run_script(tmp_path)
    assert code == 0, error
    expected = closed_form_db(50, 150e-15)
    assert expected == pytest.approx(10.98, abs=0.01)
    assert values["rl_min_db"] == pytest.approx(expected, abs=0.1)


def test_failed_run_leaves_no_result(tmp_path):
    run_ngspice(tmp_path, "Rp padp 0 50\nXn padn 0 missing_subcircuit")
    code, values, error = run_script(tmp_path)
    assert code != 0
    assert "missing" in error
    assert not values


# ------------------------------------------------------------------------------
# Synthetic results
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("resistance, expected", [(25, 9.542), (75, 13.979)])
def test_flat_resistance_both_sides_of_match(tmp_path, resistance, expected):
    for item in CODES:
        write_synthetic(tmp_path / f"rl_code{item}.txt", resistance, 0.0)
    code, values, error = run_script(tmp_path)
    assert code == 0, error
    assert values["rl_min_db"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("order", [(100e-15, 300e-15), (300e-15, 100e-15)])
def test_worst_code_in_either_order(tmp_path, order):
    small, large = order
    write_synthetic(tmp_path / "rl_code0.txt", 50, small)
    write_synthetic(tmp_path / "rl_code15.txt", 50, 200e-15)
    write_synthetic(tmp_path / "rl_code31.txt", 50, large)
    code, values, error = run_script(tmp_path)
    assert code == 0, error
    assert values["rl_code0_db"] == pytest.approx(closed_form_db(50, small), abs=0.01)
    assert values["rl_code31_db"] == pytest.approx(closed_form_db(50, large), abs=0.01)
    assert values["rl_min_db"] == pytest.approx(closed_form_db(50, 300e-15), abs=0.01)


# ------------------------------------------------------------------------------
# Missing or garbled results
# ------------------------------------------------------------------------------


def test_missing_result_fails(tmp_path):
    write_synthetic(tmp_path / "rl_code0.txt", 50, 150e-15)
    write_synthetic(tmp_path / "rl_code15.txt", 50, 150e-15)
    code, values, error = run_script(tmp_path)
    assert code != 0
    assert "rl_code31.txt" in error and "missing" in error
    assert not values


GARBLED = {
    "empty":       "",
    "header only": "frequency vdiff vdiff idiff idiff\n",
    "no header":   "1e8 100 0 1 0\n1.25e10 100 0 1 0\n",
    "text":        "frequency vdiff vdiff idiff idiff\n1e8 100 0 1 0\n1.25e10 abc 0 1 0\n",
    "short row":   "frequency vdiff vdiff idiff idiff\n1e8 100 0 1 0\n1.25e10 100 0 1\n",
    "not finite":  "frequency vdiff vdiff idiff idiff\n1e8 100 0 1 0\n1.25e10 nan 0 1 0\n",
    "zero probe":  "frequency vdiff vdiff idiff idiff\n1e8 100 0 1 0\n1.25e10 100 0 0 0\n",
    "falling":     "frequency vdiff vdiff idiff idiff\n1.25e10 100 0 1 0\n1e8 100 0 1 0\n",
    "narrow":      "frequency vdiff vdiff idiff idiff\n1e8 100 0 1 0\n6e9 100 0 1 0\n",
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_result_fails(tmp_path, name):
    for item in CODES:
        write_synthetic(tmp_path / f"rl_code{item}.txt", 50, 150e-15)
    (tmp_path / "rl_code15.txt").write_text(GARBLED[name])
    code, values, error = run_script(tmp_path)
    assert code == 1
    assert "rl_code15.txt" in error
    assert not values


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert return_loss.main([]) == 2


# ------------------------------------------------------------------------------
# The deck's own control block
# ------------------------------------------------------------------------------
# Sources stand in for the DAC node, whose LSB follows the full-scale code as
# the trim does, and each pad is a resistor of 50 + code ohm to ground, so the
# return loss shows the code at which the AC runs were taken.

DECK_STUB = """return loss stub
.param code    = 15
.param fs_code = 15
.param unit    = {unit}
.param lsb     = {{unit*(35 + fs_code)/50}}
.param tee     = 1
Vdd     vdd    0  0.7
Vltop   ladder_top    0  0.7
Vlbot   ladder_bottom 0  0.44
Vvbn    vbn    0  0.3
Rvbn_hold vbn vbn_hold 1e12
Vvbn_hold vbn_hold 0 0
Vdacn   dacn   0  {{0.68 - lsb*code}}
Rp      padp   0  {{50 + fs_code}}
Rn      padn   0  {{50 + fs_code}}
Iprobe  padn   probe  dc 0 ac 1
Vprobe  probe  padp   0
"""


def run_deck_control(folder, unit):
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc")]
    deck = DECK_STUB.format(unit=unit) + control + spice.END_CONTROL + "\n.endc\n.end\n"
    result = spice.run(deck, folder)
    return spice.measures(result, ("full_scale_code", "swing_flag"))


@pytest.mark.parametrize("unit, code, flag", [(6.5e-3, 18, 0), (7.2e-3, 13, 0), (2.5e-3, 31, 1)])
def test_deck_measures_at_the_trimmed_code(tmp_path, unit, code, flag):
    values = run_deck_control(tmp_path, unit)
    # the stub's ladder, counted as the logic counts it
    ladder = {"comparator_offset_v": 0.0, "ladder": {"bottom_v": 0.44, "top_v": 0.7}}
    counts = [sum(plant.point_counts(ladder, 0.68 - level * unit)) for level in (15, 31)]
    expected, in_range = fullscale.next_code(15, counts[0] - counts[1], 2 * fullscale.TARGET_STEPS)
    assert (expected, int(not in_range)) == (code, flag)
    assert values == {"full_scale_code": code, "swing_flag": flag}

    status, figures, error = run_script(tmp_path)
    assert status == 0, error
    side = 50 + code
    expected_db = -20 * np.log10(abs(side - 50) / (side + 50))
    for item in CODES:
        assert figures[f"rl_code{item}_db"] == pytest.approx(expected_db, abs=0.01)


# ------------------------------------------------------------------------------
# Idle trim path
# ------------------------------------------------------------------------------

def instances(lines, supplies):
    """Subcircuit instances and capacitors as (cell or value, nodes), supplies renamed."""
    found = []
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0][0].upper() not in "XC":
            continue
        nodes = [supplies.get(word, word) for word in words[1:-1]]
        found.append((words[-1], tuple(nodes)))
    return sorted(found)


def test_idle_trim_load_is_the_models():
    from model import blocks

    text = DECK.read_text()
    deck = [line for line in text[:text.index(".control")].splitlines()
            if line.split() and line.split()[0].lower() in ("xsense", "xcmp", "cdec", "cdecb")]
    model_lines, _ = blocks._trim_load()
    assert instances(deck, {"vdd": "supply", "vss": "0"}) == instances(model_lines, {})
