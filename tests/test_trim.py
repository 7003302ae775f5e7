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

def curve(peak_tap, peak_pct, bend):
    """Hot offset against the tap with one extremum: a maximum for bend > 0, a minimum for bend < 0."""
    return lambda tap: peak_pct - bend * (tap - peak_tap) ** 2


class Response:
    """measure() for tap_for_target, counting the taps it asks for."""

    def __init__(self, offset):
        self.offset = offset
        self.asked = []

    def __call__(self, taps):
        self.asked += [tap for tap in taps if tap not in self.asked]
        return {tap: self.offset(tap) for tap in taps}


def nearest_on(offset, taps, target):
    return min(taps, key=lambda tap: abs(offset(tap) - target))


def quiet(line):
    pass


def test_target_on_both_branches_takes_the_design_branch():
    # a maximum of +2% at tap 16: 0.0% is crossed near tap 1.9 and again near tap 30.1
    offset = curve(16, 2.0, 0.01)
    assert trim.tap_for_target(Response(offset), 0.0, slope=+1, log=quiet) == 2
    assert trim.tap_for_target(Response(offset), 0.0, slope=-1, log=quiet) == 30


def test_target_past_the_extremum_fails_and_names_the_corner():
    offset = curve(20, 2.0, 0.01)
    with pytest.raises(TrimError, match="fast"):
        trim.tap_for_target(Response(offset), 2.5, corner="fast", log=quiet)


def test_target_on_the_wrong_side_of_a_monotonic_branch_fails():
    with pytest.raises(TrimError, match="slow"):
        trim.tap_for_target(Response(lambda tap: -1.0 + 0.1 * tap), 3.0, corner="slow", log=quiet)


def test_target_between_the_last_scanned_tap_and_the_extremum():
    # scanned +1.84% at tap 16, the maximum of +2% at tap 20
    offset = curve(20, 2.0, 0.01)
    assert trim.tap_for_target(Response(offset), 1.95, log=quiet) == nearest_on(offset, range(16, 21), 1.95) == 18


def test_extremum_before_the_last_scanned_tap():
    # the maximum at tap 14 lies between the scanned taps 8 and 16
    offset = curve(14, 2.0, 0.01)
    tap = trim.tap_for_target(Response(offset), 1.98, log=quiet)
    assert tap == nearest_on(offset, range(0, 15), 1.98) == 13


def test_branch_that_starts_at_a_minimum_inside_the_range():
    # a minimum of -2% at tap 10, rising to +2.4% at tap 31
    offset = curve(10, -2.0, -0.01)
    assert trim.tap_for_target(Response(offset), -1.99, log=quiet) == 11


@pytest.mark.parametrize("slope, offset", [(+1, lambda tap: -1.0 + 0.1 * tap), (-1, lambda tap: 1.0 - 0.1 * tap)])
@pytest.mark.parametrize("place, expected", [(10.3, 10), (10.7, 11)])
def test_nearest_of_the_two_bracketing_taps(slope, offset, place, expected):
    target = offset(place)
    assert trim.tap_for_target(Response(offset), target, slope=slope, log=quiet) == expected


def test_a_second_design_branch_fails():
    # rises, falls, rises again over the scanned taps
    offsets = {0: -1.0, 8: 0.5, 16: -0.5, 24: 0.2, 31: 1.0}
    with pytest.raises(TrimError, match="more than one"):
        trim.tap_for_target(lambda taps: {tap: offsets[tap] for tap in taps}, 0.0, log=quiet)


def test_a_flat_response_fails():
    with pytest.raises(TrimError, match="never moves"):
        trim.tap_for_target(Response(lambda tap: -0.3), -0.3, log=quiet)


def test_bracket_refuses_ends_on_one_side():
    with pytest.raises(TrimError):
        trim.bracket(Response(lambda tap: 0.1 * tap), 0, 8, 2.0)


def test_tap_search_stays_short():
    response = Response(curve(20, 2.0, 0.01))
    trim.tap_for_target(response, 1.95, log=quiet)
    assert len(response.asked) <= 14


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

def test_trim_on_a_model_lands_on_the_best_codes(monkeypatch):
    monkeypatch.setitem(trim.HOT_OFFSET_PCT, "tt", -0.12)
    model = Model()
    result = trim.trim(model, corner="tt", log=lambda line: None)
    assert result["tap_code"] == 12
    assert result["freq_code"] == best_code(model, 12)
    assert abs(result["freq_error_pct"]) < 0.3
    cold_high_supply = 100.0 * (1.003 * (1.0 + 0.001 * 0.18) - 1.0)
    assert result["drift_pct"] == pytest.approx(cold_high_supply, abs=1e-6)
    assert result["supply_pct"] == pytest.approx(0.018, abs=1e-9)


# SUPPLY SENSITIVITY

def supply_points(low, high, temp=27.0):
    """Frequencies at one temperature, the given percent off the 1.8 V one at 1.62 and 1.98 V."""
    return {Point(40, 12, temp, 1.8): 1.0, Point(40, 12, temp, 1.62): 1.0 + low / 100, Point(40, 12, temp, 1.98): 1.0 + high / 100}


@pytest.mark.parametrize("low, high, expected", [(-0.3, 0.2, -0.3), (0.2, -0.3, -0.3), (0.25, -0.1, 0.25), (-0.1, 0.25, 0.25)])
def test_supply_sensitivity_takes_the_worst_change(low, high, expected):
    assert trim.supply_sensitivity(supply_points(low, high)) == pytest.approx(expected)


def test_supply_sensitivity_compares_within_one_temperature():
    frequencies = supply_points(0.1, -0.08, temp=-40.0)
    frequencies.update({point: 1.02 * mhz for point, mhz in supply_points(0.05, 0.0, temp=125.0).items()})
    assert trim.supply_sensitivity(frequencies) == pytest.approx(0.1)


def test_supply_sensitivity_without_the_trim_supply_fails():
    frequencies = supply_points(0.1, 0.1)
    del frequencies[Point(40, 12, 27.0, 1.8)]
    with pytest.raises(TrimError, match="1.8 V"):
        trim.supply_sensitivity(frequencies)


def test_trim_at_a_corner_with_no_hot_offset_fails():
    with pytest.raises(TrimError, match="nokit"):
        trim.trim(Model(), corner="nokit", log=lambda line: None)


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


def test_circuit_runs_each_point_once(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    circuit = trim.Circuit(header, tmp_path / "netlist.spice", tmp_path, 2)
    calls = []
    circuit.one = lambda point: calls.append(point) or 1.0 + point.freq_code / 100.0
    first = trim.Point(10, 20, 27.0, 1.8)
    second = trim.Point(30, 20, 27.0, 1.8)
    assert circuit([first, second, first]) == [1.1, 1.3, 1.1]
    assert circuit([second]) == [1.3]
    assert calls.count(first) == 1 and calls.count(second) == 1
    assert circuit.runs == 2


def square_wave(mhz, stop, vdd=1.8, step=1e-9):
    """A clock of the given frequency from t = 0 to stop, as time and value arrays."""
    import numpy as np

    time = np.arange(0.0, stop, step)
    return time, np.where((time * mhz * 1e6) % 1.0 < 0.5, 0.0, vdd)


def circuit_with_clock(tmp_path, mhz, expected=None):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    circuit = trim.Circuit(header, tmp_path / "netlist.spice", tmp_path, 1, expected)
    stops = []
    circuit.transient = lambda point, stop: stops.append(stop) or square_wave(mhz, stop)
    return circuit, stops


def test_a_clock_near_the_target_runs_short(tmp_path):
    circuit, stops = circuit_with_clock(tmp_path, 0.9)
    assert circuit([Point(40, 20, 27.0, 1.8)])[0] == pytest.approx(0.9, rel=1e-3)
    assert stops == [trim.SHORT_STOP] and circuit.long_runs == 0


def test_a_slow_clock_is_run_again_for_longer(tmp_path):
    circuit, stops = circuit_with_clock(tmp_path, 0.6)
    assert circuit([Point(64, 20, 27.0, 1.8)])[0] == pytest.approx(0.6, rel=1e-3)
    assert stops == [trim.SHORT_STOP, trim.LONG_STOP] and circuit.long_runs == 1


def test_an_expected_slow_clock_runs_long_at_once(tmp_path):
    circuit, stops = circuit_with_clock(tmp_path, 0.5, expected=lambda point: 0.5)
    assert circuit([Point(127, 20, 27.0, 1.8)])[0] == pytest.approx(0.5, rel=1e-3)
    assert len(stops) == 1 and stops[0] > trim.SHORT_STOP and circuit.long_runs == 0


def test_a_clock_too_slow_even_for_the_long_run_fails(tmp_path):
    circuit, stops = circuit_with_clock(tmp_path, 0.3)
    with pytest.raises(ValueError):
        circuit([Point(127, 0, 27.0, 1.8)])
    assert stops == [trim.SHORT_STOP, trim.LONG_STOP]
