#!/usr/bin/env python3
"""Model testbench"""

import os
import subprocess
import sys
import threading

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import trim_bench  # noqa: E402
from model import fit  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "kusmo.osdi")
# Blocks are swept every 5 C. The reference, the slowest part, is read every
# 15 C from 20 C outward, where its first operating point converges soonest.
SWEEP = "dc temp -40 125 5"
SLOPE_STEPS = 15
LEVEL_CODES = (0, 32, 63)
LOWERED_BY = 0.05

# corners of both code ranges, and the nominal codes
CODE_PAIRS = ((32, 8), (0, 0), (0, 15), (63, 0), (63, 15))


def code_pins(prefix, code, bits, high):
    """Pins of a code, each through 1 kohm from its level, most significant first."""
    lines, pins = [], []
    for index in range(bits):
        bit = (code >> (bits - 1 - index)) & 1
        pin = f"{prefix}{bits - 1 - index}"
        lines.append(f"r{pin} {high if bit else 0} {pin} 1k")
        pins.append(pin)
    return lines, pins


def deck(title, header, netlist, body, probes, data, then=()):
    lines = [f"model bench: {title}",
             f".include {header}",
             f".include {netlist}",
             "vdd vdd 0 {vdd}",
             "vhi hi 0 {vdd}"]
    lines += body
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              SWEEP,
              f"wrdata {data} " + " ".join(probes),
              *then,
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def core_deck(header, netlist):
    """Bias blocks and core, with the slope string at its nominal code and the level string as load."""
    slope_codes, slope_pins = code_pins("s", 8, 4, "hi")
    level_codes, level_pins = code_pins("l", 32, 6, "hi")
    body = slope_codes + level_codes + [
        "xptat vdd 0 vbp vbn kusmo_ptat",
        "xsq vdd 0 vbp iq vbd kusmo_sq",
        "xcore vdd 0 vbp vbn iq fb vc kusmo_core",
        "xslope vdd 0 vbp vbd vc fb " + " ".join(reversed(slope_pins)) + " kusmo_slope",
        "xlevel vdd 0 vc vl " + " ".join(reversed(level_pins)) + " kusmo_level",
        ".nodeset v(vbn)=0.45"]
    return deck("core at the nominal slope code", header, netlist, body, ["v(vc)"], "core.dat")


def slope_deck(header, netlist, v_core):
    """Slope string at its last tap, V_C held by a source, then held lower."""
    codes, pins = code_pins("s", SLOPE_STEPS, 4, "hi")
    body = codes + ["xptat vdd 0 vbp vbn kusmo_ptat",
                    "xsq vdd 0 vbp iq vbd kusmo_sq",
                    f"vc vc 0 {v_core:.6f}",
                    "xslope vdd 0 vbp vbd vc fb " + " ".join(reversed(pins)) + " kusmo_slope",
                    ".nodeset v(vbn)=0.45"]
    # the same devices again, so that the change is the conductance alone
    lowered = [f"alter vc dc={v_core - LOWERED_BY:.6f}", SWEEP, "wrdata slope_lowered.dat i(vc)"]
    return deck("slope string", header, netlist, body, ["v(fb)-v(vc)", "i(vc)"], "slope.dat", lowered)


def level_deck(header, netlist, v_core):
    """Level string at several codes, V_C held by a source."""
    body, probes = [f"vc vc 0 {v_core:.6f}"], []
    for code in LEVEL_CODES:
        codes, pins = code_pins(f"l{code}_", code, 6, "hi")
        body += codes + [f"xl{code} vdd 0 vc vl{code} " + " ".join(reversed(pins)) + " kusmo_level"]
        probes.append(f"v(vl{code})/v(vc)")
    return deck("level string", header, netlist, body, probes, "level.dat")


def buffer_deck(header, netlist, v_tap):
    """Buffer as the follower it is in the reference, into 10 pF, then with its input lower."""
    body = ["xptat vdd 0 vbp vbn kusmo_ptat",
            f"vin inp 0 {v_tap:.6f}",
            "xb vdd 0 vbp inp fb vref fb fast kusmo_buf",
            "cload vref 0 10p",
            ".nodeset v(vbn)=0.45"]
    lowered = [f"alter vin dc={v_tap - LOWERED_BY:.6f}", SWEEP, "wrdata buffer_lowered.dat v(vref)-v(inp)"]
    return deck("buffer", header, netlist, body, ["v(vref)-v(inp)"], "buffer.dat", lowered)


def model_deck(card):
    """The compiled model at every code pair."""
    lines = ["model bench: compiled model",
             ".control",
             f"pre_osdi {OSDI}",
             ".endc",
             card.strip(),
             "vdd vdd 0 {vdd}",
             "vhi hi 0 {vdd}"]
    probes = []
    for index, (level, slope) in enumerate(CODE_PAIRS):
        level_lines, level_pins = code_pins(f"m{index}l", level, 6, "hi")
        slope_lines, slope_pins = code_pins(f"m{index}s", slope, 4, "hi")
        lines += level_lines + slope_lines
        lines.append(f"nk{index} vdd 0 vref{index} " + " ".join(level_pins + slope_pins) + " kusmo_fit")
        probes.append(f"v(vref{index})")
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              SWEEP,
              "wrdata model.dat " + " ".join(probes),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, text, vdd, count):
    """Run one deck in batch and return the sweep and its `count` data columns."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text.replace("{vdd}", f"{vdd}"))
    print(f"simulating {name}", file=sys.stderr)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=1800)
    with open(log) as handle:
        bad = trim_bench.failure(handle)
    if bad:
        raise trim_bench.SimulationError(f"{name}: {bad}")
    if result.returncode != 0:
        raise trim_bench.SimulationError(f"{name}: ngspice exited with {result.returncode}")
    scale, *columns = measure.read_columns(os.path.join(folder, f"{name}.dat"), count + 1)
    return scale, columns


def reference_curves(folder, header, netlist, vdd):
    """The whole reference as transistors, swept at every code pair."""
    deck_path = os.path.join(folder, "reference.sp")
    with open(deck_path, "w") as handle:
        handle.write(trim_bench.deck_text(header, netlist))
    spice = trim_bench.Ngspice(deck_path, folder, "reference.log")
    curves = {}
    try:
        part = trim_bench.Part(spice, vdd)
        for codes in CODE_PAIRS:
            print(f"sweeping the reference at level {codes[0]}, slope {codes[1]}", file=sys.stderr)
            part.set_codes(*codes)
            cold_temps, cold_volts = part.half_sweep(20, -40, -15)
            hot_temps, hot_volts = part.half_sweep(35, 125, 15)
            temps, volts = cold_temps + hot_temps, cold_volts + hot_volts
            curves[codes] = {round(t, 3): v for t, v in zip(temps, volts)}
    finally:
        spice.close()
    return curves


def main():
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not header or not netlist or not folder or not vdd:
        raise SystemExit("error: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD must be set")
    if not os.path.isfile(OSDI):
        raise SystemExit(f"error: {OSDI} is missing, run make model first")

    # Each block deck draws its own mismatch, unlike the whole reference's, so
    # a mismatch sample has no single part for the model to describe.
    if os.environ.get("SIGNOFF_SEED"):
        raise SystemExit("error: the model describes the nominal part of a corner, not a mismatch sample")
    vdd = float(vdd)

    # sweep the reference beside the block runs
    taken = {}

    def take_reference():
        try:
            taken["curves"] = reference_curves(folder, header, netlist, vdd)
        except Exception as error:  # handed to the main thread
            taken["error"] = error

    worker = threading.Thread(target=take_reference)
    worker.start()

    # fit the blocks
    temps, (v_core,) = run(folder, "core", core_deck(header, netlist), vdd, 1)
    core = fit.poly_fit("core", temps, v_core, fit.CORE_DEGREE)
    v_core_room = float(fit.poly_value(core, fit.T_REF))

    temps, (string_v, delta_i) = run(folder, "slope", slope_deck(header, netlist, v_core_room), vdd, 2)
    lowered_temps, delta_i_lowered = measure.read_columns(os.path.join(folder, "slope_lowered.dat"), 2)
    if lowered_temps != temps:
        raise fit.FitError("the lowered slope sweep has other temperatures")
    slope = fit.fit_slope(temps, string_v, delta_i, SLOPE_STEPS)
    conductance = fit.fit_conductance(temps, delta_i, delta_i_lowered, LOWERED_BY)

    temps, ratios = run(folder, "level", level_deck(header, netlist, v_core_room), vdd, len(LEVEL_CODES))
    level = fit.fit_level(LEVEL_CODES, [sum(r) / len(r) for r in ratios])
    print("level ratio spread over temperature: "
          + ", ".join(f"{code}: {max(r) - min(r):.2e}" for code, r in zip(LEVEL_CODES, ratios)),
          file=sys.stderr)

    v_tap = v_core_room * (level["r_0"] + 32 * level["r_u"]) / level["r_tot"]
    temps, (offset,) = run(folder, "buffer", buffer_deck(header, netlist, v_tap), vdd, 1)
    lowered_temps, offset_lowered = measure.read_columns(os.path.join(folder, "buffer_lowered.dat"), 2)
    if lowered_temps != temps:
        raise fit.FitError("the lowered buffer sweep has other temperatures")
    gain = fit.fit_buffer_gain(temps, offset, offset_lowered, LOWERED_BY)
    offset = fit.poly_fit("buffer offset", temps, offset, fit.OFFSET_DEGREE)

    values = fit.parameters(core, slope, conductance, level, offset, gain, v_tap)
    card = fit.model_card("kusmo_fit", values)
    with open(os.path.join(folder, "kusmo_fit.mod"), "w") as handle:
        handle.write(card)
    print(card, file=sys.stderr)

    # model against transistors
    temps, columns = run(folder, "model", model_deck(card), vdd, len(CODE_PAIRS))
    model = {codes: {round(t, 3): v for t, v in zip(temps, column)}
             for codes, column in zip(CODE_PAIRS, columns)}
    worker.join()
    if "error" in taken:
        raise taken["error"]
    reference = taken["curves"]
    for codes in CODE_PAIRS:
        each = fit.largest_error({codes: reference[codes]}, model)
        print(f"level {codes[0]}, slope {codes[1]}: {each[0] * 1e3:.3f} mV at {each[2]:g} C", file=sys.stderr)
    error, codes, temp = fit.largest_error(reference, model)
    print(f"err_mv = {error * 1e3:.4f}")
    print(f"err_level_code = {codes[0]}")
    print(f"err_slope_code = {codes[1]}")
    print(f"err_temp_c = {temp:g}")


if __name__ == "__main__":
    try:
        main()
    except (trim_bench.SimulationError, measure.MeasureError, fit.FitError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
