import os
import stat

import pytest

from benches import cpu_times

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
    results = cpu_times.run("config.toml", ["idle", "burn"], "tt", jobs=2)
    assert results["burn"][0] == 0 and results["idle"][0] == 0
    assert results["burn"][1] > 0.1
    assert results["burn"][1] > 5 * results["idle"][1]


def test_failed_bench_is_listed_and_fails(fake_signoff, capsys):
    code = cpu_times.main(["--out", str(fake_signoff / "runs"), "idle", "broken"])
    output = capsys.readouterr()
    assert code == 1
    assert "exit 3" in output.out
    assert "failed: broken" in output.err


def test_bad_arguments_are_refused():
    with pytest.raises(SystemExit):
        cpu_times.main(["-j", "0", "lane"])
    with pytest.raises(SystemExit):
        cpu_times.main(["lane", "lane"])
