import numpy as np
import pytest

from festrimclock import wakeup_gates
from festrimclock.wakeup import BenchError, Edges

PERIOD = 1e-6


def found(raw_rises, ready, good):
    raw_rises = np.array(raw_rises, dtype=float)
    return Edges(
        out_rises=np.array([]),
        out_falls=np.array([]),
        raw_rises=raw_rises,
        raw_falls=raw_rises + PERIOD / 2,
        ready_rises=np.array(ready, dtype=float),
        good_rises=np.array(good, dtype=float),
        raw_marks=np.sort(np.concatenate([raw_rises, raw_rises + PERIOD / 2])),
        counting=np.ones(2 * raw_rises.size, dtype=bool),
        glitches=0,
        high_at_start=False,
        high_at_end=False,
    )


SETTLED = 1e-6 + PERIOD * np.arange(6)


# EARLY READY

def test_ready_in_a_settled_period_after_power_good_is_in_time():
    assert wakeup_gates.early_ready(found(SETTLED, [3.01e-6], [0.5e-6]), PERIOD) == 0


def test_ready_before_power_good_is_early():
    assert wakeup_gates.early_ready(found(SETTLED, [3.01e-6], [3.2e-6]), PERIOD) == 1


def test_ready_inside_a_long_start_up_period_is_early():
    rises = np.concatenate([[1.0e-6, 2.05e-6], 2.05e-6 + PERIOD * np.arange(1, 5)])
    assert wakeup_gates.early_ready(found(rises, [1.01e-6], [0.5e-6]), PERIOD) == 1


@pytest.mark.parametrize("stretch", [0.98, 1.02])
def test_an_unsettled_period_is_early_on_either_side(stretch):
    rises = np.array([1e-6, 1e-6 + stretch * PERIOD, 1e-6 + (1 + stretch) * PERIOD])
    assert wakeup_gates.early_ready(found(rises, [1.01e-6], [0.5e-6]), PERIOD) == 1


def test_ready_after_the_last_clock_edge_is_early():
    assert wakeup_gates.early_ready(found(SETTLED, [SETTLED[-1] + 1e-9], [0.5e-6]), PERIOD) == 1


@pytest.mark.parametrize("ready, good", [([], [0.5e-6]), ([3.01e-6], [])])
def test_a_missing_ready_or_power_good_fails(ready, good):
    with pytest.raises(BenchError):
        wakeup_gates.early_ready(found(SETTLED, ready, good), PERIOD)


# READY DROPS

def square(edges):
    time = np.linspace(0.0, 10e-6, 10001)
    return time, np.where(np.searchsorted(np.array(edges), time, side="right") % 2 == 1, 1.8, 0.0)


def test_ready_falling_with_enable_is_not_a_drop():
    time, enable = square([1e-6, 8e-6])
    _, ready = square([4e-6, 8.02e-6])
    assert wakeup_gates.ready_drops(time, ready, enable, 1.8) == 0


def test_ready_falling_while_enabled_is_a_drop():
    time, enable = square([1e-6, 9e-6])
    _, ready = square([3e-6, 4e-6, 5e-6, 9e-6])
    assert wakeup_gates.ready_drops(time, ready, enable, 1.8) == 1
