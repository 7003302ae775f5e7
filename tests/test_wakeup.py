import numpy as np
import pytest

from festrimclock import ngspice, wakeup
from festrimclock.wakeup import BenchError, Edges, Run

VDD = 1.8
PERIOD = 1e-6


def found(out_rises=(), out_falls=(), raw_marks=(), counting=None, ready=(), high_at_start=False, high_at_end=False, glitches=0):
    raw_marks = np.array(raw_marks, dtype=float)
    return Edges(
        out_rises=np.array(out_rises, dtype=float),
        out_falls=np.array(out_falls, dtype=float),
        raw_rises=raw_marks[0::2],
        raw_falls=raw_marks[1::2],
        ready_rises=np.array(ready, dtype=float),
        good_rises=np.array([], dtype=float),
        raw_marks=raw_marks,
        counting=np.ones(raw_marks.size, dtype=bool) if counting is None else np.array(counting),
        glitches=glitches,
        high_at_start=high_at_start,
        high_at_end=high_at_end,
    )


def regular(start, count):
    """Rises and falls of a 50% clock at PERIOD from start."""
    rises = start + PERIOD * np.arange(count)
    return rises, rises + PERIOD / 2


# GLITCHES

def pulse(height, low=0.0):
    time = np.linspace(0.0, 100e-9, 1001)
    values = np.full_like(time, low)
    inside = (time > 40e-9) & (time < 60e-9)
    values[inside] = height
    ramp_up = (time >= 30e-9) & (time <= 40e-9)
    values[ramp_up] = low + (height - low) * (time[ramp_up] - 30e-9) / 10e-9
    ramp_down = (time >= 60e-9) & (time <= 70e-9)
    values[ramp_down] = height + (low - height) * (time[ramp_down] - 60e-9) / 10e-9
    return time, values


def test_a_pulse_that_turns_back_below_mid_rail_is_a_glitch():
    assert wakeup.partial_excursions(*pulse(0.6), VDD) == 1


def test_a_full_pulse_is_not_a_glitch():
    assert wakeup.partial_excursions(*pulse(VDD), VDD) == 0


def test_a_dip_from_the_high_rail_is_a_glitch():
    assert wakeup.partial_excursions(*pulse(1.2, low=VDD), VDD) == 1


def test_noise_inside_a_tenth_of_the_supply_is_not_a_glitch():
    assert wakeup.partial_excursions(*pulse(0.15), VDD) == 0


# RUNTS

def test_a_regular_clock_has_no_runt():
    rises, falls = regular(1e-6, 6)
    assert wakeup.output_runts(found(rises, falls), PERIOD) == 0


def test_a_one_nanosecond_pulse_is_a_runt():
    rises, falls = regular(1e-6, 6)
    rises = np.append(rises, 8e-6)
    falls = np.append(falls, 8e-6 + 1e-9)
    assert wakeup.output_runts(found(rises, falls), PERIOD) == 1


def test_a_phase_just_under_the_runt_fraction_counts_and_one_just_over_does_not():
    rises = np.array([1e-6, 3e-6])
    assert wakeup.output_runts(found(rises, rises + 0.39 * PERIOD), PERIOD) == 2
    assert wakeup.output_runts(found(rises, rises + 0.41 * PERIOD), PERIOD) == 0


def test_output_high_at_either_end_and_glitches_count():
    rises, falls = regular(1e-6, 4)
    assert wakeup.output_runts(found(rises, falls, high_at_end=True), PERIOD) == 1
    assert wakeup.output_runts(found(rises, falls, high_at_start=True), PERIOD) == 1
    assert wakeup.output_runts(found(rises, falls, glitches=2), PERIOD) == 2


def test_short_clock_raw_phases_count_only_while_the_qualifier_counts():
    marks = [1e-6, 1.5e-6, 1.52e-6, 2e-6]
    assert wakeup.qualifier_runts(found(raw_marks=marks, counting=[True] * 4), PERIOD) == 1
    assert wakeup.qualifier_runts(found(raw_marks=marks, counting=[True, True, False, True]), PERIOD) == 0


# WAKE-UP FIGURES

def test_ready_delay_and_first_period_error_have_their_sign():
    run = Run("case", [100e-9, 11.1e-6], 14e-6)
    # clock_ready at 3.1 us; the next two output rises are 1.01 us apart
    out = found(out_rises=[3.2e-6, 4.21e-6, 5.21e-6], ready=[3.1e-6])
    [(delay, error)] = wakeup.wakeups(run, out, PERIOD)
    assert delay == pytest.approx(3.1e-6 - 100e-9 - wakeup.EDGE / 2)
    assert error == pytest.approx(1.0)
    short = found(out_rises=[3.2e-6, 4.19e-6, 5.21e-6], ready=[3.1e-6])
    [(_, error)] = wakeup.wakeups(run, short, PERIOD)
    assert error == pytest.approx(-1.0)


def test_a_wake_up_without_two_output_rises_fails():
    run = Run("case", [100e-9, 11.1e-6], 14e-6)
    with pytest.raises(BenchError):
        wakeup.wakeups(run, found(out_rises=[3.2e-6], ready=[3.1e-6]), PERIOD)


def test_the_settled_period_needs_four_rises():
    rises, falls = regular(7e-6, 3)
    with pytest.raises(BenchError):
        wakeup.settled_period(found(rises, falls), 100e-9, 11.1e-6)
    rises, falls = regular(7e-6, 4)
    assert wakeup.settled_period(found(rises, falls), 100e-9, 11.1e-6) == pytest.approx(PERIOD)


@pytest.mark.parametrize("order", [1, -1])
def test_the_summary_takes_the_worst_in_either_order(order):
    delays = [2.5e-6, 3.4e-6][::order]
    errors = [0.1, -0.3][::order]
    lines = wakeup.summary(delays, errors, 2, 10e-9)
    assert lines == ["ready_us = 3.4000", "runt_pulses = 2", "first_period_error_pct = -0.3000", "repeat_spread_ns = 10.00"]


@pytest.mark.parametrize("order", [1, -1])
def test_the_repeat_spread_is_the_difference_in_either_order(order):
    assert wakeup.repeat_spread([3.10e-6, 3.13e-6][::order]) == pytest.approx(30e-9)


@pytest.mark.parametrize("delays", [[], [3.1e-6], [3.1e-6, 3.1e-6, 3.1e-6]])
def test_a_repeat_run_without_two_wake_ups_fails(delays):
    with pytest.raises(BenchError):
        wakeup.repeat_spread(delays)


def test_a_summary_without_a_wake_up_fails():
    with pytest.raises(BenchError):
        wakeup.summary([], [], 0, 0.0)


# CO-SIMULATION SLIPS

def fake_run(log_lines):
    def run(text, name, folder):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.log").write_text("\n".join(log_lines) + "\n")
        raise ngspice.SimulationError(f"{name}: Error: time reversal")
    return run


def test_small_slips_are_accepted(monkeypatch, tmp_path, capsys):
    lines = ["Error: time reversal (1.000005e-06->1.0e-06) in Icarus Shim VPI!"]
    monkeypatch.setattr(ngspice, "run", fake_run(lines))
    wakeup.run_deck("deck", tmp_path / "run")
    assert "1 co-simulation slips of at most 5.0 ps" in capsys.readouterr().out


def test_a_large_slip_fails(monkeypatch, tmp_path):
    lines = ["Error: time reversal (1.0002e-06->1.0e-06) in Icarus Shim VPI!"]
    monkeypatch.setattr(ngspice, "run", fake_run(lines))
    with pytest.raises(ngspice.SimulationError):
        wakeup.run_deck("deck", tmp_path / "run")


def test_another_error_beside_a_slip_fails(monkeypatch, tmp_path):
    lines = [
        "Error: time reversal (1.000005e-06->1.0e-06) in Icarus Shim VPI!",
        "Error: singular matrix",
    ]
    monkeypatch.setattr(ngspice, "run", fake_run(lines))
    with pytest.raises(ngspice.SimulationError):
        wakeup.run_deck("deck", tmp_path / "run")


def test_a_garbled_slip_line_fails(monkeypatch, tmp_path):
    lines = ["Error: time reversal (1.0e-06->) in Icarus Shim VPI!"]
    monkeypatch.setattr(ngspice, "run", fake_run(lines))
    with pytest.raises(ngspice.SimulationError):
        wakeup.run_deck("deck", tmp_path / "run")
