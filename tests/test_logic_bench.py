# ==============================================================================
# test_logic_bench.py  tests of the logic bench's own parsing
# ==============================================================================

import pytest

from benches import logic, logic_run

FINISHED = "unknown: launch[3] = x\nunknown_outputs = 1\nreset_errors = 2\nreset_test_done\n"


def test_reset_figures():
    assert logic.parse_reset(FINISHED) == {"unknown_outputs": 1, "reset_errors": 2}
    clean = "unknown_outputs = 0\nreset_errors = 0\nreset_test_done\n"
    assert logic.parse_reset(clean) == {"unknown_outputs": 0, "reset_errors": 0}


@pytest.mark.parametrize("text, message", [
    ("unknown_outputs = 0\nreset_errors = 0\n", "did not finish"),
    ("reset_errors = 0\nreset_test_done\n", "unknown_outputs 0 times"),
    ("unknown_outputs = x\nreset_errors = 0\nreset_test_done\n", "unknown_outputs 0 times"),
    (FINISHED + FINISHED, "unknown_outputs 2 times"),
    ("", "did not finish"),
])
def test_garbled_reset_output_fails(text, message):
    with pytest.raises(logic_run.LogicSimulationError, match=message):
        logic.parse_reset(text)


def test_reset_test_runs(tmp_path):
    assert logic.reset_test(tmp_path) == {"unknown_outputs": 0, "reset_errors": 0}


def test_table_figures():
    text = "weight -32 code 0: q 15 r 62, expected 16 0\nbuilds = 513\ntable_errors = 3\ntable_test_done\n"
    assert logic.parse_table(text) == {"builds": 513, "table_errors": 3}
    with pytest.raises(logic_run.LogicSimulationError, match="did not finish"):
        logic.parse_table("builds = 513\ntable_errors = 0\n")
    with pytest.raises(logic_run.LogicSimulationError, match="builds 0 times"):
        logic.parse_table("table_errors = 0\ntable_test_done\n")


def test_table_test_runs(tmp_path):
    assert logic.table_test(tmp_path) == {"builds": 513, "table_errors": 0}


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic_run.LogicSimulationError, match="not on PATH"):
        logic.reset_test(tmp_path)
    with pytest.raises(logic_run.LogicSimulationError, match="not on PATH"):
        logic_run.build(tmp_path / "build")
