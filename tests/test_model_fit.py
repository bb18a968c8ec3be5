"""Model fit tests"""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import fit  # noqa: E402

TEMPS = list(range(-40, 130, 5))


def test_poly_fit_recovers_a_cubic():
    coefficients = [0.82, -0.004, 0.0012, -0.0005]
    values = fit.poly_value(coefficients, TEMPS)
    found = fit.poly_fit("cubic", TEMPS, values, 3)
    for want, got in zip(coefficients, found):
        assert got == pytest.approx(want, abs=1e-12)
    print("cubic recovered:", found)


def test_poly_value_is_in_hundreds_of_kelvin_from_27_c():
    # 1 + 2x at 127 C is 3, and at -73 C it is -1
    assert fit.poly_value([1.0, 2.0], 127.0) == pytest.approx(3.0)
    assert fit.poly_value([1.0, 2.0], -73.0) == pytest.approx(-1.0)


def test_fit_slope_recovers_current_and_resistance():
    delta_i = [1e-7, 2.5e-7, -3e-9, 0.0, 0.0]
    rs = [8600.0, 0.05, 0.02]
    current = fit.poly_value(delta_i, TEMPS)
    x = [(t - 27) / 100 for t in TEMPS]
    unit = [rs[0] * (1 + rs[1] * xi + rs[2] * xi * xi) for xi in x]
    string_v = [15 * r * i for r, i in zip(unit, current)]
    di, found = fit.fit_slope(TEMPS, string_v, current, 15)
    assert found[0] == pytest.approx(8600.0, rel=1e-9)
    assert found[1] == pytest.approx(0.05, abs=1e-9)
    assert found[2] == pytest.approx(0.02, abs=1e-9)
    assert di[1] == pytest.approx(2.5e-7, rel=1e-9)
    print("slope recovered:", di, found)


def test_fit_slope_counts_the_string_units():
    # the same string voltage over 7 units instead of 15 is 15/7 times the unit
    current = fit.poly_value([0.0, 2e-7], TEMPS)
    string_v = [15 * 8600.0 * i for i in current]
    _, fifteen = fit.fit_slope(TEMPS, string_v, current, 15)
    _, seven = fit.fit_slope(TEMPS, string_v, current, 7)
    assert seven[0] / fifteen[0] == pytest.approx(15 / 7, rel=1e-9)


def test_fit_slope_refuses_a_swapped_sign():
    # current and string voltage of opposite sign give no positive resistance
    current = fit.poly_value([0.0, 2e-7], TEMPS)
    string_v = [-15 * 8600.0 * i for i in current]
    with pytest.raises(fit.FitError):
        fit.fit_slope(TEMPS, string_v, current, 15)


def test_fit_conductance_recovers_a_known_conductance():
    # 200 nS at 27 C, rising 10 % a hundred kelvin, over a 50 mV shift
    current = fit.poly_value([1e-7, 2.5e-7], TEMPS)
    conductance = fit.poly_value([2e-7, 2e-8], TEMPS)
    lowered = [i + g * 0.05 for i, g in zip(current, conductance)]
    found = fit.fit_conductance(TEMPS, current, lowered, 0.05)
    assert found[0] == pytest.approx(2e-7, rel=1e-6)
    assert found[1] == pytest.approx(2e-8, rel=1e-5)
    assert abs(found[2]) < 1e-12


def test_fit_conductance_refuses_a_swapped_order():
    current = fit.poly_value([1e-7, 2.5e-7], TEMPS)
    lowered = [i + 1e-8 for i in current]
    with pytest.raises(fit.FitError):
        fit.fit_conductance(TEMPS, lowered, current, 0.05)
    with pytest.raises(fit.FitError):
        fit.fit_conductance(TEMPS, current, lowered, -0.05)


def test_fit_buffer_gain_recovers_a_known_gain():
    # -10 mV a volt at 27 C, falling to -20 mV a volt a hundred kelvin higher
    offset = fit.poly_value([-1e-3, 2e-4], TEMPS)
    gain = fit.poly_value([-0.01, -0.01], TEMPS)
    lowered = [o - g * 0.05 for o, g in zip(offset, gain)]
    found = fit.fit_buffer_gain(TEMPS, offset, lowered, 0.05)
    assert found[0] == pytest.approx(-0.01, rel=1e-6)
    assert found[1] == pytest.approx(-0.01, rel=1e-5)
    assert abs(found[2]) < 1e-9
    # the lowered sweep in place of the first turns the gain's sign
    swapped = fit.fit_buffer_gain(TEMPS, lowered, offset, 0.05)
    assert swapped[0] == pytest.approx(0.01, rel=1e-6)


def test_fit_buffer_gain_refuses_bad_data():
    offset = fit.poly_value([-1e-3, 2e-4], TEMPS)
    with pytest.raises(fit.FitError):
        fit.fit_buffer_gain(TEMPS, offset, offset, 0.0)
    with pytest.raises(fit.FitError):
        fit.fit_buffer_gain(TEMPS, offset, list(offset)[:-1], 0.05)
    with pytest.raises(fit.FitError):
        fit.fit_buffer_gain(TEMPS, offset, [math.nan] * len(offset), 0.05)


def test_fit_level_recovers_the_string():
    codes = [0, 32, 63]
    ratios = [(468 + code) / 825 for code in codes]
    found = fit.fit_level(codes, ratios)
    assert found["r_0"] == pytest.approx(468.0, rel=1e-9)
    assert found["r_tot"] == pytest.approx(825.0, rel=1e-9)
    assert found["r_u"] == 1.0
    print("level recovered:", found)


def test_fit_level_refuses_a_falling_string():
    with pytest.raises(fit.FitError):
        fit.fit_level([0, 63], [0.64, 0.56])


def test_largest_error_picks_the_worst_in_either_order():
    reference = {(32, 8): {-40.0: 0.5000, 125.0: 0.5000}, (0, 0): {-40.0: 0.4700, 125.0: 0.4700}}
    first = {(32, 8): {-40.0: 0.5003, 125.0: 0.5000}, (0, 0): {-40.0: 0.4700, 125.0: 0.4708}}
    second = {(32, 8): {-40.0: 0.5008, 125.0: 0.5000}, (0, 0): {-40.0: 0.4700, 125.0: 0.4697}}
    error, codes, temp = fit.largest_error(reference, first)
    assert (round(error * 1e3, 6), codes, temp) == (0.8, (0, 0), 125.0)
    error, codes, temp = fit.largest_error(reference, second)
    assert (round(error * 1e3, 6), codes, temp) == (0.8, (32, 8), -40.0)


def test_largest_error_needs_every_point():
    reference = {(32, 8): {-40.0: 0.5, 125.0: 0.5}}
    with pytest.raises(fit.FitError):
        fit.largest_error(reference, {(32, 8): {-40.0: 0.5}})
    with pytest.raises(fit.FitError):
        fit.largest_error(reference, {(0, 0): {-40.0: 0.5, 125.0: 0.5}})
    with pytest.raises(fit.FitError):
        fit.largest_error({}, {})


def test_parameters_refuse_a_value_that_is_not_finite():
    with pytest.raises(fit.FitError):
        fit.parameters([0.8, math.nan], ([0.0], [8600.0]), [2e-7], {"r_0": 468.0}, [0.0], [0.0], 0.5)
    with pytest.raises(fit.FitError):
        fit.parameters([0.8], ([0.0], [8600.0]), [2e-7], {"r_0": 468.0}, [0.0], [math.inf], 0.5)


def test_poly_fit_refuses_bad_data():
    with pytest.raises(fit.FitError):
        fit.poly_fit("short", [0, 1, 2], [1, 2, 3], 3)
    with pytest.raises(fit.FitError):
        fit.poly_fit("uneven", TEMPS, [0.5] * (len(TEMPS) - 1), 2)
    with pytest.raises(fit.FitError):
        fit.poly_fit("nan", TEMPS, [0.5] * (len(TEMPS) - 1) + [math.nan], 2)
    with pytest.raises(fit.FitError):
        fit.poly_fit("missing", TEMPS, None, 2)


def test_code_pins_put_the_most_significant_bit_first():
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
    import model_bench
    lines, pins = model_bench.code_pins("s", 8, 4, "hi")
    assert pins == ["s3", "s2", "s1", "s0"]
    assert lines == ["rs3 hi s3 1k", "rs2 0 s2 1k", "rs1 0 s1 1k", "rs0 0 s0 1k"]
    lines, pins = model_bench.code_pins("l", 33, 6, "hi")
    assert [line.split()[1] for line in lines] == ["hi", "0", "0", "0", "0", "hi"]
