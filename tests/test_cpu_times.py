import os
import stat

import pytest

from sweeps import cpu_times

FAKE = """#!/bin/sh
# stands in for the sign-off command: burns CPU for the bench named burn
case "$3" in
  burn) exec python3 -c "sum(i * i for i in range(4000000))" ;;
  idle) exit 0 ;;
  *) exit 3 ;;
esac
"""


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    tool = tmp_path / "signoff"
    tool.write_text(FAKE)
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def test_cpu_of_each_bench_in_parallel(fake_signoff):
    results = cpu_times.run("config.toml", [("idle", "tt"), ("burn", "tt")], jobs=2)
    assert results[("burn", "tt")][0] == 0 and results[("idle", "tt")][0] == 0
    assert results[("burn", "tt")][1] > 0.1
    assert results[("burn", "tt")][1] > 5 * results[("idle", "tt")][1]


def test_failed_bench_is_listed_and_fails(fake_signoff, capsys):
    code = cpu_times.main(["--out", str(fake_signoff / "runs"), "idle", "broken"])
    output = capsys.readouterr()
    assert code == 1
    assert "exit 3" in output.out
    assert "failed: broken@tt" in output.err


def test_bad_arguments_are_refused():
    with pytest.raises(SystemExit):
        cpu_times.main(["-j", "0", "lane"])
    with pytest.raises(SystemExit):
        cpu_times.main(["lane", "lane"])


CONFIG = """
include = "limits.toml"

[[bench]]
name = "fixed"
command = "true"
no_corners = "no corner bears"

[[fault]]
patch = "tests/faults/a.patch"
fails = "spec:row_a"

[[fault]]
patch = "tests/faults/b.patch"
fails = "spec:row_b"
"""

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "slow"
[[corner]]
name = "fast"

[[spec]]
name = "row_a"
figure = "burn.value"
min = 0

[[spec]]
name = "row_b"
figure = "fixed.value"
max = 0
corners = ["tt"]
"""


def write_config(folder):
    (folder / "signoff").mkdir()
    (folder / "signoff" / "config.toml").write_text(CONFIG)
    (folder / "limits.toml").write_text(LIMITS)


def test_faults_are_priced_at_their_corners(tmp_path, monkeypatch):
    write_config(tmp_path)
    monkeypatch.chdir(tmp_path)
    fixed, faults = cpu_times.read_config("signoff/config.toml")
    assert fixed == {"fixed"}
    assert faults == [("tests/faults/a.patch", "burn", ["tt", "slow", "fast"]),
                      ("tests/faults/b.patch", "fixed", ["tt"])]
    results = {("burn", "tt"): (0, 60.0), ("burn", "slow"): (0, 120.0), ("burn", "fast"): (0, 180.0),
               ("fixed", "tt"): (0, 30.0)}
    assert cpu_times.fault_cost(results, "burn", ["tt", "slow", "fast"], fixed) == 360.0
    assert cpu_times.fault_cost(results, "fixed", ["tt"], fixed) == 30.0
    text = cpu_times.table(results, list(results), faults, fixed)
    assert "a.patch" in text and "6.00" in text and "0.50" in text


def test_fault_without_its_bench_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no run of burn at slow"):
        cpu_times.fault_cost({("burn", "tt"): (0, 1.0)}, "burn", ["tt", "slow"], set())


def test_fault_on_an_unknown_row_is_refused(tmp_path, monkeypatch):
    write_config(tmp_path)
    (tmp_path / "signoff" / "config.toml").write_text(CONFIG.replace("spec:row_b", "spec:row_c"))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ValueError, match="row_c"):
        cpu_times.read_config("signoff/config.toml")


def test_missing_configuration_is_refused(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        cpu_times.read_config(tmp_path / "none.toml")
