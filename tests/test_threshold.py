import numpy as np
import pytest

from festrimclock import threshold
from festrimclock.threshold import ThresholdError

HALF = 0.5e-6
STEP = 1e-9


def signals(level_pct=0.0, bump=0.002, settle=0.0):
    """Ping-pong ramps of 1.2 V/us and a V1 that sits bump above 0.5 V in the second half of each phase."""
    time = np.arange(0.0, 10e-6, STEP)
    phase = np.mod(time, HALF) / HALF
    running_a = np.mod(time, 2 * HALF) < HALF
    ramp = 1.2e6 * phase * HALF
    ramp_a = np.where(running_a, ramp, 0.0)
    ramp_b = np.where(running_a, 0.0, ramp)
    v1 = 0.5 * (1 + level_pct / 100.0) + bump * np.where(phase >= 0.5, 1.0, -1.0)
    v1 = v1 + settle * np.exp(-time / 0.3e-6)
    return {"time": time, "v1": v1, "ramp_a": ramp_a, "ramp_b": ramp_b}


def test_offset_at_the_crossing_has_its_sign_and_size():
    wave = signals(bump=0.002)
    offset = threshold.crossing_offset(wave["time"], wave["v1"], (wave["ramp_a"], wave["ramp_b"]), 4e-6)
    assert offset == pytest.approx(0.002, abs=1e-4)
    wave = signals(bump=-0.003)
    offset = threshold.crossing_offset(wave["time"], wave["v1"], (wave["ramp_a"], wave["ramp_b"]), 4e-6)
    assert offset == pytest.approx(-0.003, abs=1e-4)


def test_settling_of_a_known_exponential():
    # 50 mV decaying with 0.3 us: at 1.5 us after enable the mean over a period is about 0.04% high
    wave = signals(bump=0.0, settle=0.05)
    error = threshold.settling_error_pct(wave["time"], wave["v1"], 2 * HALF)
    start = threshold.ENABLE + threshold.SETTLE_AT
    expected = 100 * 0.05 * 0.3e-6 * (np.exp(-start / 0.3e-6) - np.exp(-(start + 1e-6) / 0.3e-6)) / 1e-6 / 0.5
    assert error == pytest.approx(expected, rel=0.05)
    assert error > 0


def test_measure_reads_a_whole_waveform():
    offset, settling = threshold.measure(signals(bump=0.001))
    assert offset == pytest.approx(0.001, abs=1e-4)
    assert abs(settling) < 0.01


@pytest.mark.parametrize("values, expected", [([1.0, -0.5, 0.2], 1.5), ([-0.5, 1.0, 0.2], 1.5), ([0.3], 0.0)])
def test_spread_in_any_order(values, expected):
    assert threshold.worst_spread(values) == pytest.approx(expected)


def test_spread_of_nothing_fails():
    with pytest.raises(ThresholdError):
        threshold.worst_spread([])


def test_ramps_that_never_cross_fail():
    wave = signals()
    flat = np.zeros_like(wave["time"])
    with pytest.raises(ThresholdError):
        threshold.measure({**wave, "ramp_a": flat, "ramp_b": flat})
