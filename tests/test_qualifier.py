import pytest

from festrimclock import qualifier
from festrimclock.qualifier import BenchError


def test_the_figure_line_is_read():
    assert qualifier.count("point 0\nunknown_outputs = 3\n", "unknown_outputs") == 3


def test_a_missing_or_repeated_figure_line_fails():
    with pytest.raises(BenchError):
        qualifier.count("point 0\n", "failures")
    with pytest.raises(BenchError):
        qualifier.count("failures = 0\nfailures = 0\n", "failures")


def test_failures_must_match_the_fail_lines():
    assert qualifier.failures("FAIL [case] at 1 ns: x\nFAIL [case] at 2 ns: y\nfailures = 2\n") == 2
    with pytest.raises(BenchError):
        qualifier.failures("FAIL [case] at 1 ns: x\nfailures = 0\n")


def test_a_missing_source_fails_before_compiling(tmp_path):
    with pytest.raises(BenchError):
        qualifier.simulate("qualifier_tb", "qualifier_tb", [qualifier.RTL, tmp_path / "missing_model.sv"], tmp_path)
