# ==============================================================================
# test_logic_run.py  tests of the logic's lane interface
# ==============================================================================

import numpy as np
import pytest

from benches import logic_run
from model import pam4, plant, presets

CASE = plant.ROOT / "tests" / "cases" / "logic_tt.json"


@pytest.fixture(scope="module")
def trained(tmp_path_factory):
    params = plant.load_params(CASE)
    return params, logic_run.train(params, folder=tmp_path_factory.mktemp("train"))


def test_training_matches_the_model(trained):
    params, result = trained
    slice_plant = plant.Plant(params)
    swing = slice_plant.expected_swing()
    expected = slice_plant.expected_trim(full_scale_code=swing["code"])
    assert result.trained
    assert result.swing_set and not result.swing_flagged
    assert result.full_scale_code == swing["code"]
    assert result.swing_measured == plant.swing_register(swing["measured"])
    assert result.phase == plant.choose_phase(plant.pass_mask(params), plant.phase_margins(params))
    assert result.level_codes == expected["codes"]
    assert result.full_scale == expected["full_scale"]
    assert result.preset == params["ffe_preset"]
    assert result.taps == presets.preset(params["ffe_preset"])
    assert result.trace["decisions"] and result.trace["readback"]
    assert [code for _, code in result.trace["full_scale"]] == [15, 31, 15, swing["code"]]


def test_status_flags():
    fields = dict(phase=2, level_codes=(0, 10, 20, 30), preset=0, taps=(0, 31, 0), pass_mask=15,
                  full_scale=830, ratio=1.0, full_scale_code=31)
    flagged = logic_run.Training(status=0b10_0001_0101, **fields)
    assert not flagged.trained and flagged.swing_flagged and not flagged.swing_set
    done = logic_run.Training(status=0b01_0001_0101, **fields)
    assert done.trained and done.swing_set and not done.swing_flagged
    assert not logic_run.Training(status=0b00_0001_0101, **fields).trained


def test_launch_words_carry_the_prbs(trained, tmp_path):
    params, result = trained
    vectors = logic_run.launch_words(params, result, 24, folder=tmp_path)
    assert len(vectors) == 24
    assert all(0 <= v < 1 << 80 for v in vectors)
    codes = np.array(logic_run.decode_codes(vectors, result.phase))
    reference = pam4.ffe_codes(pam4.prbs7_symbols(127), result.level_codes, *result.taps)
    tiled = np.resize(reference, 127 + len(codes))
    matches = [s for s in range(127) if np.array_equal(tiled[s:s + len(codes)], codes)]
    assert len(matches) == 1


def test_decode_undoes_the_window_shift():
    # code c in symbol n = c at every window, streams differ only by the shift
    vectors = []
    for period in range(3):
        vector = 0
        for window in range(4):
            for stream in range(4):
                group = 4 * period + window - plant.window_shift(stream, 1)
                code = (4 * group + stream) % 32
                for column, weight in enumerate(plant.CELL_WEIGHTS):
                    if code & weight:
                        vector |= 1 << (16 * column + 4 * stream + window)
        vectors.append(vector)
    assert logic_run.decode_codes(vectors, 1) == [n % 32 for n in range(4, 44)]
    assert logic_run.decode_codes(vectors, 0) != [n % 32 for n in range(4, 44)]


def test_bad_requests_fail_before_simulating(trained, tmp_path):
    params, result = trained
    with pytest.raises(ValueError, match="source"):
        logic_run.launch_words(params, result, 4, source="data", folder=tmp_path)
    with pytest.raises(ValueError, match="periods"):
        logic_run.launch_words(params, result, 0, folder=tmp_path)
    broken = dict(params)
    del broken["ladder"]
    with pytest.raises(ValueError, match="ladder"):
        logic_run.train(broken, folder=tmp_path)


def test_results_file_missing_or_garbled(tmp_path):
    with pytest.raises(logic_run.LogicSimulationError, match="no results file"):
        logic_run.read_results(tmp_path / "absent.xml")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testcase name='a'>")
    with pytest.raises(logic_run.LogicSimulationError, match="garbled"):
        logic_run.read_results(garbled)
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites/>")
    with pytest.raises(logic_run.LogicSimulationError, match="no test case"):
        logic_run.read_results(empty)


def test_results_file_counts_failures(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite>"
                    "<testcase name='one'/>"
                    "<testcase name='two'><failure message='bad level'/></testcase>"
                    "</testsuite></testsuites>")
    assert logic_run.read_results(path) == [("one", True, ""), ("two", False, "bad level")]
