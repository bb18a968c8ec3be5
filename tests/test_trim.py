"""Trim procedure tests"""

import math
import os
import sys

import pytest

from trim import procedure as trim

TEMPS = [float(t) for t in range(-40, 126, 5)]
SWEEP = TEMPS + [27.0]


def synthetic_part(v_room_untrimmed, curvature_mv=1.0, slope_ppm=40.0,
                   step_ppm=15.0, centre=42.5):
    """VREF of a part whose residual is a parabola with a known best box.

    The parabola's best-line box is `curvature_mv` over -40 C to 125 C,
    each slope step adds `step_ppm` ppm/C about 27 C, and the level code
    scales by the tap ratio.
    """
    half = 82.5
    a = curvature_mv * 1e-3 / half ** 2

    def read(level, slope, temp):
        core = v_room_untrimmed * (1 + slope_ppm * 1e-6 * (temp - 27.0))
        core += a * ((temp - centre) ** 2 - (27.0 - centre) ** 2)
        core += (slope - trim.SLOPE_NOMINAL) * step_ppm * 1e-6 * 0.5 * (temp - 27.0)
        return core * trim.level_ratio(level)

    return read


def box_mv(read, level, slope):
    volts = [read(level, slope, t) for t in TEMPS]
    return (max(volts) - min(volts)) * 1e3


def test_level_ratio_known_values():
    print("level ratio at codes 32, 0 and 63")
    assert trim.level_ratio(32) == 1.0
    assert trim.level_ratio(0) == pytest.approx(0.936)
    assert trim.level_ratio(63) == pytest.approx(1.062)


def test_level_from_tap_ratio_plus_4p9_percent():
    print("untrimmed +4.9 %")
    code = trim.solve_level(0.5245)
    assert code == 9
    error = 0.5245 * trim.level_ratio(code) / 0.5 - 1
    assert abs(error) < 0.001


def test_counting_steps_misses_where_the_ratio_does_not():
    print("step counting at +4.9 % misses by more than 0.3 %")
    counted = 32 - trim.round_half_up(0.049 / 0.002)
    assert counted == 7
    assert abs(0.5245 * trim.level_ratio(counted) / 0.5 - 1) > 0.003


def test_level_from_tap_ratio_minus_5_percent():
    print("untrimmed -5 %")
    code = trim.solve_level(0.475)
    assert code == 58
    assert abs(0.475 * trim.level_ratio(code) / 0.5 - 1) < 0.001


def test_level_sign():
    print("a high output lowers the code, a low one raises it")
    assert trim.solve_level(0.51) < 32 < trim.solve_level(0.49)


def test_level_read_at_another_code():
    print("a reading at code 40 is referred back to code 32")
    v_room_at_32 = 0.5100
    v_read = v_room_at_32 * trim.level_ratio(40)
    assert trim.solve_level(v_read, code_read=40) == trim.solve_level(v_room_at_32)


def test_level_clamped():
    print("level code clamps at 0 and 63")
    assert trim.solve_level(0.60) == 0
    assert trim.solve_level(0.40) == 63


def test_last_step_moves_toward_target():
    print("last level step")
    code = 30
    v = 0.5 * trim.level_ratio(code) / trim.level_ratio(31) + 0.0001
    assert trim.last_level_step(v, code) == 31
    v = 0.5 * trim.level_ratio(code) / trim.level_ratio(29) - 0.0001
    assert trim.last_level_step(v, code) == 29
    assert trim.last_level_step(0.5, code) == code


def test_slope_known_answer_and_sign():
    print("slope code from the chord")
    step = 0.5 * 15e-6 * 98
    # chord one and a half steps above a zero target, so three steps down
    hot = 0.5 + 3 * step
    assert trim.solve_slope(0.5, hot, chord_target=0.0, chord_per_step=step) == 5
    hot = 0.5 - 3 * step
    assert trim.solve_slope(0.5, hot, chord_target=0.0, chord_per_step=step) == 11


def test_slope_clamped():
    print("slope code clamps at 0 and 15")
    step = 0.5 * 15e-6 * 98
    assert trim.solve_slope(0.5, 0.6, chord_target=0.0, chord_per_step=step) == 0
    assert trim.solve_slope(0.5, 0.4, chord_target=0.0, chord_per_step=step) == 15


def test_measured_step_known_answer():
    print("measured slope step")
    read = synthetic_part(0.5, step_ppm=15.0)
    step = trim.measured_step(read(32, 8, 125), read(32, 0, 125),
                              read(32, 8, 27), read(32, 0, 27), 8, 0)
    assert step == pytest.approx(0.5 * 15e-6 * 98, rel=1e-6)


def test_chord_target_beats_zero_chord_on_a_parabola():
    print("DR4 parabola: chord target against a zero chord")
    # size the step so that seven steps null the parabola's chord exactly
    chord_mv = 1.0 * (1 - (15.5 / 82.5) ** 2)
    step_ppm = chord_mv * 1e-3 / 7 / (0.5 * 98) * 1e6
    read = synthetic_part(0.5, curvature_mv=1.0, slope_ppm=0.0, step_ppm=step_ppm)
    step = 0.5 * step_ppm * 1e-6 * 98

    # a zero chord tilts the residual and nearly doubles its box
    zero = trim.solve_slope(read(32, 8, 27), read(32, 8, 125),
                            chord_target=0.0, chord_per_step=step)
    assert zero == 1
    assert box_mv(read, 32, zero) == pytest.approx(1.98, abs=0.03)

    curves = [[read(32, s, t) for t in SWEEP] for s in range(16)]
    chord, best_slope, _ = trim.best_box_chord(SWEEP, curves, list(range(16)))
    assert best_slope == 8
    target = trim.solve_slope(read(32, 8, 27), read(32, 8, 125),
                              chord_target=chord, chord_per_step=step)
    assert target == 8
    assert box_mv(read, 32, target) == pytest.approx(1.0, abs=0.02)


def test_whole_procedure_on_a_synthetic_part():
    print("whole procedure, +4.9 % and 40 ppm/C untrimmed")
    read = synthetic_part(0.5245, curvature_mv=1.0, slope_ppm=40.0, step_ppm=15.0)
    level, slope = trim.run_trim(read, chord_target=0.0)
    assert 0 <= level <= 63 and 0 <= slope <= 15
    assert slope < 8
    assert abs(read(level, slope, 27) / 0.5 - 1) < 0.002
    assert trim.box_tc_ppm(TEMPS, [read(level, slope, t) for t in TEMPS]) < 30


def test_value_at_interpolates():
    print("interpolation between sweep points")
    assert trim.value_at([25.0, 30.0], [0.5, 0.51], 27.0) == pytest.approx(0.504)
    with pytest.raises(trim.ReadingError):
        trim.value_at([25.0, 30.0], [0.5, 0.51], 40.0)


def test_box_tc_known_answer():
    print("box method")
    volts = [0.5, 0.5005, 0.5]
    assert trim.box_tc_ppm([-40.0, 42.5, 125.0], volts) == pytest.approx(
        0.0005 / (1.5005 / 3) / 165 * 1e6)


@pytest.mark.parametrize("bad", [None, "", "0.5V", float("nan"), float("inf"), -0.5, 0.0, True])
def test_bad_reading_raises(bad):
    print(f"garbled reading {bad!r}")
    with pytest.raises(trim.ReadingError):
        trim.solve_level(bad)
    with pytest.raises(trim.ReadingError):
        trim.solve_slope(0.5, bad, chord_target=0.0, chord_per_step=1e-4)


def test_unusable_step_raises():
    print("zero slope step")
    with pytest.raises(trim.ReadingError):
        trim.solve_slope(0.5, 0.5, chord_target=0.0, chord_per_step=0.0)
    with pytest.raises(trim.ReadingError):
        trim.measured_step(0.5, 0.5, 0.5, 0.5, 8, 8)


def test_best_box_picks_the_least_in_either_order():
    print("best box, both orders")
    temps = [-40.0, 27.0, 125.0]
    flat = [0.5, 0.5001, 0.5]
    tilted = [0.49, 0.5, 0.51]
    assert trim.best_box_chord(temps, [flat, tilted], [3, 9])[1] == 3
    assert trim.best_box_chord(temps, [tilted, flat], [9, 3])[1] == 3
    assert not math.isnan(trim.best_box_chord(temps, [flat], [1])[0])


def test_failure_finds_the_line_that_voids_a_run():
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
    import trim_bench
    assert trim_bench.failure(["Index temp v(vref)", "0 27 0.5"]) is None
    assert trim_bench.failure(["ok", "Warning: singular matrix:  check node x"]) == "Warning: singular matrix:  check node x"
    assert trim_bench.failure(["doAnalyses: TRAN:  Timestep too small", "Error: no convergence"]) == "Error: no convergence"
