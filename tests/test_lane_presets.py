# ==============================================================================
# test_lane_presets.py  FFE presets of the lane against the channel
# ==============================================================================

from benches import lane
from model import channel, pam4


def test_presets_zero_force_the_channel_pulse(tmp_path):
    f, s21, _ = channel.sdd21_from_ngspice(tmp_path)
    time, pulse = channel.pulse_from_sdd21(f, s21, ui=40e-12, rise=20e-12)
    step = time[1] - time[0]
    samples_per_ui = int(round(40e-12 / step))
    cursor = int(pulse.argmax())
    assert pam4.ffe_presets(pulse, samples_per_ui, cursor) == lane.FFE_TAPS
