import pytest

from festrimclock import trim
from festrimclock.trim import Point, TrimError


class Model:
    """Period linear in the frequency code, hot offset linear in the tap code."""

    def __init__(self, a=0.77, b=0.0045, hot_at_tap0=-0.60, hot_per_tap=0.04, cold_pct=0.3):
        self.a, self.b = a, b
        self.hot_at_tap0, self.hot_per_tap = hot_at_tap0, hot_per_tap
        self.cold_pct = cold_pct
        self.calls = 0

    def mhz(self, point):
        base = 1.0 / (self.a + self.b * point.freq_code)
        hot = (self.hot_at_tap0 + self.hot_per_tap * point.tap_code) / 100.0
        scale = {27.0: 0.0, 125.0: hot, 85.0: hot / 2, -40.0: self.cold_pct / 100.0}[point.temp]
        return base * (1.0 + scale) * (1.0 + 0.001 * (point.vdd - 1.8))

    def __call__(self, points):
        self.calls += len(points)
        return [self.mhz(point) for point in points]


def best_code(model, tap):
    return min(range(128), key=lambda code: abs(model.mhz(Point(code, tap, 27.0, 1.8)) - 1.0))


# FREQUENCY CODE

def test_fit_code_finds_the_code_of_a_known_line():
    model = Model()
    codes = (32, 96)
    mhz = [model.mhz(Point(code, 12, 27.0, 1.8)) for code in codes]
    code, offset, slope = trim.fit_code(codes, mhz)
    assert offset == pytest.approx(0.77)
    assert slope == pytest.approx(0.0045)
    assert code == 51


def test_fit_code_rejects_a_period_that_falls_with_the_code():
    with pytest.raises(TrimError):
        trim.fit_code((32, 96), (0.9, 1.1))


@pytest.mark.parametrize("guess", [0, 20, 110, 127])
def test_nearest_code_walks_from_any_guess(guess):
    model = Model()
    code, mhz = trim.nearest_code(model, guess, 12)
    assert code == best_code(model, 12)
    assert mhz == pytest.approx(model.mhz(Point(code, 12, 27.0, 1.8)))


@pytest.mark.parametrize("a, expected", [(0.2, 127), (1.5, 0)])
def test_codes_are_clamped_to_the_array(a, expected):
    # a = 0.2 makes every code too fast, a = 1.5 every code too slow
    code, _ = trim.nearest_code(Model(a=a), 60, 12)
    assert code == expected


# TAP CODE

def test_tap_for_offset_hits_the_design_constant():
    # offsets rise 0.04% a tap from -0.60% at tap 0, so -0.12% sits at tap 12
    offsets = (-0.60 + 0.04 * 8, -0.60 + 0.04 * 16)
    assert trim.tap_for_offset((8, 16), offsets, -0.12) == 12


def test_tap_for_offset_follows_a_falling_slope():
    offsets = (0.20 - 0.04 * 8, 0.20 - 0.04 * 16)
    assert trim.tap_for_offset((8, 16), offsets, -0.12) == 8


def test_tap_for_offset_needs_a_slope():
    with pytest.raises(TrimError):
        trim.tap_for_offset((8, 16), (-0.3, -0.3))


# WORST OF A SET

@pytest.mark.parametrize(
    "values, expected",
    [([-3.0, 2.0], -3.0), ([2.0, -3.0], -3.0), ([3.0, -2.0], 3.0), ([-2.0, 3.0], 3.0), ([0.5, 1.5, -1.0], 1.5), ([1.5, 0.5, -1.0], 1.5)],
)
def test_worst_keeps_sign_and_magnitude(values, expected):
    assert trim.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(TrimError):
        trim.worst([])


# WHOLE PROCEDURE

def test_trim_on_a_model_lands_on_the_best_codes():
    model = Model()
    result = trim.trim(model, log=lambda line: None)
    assert result["tap_code"] == 12
    assert result["freq_code"] == best_code(model, 12)
    assert abs(result["freq_error_pct"]) < 0.3
    cold_high_supply = 100.0 * (1.003 * (1.0 + 0.001 * 0.18) - 1.0)
    assert result["drift_pct"] == pytest.approx(cold_high_supply, abs=1e-6)


def test_error_keeps_its_sign():
    assert trim.error_pct(1.002) == pytest.approx(0.2)
    assert trim.error_pct(0.998) == pytest.approx(-0.2)


# SIGNOFF HEADER

def test_point_header_sets_temperature_and_supply():
    header = ".option seed=1\n.temp 27\n.param vdd=1.8\n.param vref=1.2\n"
    text = trim.point_header(header, Point(51, 12, -40.0, 1.62))
    assert ".temp -40" in text and ".param vdd=1.62" in text and ".temp 27" not in text


def test_point_header_without_a_temperature_fails():
    with pytest.raises(TrimError):
        trim.point_header(".param vdd=1.8\n", Point(51, 12, -40.0, 1.62))
