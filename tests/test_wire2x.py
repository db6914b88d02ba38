# ==============================================================================
# test_wire2x.py  doubled-wire run script
# ==============================================================================

import pytest

from sweeps import crossed_corners as runs
from sweeps import wire2x


def test_every_corner_doubles_the_wire_load():
    assert [corner for _, corner, _ in wire2x.CASES] == ["tt", "slow", "fast"]
    for case in wire2x.CASES:
        words = runs.command(case, "lane", runs.Path("build/x"))
        assert words[words.index("--at") + 1] == "cwire=0.30e-15"


def test_unknown_bench_is_refused():
    with pytest.raises(SystemExit):
        wire2x.main(["clocks"])
