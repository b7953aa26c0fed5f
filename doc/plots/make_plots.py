#!/usr/bin/env python3
"""Pomelo datasheet plots"""
import argparse
import csv
import os
import re
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
CONDITION = {"tt": "tt, 1.8 V, 27 C", "ss": "ss, 1.71 V, -40 C", "ff": "ff, 1.89 V, 85 C"}


def fail(message):
    print("plots: error: " + message)
    sys.exit(1)


def find_file(folders, *parts):
    for folder in folders:
        path = os.path.join(folder, *parts)
        if os.path.isfile(path):
            return path
    fail("no %s under %s" % (os.path.join(*parts), ", ".join(folders)))


def read_columns(path, count):
    if not os.path.isfile(path):
        fail("missing " + path)
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < count or len(data) < 10:
        fail("garbled " + path)
    return data


def read_figures(path):
    if not os.path.isfile(path):
        fail("missing " + path)
    figures = {}
    for line in open(path):
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def stamp(axes, text):
    axes.figure.text(0.01, 0.005, text, fontsize=6, color="0.35", ha="left", va="bottom")


def save(figure, folder, name):
    path = os.path.join(folder, name)
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print("plots: wrote " + path)


# Response after trim
def plot_response(signoff, out, run):
    figure, (magnitude, delay) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for corner in CORNERS:
        data = read_columns(find_file(signoff, "ac", corner, "ac_response.txt"), 4)
        frequency, gain, phase = data[:, 0], data[:, 1], data[:, 3]
        keep = frequency <= 1e9
        gain = gain - np.interp(10e6, frequency, gain)
        magnitude.semilogx(frequency[keep] / 1e6, gain[keep], color=COLOURS[corner], label=CONDITION[corner])
        group = -np.gradient(np.unwrap(np.radians(phase)), 2 * np.pi * frequency)
        delay.semilogx(frequency[keep] / 1e6, group[keep] * 1e9, color=COLOURS[corner])
    magnitude.axhline(-3, color="0.5", lw=0.6, ls="--")
    magnitude.axvline(264, color="0.5", lw=0.6, ls=":")
    magnitude.axvline(528, color="0.5", lw=0.6, ls=":")
    magnitude.set_ylim(-60, 3)
    magnitude.set_ylabel("gain against 10 MHz (dB)")
    magnitude.legend(fontsize=8, loc="lower left")
    magnitude.grid(True, which="both", lw=0.3)
    delay.set_ylim(0, 20)
    delay.set_ylabel("group delay (ns)")
    delay.set_xlabel("frequency (MHz)")
    delay.grid(True, which="both", lw=0.3)
    magnitude.set_title("Pomelo response after trim, code held")
    stamp(magnitude, "ac bench of " + run)
    save(figure, out, "response.png")


# Bandwidth against code
def plot_code_sweep(sweeps, out, run):
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        figures = read_figures(os.path.join(sweeps, "code_sweep", corner, "run.log"))
        codes = list(range(32))
        names = ["bw_code_%d_mhz" % code for code in codes]
        missing = [name for name in names if name not in figures]
        if missing:
            fail("code sweep at %s lacks %s" % (corner, missing[0]))
        axes.plot(codes, [figures[name] for name in names], "o-", ms=3, color=COLOURS[corner], label=CONDITION[corner])
    axes.axhspan(242.88, 285.12, color="0.9")
    axes.axhline(264, color="0.5", lw=0.6, ls="--")
    axes.set_xlabel("code")
    axes.set_ylabel("-3 dB bandwidth (MHz)")
    axes.set_title("Bandwidth against code at each corner")
    axes.legend(fontsize=8)
    axes.grid(True, lw=0.3)
    stamp(axes, "code_sweep bench of " + run)
    save(figure, out, "bandwidth_code.png")


# Model HD3 against frequency
def plot_model_hd3(sweeps, out, run):
    path = os.path.join(sweeps, "model_hd3", "hd3_sweep.txt")
    if not os.path.isfile(path):
        fail("missing " + path)
    rows = []
    for line in open(path):
        match = re.match(r"^hd3 ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$", line)
        if match:
            rows.append([float(value) for value in match.groups()])
    if len(rows) < 5:
        fail("garbled " + path)
    rows = np.array(rows)
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for amplitude in sorted(set(rows[:, 1])):
        pick = rows[:, 1] == amplitude
        axes.plot(rows[pick, 0], rows[pick, 2], "o-", ms=3, label="%g mVpp" % amplitude)
    axes.axhline(-40, color="0.5", lw=0.6, ls="--")
    axes.set_xlabel("tone frequency (MHz)")
    axes.set_ylabel("HD3 (dBc)")
    axes.set_title("HD3 against frequency, model at tt after trim")
    axes.legend(fontsize=8)
    axes.grid(True, lw=0.3)
    stamp(axes, "model HD3 sweep of " + run)
    save(figure, out, "hd3_frequency.png")


# Wake transient
def plot_wake(signoff, out, run):
    data = read_columns(find_file(signoff, "wake", "tt", "wake_waveform.txt"), 4)
    time, common, signal = data[:, 0] * 1e9, data[:, 1], data[:, 3]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(time, common, color="tab:blue")
    upper.set_ylabel("output common mode (V)")
    lower.plot(time, signal, color="tab:blue", lw=0.6)
    lower.set_ylabel("differential output (V)")
    lower.set_xlabel("time (ns); power-down released at 20 ns")
    for axes in (upper, lower):
        axes.axvline(20, color="0.5", lw=0.6, ls=":")
        axes.axvline(170, color="0.5", lw=0.6, ls="--")
        axes.grid(True, lw=0.3)
    upper.set_title("Wake from power-down at tt, 50 MHz tone")
    stamp(upper, "wake bench of " + run)
    save(figure, out, "wake.png")


def main():
    parser = argparse.ArgumentParser(description="Pomelo datasheet plots")
    parser.add_argument("--signoff", action="append",
                        help="a run folder holding ac/CORNER and wake/tt, repeated as needed; build/signoff/pomelo/spec by default")
    parser.add_argument("--sweeps", default="build/sweeps")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--command", default="signoff run signoff/pomelo.toml",
                        help="the command that made the sign-off folders")
    parser.add_argument("--commit", default="", help="the commit of the runs; HEAD by default")
    parser.add_argument("--signoff-only", action="store_true")
    arguments = parser.parse_args()
    signoff = arguments.signoff or ["build/signoff/pomelo/spec"]
    commit = arguments.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"],
                                                capture_output=True, text=True).stdout.strip()
    if not commit:
        fail("no commit is given and git gives none")
    run = "%s on %s" % (arguments.command, commit)
    sweeps_run = "make sweeps on %s" % commit
    os.makedirs(arguments.out, exist_ok=True)
    print("plots: reading " + ", ".join(signoff))
    plot_response(signoff, arguments.out, run)
    plot_wake(signoff, arguments.out, run)
    if not arguments.signoff_only:
        print("plots: reading " + arguments.sweeps)
        plot_code_sweep(os.path.join(arguments.sweeps, "spec"), arguments.out, sweeps_run)
        plot_model_hd3(arguments.sweeps, arguments.out, sweeps_run)


if __name__ == "__main__":
    main()
