"""Compiled model tests"""

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "kusmo.osdi")
SOURCE = os.path.join(ROOT, "model", "kusmo.va")


def defaults():
    """The parameters' defaults, read from the Verilog-A source."""
    with open(SOURCE) as handle:
        text = handle.read()
    found = {name: float(value) for name, value in
             re.findall(r"parameter (?:real|integer) (\w+) = ([-\d.e+]+)", text)}
    assert len(found) >= 25, "the model's parameters were not found"
    return found


def expected(values, level, slope, temp):
    """VREF from the model's equations, written out again here."""
    x = (temp - values["t_ref"]) / 100

    def poly(prefix, count):
        return sum(values[f"{prefix}_{i}"] * x ** i for i in range(count))

    delta_i = poly("di", 5)
    r_s = values["rs_0"] * (1 + values["rs_1"] * x + values["rs_2"] * x * x)
    v_fb = poly("vc", 7) + values["slope_nominal"] * r_s * delta_i
    delta_i_code = delta_i * (1 - poly("go", 3) * r_s * (values["slope_nominal"] - slope))
    v_core = v_fb - slope * r_s * delta_i_code
    ratio = (values["r_0"] + level * values["r_u"]) / values["r_tot"]
    v_level = v_core * ratio
    return v_level + poly("os", 3) + poly("gb", 3) * (v_level - values["vl_0"])


def simulate(folder, pins):
    """Run the compiled model with each instance's pins at the given fractions of VDD."""
    if not os.path.isfile(OSDI):
        pytest.fail(f"{OSDI} is missing, run make model first")
    lines = ["model test", ".control", f"pre_osdi {OSDI}", ".endc",
             ".model kusmo_default kusmo", "vdd vdd 0 1.8"]
    for index, fractions in enumerate(pins):
        nodes = []
        for bit, fraction in enumerate(fractions):
            lines.append(f"v{index}_{bit} p{index}_{bit} 0 {1.8 * fraction}")
            nodes.append(f"p{index}_{bit}")
        lines.append(f"n{index} vdd 0 out{index} " + " ".join(nodes) + " kusmo_default")
    lines += [".control", "set wr_singlescale", "dc temp -40 125 55",
              "wrdata model.dat " + " ".join(f"v(out{i})" for i in range(len(pins))), ".endc", ".end"]
    deck = folder / "model.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    scale, *columns = measure.read_columns(str(folder / "model.dat"), len(pins) + 1)
    return scale, columns


def code_fractions(level, slope, high=1.0, low=0.0):
    bits = [(level >> (5 - i)) & 1 for i in range(6)] + [(slope >> (3 - i)) & 1 for i in range(4)]
    return [high if bit else low for bit in bits]


def test_model_follows_its_equations(tmp_path):
    values = defaults()
    pairs = [(32, 8), (0, 0), (63, 15), (0, 15), (63, 0), (33, 9)]
    temps, columns = simulate(tmp_path, [code_fractions(*pair) for pair in pairs])
    assert temps == [-40.0, 15.0, 70.0, 125.0]
    for pair, column in zip(pairs, columns):
        for temp, volts in zip(temps, column):
            assert volts == pytest.approx(expected(values, *pair, temp), abs=1e-7), (pair, temp)
    print("model against its equations at", pairs)


def test_model_defaults_give_the_typical_part(tmp_path):
    temps, (nominal, high_level, high_slope) = simulate(
        tmp_path, [code_fractions(32, 8), code_fractions(33, 8), code_fractions(32, 15)])
    # untrimmed output near 0.4966 V, one level step 0.2 % of the tap ratio
    room = expected(defaults(), 32, 8, 27.0)
    assert room == pytest.approx(0.4966, abs=0.0005)
    assert high_level[1] / nominal[1] == pytest.approx(501 / 500, rel=1e-4)
    # a higher slope code lowers the output at 125 C and raises it at -40 C
    assert high_slope[-1] < nominal[-1] - 1e-3
    assert high_slope[0] > nominal[0] + 1e-3


def test_model_reads_pins_against_half_the_supply(tmp_path):
    _, (low, high) = simulate(tmp_path, [code_fractions(32, 8, high=0.6, low=0.4),
                                         code_fractions(32, 8)])
    assert low == high
