#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import model_bench  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_lowrc", "ff_hot_highrc")
KICK_CORNERS = ("tt", "ss_cold")
SUPPLY_ENDS = ("1.62", "1.98")
TARGET_V = 0.5

# edges of benches/supply_step.sp, start and end
STEP_EDGES = {"rise": (30e-6, 31e-6), "fall": (80e-6, 81e-6)}

# switch edge of benches/kick.sp, and the loads of benches/buf_load.sp
KICK_AT = 2e-6
LOADS = ("1p", "10p", "20p")


def sweep_tables(log):
    """Return the (temps, volts) tables printed in a trim bench's ngspice log."""
    tables, current = [], None
    for line in log.read_text(errors="replace").splitlines():
        fields = line.split()
        if fields[:1] == ["Index"]:
            current = ([], [])
            tables.append(current)
        elif current is not None and len(fields) == 3 and fields[0].isdigit():
            current[0].append(float(fields[1]))
            current[1].append(float(fields[2]))
    return [table for table in tables if table[0]]


def trimmed_curve(log):
    # the final sweep is printed last, cold half then hot half
    if not log.is_file():
        raise SystemExit(f"error: {log}: no such file")
    tables = sweep_tables(log)
    if len(tables) < 2:
        raise SystemExit(f"error: {log}: no final sweep")
    (cold_temps, cold_volts), (hot_temps, hot_volts) = tables[-2], tables[-1]
    if cold_temps[0] < cold_temps[-1] or hot_temps[0] > hot_temps[-1]:
        raise SystemExit(f"error: {log}: the last two tables are not the cold and hot halves")
    return cold_temps[::-1] + hot_temps, cold_volts[::-1] + hot_volts


def figures(log, names):
    """The last value of each `name = number` line of a bench's log."""
    if not log.is_file():
        raise SystemExit(f"error: {log}: no such file")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise SystemExit(f"error: {log}: unreadable {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"error: {log}: no {', '.join(missing)}")
    return found


def columns(path, count):
    try:
        return measure.read_columns(str(path), count)
    except measure.MeasureError as error:
        raise SystemExit(f"error: {error}") from None


def sample_readings(trim):
    """(untrimmed, trimmed) output of every mismatch sample at the typical corner."""
    folders = {int(match[1]): folder for folder in trim.iterdir()
               if (match := re.fullmatch(r"tt_sample_(\d+)", folder.name))}
    if not folders:
        raise SystemExit(f"error: {trim}: no mismatch samples at tt")
    if sorted(folders) != list(range(1, len(folders) + 1)):
        raise SystemExit(f"error: {trim}: samples {sorted(set(range(1, max(folders) + 1)) - set(folders))} are missing")
    readings = [figures(folders[number] / "command.log", ("vref_untrimmed_v", "vref_27_v"))
                for number in sorted(folders)]
    return [r["vref_untrimmed_v"] for r in readings], [r["vref_27_v"] for r in readings]


def spread(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    return mean, sigma


def signature(figure, note):
    figure.text(0.995, 0.005, f"doc/plots.py, {note}", ha="right", va="bottom", fontsize=6, color="0.4")


def save_plot(path, curves, xlabel, ylabel, title, note, log_x=False, log_y=False):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for label, (x, y, *style) in curves.items():
        axes.plot(x, y, *style, label=label)
    axes.set_xscale("log" if log_x else "linear")
    axes.set_yscale("log" if log_y else "linear")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, which="both" if log_x or log_y else "major", alpha=0.3)
    axes.legend(fontsize=7, ncol=2 if len(curves) > 4 else 1)
    signature(figure, note)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


def plot_trimmed(run, output, note):
    curves = {}
    for corner in CORNERS:
        temps, volts = trimmed_curve(run / "trim" / corner / "trim.log")
        curves[corner] = (temps, [v * 1e3 for v in volts])
        tc = figures(run / "trim" / corner / "command.log", ("tc_ppm",))["tc_ppm"]
        print(f"  {corner}: {min(volts):.5f} V to {max(volts):.5f} V over {temps[0]:g} to {temps[-1]:g} C, TC {tc:.1f} ppm/C")
    save_plot(output / "vref_temperature.png", curves, "Temperature (°C)", "VREF (mV)",
              "Trimmed output, extracted core", note)


def plot_mismatch(run, output, note):
    untrimmed, trimmed = sample_readings(run / "trim")
    errors = {"untrimmed": [(v / TARGET_V - 1) * 100 for v in untrimmed],
              "trimmed": [(v / TARGET_V - 1) * 100 for v in trimmed]}
    figure, axes = plt.subplots(2, 1, figsize=(6, 3.6))
    for (label, values), panel, color in zip(errors.items(), axes, ("C0", "C1")):
        mean, sigma = spread(values)
        mean = round(mean, 3) + 0.0
        panel.hist(values, bins=15, color=color)
        panel.set_ylabel("Samples")
        panel.set_title(f"{label}: mean {mean:+.3f} %, sigma {sigma:.3f} %", fontsize=9)
        panel.grid(True, alpha=0.3)
        print(f"  {label}: {len(values)} samples, mean {mean:+.3f} %, sigma {sigma:.4f} %, "
              f"{min(values):+.4f} % to {max(values):+.4f} %")
    axes[-1].set_xlabel("VREF error from 0.5 V at 27 °C (%)")
    figure.suptitle("Output over mismatch samples at tt, extracted core", fontsize=10)
    signature(figure, note)
    figure.tight_layout()
    figure.savefig(output / "vref_mismatch.png", dpi=100)
    plt.close(figure)
    print(f"wrote {output / 'vref_mismatch.png'}")


def plot_psrr(run, output, note):
    curves = {}
    for corner in CORNERS:
        for vdd, style in zip(SUPPLY_ENDS, ("-", "--")):
            freqs, real, imag = columns(run / "psrr" / f"{corner}_vdd_{vdd}" / "psrr.dat", 3)
            response = [complex(a, b) for a, b in zip(real, imag)]
            rejection = [-20 * math.log10(abs(value)) for value in response]
            least = min(range(len(freqs)), key=rejection.__getitem__)
            curves[f"{corner} {vdd} V"] = (freqs, rejection, f"C{CORNERS.index(corner)}{style}")
            print(f"  {corner} {vdd} V: {rejection[0]:.1f} dB at {freqs[0]:g} Hz, "
                  f"{measure.rejection_db(freqs, response, 1e3):.1f} dB at 1 kHz, "
                  f"least {rejection[least]:.1f} dB at {freqs[least]:.4g} Hz")
    save_plot(output / "psrr.png", curves, "Frequency (Hz)", "PSRR (dB)",
              "Supply rejection at both supply ends, 10 pF, extracted core", note, log_x=True)


def plot_startup(run, output, note):
    curves = {}
    for corner in CORNERS:
        times, volts, _, current = columns(run / "startup" / corner / "startup.dat", 4)
        curves[corner] = ([t * 1e6 for t in times], volts)
        final = measure.final_value(times, volts, 5e-6)
        settle = measure.settle_time(times, volts, 10e-6, final, 0.01)
        print(f"  {corner}: {final:.4f} V, within 1 % {settle * 1e6:.1f} us after the ramp ends, "
              f"highest {max(volts):.3f} V, {abs(measure.final_value(times, current, 5e-6)) * 1e6:.2f} uA")
    save_plot(output / "startup.png", curves, "Time (µs)", "VREF (V)",
              "Power-up, 10 µs ramp, nominal codes, 10 pF, extracted core", note)


def plot_step(run, output, note):
    run = run / "supply_step"
    curves = {}
    for corner in CORNERS:
        times, volts, _, _ = columns(run / corner / "supply_step.dat", 4)
        found = figures(run / corner / "post.log", ("rise_peak_signed_mv", "rise_settle_us", "fall_peak_signed_mv", "fall_settle_us"))
        for edge, style in zip(STEP_EDGES, ("-", "--")):
            start, end = STEP_EDGES[edge]
            before = sum(t <= start for t in times)
            level = measure.final_value(times[:before], volts[:before], 5e-6)
            window = [(t, v) for t, v in zip(times, volts) if start - 2e-6 <= t <= start + 30e-6]
            curves[f"{corner} {edge}"] = ([(t - start) * 1e6 for t, _ in window],
                                          [(v - level) * 1e3 for _, v in window],
                                          f"C{CORNERS.index(corner)}{style}")
            change = curves[f"{corner} {edge}"][1]
            print(f"  {corner} {edge}: peak {found[edge + '_peak_signed_mv']:+.1f} mV ({max(change):+.1f} mV, "
                  f"{min(change):+.1f} mV), within 0.1 % {found[edge + '_settle_us']:.2f} us after the edge ends")
    save_plot(output / "supply_step.png", curves, "Time from the start of the 1 µs edge (µs)", "VREF change (mV)",
              "Supply step 1.62 V to 1.98 V and back, 10 pF, extracted core", note)


def plot_noise(run, output, note):
    run = run / "noise"
    curves = {}
    # the sign-off runs the noise bench at tt alone, make curves at every corner
    for corner in [corner for corner in CORNERS if (run / corner).is_dir()]:
        freqs, density = columns(run / corner / "noise.dat", 2)
        curves[corner] = (freqs, [d * 1e9 for d in density])
        found = figures(run / corner / "post.log", ("noise_01_10_uv", "noise_10_1m_uv", "noise_1k_nv"))
        print(f"  {corner}: {found['noise_01_10_uv']:.1f} uV rms 0.1 to 10 Hz, "
              f"{found['noise_10_1m_uv']:.1f} uV rms 10 Hz to 1 MHz, {found['noise_1k_nv']:.0f} nV/rtHz at 1 kHz")
    save_plot(output / "noise.png", curves, "Frequency (Hz)", "Output noise (nV/√Hz)",
              "Output noise density, nominal codes, 10 pF, extracted core", note, log_x=True, log_y=True)


def plot_kick(run, output, note):
    figure, (whole, close) = plt.subplots(2, 1, figsize=(6, 4.8), sharex=True)
    for corner in KICK_CORNERS:
        times, volts, _, _ = columns(run / "kick" / corner / "kick.dat", 4)
        found = figures(run / "kick" / corner / "post.log", ("kick_dip_mv", "kick_settle_us", "kick_122uv_us"))
        before = sum(t <= KICK_AT for t in times)
        level = measure.final_value(times[:before], volts[:before], 1e-6)
        window = [(t, v) for t, v in zip(times, volts) if KICK_AT - 0.5e-6 <= t]
        x = [(t - KICK_AT) * 1e6 for t, _ in window]
        y = [(v - level) * 1e3 for _, v in window]
        color = f"C{KICK_CORNERS.index(corner)}"
        whole.plot(x, y, color, label=corner)
        close.plot(x, y, color, label=corner)
        print(f"  {corner}: dip {found['kick_dip_mv']:.1f} mV, within 0.1 % after {found['kick_settle_us']:.2f} us, "
              f"within 122 uV after {found['kick_122uv_us']:.2f} us")
    for limit in (-0.5, 0.5):
        close.axhline(limit, color="0.5", linestyle=":", linewidth=0.8)
    close.axvline(2.0, color="0.5", linestyle="--", linewidth=0.8)
    close.set_ylim(-2, 2)
    whole.set_ylabel("VREF change (mV)")
    close.set_ylabel("VREF change (mV)")
    close.set_xlabel("Time from the kick (µs)")
    whole.set_title("Discharged 10 pF meeting VREF through 100 Ω, 10 pF load, extracted core", fontsize=9)
    for axes in (whole, close):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    signature(figure, note)
    figure.tight_layout()
    figure.savefig(output / "kick.png", dpi=100)
    plt.close(figure)
    print(f"wrote {output / 'kick.png'}")


def plot_margin(run, output, note):
    curves = {}
    for corner in CORNERS:
        found = figures(run / "buf_load" / corner / "post.log", tuple(f"pm_deg_{load}" for load in LOADS))
        margins = [found[f"pm_deg_{load}"] for load in LOADS]
        curves[corner] = ([float(load[:-1]) for load in LOADS], margins, "o-")
        print(f"  {corner}: " + ", ".join(f"{m:.1f} deg into {load}F" for m, load in zip(margins, LOADS)))
    save_plot(output / "buffer_margin.png", curves, "Load on VREF (pF)", "Phase margin (°)",
              "Buffer phase margin against load, fed from the level tap and filter", note, log_x=True)


def model_errors(folder):
    """|model - transistors| in mV at each reference temperature, largest of the code pairs."""
    data = columns(folder / "model.dat", 1 + len(model_bench.CODE_PAIRS))
    model = {codes: dict(zip(data[0], column)) for codes, column in zip(model_bench.CODE_PAIRS, data[1:])}
    log = folder / "reference.log"
    if not log.is_file():
        raise SystemExit(f"error: {log}: no such file")
    tables = sweep_tables(log)
    if len(tables) != 2 * len(model_bench.CODE_PAIRS):
        raise SystemExit(f"error: {log}: {len(tables)} sweeps, {2 * len(model_bench.CODE_PAIRS)} expected")
    worst = {}
    for index, codes in enumerate(model_bench.CODE_PAIRS):
        for table in tables[2 * index:2 * index + 2]:
            for temp, volts in zip(*table):
                if temp not in model[codes]:
                    raise SystemExit(f"error: {folder}: no model value at {temp:g} C")
                error = abs(model[codes][temp] - volts) * 1e3
                worst[temp] = max(worst.get(temp, 0.0), error)
    temps = sorted(worst)
    return temps, [worst[t] for t in temps]


def plot_model(run, output, note):
    curves = {}
    for corner in CORNERS:
        temps, errors = model_errors(run / "model" / corner)
        curves[corner] = (temps, errors, "o-")
        err = figures(run / "model" / corner / "command.log", ("err_mv",))["err_mv"]
        print(f"  {corner}: largest {max(errors):.3f} mV (err_mv {err:.3f} mV)")
    save_plot(output / "model_error.png", curves, "Temperature (°C)", "|model - transistors| (mV)",
              "Model error, largest of five code pairs, extracted core", note)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=pathlib.Path, default=pathlib.Path("build/signoff/kusmo/spec"),
                        help="spec folder of a signoff run with the trim, startup and psrr benches")
    parser.add_argument("--output", type=pathlib.Path, default=pathlib.Path(__file__).parent)
    parser.add_argument("--run-label", default="", help="words naming the sign-off run, such as its commit")
    args = parser.parse_args()

    run = (args.run, args.run_label)
    for title, plot, (source, label) in (("Trimmed output against temperature", plot_trimmed, run),
                                         ("Mismatch samples at 27 C", plot_mismatch, run),
                                         ("Supply rejection", plot_psrr, run),
                                         ("Power-up", plot_startup, run),
                                         ("Charge kick", plot_kick, run),
                                         ("Buffer margin against load", plot_margin, run),
                                         ("Supply step", plot_step, run),
                                         ("Model against transistors", plot_model, run),
                                         ("Output noise", plot_noise, run)):
        note = f"{source}, {label}" if label else str(source)
        print(f"{title}, from {note}")
        plot(source, args.output, note)


if __name__ == "__main__":
    sys.exit(main())
