import numpy as np
import pytest

from festrimclock import ngspice
from festrimclock.extract import ExtractionError, crossings, period_and_duty

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def clock(period, duty, cycles=8, vdd=1.8, edge=2e-9, step=1e-9, delay=0.0):
    """Trapezoidal clock sampled at step, high for duty of each period."""
    time = np.arange(0.0, cycles * period, step)
    phase = np.mod(time - delay, period)
    high = duty * period
    values = np.where(phase < high, vdd, 0.0)
    rising = phase < edge
    values = np.where(rising, vdd * phase / edge, values)
    falling = (phase >= high) & (phase < high + edge)
    values = np.where(falling, vdd * (1 - (phase - high) / edge), values)
    return time, values


# KNOWN ANSWERS

def test_period_and_duty_of_a_known_clock():
    time, values = clock(1e-6, 0.40)
    period, duty = period_and_duty(time, values, 0.9)
    assert period == pytest.approx(1e-6, rel=1e-4)
    assert duty == pytest.approx(40.0, abs=0.05)


def test_a_doubled_period_is_not_taken_for_the_clock():
    time, values = clock(2e-6, 0.5)
    period, _ = period_and_duty(time, values, 0.9)
    assert period == pytest.approx(2e-6, rel=1e-4)


def test_duty_is_measured_from_the_rising_edge():
    # 40% and 60% differ only in which edge starts the high phase
    _, duty_low = period_and_duty(*clock(1e-6, 0.40), 0.9)
    _, duty_high = period_and_duty(*clock(1e-6, 0.60), 0.9)
    assert duty_low == pytest.approx(40.0, abs=0.05)
    assert duty_high == pytest.approx(60.0, abs=0.05)


def test_crossings_interpolate_in_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, values, 0.25) == pytest.approx([0.25, 2.25])
    assert crossings(time, values, 0.25, rising=False) == pytest.approx([1.75])


def test_start_skips_the_early_cycles():
    time, values = clock(1e-6, 0.5, cycles=10)
    values[time < 3e-6] = 0.0
    period, _ = period_and_duty(time, values, 0.9, start=3e-6)
    assert period == pytest.approx(1e-6, rel=1e-4)


# BAD INPUT

def test_too_few_edges_fail():
    time, values = clock(1e-6, 0.5, cycles=2)
    with pytest.raises(ExtractionError):
        period_and_duty(time, values, 0.9, minimum_periods=3)


def test_a_runt_inside_a_cycle_fails():
    time, values = clock(1e-6, 0.5)
    values[(time > 3.7e-6) & (time < 3.72e-6)] = 1.8
    with pytest.raises(ExtractionError):
        period_and_duty(time, values, 0.9)


@pytest.mark.parametrize("damage", ["nan", "order", "length"])
def test_a_damaged_waveform_fails(damage):
    time, values = clock(1e-6, 0.5)
    if damage == "nan":
        values[100] = np.nan
    elif damage == "order":
        time[200], time[201] = time[201], time[200]
    else:
        values = values[:-1]
    with pytest.raises(ExtractionError):
        period_and_duty(time, values, 0.9)


def test_wrdata_file_is_read():
    columns = ngspice.read_wrdata(CASES / "clock_out.txt", ["clock_out"])
    period, duty = period_and_duty(columns["time"], columns["clock_out"], 0.9)
    assert period == pytest.approx(1e-6, rel=1e-4)
    assert duty == pytest.approx(50.0, abs=0.05)


@pytest.mark.parametrize("name", ["clock_out_garbled.txt", "clock_out_columns.txt", "missing.txt"])
def test_a_bad_wrdata_file_fails(name):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(CASES / name, ["clock_out"])
