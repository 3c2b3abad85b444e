#!/usr/bin/env python3
"""Datasheet plots from a sign-off's outputs"""
import argparse
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sample_check import read_vcd  # noqa: E402
from wakeup_check import read_table  # noqa: E402

CORNERS = ("tt", "ss", "ff")
LEVEL_LINE = re.compile(r"model:\s+([+-]?\d+\.\d+) mV\s+ring P\s+(\d+\.\d+) MHz\s+ring N\s+(\d+\.\d+) MHz")
SIZE = (5.0, 3.2)


class PlotError(Exception):
    pass


def need(path):
    if not os.path.exists(path):
        raise PlotError(f"{path}: no such output; run the sign-off first")
    return path


def tuning_points(log_path):
    """Differential input in mV and both rings' frequencies in MHz, from the model bench's log"""
    points = []
    with open(need(log_path)) as log:
        for line in log:
            match = LEVEL_LINE.search(line)
            if match:
                points.append(tuple(float(group) for group in match.groups()))
    if len(points) < 4:
        raise PlotError(f"{log_path}: {len(points)} tuning points, four or more expected")
    return points


def plot_tuning(signoff, out):
    figure, axes = plt.subplots(figsize=SIZE)
    styles = {"tt": "-", "ss": "--", "ff": ":"}
    for corner in CORNERS:
        points = tuning_points(os.path.join(signoff, "spec", "model", corner, "command.log"))
        inputs = [point[0] for point in points]
        axes.plot(inputs, [point[1] for point in points], "o" + styles[corner], color="tab:blue",
                  label=f"ring P, {corner}")
        axes.plot(inputs, [point[2] for point in points], "s" + styles[corner], color="tab:red",
                  label=f"ring N, {corner}")
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=3)
    save(figure, out, "datasheet_tuning.png")


def plot_noise(signoff, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for temperature in ("-40", "105"):
            path = need(os.path.join(signoff, "spec", "noise", f"{corner}_temp_{temperature}", "noise_density.dat"))
            frequency, density = [], []
            with open(path) as table:
                table.readline()
                for line in table:
                    words = line.split()
                    if len(words) == 2:
                        frequency.append(float(words[0]))
                        density.append(float(words[1]))
            if len(frequency) < 10:
                raise PlotError(f"{path}: too few points")
            axes.loglog(frequency, density, label=f"{corner}, {temperature} C")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    save(figure, out, "datasheet_noise.png")


def plot_spectrum(signoff, out):
    path = need(os.path.join(signoff, "spec", "model", "tt", "spectrum.csv"))
    frequency, power = [], []
    with open(path) as table:
        for row in csv.DictReader(table):
            hertz = float(row["frequency_hz"])
            if hertz > 0:
                frequency.append(hertz)
                power.append(float(row["power_dbfs"]))
    if len(frequency) < 100:
        raise PlotError(f"{path}: too few bins")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency, power, linewidth=0.5)
    axes.axvline(100e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dout power per bin (dBFS)")
    axes.set_ylim(-160, 5)
    axes.grid(True, which="both", alpha=0.3)
    save(figure, out, "datasheet_spectrum.png")


def plot_wakeup(signoff, out):
    folder = os.path.join(signoff, "spec", "wakeup", "tt")
    columns = read_table(need(os.path.join(folder, "wakeup.dat")))
    changes, _ = read_vcd(need(os.path.join(folder, "wakeup.vcd")))
    time_us = [t * 1e6 for t in columns["time"]]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    for name, values in columns.items():
        if name != "time":
            upper.plot(time_us, values, label=name, linewidth=0.8)
    upper.set_ylabel("V")
    upper.legend(fontsize=6, ncol=3)
    upper.grid(True, alpha=0.3)
    # the wake-up deck dumps its bridged taps as dtp0 and dtn0
    for ring, tap in (("P", "dtp0"), ("N", "dtn0")):
        rises = [t for t, value in changes.get(tap, [])[1:] if value == 1]
        if len(rises) < 3:
            raise PlotError(f"{folder}: ring tap {tap} has {len(rises)} rising edges")
        lower.plot([t * 1e-6 for t in rises[1:]], [(b - a) * 1e-3 for a, b in zip(rises, rises[1:])],
                   ".-", label=f"ring {ring}", linewidth=0.8)
    lower.set_xlabel("time (us)")
    lower.set_ylabel("period (ns)")
    lower.legend(fontsize=6)
    lower.grid(True, alpha=0.3)
    save(figure, out, "datasheet_wakeup.png")


def save(figure, out, name):
    figure.tight_layout()
    path = os.path.join(out, name)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"datasheet_plots: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff/adc", help="folder of a sign-off of signoff/adc.toml")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    args = parser.parse_args(argv)
    try:
        for plot in (plot_tuning, plot_noise, plot_spectrum, plot_wakeup):
            plot(args.signoff, args.out)
    except (PlotError, OSError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
