import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from festrimclock import model, trim
from festrimclock.model import ModelError
from festrimclock.trim import Point, TrimError

CASES = Path(__file__).resolve().parent / "cases"


# ARRAY

def array_runs(base=27000.0, unit=1200.0, short_bit=None):
    steps = [unit * (1 << bit) for bit in range(model.BITS)]
    if short_bit is not None:
        steps[short_bit] -= 8 * unit
    ohms = {0: base, 127: base + sum(steps) * 0.999}
    ohms.update({1 << bit: base + step for bit, step in enumerate(steps)})
    return ohms, steps


def test_array_fit_gives_code_zero_and_each_bit_step():
    ohms, steps = array_runs()
    terms, departure = model.fit_array(ohms)
    assert terms[0] == pytest.approx(27000.0)
    assert terms[1:] == pytest.approx(steps)
    # code 127 reads 0.1% of the bits' sum below code 0 plus that sum
    total = sum(steps)
    assert departure == pytest.approx(100.0 * ((27000.0 + total) / (27000.0 + 0.999 * total) - 1.0))


def test_array_fit_rejects_a_bit_that_lowers_the_resistance():
    ohms, _ = array_runs()
    ohms[4] = ohms[0] - 10.0
    with pytest.raises(ModelError):
        model.fit_array(ohms)


# DEVICE

@pytest.mark.parametrize("slope", [0.12, -0.2])
def test_device_fit_recovers_the_table_and_the_drain_slope(slope):
    shunt = 180e3
    amps = {tap: 1e-9 * 1.3 ** tap for tap in range(4)}
    points = []
    for tap, reference in amps.items():
        for drain in (0.43, 0.31, 0.23):
            device = reference * math.exp(slope * (drain - model.DRAIN_REFERENCE))
            points.append((tap, drain, drain / shunt + device))
    fitted, fitted_slopes = model.fit_device(points, shunt)
    for tap in amps:
        assert fitted[tap] == pytest.approx(amps[tap], rel=1e-6)
        assert fitted_slopes[tap] == pytest.approx(slope, rel=1e-6)


def test_device_fit_keeps_each_tap_its_own_slope():
    shunt = 180e3
    slopes = {0: 0.4, 1: -0.3}
    points = [(tap, drain, drain / shunt + 1e-7 * math.exp(slope * (drain - model.DRAIN_REFERENCE)))
              for tap, slope in slopes.items() for drain in (0.4, 0.2)]
    _, fitted = model.fit_device(points, shunt)
    assert fitted == pytest.approx(slopes)


def test_device_fit_rejects_a_point_where_the_shunt_carries_everything():
    with pytest.raises(ModelError):
        model.fit_device([(0, 0.3, 0.3 / 180e3), (0, 0.2, 0.2 / 180e3 + 1e-9)], 180e3)


# MIRROR AND DELAY

def test_mirror_fit_is_the_line_through_both_points_in_either_order():
    currents, copies = (2.4e-6, 1.4e-6), (2.4e-6 * 0.998 + 7e-9, 1.4e-6 * 0.998 + 7e-9)
    for order in (slice(None), slice(None, None, -1)):
        gain, offset = model.fit_mirror(currents[order], copies[order])
        assert gain == pytest.approx(0.998)
        assert offset == pytest.approx(7e-9)


def test_delay_exponent_from_two_ramp_times_in_either_order():
    ramps = (368e-9, 645e-9)
    delays = (31.0e-9, 31.0e-9 * (645.0 / 368.0) ** 0.15)
    assert model.fit_delay_exponent(ramps, delays) == pytest.approx(0.15)
    assert model.fit_delay_exponent(ramps[::-1], delays[::-1]) == pytest.approx(0.15)
    with pytest.raises(ModelError):
        model.fit_delay_exponent((368e-9, 368e-9), delays)


# LOOP DELAY RULE

def delay_params(table):
    """delay_ns parameters from {(temp, supply): ns}."""
    return {f"delay_ns[{model.TEMPS.index(temp)}][{model.SUPPLIES.index(supply)}]": ns for (temp, supply), ns in table.items()}


def delay_table(cold=(24.0, 22.0, 20.5), room=(21.0, 20.0, 19.4), hot=(23.0, 22.0, 21.6)):
    return {(temp, supply): ns for temp, row in zip(model.TEMPS, (cold, room, hot)) for supply, ns in zip(model.SUPPLIES, row)}


def test_loop_delay_figures_take_the_widest_supply_change_and_the_cold_departure():
    figures = model.loop_delay_figures(delay_params(delay_table()))
    assert figures["delay_supply_ns"] == pytest.approx(-3.5)
    assert figures["delay_ns_-40C_1.62V"] == pytest.approx(24.0)
    assert figures["delay_ns_-40C_1.98V"] == pytest.approx(20.5)
    # the line through 20 ns at 27 C and 22 ns at 125 C gives 18.633 ns at -40 C
    assert figures["delay_curvature_ns"] == pytest.approx(22.0 - (20.0 - 2.0 * 67.0 / 98.0))


@pytest.mark.parametrize("cold, hot, expected", [((20.0, 20.0, 19.0), (21.0, 21.0, 23.5), 2.5), ((20.0, 20.0, 23.5), (21.0, 21.0, 20.0), 3.5)])
def test_loop_delay_supply_change_is_the_worst_of_either_order(cold, hot, expected):
    figures = model.loop_delay_figures(delay_params(delay_table(cold=cold, hot=hot)))
    assert figures["delay_supply_ns"] == pytest.approx(expected)


def test_loop_delay_figures_need_every_point():
    params = delay_params(delay_table())
    del params["delay_ns[2][1]"]
    with pytest.raises(KeyError):
        model.loop_delay_figures(params)


# STEPS

def test_code_steps_find_range_largest_step_and_a_reversal():
    mhz = [1.30, 1.29, 1.28, 1.2801, 1.25, 0.70]
    range_pct, step_max, step_min = model.code_steps(mhz)
    assert range_pct == pytest.approx(100.0 * 0.60 / 2.00)
    assert step_max == pytest.approx(100.0 * (1.25 / 0.70 - 1.0))
    assert step_min == pytest.approx(100.0 * (1.28 / 1.2801 - 1.0))
    assert step_min < 0
    # the same steps with the codes reversed, so the frequency rises with the code
    assert model.code_steps(mhz[::-1]) == pytest.approx((range_pct, step_max, step_min))


def test_agreement_is_the_model_against_the_transistors():
    assert model.agreement_pct(1.002, 1.000) == pytest.approx(0.2)
    assert model.agreement_pct(1.000, 1.002) == pytest.approx(100.0 * (1.0 / 1.002 - 1.0))


# BLOCK RUN VALUES

def test_values_are_read_from_ngspice_print_lines():
    values = model.read_values(CASES / "model_values.txt")
    assert values["array_1_0"] == pytest.approx(27427.98066)
    assert values["delay"] == pytest.approx(3.3538e-08)


def test_an_unparsed_value_line_fails(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("delay = 3.35e-08\nramp = nan\n")
    with pytest.raises(ModelError):
        model.read_values(path)
    with pytest.raises(ModelError):
        model.read_values(tmp_path / "missing.txt")


# TABLE AND TRIM

def synthetic_table(hot_peak_tap=27, code_of_1mhz=45.3):
    """Period linear in the code, a hot offset with one maximum, a cold offset falling with the tap."""
    table = {}
    for temp, vdd in model.table_points():
        codes = np.arange(128)[:, None]
        taps = np.arange(32)[None, :]
        base = 1.0 / (0.77 + (1.0 - 0.77) / code_of_1mhz * codes) * (1.0 + 0.001 * taps)
        hot = (1.5 - 0.012 * (taps - hot_peak_tap) ** 2) / 100.0
        cold = (0.8 - 0.1 * taps) / 100.0
        scale = {27.0: 0.0, 125.0: hot, 85.0: hot / 2, -40.0: cold}[temp]
        table[(temp, vdd)] = base * (1.0 + scale) * (1.0 + 0.002 * (vdd - 1.8))
    return table


def test_trim_on_a_table_lands_on_the_brute_force_codes():
    table = synthetic_table()
    result = model.trim_table(table, "tt", log=lambda line: None)
    hot = 100.0 * (table[(125.0, 1.8)] / table[(27.0, 1.8)] - 1.0)
    step1 = int(np.argmin(np.abs(table[(27.0, 1.8)][:, trim.TAP_NOMINAL] - 1.0)))
    branch = range(0, 28)
    tap = min(branch, key=lambda tap: abs(hot[step1, tap] - trim.HOT_OFFSET_PCT["tt"]))
    code = int(np.argmin(np.abs(table[(27.0, 1.8)][:, tap] - 1.0)))
    assert (result["freq_code"], result["tap_code"]) == (code, tap)
    assert result["trimmed_mhz"] == pytest.approx(table[(27.0, 1.8)][code, tap])


def test_trim_on_a_table_refuses_a_corner_with_no_hot_offset():
    with pytest.raises(TrimError):
        model.trim_table(synthetic_table(), "nokit", log=lambda line: None)


def test_cold_branch_check_refuses_a_cold_offset_that_follows_the_hot_one():
    table = synthetic_table()
    for vdd in trim.DRIFT_VDDS:
        table[(-40.0, vdd)] = table[(125.0, vdd)].copy()
    with pytest.raises(TrimError):
        model.check_cold_branch(model.Table(table), 45, 20, "tt", log=lambda line: None)


def test_table_refuses_a_point_it_does_not_hold():
    with pytest.raises(TrimError):
        model.Table(synthetic_table())([Point(0, 0, 60.0, 1.8)])


def test_table_file_is_read_into_megahertz(tmp_path):
    points = [(27.0, 1.8)]
    rows = [f"27 1.8 {code} {tap} {1000.0 + code:.9e}\n" for code in range(128) for tap in range(32)]
    path = tmp_path / "table.txt"
    path.write_text("".join(rows))
    table = model.read_table(path, points)
    assert table[(27.0, 1.8)][0, 5] == pytest.approx(1.0)
    assert table[(27.0, 1.8)][127, 31] == pytest.approx(1000.0 / 1127.0)
    path.write_text("".join(rows[:-1]))
    with pytest.raises(ModelError):
        model.read_table(path, points)


# DEFAULTS

def flat_params(**changes):
    """Every model parameter, at values for which the period is easy to work out by hand."""
    params = {}
    for bit in range(8):
        for temp in range(3):
            for supply in range(3):
                params[f"array_ohms[{bit}][{temp}][{supply}]"] = 100e3 if bit == 0 else 1e3 * (1 << (bit - 1))
    for temp in range(3):
        params[f"shunt_ohms[{temp}]"] = 150e3
        for tap in range(32):
            params[f"device_amps[{tap}][{temp}]"] = 1e-30
            params[f"drain_per_volt[{tap}][{temp}]"] = 0.1
        for supply in range(3):
            params[f"v1_volts[{temp}][{supply}]"] = 0.5
            params[f"mirror_gain[{temp}][{supply}]"] = 1.0
            params[f"mirror_amps[{temp}][{supply}]"] = 0.0
            params[f"ramp_farads[{temp}][{supply}]"] = 2e-12
            params[f"delay_ns[{temp}][{supply}]"] = 10.0
            params[f"ramp_ns[{temp}][{supply}]"] = 500.0
    params["delay_exponent"] = 0.0
    params["start_ns"] = 1200.0
    params.update(changes)
    return params


def test_defaults_block_replaces_only_the_marked_lines(tmp_path):
    copy = tmp_path / "festrimclock_model.sv"
    shutil.copy(model.MODEL, copy)
    model.write_defaults(flat_params(), copy)
    text = copy.read_text()
    assert "real shunt_ohms [0:2] = '{150000, 150000, 150000};" in text
    assert text.count("// DEFAULTS BEGIN") == 1 and text.count("// DEFAULTS END") == 1
    assert text.split("// DEFAULTS END")[1] == model.MODEL.read_text().split("// DEFAULTS END")[1]


# MODEL IN ICARUS

def test_model_period_is_its_equation(tmp_path):
    # Device off, gain 1: T = 2 (C (R_array + R_shunt) + t_d) = 2 (2 pF x (250 + code) kOhm + 10 ns)
    params = model.write_params(flat_params(), tmp_path / "params.txt")
    table = model.tabulate(params, [(27.0, 1.8), (125.0, 1.62)], tmp_path / "table")
    for code in (0, 5, 127):
        expected_ns = 2.0 * (2e-12 * (250e3 + 1e3 * code) * 1e9 + 10.0)
        assert table[(27.0, 1.8)][code, 7] == pytest.approx(1e3 / expected_ns, rel=1e-9)
        assert table[(125.0, 1.62)][code, 31] == pytest.approx(1e3 / expected_ns, rel=1e-9)


def test_model_device_current_lowers_the_period(tmp_path):
    # 1 uA of device current at any drain: R = (R_array + R_shunt) / (1 + R_shunt I / V1)
    changes = {f"device_amps[{tap}][{temp}]": 1e-6 for tap in range(32) for temp in range(3)}
    changes.update({f"drain_per_volt[{tap}][{temp}]": 0.0 for tap in range(32) for temp in range(3)})
    params = model.write_params(flat_params(**changes), tmp_path / "params.txt")
    table = model.tabulate(params, [(27.0, 1.8)], tmp_path / "table")
    resistance = 250e3 / (1.0 + 150e3 * 1e-6 / 0.5)
    assert table[(27.0, 1.8)][0, 0] == pytest.approx(1e3 / (2.0 * (2e-12 * resistance * 1e9 + 10.0)), rel=1e-9)


def test_model_refuses_an_unknown_parameter(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("shunt_ohms[0] 1e5\nnokit_ohms 3\n")
    with pytest.raises(ModelError):
        model.tabulate(path, [(27.0, 1.8)], tmp_path / "table")


def test_model_clock_starts_late_runs_at_its_period_and_ends_on_a_whole_phase(tmp_path):
    params = model.write_params(flat_params(), tmp_path / "params.txt")
    program = tmp_path / "clock.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "festrimclock_model_clock_tb", "-o", str(program),
                    str(model.MODEL), str(CASES / "festrimclock_model_clock_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+model_params={params}"], capture_output=True, text=True,
                            check=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith("edge ")]
    edges = [(float(line.split()[1]), int(line.split()[2])) for line in lines]
    # run rises at 100 ns; code 0 gives a 1020 ns period; run falls at 3500 ns, in a high phase
    assert edges[0] == (pytest.approx(1300.0), 1)
    assert edges[1] == (pytest.approx(1810.0), 0)
    assert edges[2] == (pytest.approx(2320.0), 1)
    assert edges[-1] == (pytest.approx(3850.0), 0)
    assert len(edges) == 6
