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


def noise_sweep(density, start=0.1, stop=1e6, per_decade=20):
    decades = round(math.log10(stop / start))
    freqs = [start * 10 ** (k / per_decade) for k in range(decades * per_decade + 1)]
    return freqs, [density(f) for f in freqs]


def test_band_noise_white():
    print("white density over 10 Hz to 1 MHz")
    freqs, density = noise_sweep(lambda f: 1e-6)
    assert measure.band_noise(freqs, density, 10, 1e6) == pytest.approx(1e-3, rel=0.01)
    assert measure.band_noise(freqs, density, 10, 1e6) == pytest.approx(1e-6 * math.sqrt(1e6 - 10), rel=1e-6)


def test_band_noise_flicker():
    print("1/f density: the power goes with the log of the band's ratio")
    freqs, density = noise_sweep(lambda f: 1e-6 / math.sqrt(f))
    assert measure.band_noise(freqs, density, 0.1, 10) == pytest.approx(1e-6 * math.sqrt(math.log(100)), rel=1e-6)
    # the same ratio higher up holds the same power
    assert measure.band_noise(freqs, density, 1e3, 1e5) == pytest.approx(1e-6 * math.sqrt(math.log(100)), rel=1e-6)


def test_band_noise_between_points():
    print("band edges off the sweep's points")
    freqs, density = noise_sweep(lambda f: 2e-6, per_decade=3)
    assert measure.band_noise(freqs, density, 15, 150) == pytest.approx(2e-6 * math.sqrt(135), rel=1e-6)


def test_band_noise_rejects_bad_input():
    print("a band outside the sweep, a negative density, falling frequencies")
    freqs, density = noise_sweep(lambda f: 1e-6, start=1, stop=1e5)
    with pytest.raises(measure.MeasureError):
        measure.band_noise(freqs, density, 0.1, 10)
    with pytest.raises(measure.MeasureError):
        measure.band_noise(freqs, density[:-1] + [-1e-9], 10, 1e5)
    with pytest.raises(measure.MeasureError):
        measure.band_noise(freqs[::-1], density, 10, 1e3)


def test_noise_sources_keep_device_totals():
    print("device totals are kept, their parts left out")
    row = {"frequency": 1e3, "inoise_spectrum": 1e-6, "onoise_spectrum": 5e-7,
           "onoise.m.xdut.xm1.msky130_fd_pr__pfet_01v8": 4e-7,
           "onoise.m.xdut.xm1.msky130_fd_pr__pfet_01v8.id": 3e-7,
           "onoise.m.xdut.xm1.msky130_fd_pr__pfet_01v8.1overf": 2.6e-7,
           "onoise_r.xdut.xr1.rbody": 3e-7, "onoise_r.xdut.xr1.rbody_thermal": 3e-7,
           "onoise_r.xdut.xr1.rbody_1overf": 0.0, "onoise_rl0": 1e-9}
    sources = measure.noise_sources(row)
    assert sources == {"m.xdut.xm1.msky130_fd_pr__pfet_01v8": 4e-7, "r.xdut.xr1.rbody": 3e-7, "rl0": 1e-9}
    with pytest.raises(measure.MeasureError):
        measure.noise_sources({"frequency": 1e3, "onoise_spectrum": 5e-7})
    # a switch device of the kit can report negative thermal noise
    with pytest.raises(measure.MeasureError):
        measure.noise_sources(dict(row, onoise_rl0=-1e-9))


def run_measure(folder, *arguments):
    return subprocess.run([sys.executable, os.path.join("benches", "measure.py"), *arguments],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True,
                          cwd=os.path.join(os.path.dirname(__file__), ".."))


def write_noise_case(folder, white=1e-6, row_white=None):
    freqs, density = noise_sweep(lambda f: white * math.sqrt(1 + 100 / f))
    (folder / "noise.dat").write_text("".join(f" {f:.10e} {d:.10e}\n" for f, d in zip(freqs, density)))
    total = (row_white or white) * math.sqrt(1.1)
    parts = {"frequency": 1e3, "inoise_spectrum": 1.0, "onoise_spectrum": total,
             "onoise.m.xdut.xm1.msky130_fd_pr__pfet_01v8": total * 0.8,
             "onoise.m.xdut.xm1.msky130_fd_pr__pfet_01v8.id": total * 0.8,
             "onoise_r.xdut.xr1.rbody": total * 0.6}
    (folder / "noise_1k.dat").write_text(" ".join(parts) + "\n" + " ".join(f"{v:.10e}" for v in parts.values()) + "\n")


def test_command_line_noise_case(tmp_path):
    print("noise figures from a white plus 1/f case with a 100 Hz corner")
    write_noise_case(tmp_path)
    result = run_measure(tmp_path, "noise", "noise.dat", "noise_1k.dat")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    low = 1e-6 * math.sqrt(9.9 + 100 * math.log(100))
    high = 1e-6 * math.sqrt(1e6 - 10 + 100 * math.log(1e5))
    assert float(figures["noise_01_10_uv"]) == pytest.approx(low * 1e6, rel=0.01)
    assert float(figures["noise_10_1m_uv"]) == pytest.approx(high * 1e6, rel=0.01)
    assert float(figures["noise_1k_nv"]) == pytest.approx(1e3 * math.sqrt(1.1), rel=0.001)
    sources = [line for line in result.stdout.splitlines() if line.startswith("source at 1 kHz")]
    assert len(sources) == 2 and "64.0 %" in sources[0] and "36.0 %" in sources[1]


def test_command_line_noise_fails_on_bad_files(tmp_path):
    print("a missing sweep, a garbled line and a row that disagrees with the sweep")
    assert run_measure(tmp_path, "noise", "noise.dat").returncode != 0
    write_noise_case(tmp_path)
    good = (tmp_path / "noise.dat").read_text().splitlines()
    (tmp_path / "noise.dat").write_text("\n".join(good[:50] + [" 3.16e+02 nan"] + good[51:]) + "\n")
    result = run_measure(tmp_path, "noise", "noise.dat")
    assert result.returncode != 0 and "noise_10_1m_uv" not in result.stdout
    (tmp_path / "noise.dat").write_text("\n".join(good[:50] + [" 3.16e+02"] + good[51:]) + "\n")
    assert run_measure(tmp_path, "noise", "noise.dat").returncode != 0
    write_noise_case(tmp_path, row_white=2e-6)
    assert run_measure(tmp_path, "noise", "noise.dat", "noise_1k.dat").returncode != 0
    write_noise_case(tmp_path)
    (tmp_path / "noise_1k.dat").write_text((tmp_path / "noise_1k.dat").read_text().replace("onoise_spectrum", "onoise_other"))
    assert run_measure(tmp_path, "noise", "noise.dat", "noise_1k.dat").returncode != 0


def step_record(peak=0.06, tau=1e-6, level=0.5, shift=1e-4):
    """Supply edges from 100 to 101 us and from 200 to 201 us, each followed by a decaying pulse."""
    times = [k * 10e-9 for k in range(30001)]
    values, supply = [], []
    for t in times:
        value = level
        if t >= 101e-6:
            value += shift + (peak - shift) * math.exp(-(t - 101e-6) / tau)
        if t >= 201e-6:
            value += -shift - peak * math.exp(-(t - 201e-6) / tau)
        values.append(value)
        supply.append(1.62 + 0.36 * min(max((t - 100e-6) / 1e-6, 0), 1) - 0.36 * min(max((t - 200e-6) / 1e-6, 0), 1))
    return times, values, supply


def test_step_response_known_answer():
    print("peak and 0.1 % settling of a decaying pulse")
    times, values, _ = step_record()
    peak, settle = measure.step_response(times, values, 100e-6, 101e-6, 200e-6, 0.001)
    assert peak == pytest.approx(0.06, rel=0.01)
    # the pulse falls inside 0.1 % of 0.5001 V after tau * ln(59.9 mV / 0.5 mV)
    assert settle == pytest.approx(1e-6 * math.log(0.0599 / (0.5001 * 0.001)), rel=0.01)
    slow = measure.step_response(*step_record(tau=2e-6)[:2], 100e-6, 101e-6, 200e-6, 0.001)[1]
    assert slow == pytest.approx(2 * settle, rel=0.01)


def test_step_response_needs_settled_levels():
    print("an output still moving before the edge or at the record's end fails")
    times, values, _ = step_record(tau=30e-6)
    with pytest.raises(measure.MeasureError):
        measure.step_response(times, values, 100e-6, 101e-6, 200e-6, 0.001)
    times, values, _ = step_record()
    drift = [v + (2e-3 * (t - 80e-6) / 20e-6 if 80e-6 <= t < 100e-6 else 0.0) for t, v in zip(times, values)]
    with pytest.raises(measure.MeasureError):
        measure.step_response(times, drift, 100e-6, 101e-6, 200e-6, 0.001)
    with pytest.raises(measure.MeasureError):
        measure.step_response(times, values, 100e-6, 101e-6, 400e-6, 0.001)


def test_command_line_step_case(tmp_path):
    print("step figures for both edges from a stored record")
    times, values, supply = step_record()
    (tmp_path / "supply_step.dat").write_text(
        "".join(f" {t:.8e} {v:.10e} {t:.8e} {s:.6e}\n" for t, v, s in zip(times, values, supply)))
    result = run_measure(tmp_path, "step", "supply_step.dat", "100", "200", "1", "300")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["rise_peak_mv"]) == pytest.approx(60, rel=0.01)
    assert float(figures["fall_peak_mv"]) == pytest.approx(60, rel=0.01)
    assert float(figures["rise_peak_signed_mv"]) == pytest.approx(60, rel=0.01)
    assert float(figures["fall_peak_signed_mv"]) == pytest.approx(-60, rel=0.01)
    assert float(figures["rise_settle_us"]) == pytest.approx(math.log(0.0599 / (0.5001 * 0.001)), rel=0.01)
    assert float(figures["fall_settle_us"]) == pytest.approx(math.log(0.06 / (0.5 * 0.001)), rel=0.01)
    # an edge where the supply does not move is a wrong argument
    assert run_measure(tmp_path, "step", "supply_step.dat", "50", "200", "1", "300").returncode != 0


def test_command_line_step_judges_the_size_of_a_peak(tmp_path):
    print("a step whose output first falls: the judged peak is its size, the sign is printed apart")
    times, values, supply = step_record(peak=-0.02, shift=-1e-4)
    (tmp_path / "supply_step.dat").write_text(
        "".join(f" {t:.8e} {v:.10e} {t:.8e} {s:.6e}\n" for t, v, s in zip(times, values, supply)))
    result = run_measure(tmp_path, "step", "supply_step.dat", "100", "200", "1", "300")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["rise_peak_mv"]) == pytest.approx(20, rel=0.01)
    assert float(figures["rise_peak_signed_mv"]) == pytest.approx(-20, rel=0.01)
    assert float(figures["fall_peak_signed_mv"]) == pytest.approx(20, rel=0.01)


def figures_of(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)


def write_startup(folder, peaks):
    """A power-up to 0.5 V with a pulse at each (time, height) of `peaks`."""
    lines = []
    for index in range(2201):
        time = 110e-6 * index / 2200
        value = 0.0 if time < 10e-6 else 0.5 * (1 - math.exp(-(time - 10e-6) / 4e-6))
        for at, height in peaks:
            value += height * math.exp(-((time - at) / 0.5e-6) ** 2)
        lines.append(f"{time:.6e} {value:.9e} {time:.6e} {-20e-6:.6e}\n")
    (folder / "startup.dat").write_text("".join(lines))


def test_command_line_startup_peak_in_both_orders(tmp_path):
    print("power-up peak: the higher of two overshoots, whichever comes first")
    for peaks in (((30e-6, 0.25), (50e-6, 0.1)), ((30e-6, 0.1), (50e-6, 0.25))):
        write_startup(tmp_path, peaks)
        result = run_measure(tmp_path, "startup", "startup.dat")
        assert result.returncode == 0, result.stderr
        at = max(peaks, key=lambda peak: peak[1])[0]
        expected = 0.25 + 0.5 * (1 - math.exp(-(at - 10e-6) / 4e-6))
        assert float(figures_of(result)["vref_peak_v"]) == pytest.approx(expected, abs=1e-5)
    write_startup(tmp_path, ())
    result = run_measure(tmp_path, "startup", "startup.dat")
    assert float(figures_of(result)["vref_peak_v"]) == pytest.approx(0.5, abs=1e-4)


def test_command_line_startup_garbled_fails(tmp_path):
    print("a garbled power-up record fails")
    write_startup(tmp_path, ())
    lines = (tmp_path / "startup.dat").read_text().splitlines()
    (tmp_path / "startup.dat").write_text("\n".join(lines[:100] + ["5e-6 0.1 5e-6"] + lines[101:]) + "\n")
    result = run_measure(tmp_path, "startup", "startup.dat")
    assert result.returncode != 0 and "vref_peak_v" not in result.stdout


def band_sweep(stop=1e6, start=10.0, per_decade=20):
    decades = math.log10(stop / start)
    return [start * 10 ** (k / per_decade) for k in range(round(decades * per_decade) + 1)]


def test_least_rejection_in_both_orders():
    print("least rejection: the higher of two supply peaks, in either order")
    freqs = band_sweep()
    low, high = freqs.index(min(freqs, key=lambda f: abs(f - 1e3))), len(freqs) - 21
    for first, second in ((0.1, 0.05), (0.05, 0.1)):
        response = [0.001 + 0j] * len(freqs)
        response[low], response[high] = complex(0, first), complex(second, 0)
        least, freq = measure.least_rejection(freqs, response, 10, 1e6)
        assert least == pytest.approx(20.0, abs=1e-9)
        assert freq == pytest.approx(freqs[low] if first > second else freqs[high])


def test_least_rejection_known_answer_and_band_edges():
    print("a path rising above a 10 kHz zero is worst at 1 MHz, and the band ignores 2 MHz")
    freqs = band_sweep(stop=2e6)
    response = [0.001 * (1 + 1j * f / 1e4) if f <= 1e6 * (1 + 1e-9) else 1.0 for f in freqs]
    least, freq = measure.least_rejection(freqs, response, 10, 1e6)
    assert least == pytest.approx(60 - 20 * math.log10(abs(1 + 100j)), abs=1e-6)
    assert freq == pytest.approx(1e6)


def test_least_rejection_rejects_a_short_sweep():
    print("a sweep that misses a band end, a zero response, falling frequencies")
    freqs = band_sweep()
    response = [0.01 + 0j] * len(freqs)
    with pytest.raises(measure.MeasureError):
        measure.least_rejection(freqs[:-5], response[:-5], 10, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.least_rejection(freqs[5:], response[5:], 10, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.least_rejection(freqs, response[:-1] + [0j], 10, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.least_rejection(freqs[::-1], response, 10, 1e6)


def test_command_line_psrr_band(tmp_path):
    print("psrr figures at 1 kHz and over the band from a stored sweep")
    freqs = band_sweep()
    response = [0.01 * (1 + 1j * f / 1e4) / (1 + 1j * f / 1e5) for f in freqs]
    (tmp_path / "psrr.dat").write_text("".join(f" {f:.10e} {r.real:.10e} {r.imag:.10e}\n" for f, r in zip(freqs, response)))
    result = run_measure(tmp_path, "psrr", "psrr.dat")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert float(figures["psrr_1k_db"]) == pytest.approx(40 - 10 * math.log10(1.01) + 10 * math.log10(1.0001), abs=0.01)
    assert float(figures["psrr_min_db"]) == pytest.approx(-20 * math.log10(abs(0.01 * (1 + 100j) / (1 + 10j))), abs=0.01)
    assert float(figures["psrr_min_hz"]) == pytest.approx(1e6, rel=1e-6)
    lines = (tmp_path / "psrr.dat").read_text().splitlines()
    (tmp_path / "psrr.dat").write_text("\n".join(lines[:30] + [lines[30].replace("e", "x", 1)] + lines[31:]) + "\n")
    result = run_measure(tmp_path, "psrr", "psrr.dat")
    assert result.returncode != 0 and "psrr_min_db" not in result.stdout


def test_least_named_in_both_orders():
    print("least of a table, in either order")
    assert measure.least_named({"1p": 43.0, "10p": 61.0, "20p": 55.0}) == ("1p", 43.0)
    assert measure.least_named({"1p": 61.0, "10p": 55.0, "20p": 43.0}) == ("20p", 43.0)
    with pytest.raises(measure.MeasureError):
        measure.least_named({})


def write_loop(folder, name, load, second_pole, sign=1):
    """Injection ratios tv = ti = 2T + 1, which give exactly the loop T."""
    freqs = [10 ** (k / 40) for k in range(-40, 361)]
    loop = [sign * value for value in two_pole_loop(1e4, 100.0, second_pole, freqs)]
    for side in ("tv", "ti"):
        (folder / f"{name}_{side}_{load}").write_text(
            "".join(f" {f:.10e} {(2 * t + 1).real:.10e} {(2 * t + 1).imag:.10e}\n" for f, t in zip(freqs, loop)))


def test_command_line_loads_known_margin(tmp_path):
    print("margin over loads: a 1 MHz second pole behind a 1 MHz crossing gives about 52 deg")
    write_loop(tmp_path, "buf_pm", "10p", 1e6)
    result = run_measure(tmp_path, "loads", "buf_pm", "10p")
    assert result.returncode == 0, result.stderr
    # a0 * p1 = 1 MHz with the second pole at 1 MHz: margin 51.8 deg
    assert float(figures_of(result)["pm_deg"]) == pytest.approx(51.8, abs=0.5)


def test_command_line_loads_in_both_orders(tmp_path):
    print("margin over loads: the least of three, whichever load holds it")
    for poles in ((0.5e6, 4e6, 1e6), (4e6, 1e6, 0.5e6)):
        for load, pole in zip(("1p", "10p", "20p"), poles):
            write_loop(tmp_path, "buf_load", load, pole)
        result = run_measure(tmp_path, "loads", "buf_load", "1p", "10p", "20p")
        assert result.returncode == 0, result.stderr
        figures = figures_of(result)
        margins = {load: float(figures[f"pm_deg_{load}"]) for load in ("1p", "10p", "20p")}
        worst = "1p" if poles[0] == 0.5e6 else "20p"
        assert float(figures["pm_deg"]) == pytest.approx(margins[worst])
        others = [margin for load, margin in margins.items() if load != worst]
        assert margins[worst] < 45 and min(others) > 50
        assert f"least margin into {worst}" in result.stdout


def test_command_line_loads_fails_on_a_bad_loop(tmp_path):
    print("a missing load, a missing injection, a positive-feedback loop and no load at all fail")
    write_loop(tmp_path, "buf_load", "1p", 1e6)
    write_loop(tmp_path, "buf_load", "10p", 1e6)
    result = run_measure(tmp_path, "loads", "buf_load", "1p", "10p", "20p")
    assert result.returncode != 0 and "pm_deg =" not in result.stdout
    write_loop(tmp_path, "buf_load", "20p", 1e6)
    (tmp_path / "buf_load_ti_20p").unlink()
    assert run_measure(tmp_path, "loads", "buf_load", "1p", "10p", "20p").returncode != 0
    write_loop(tmp_path, "buf_load", "20p", 1e6, sign=-1)
    assert run_measure(tmp_path, "loads", "buf_load", "1p", "10p", "20p").returncode != 0
    assert run_measure(tmp_path, "loads", "buf_load").returncode != 0


def kick_record(tau=0.3e-6, dip=0.2, level=0.5, shift=-50e-6, start=2e-6, stop=12e-6, step=5e-9):
    """Output and kick capacitor around a kick at `start`, recovering with `tau`."""
    final = level + shift
    depth = dip + final - level
    times = [k * step for k in range(round(stop / step) + 1)]
    values = [level if t < start else final - depth * math.exp(-(t - start) / tau) for t in times]
    charge = [-1e-4 if t < start else v for t, v in zip(times, values)]
    return times, values, charge


def test_kick_response_known_answer():
    print("dip and level of a first-order recovery after a kick")
    times, values, charge = kick_record()
    dip, level, final = measure.kick_response(times, values, charge, 2e-6)
    assert dip == pytest.approx(0.2, rel=1e-3)
    assert level == pytest.approx(0.5, abs=1e-9)
    assert final == pytest.approx(0.49995, abs=1e-9)


def test_kick_response_an_upward_kick_has_no_dip():
    print("an output that jumps up dips only by its 50 uV shift")
    times, values, charge = kick_record(dip=-0.1)
    dip = measure.kick_response(times, values, charge, 2e-6)[0]
    assert dip == pytest.approx(50e-6, abs=1e-6)


def test_kick_response_refuses_a_record_without_a_clean_kick():
    print("an output still moving, a charged or unconnected kick capacitor, a short record")
    times, values, charge = kick_record(tau=3e-6)
    with pytest.raises(measure.MeasureError, match="end of its record"):
        measure.kick_response(times, values, charge, 2e-6)
    times, values, charge = kick_record()
    drift = [v + (2e-4 * t / 2e-6 if t < 2e-6 else 0.0) for t, v in zip(times, values)]
    with pytest.raises(measure.MeasureError, match="before the kick"):
        measure.kick_response(times, drift, charge, 2e-6)
    with pytest.raises(measure.MeasureError, match="discharged"):
        measure.kick_response(times, values, values, 2e-6)
    with pytest.raises(measure.MeasureError, match="reach"):
        measure.kick_response(times, values, [-1e-4] * len(times), 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.kick_response(times, values, charge, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.kick_response(times, values, charge, 11e-6)


def write_kick(folder, **options):
    times, values, charge = kick_record(**options)
    (folder / "kick.dat").write_text(
        "".join(f" {t:.8e} {v:.10e} {t:.8e} {c:.10e}\n" for t, v, c in zip(times, values, charge)))


def test_command_line_kick_case(tmp_path):
    print("kick figures: dip, 0.1 % and 122 uV settling, doubled with tau")
    expected = {}
    for tau in (0.3e-6, 0.6e-6):
        write_kick(tmp_path, tau=tau)
        result = run_measure(tmp_path, "kick", "kick.dat", "2")
        assert result.returncode == 0, result.stderr
        figures = figures_of(result)
        depth = 0.2 - 50e-6
        assert float(figures["kick_dip_mv"]) == pytest.approx(200, rel=1e-3)
        assert float(figures["kick_level_v"]) == pytest.approx(0.5, abs=1e-6)
        # 0.1 % of the 0.5 V level, less the 50 uV that the record ends below it
        assert float(figures["kick_settle_us"]) == pytest.approx(tau * math.log(depth / 0.45e-3) * 1e6, rel=0.01)
        assert float(figures["kick_shift_mv"]) == pytest.approx(-0.05, abs=1e-4)
        assert float(figures["kick_122uv_us"]) == pytest.approx(tau * math.log(depth / 122e-6) * 1e6, rel=0.01)
        expected[tau] = float(figures["kick_settle_us"])
    assert expected[0.6e-6] == pytest.approx(2 * expected[0.3e-6], rel=0.01)


def test_command_line_kick_counts_a_lasting_shift(tmp_path):
    print("an output that ends 0.6 mV above its level never settles within 0.1 % of it")
    for shift, settled in ((0.6e-3, False), (0.4e-3, True)):
        write_kick(tmp_path, shift=shift)
        figures = figures_of(run_measure(tmp_path, "kick", "kick.dat", "2"))
        assert float(figures["kick_shift_mv"]) == pytest.approx(shift * 1e3, abs=1e-4)
        assert (float(figures["kick_settle_us"]) < 5) == settled
    # the same shift below the level counts alike
    write_kick(tmp_path, shift=-0.6e-3)
    assert float(figures_of(run_measure(tmp_path, "kick", "kick.dat", "2"))["kick_settle_us"]) == pytest.approx(10, abs=0.01)


def test_command_line_kick_fails_on_bad_input(tmp_path):
    print("a missing record, a garbled line, an unsettled record and a kick time off the record")
    assert run_measure(tmp_path, "kick", "kick.dat", "2").returncode != 0
    write_kick(tmp_path)
    lines = (tmp_path / "kick.dat").read_text().splitlines()
    (tmp_path / "kick.dat").write_text("\n".join(lines[:500] + [" 2.5e-06 0.3 2.5e-06"] + lines[501:]) + "\n")
    result = run_measure(tmp_path, "kick", "kick.dat", "2")
    assert result.returncode != 0 and "kick_settle_us" not in result.stdout
    write_kick(tmp_path, tau=3e-6)
    result = run_measure(tmp_path, "kick", "kick.dat", "2")
    assert result.returncode != 0 and "kick_settle_us" not in result.stdout
    write_kick(tmp_path)
    assert run_measure(tmp_path, "kick", "kick.dat", "20").returncode != 0
    assert run_measure(tmp_path, "kick", "kick.dat").returncode != 0
