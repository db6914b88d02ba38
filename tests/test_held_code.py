# ==============================================================================
# test_held_code.py  figures of the held-code bench
# ==============================================================================

import numpy as np
import pytest

from benches import held_code as hc
from benches import slice_bench as sb


def params():
    levels = {"padp": [0.70 - 0.006 * (31 - c) for c in range(32)],
              "padn": [0.70 - 0.006 * c for c in range(32)]}
    return {"corner": "tt", "vdd": 0.7, "x_v": 0.70, "iref_nominal_a": 100e-6,
            "full_scale_code": 15, "levels_v": levels,
            "ladder": {"bottom_v": 0.434, "top_v": 0.700, "taps": 256},
            "comparator_offset_v": 0.0,
            "rank1": {"offset_ps": [[0.0] * 4] * 4, "half_window_ps": [20.0] * 4, "setup_ps": 5.0},
            "readback_window": [1, 1, 1, 1], "readback_pass_mask": 15}


def waves(dacp, dacn, far, stop=hc.STOP):
    """Nodes that sit elsewhere until the last load period, then hold their levels."""
    time = np.linspace(0, stop, 3201)
    late = time >= stop - hc.MEAN_WINDOW - 10e-12
    step = lambda level: np.where(late, level, 0.70)
    return {"time": time, "v(xs.dacp)": step(dacp), "v(xs.dacn)": step(dacn),
            "v(padp)": step(0.70), "v(padn)": step(0.70 - far),
            "v(farp)": step(0.70), "v(farn)": step(0.70 - far)}


def test_code_31_on_outn_agrees_with_the_model():
    # full scale at code 31 is 66/50 of code 15's, so outn sits at 0.4545 V
    figures = hc.figures(waves(0.700, 0.460, 0.25), params())
    assert figures["model_outn_v"] == pytest.approx(0.70 - 1.32 * 0.186)
    assert figures["model_outp_v"] == pytest.approx(0.70)
    assert figures["model_polarity_errors"] == 0
    assert figures["far_end_v"] == pytest.approx(0.25, abs=1e-3)
    assert figures["outn_model_error_mv"] == pytest.approx(5.5, abs=0.5)
    # tap 154 of the 0.434 to 0.700 V ladder, nearest 0.85 VDD
    assert figures["bias_tap_v"] == pytest.approx(0.434 + 154 * 0.266 / 255)
    assert figures["bias_margin_mv"] == pytest.approx(134.6, abs=0.1)


def test_complement_code_fails_both_sides():
    figures = hc.figures(waves(0.460, 0.700, -0.25), params())
    assert figures["model_polarity_errors"] == 2
    assert figures["far_end_v"] < 0
    assert figures["bias_margin_mv"] < 0


def test_one_side_wrong_counts_once():
    assert hc.figures(waves(0.460, 0.460, 0.0), params())["model_polarity_errors"] == 1


def test_means_cover_the_last_load_period_only():
    found = hc.levels(waves(0.70, 0.46, 0.25))
    assert found["outn"] == pytest.approx(0.46, abs=1e-3)
    assert found["pad"] == pytest.approx(0.25, abs=1e-3)


def test_run_that_stops_early_fails():
    with pytest.raises(ValueError):
        hc.levels(waves(0.70, 0.46, 0.25, stop=hc.STOP / 2))


def test_missing_node_fails():
    data = waves(0.70, 0.46, 0.25)
    del data["v(farn)"]
    with pytest.raises(KeyError):
        hc.figures(data, params())


def test_every_launch_pin_held_at_1():
    settings = hc.settings({})
    assert len(settings.launch) == 5 * 16
    assert all(steps == [(0.0, 1)] for steps in settings.launch.values())
    assert settings.full_scale_code == 31
    text, vectors = sb.deck(settings, "* no models")
    assert "v(xs.dacn)" in vectors and "v(farp)" in vectors
