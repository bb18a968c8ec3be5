"""Bench measurement tests"""

import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def exponential(tau, final=0.5, start=10e-6, end=110e-6, points=2001):
    times = [end * i / (points - 1) for i in range(points)]
    values = [0.0 if t < start else final * (1 - math.exp(-(t - start) / tau)) for t in times]
    return times, values


def test_settle_known_answer():
    print("first-order settling to 1 %")
    times, values = exponential(4e-6)
    settle = measure.settle_time(times, values, 10e-6, 0.5, 0.01)
    assert settle == pytest.approx(4e-6 * math.log(100), rel=0.02)


def test_settle_scales_with_tau():
    print("settling doubles with tau")
    short = measure.settle_time(*exponential(2e-6), 10e-6, 0.5, 0.01)
    long = measure.settle_time(*exponential(4e-6), 10e-6, 0.5, 0.01)
    assert long == pytest.approx(2 * short, rel=0.03)


def test_settle_counts_a_late_excursion():
    print("a late glitch counts")
    times, values = exponential(1e-6)
    values = [v + (0.05 if 60e-6 <= t <= 61e-6 else 0.0) for t, v in zip(times, values)]
    assert measure.settle_time(times, values, 10e-6, 0.5, 0.01) == pytest.approx(51e-6, abs=0.2e-6)


def test_settle_inside_from_start():
    print("already settled")
    times = [0.0, 5e-6, 10e-6, 20e-6]
    assert measure.settle_time(times, [0.5] * 4, 10e-6, 0.5, 0.01) == 0.0


def test_settle_never_settles():
    print("never settles: the whole record counts")
    times, values = exponential(1e-3)
    assert measure.settle_time(times, values, 10e-6, 0.5, 0.01) == pytest.approx(100e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, values, 10e-6, 0.0, 0.01)


def test_final_value_known_answer():
    print("mean of a ramp over a window")
    times = [i * 1e-6 for i in range(11)]
    values = [float(i) for i in range(11)]
    assert measure.final_value(times, values, 4e-6) == pytest.approx(8.0)
    with pytest.raises(measure.MeasureError):
        measure.final_value(times, values, 20e-6)


def two_pole_loop(a0, p1, p2, freqs):
    return [a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2)) for f in freqs]


def test_phase_margin_known_answer():
    print("two-pole loop, second pole at the crossover")
    freqs = [10 ** (k / 200) for k in range(0, 2001)]
    # a0 * p1 = 1 MHz, second pole 1 MHz: crossover near 786 kHz, margin 51.8 deg
    loop = two_pole_loop(1e4, 100.0, 1e6, freqs)
    margin, crossing = measure.phase_margin(freqs, loop)
    expected_f = 1e6 * math.sqrt((math.sqrt(5) - 1) / 2)
    assert crossing == pytest.approx(expected_f, rel=0.01)
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(expected_f / 1e6)), abs=0.3)


def test_phase_margin_moves_with_second_pole():
    print("a lower second pole lowers the margin")
    freqs = [10 ** (k / 200) for k in range(0, 2001)]
    high = measure.phase_margin(freqs, two_pole_loop(1e4, 100.0, 4e6, freqs))[0]
    low = measure.phase_margin(freqs, two_pole_loop(1e4, 100.0, 0.5e6, freqs))[0]
    assert high > 70 > 52 > low > 30


def test_phase_margin_wrong_sign_or_no_crossing():
    print("a positive-feedback sign and a loop that never crosses")
    freqs = [10 ** (k / 100) for k in range(0, 901)]
    loop = two_pole_loop(1e4, 100.0, 1e6, freqs)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freqs, [-value for value in loop])
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freqs[:100], loop[:100])


def test_read_columns_garbled(tmp_path):
    print("garbled and missing data files")
    bad = tmp_path / "bad.dat"
    bad.write_text("0 1 2\n1e-6 x 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(bad), 3)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(tmp_path / "missing.dat"), 3)
    short = tmp_path / "short.dat"
    short.write_text("0 1\n1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(short), 3)


def test_command_line_startup_case():
    print("startup figures from a stored case")
    result = subprocess.run([sys.executable, os.path.join("benches", "measure.py"), "startup", "startup_case.dat"],
                            env=dict(os.environ, SIGNOFF_DIR=CASES), capture_output=True, text=True,
                            cwd=os.path.join(os.path.dirname(__file__), ".."))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["vref_v"]) == pytest.approx(0.5, abs=1e-4)
    assert float(figures["t_settle_us"]) == pytest.approx(4 * math.log(100), rel=0.03)
    assert float(figures["idd_ua"]) == pytest.approx(20.0, rel=1e-3)


def test_command_line_startup_ramp_end():
    print("settling counted from a ramp end given in microseconds")
    result = subprocess.run([sys.executable, os.path.join("benches", "measure.py"), "startup", "startup_case.dat", "1"],
                            env=dict(os.environ, SIGNOFF_DIR=CASES), capture_output=True, text=True,
                            cwd=os.path.join(os.path.dirname(__file__), ".."))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["t_settle_us"]) == pytest.approx(9 + 4 * math.log(100), rel=0.02)


def test_command_line_missing_file_fails():
    print("missing data file fails the command")
    result = subprocess.run([sys.executable, os.path.join("benches", "measure.py"), "startup", "nothing.dat"],
                            env=dict(os.environ, SIGNOFF_DIR=CASES), capture_output=True, text=True,
                            cwd=os.path.join(os.path.dirname(__file__), ".."))
    assert result.returncode != 0
    assert "vref_v" not in result.stdout


def test_double_injection_recovers_the_loop():
    print("double injection with a finite forward impedance")
    freqs = [10 ** (k / 100) for k in range(0, 901)]
    gain = two_pole_loop(1e4, 100.0, 1e6, freqs)
    z_forward = [1e6 / (1 + 1j * f / 2e6) for f in freqs]
    z_return = 50e3
    true = [a * zx / (zx + z_return) for a, zx in zip(gain, z_forward)]
    tv = [a + z_return / zx for a, zx in zip(gain, z_forward)]
    ti = [(1 + a) * zx / z_return for a, zx in zip(gain, z_forward)]
    loop = measure.double_injection(tv, ti)
    for got, want in zip(loop, true):
        assert abs(got - want) <= 1e-9 * abs(want)
    # the voltage ratio alone misses the loading, so its margin differs
    assert abs(measure.phase_margin(freqs, tv)[0] - measure.phase_margin(freqs, loop)[0]) > 1


def test_rejection_known_answer():
    print("rejection of a one-pole supply path")
    freqs = [10 ** (k / 20) for k in range(20, 101)]
    # 0.01 at DC, rising above a 10 kHz zero: 40 dB at 1 kHz, less at 100 kHz
    response = [0.01 * (1 + 1j * f / 1e4) for f in freqs]
    assert measure.rejection_db(freqs, response, 1e3) == pytest.approx(40 - 10 * math.log10(1.01), abs=0.01)
    assert measure.rejection_db(freqs, response, 1e5) < 21
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(freqs, response, 1.0)


def test_best_line_box_parabola_and_line():
    print("curvature box of a parabola with a tilt")
    temps = [float(t) for t in range(-40, 126, 5)]
    a = 1e-3 / 82.5 ** 2
    volts = [0.6 + 2e-4 * t + a * (t - 42.5) ** 2 for t in temps]
    box, slope = measure.best_line_box(temps, volts)
    assert box == pytest.approx(1e-3, rel=0.01)
    assert slope == pytest.approx(2e-4, rel=0.01)
    straight = [0.6 - 3e-4 * t for t in temps]
    assert measure.best_line_box(temps, straight)[0] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.best_line_box(temps[:2], volts[:2])


def test_least_current_known_answer_in_both_orders():
    print("least branch current over a table of pairs")
    scale = [-40.0, 27.0, 125.0]
    first, second = [1.2e-6, 1.0e-6, 0.9e-6], [-0.7e-6, -0.8e-6, -2.0e-6]
    assert measure.least_current([scale, first, scale, second]) == pytest.approx(0.7e-6)
    assert measure.least_current([scale, second, scale, first]) == pytest.approx(0.7e-6)
    assert measure.least_current([scale, first]) == pytest.approx(0.9e-6)


def test_least_current_rejects_a_bad_table():
    print("a table without value columns fails")
    with pytest.raises(measure.MeasureError):
        measure.least_current([[1.0, 2.0]])
    with pytest.raises(measure.MeasureError):
        measure.least_current([[], []])
