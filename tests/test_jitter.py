import numpy as np
import pytest

from festrimclock import jitter
from festrimclock.jitter import JitterError

DELAY = 20e-9
HALF = 0.5e-6
SLOPE = 1e6  # 1 V/us
DENSITY = 50e-9  # V/sqrt(Hz)


def band(onto, low, high, power):
    return np.where((onto >= low) & (onto <= high), power, 0.0)


# WINDOWS

def test_white_noise_through_a_boxcar_has_half_its_length_as_bandwidth():
    for length in (20e-9, 0.5e-6):
        onto = jitter.grid(1e-3 / length, 1e4 / length)
        assert np.trapezoid(jitter.boxcar_power(onto, length), onto) == pytest.approx(length / 2, rel=5e-3)


def test_boxcar_is_its_length_squared_at_low_frequency_and_falls_as_one_over_f_squared():
    length = 0.5e-6
    assert jitter.boxcar_power(np.array([1.0]), length)[0] == pytest.approx(length ** 2, rel=1e-9)
    high = 1e9
    assert jitter.boxcar_power(np.array([high]), length)[0] == pytest.approx(0.5 / (np.pi * high) ** 2, rel=1e-9)


def test_two_samples_add_coherently_when_slow_and_in_power_when_fast():
    assert jitter.pair_power(np.array([1e3]), HALF)[0] == pytest.approx(4.0, rel=1e-5)
    assert jitter.pair_power(np.array([1e9]), HALF)[0] == 2.0
    assert jitter.pair_power(np.array([1e6]), HALF)[0] == pytest.approx(0.0, abs=1e-20)


# KNOWN ANSWERS

def test_white_comparator_noise_over_its_delay():
    # 50 nV/sqrt(Hz) averaged over 20 ns is 250 uV, 250 ps at 1 V/us; two comparators per period
    onto = jitter.grid()
    window = jitter.decision_window(onto, np.ones_like(onto), DELAY)
    variance = jitter.comparator_variance(onto, np.full_like(onto, DENSITY ** 2), window, SLOPE)
    assert np.sqrt(variance) == pytest.approx(np.sqrt(2) * 250e-12, rel=5e-3)
    assert jitter.share_pct(variance, 1e-6) == pytest.approx(0.035355, rel=5e-3)


def test_white_threshold_noise_counts_once_per_crossing():
    onto = jitter.grid()
    window = jitter.decision_window(onto, np.ones_like(onto), DELAY)
    white = np.full_like(onto, DENSITY ** 2)
    threshold = jitter.threshold_variance(onto, white, window, HALF, SLOPE)
    comparator = jitter.comparator_variance(onto, white, window, SLOPE)
    assert threshold == pytest.approx(comparator, rel=1e-2)


def test_slow_threshold_noise_is_shared_by_both_crossings():
    # 1 mV rms between 2 and 3 kHz moves both crossings together: 2 ns per period at 1 V/us
    onto = jitter.grid()
    window = jitter.decision_window(onto, np.ones_like(onto), DELAY)
    slow = band(onto, 2e3, 3e3, 1e-3 ** 2 / 1e3)
    threshold = jitter.threshold_variance(onto, slow, window, HALF, SLOPE)
    comparator = jitter.comparator_variance(onto, slow, window, SLOPE)
    assert np.sqrt(threshold) == pytest.approx(2e-9, rel=1e-2)
    assert np.sqrt(comparator) == pytest.approx(np.sqrt(2) * 1e-9, rel=1e-2)


def test_white_ramp_current_over_two_ramps():
    # 1 pA/sqrt(Hz) over 0.5 us is 0.5 fC rms, 250 ps at 2 uA; twice per period
    onto = jitter.grid()
    white = np.full_like(onto, 1e-12 ** 2)
    zero = np.zeros_like(onto)
    alone = jitter.ramp_variance(onto, zero, white, 2e-6, HALF, HALF)
    common = jitter.ramp_variance(onto, white, zero, 2e-6, HALF, HALF)
    assert np.sqrt(alone) == pytest.approx(np.sqrt(2) * 250e-12, rel=5e-3)
    assert common == pytest.approx(alone, rel=1e-2)


def test_slow_common_ramp_current_adds_over_the_whole_period():
    onto = jitter.grid()
    slow = band(onto, 1e3, 2e3, 1e-24)
    zero = np.zeros_like(onto)
    ramp_time = 0.48e-6
    common = jitter.ramp_variance(onto, slow, zero, 2e-6, ramp_time, HALF)
    alone = jitter.ramp_variance(onto, zero, slow, 2e-6, ramp_time, HALF)
    charge = ramp_time * np.sqrt(1e-24 * 1e3)
    assert np.sqrt(common) == pytest.approx(2 * charge / 2e-6, rel=1e-2)
    assert np.sqrt(alone) == pytest.approx(np.sqrt(2) * charge / 2e-6, rel=1e-2)


def test_a_nanosecond_in_a_microsecond_is_a_tenth_of_a_percent():
    assert jitter.share_pct(1e-18, 1e-6) == pytest.approx(0.1)
    assert jitter.share_pct(1e-18, 1e-3) == pytest.approx(1e-4)


@pytest.mark.parametrize("variance, period", [(float("nan"), 1e-6), (-1e-20, 1e-6), (1e-20, 0.0)])
def test_a_share_that_cannot_be_had_fails(variance, period):
    with pytest.raises(JitterError):
        jitter.share_pct(variance, period)


def test_no_current_or_slope_fails_instead_of_reading_zero():
    onto = jitter.grid(1e3, 1e6, 100)
    flat = np.ones_like(onto)
    with pytest.raises(JitterError):
        jitter.ramp_variance(onto, flat, flat, 0.0, HALF, HALF)
    with pytest.raises(JitterError):
        jitter.ramp_variance(onto, flat, flat, 2e-6, HALF, 0.4e-6)
    with pytest.raises(JitterError):
        jitter.threshold_variance(onto, flat, flat, HALF, 0.0)
    with pytest.raises(JitterError):
        jitter.decision_window(onto, flat, 0.0)


# SPECTRA

def test_resampling_keeps_a_power_law():
    freq = np.logspace(2, 10, 81)
    power = 1e-14 / freq
    onto = jitter.grid(1e3, 1e9, 500)
    assert jitter.resample(freq, power, onto) == pytest.approx(1e-14 / onto, rel=1e-9)


def test_resampling_outside_the_sweep_fails():
    freq = np.logspace(3, 10, 71)
    with pytest.raises(JitterError):
        jitter.resample(freq, np.ones_like(freq), jitter.grid(1e2, 1e9, 50))


def test_half_power_of_a_single_pole():
    freq = np.logspace(2, 10, 801)
    shaping = 1 / (1 + (freq / 12e6) ** 2)
    assert jitter.half_power(freq, shaping) == pytest.approx(12e6, rel=1e-3)
    with pytest.raises(JitterError):
        jitter.half_power(freq, np.ones_like(freq))


def raw_text(names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


NAMES = ["frequency", "onoise_spectrum", "onoise.m.xcompare_a.x3.msky130_fd_pr__pfet_01v8_lvt",
         "onoise.m.xcompare_a.x3.msky130_fd_pr__pfet_01v8_lvt.1overf",
         "onoise.m.xcompare_a.x3.msky130_fd_pr__pfet_01v8_lvt.id",
         "onoise_r.xtap.xr0.rbody", "onoise_r.xtap.xr0.rbody_1overf", "onoise_r.xtap.xr0.rbody_thermal"]


def test_raw_file_read_and_devices_squared(tmp_path):
    path = tmp_path / "noise.raw"
    rows = [[1e3, 5e-9, 3e-9, 2e-9, 2.236e-9, 4e-9, 0.0, 4e-9], [1e4, 5e-9, 3e-9, 1e-9, 2.8e-9, 4e-9, 0.0, 4e-9]]
    path.write_text(raw_text(NAMES, rows))
    vectors = jitter.read_raw(path)
    assert vectors["frequency"] == pytest.approx([1e3, 1e4])
    powers = jitter.device_powers(vectors)
    assert sorted(powers) == ["xcompare_a.x3.msky130_fd_pr__pfet_01v8_lvt", "xtap.xr0.rbody"]
    assert powers["xtap.xr0.rbody"] == pytest.approx([16e-18, 16e-18])
    comparator, rest = jitter.split(powers, jitter.COMPARATOR)
    assert comparator == pytest.approx([9e-18, 9e-18])
    assert rest == pytest.approx([16e-18, 16e-18])


def test_devices_that_do_not_add_up_to_the_output_fail(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(NAMES, [[1e3, 6e-9, 3e-9, 2e-9, 2.236e-9, 4e-9, 0.0, 4e-9]]))
    with pytest.raises(JitterError):
        jitter.device_powers(jitter.read_raw(path))


@pytest.mark.parametrize("damage", ["nan", "short", "missing"])
def test_a_damaged_raw_file_fails(tmp_path, damage):
    path = tmp_path / "noise.raw"
    text = raw_text(NAMES, [[1e3, 5e-9, 3e-9, 2e-9, 2.236e-9, 4e-9, 0.0, 4e-9]])
    if damage == "nan":
        text = text.replace("4.000000000000000e-09", "nan", 1)
    elif damage == "short":
        text = text.rsplit("\t", 1)[0]
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(JitterError):
        jitter.read_raw(path)


# DECK AND WAVEFORMS

def test_crossing_deck_holds_the_core_blocks_and_the_hold():
    deck = jitter.crossing_deck("* header", "/tmp/cells.spice", 45)
    for block in jitter.CROSSING_BLOCKS:
        assert any(line.startswith(block + " ") for line in deck.splitlines())
    assert " vss " not in deck
    assert "rf0 code_high f0 1k noisy=0" in deck and "rf1 0 f1 1k noisy=0" in deck
    assert "rt2 code_high t2 1k noisy=0" in deck and "rt0 0 t0 1k noisy=0" in deck
    assert deck.count("noise v(") == 3


def test_a_core_without_a_block_fails(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(".subckt festrimclock_core vdd vss\nxtap a b\n+ c tap_string\n.ends\n")
    with pytest.raises(JitterError):
        jitter.crossing_instances(core)
    assert jitter.crossing_instances(core, ("xtap",)) == ["xtap a b c tap_string"]


def oscillator(delay=DELAY, slope=1.2e6, step=0.5e-9, reset=None):
    """Ping-pong ramps crossing 0.5 V; each is reset at the end of its phase, or reset after its crossing."""
    time = np.arange(0.0, 8e-6, step)
    phase_time = np.mod(time, HALF)
    running_a = np.mod(time, 2 * HALF) < HALF
    cross = 0.5 / slope
    ramp = slope * phase_time
    if reset is not None:
        ramp = np.where(phase_time < cross + reset, ramp, 0.0)
    edge = np.clip((phase_time - cross - delay) / 4e-9 + 0.5, 0.0, 1.0) * 1.8
    return {
        "time": time,
        "v1": np.full_like(time, 0.5),
        "ramp_a": np.where(running_a, ramp, 0.0),
        "ramp_b": np.where(running_a, 0.0, ramp),
        "set": np.where(running_a, edge, 0.0),
        "reset": np.where(running_a, 0.0, edge),
    }


def test_period_slope_and_delay_of_a_known_oscillator():
    period, slope, delay = jitter.waveform_figures(oscillator(), 1.8)
    assert period == pytest.approx(2 * HALF, rel=1e-6)
    assert slope == pytest.approx(1.2e6, rel=1e-3)
    assert delay == pytest.approx(DELAY, rel=1e-3)


def test_a_comparator_that_never_answers_fails():
    wave = oscillator()
    wave["set"] = np.zeros_like(wave["time"])
    with pytest.raises(JitterError):
        jitter.waveform_figures(wave, 1.8)


def test_operating_point_is_read_and_checked():
    log = "crossing v1 4.9279e-01 current -1.9663e-06\ncrossing capacitance 2.0122e-12\n"
    assert jitter.operating_point(log) == pytest.approx((0.49279, 1.9663e-6, 2.0122e-12))
    with pytest.raises(JitterError):
        jitter.operating_point("crossing v1 4.9e-01 current 1e-06\n")
    with pytest.raises(JitterError):
        jitter.operating_point("crossing v1 4.9e+02 current 1e-06\ncrossing capacitance 2e-12\n")


def test_reset_noise_of_two_picofarads():
    # kT/C on 2 pF at 27 C is 45.5 uV, 45.5 ps at 1 V/us on each of two ramps
    variance = jitter.reset_variance(27.0, 2e-12, SLOPE)
    assert np.sqrt(variance) == pytest.approx(np.sqrt(2) * 45.50e-12, rel=1e-3)
    with pytest.raises(JitterError):
        jitter.reset_variance(27.0, 0.0, SLOPE)


def test_slope_is_read_before_a_reset_that_comes_soon_after_the_crossing():
    period, slope, delay = jitter.waveform_figures(oscillator(delay=5e-9, reset=8e-9), 1.8)
    assert slope == pytest.approx(1.2e6, rel=1e-3)
    assert delay == pytest.approx(5e-9, rel=1e-2)
