#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_lowrc")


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
    tables = sweep_tables(log)
    if len(tables) < 2:
        raise SystemExit(f"error: {log}: no final sweep")
    (cold_temps, cold_volts), (hot_temps, hot_volts) = tables[-2], tables[-1]
    if cold_temps[0] < cold_temps[-1] or hot_temps[0] > hot_temps[-1]:
        raise SystemExit(f"error: {log}: the last two tables are not the cold and hot halves")
    return cold_temps[::-1] + hot_temps, cold_volts[::-1] + hot_volts


def startup_curve(path):
    times, volts = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2:
            times.append(float(fields[0]))
            volts.append(float(fields[1]))
    if len(times) < 2:
        raise SystemExit(f"error: {path}: no transient")
    return times, volts


def save_plot(path, curves, xlabel, ylabel, title):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for label, (x, y) in curves.items():
        axes.plot(x, y, label=label)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=pathlib.Path, default=pathlib.Path("build/signoff/kusmo/spec"),
                        help="spec folder of a signoff run")
    parser.add_argument("--output", type=pathlib.Path, default=pathlib.Path(__file__).parent)
    args = parser.parse_args()

    # plot the trimmed output against temperature
    curves = {}
    for corner in CORNERS:
        temps, volts = trimmed_curve(args.run / "trim" / corner / "trim.log")
        curves[corner] = (temps, [v * 1e3 for v in volts])
        print(f"{corner}: {len(temps)} points from {min(volts):.5f} V to {max(volts):.5f} V")
    save_plot(args.output / "vref_temperature.png", curves, "Temperature (°C)", "VREF (mV)",
              "Trimmed output, schematic")

    # plot the power-up transient
    curves = {}
    for corner in CORNERS:
        times, volts = startup_curve(args.run / "startup" / corner / "startup.dat")
        curves[corner] = ([t * 1e6 for t in times], volts)
    save_plot(args.output / "startup.png", curves, "Time (µs)", "VREF (V)",
              "Power-up, 10 µs supply ramp, nominal codes, 10 pF")
    print(f"wrote {args.output / 'vref_temperature.png'} and {args.output / 'startup.png'}")


if __name__ == "__main__":
    sys.exit(main())
