#!/usr/bin/env python3
# Datasheet plots

import argparse
import csv
import glob
import math
import os
import re
import sys

import matplotlib
import matplotlib.pyplot as plt
import numpy as np

from datasheet import DatasheetError, read_values
from measure import MeasureError, read_waveform

matplotlib.use("Agg")

WINDOW_LOW = 1.69
WINDOW_HIGH = 1.91
DISCHARGE_COLUMNS = ["time_s", "vin_v", "vout_v", "input_current_a", "efficiency_pct", "ratio"]
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
OTHER_COLOURS = ["tab:purple", "tab:orange", "tab:brown", "tab:olive"]
SIZE_INCHES = (8, 5)
DOTS_PER_INCH = 100
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class PlotError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise PlotError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


# Run folders

def read_deck(path):
    """Final .param values and the lines of the deck that made a run folder."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: not found; every run folder holds the deck that made it")
    with open(path) as handle:
        lines = handle.read().splitlines()
    parameters = {}
    for line in lines:
        if line.lower().startswith(".param "):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                parameters[name] = value
    return parameters, lines


def supply_ramp(lines, path):
    """Times and levels of the supply's PWL source in a deck."""
    for line in lines:
        match = re.match(r"^Vsupply\s+\S+\s+\S+\s+PWL\s*\(([^)]*)\)", line, re.I)
        if match:
            fields = match.group(1).split()
            if len(fields) < 4 or len(fields) % 2:
                raise PlotError(f"{path}: the supply's PWL has an odd number of fields")
            numbers = [spice_number(field) for field in fields]
            return np.array(numbers[0::2]), np.array(numbers[1::2])
    raise PlotError(f"{path}: no Vsupply PWL source")


def bench_runs(folder, bench, waveform, corner_order):
    """Run folders of one bench: (corner, deck parameters, deck lines, waveform path), in corner order."""
    runs = []
    for run_folder in sorted(glob.glob(os.path.join(folder, "spec", bench, "*"))):
        if not os.path.isdir(run_folder):
            continue

        # name the corner from the folder, which starts with it
        point = os.path.basename(run_folder)
        named = [corner for corner in corner_order if point == corner or point.startswith(corner + "_")]
        if not named:
            raise PlotError(f"{run_folder}: the folder name starts with no corner of the run ({', '.join(corner_order)})")
        corner = max(named, key=len)
        parameters, lines = read_deck(os.path.join(run_folder, "run.sp"))
        path = os.path.join(run_folder, waveform)
        if not os.path.isfile(path):
            raise PlotError(f"{path}: not found; the {bench} deck writes it with wrdata")
        runs.append((corner, parameters, lines, path))
    if not runs:
        raise PlotError(f"{os.path.join(folder, 'spec', bench)}: no run folders; did the run include the {bench} bench?")

    def place(run):
        return corner_order.index(run[0]) if run[0] in corner_order else len(corner_order)
    return sorted(runs, key=place)


def corner_order(values):
    order = []
    for figures in values.values():
        for where, _, _ in figures:
            corner = where.replace(",", " ").split()[0]
            if corner not in order:
                order.append(corner)
    return order


def colour(corner, order):
    if corner in CORNER_COLOURS:
        return CORNER_COLOURS[corner]
    return OTHER_COLOURS[order.index(corner) % len(OTHER_COLOURS)] if corner in order else "black"


def envelope(time, value, bins):
    """Lowest and highest value in each of a number of equal time bins, for a small file."""
    edges = np.linspace(time[0], time[-1], bins + 1)
    starts = np.unique(np.searchsorted(time, edges[:-1]))
    starts = starts[starts < len(time)]
    low = np.minimum.reduceat(value, starts)
    high = np.maximum.reduceat(value, starts)
    centre = time[starts]
    return np.repeat(centre, 2), np.column_stack((low, high)).ravel()


def read_output(path):
    try:
        wave = read_waveform(path)
        return wave.time, wave.column("v(vout)")
    except MeasureError as error:
        raise PlotError(str(error)) from None


def window(axis):
    axis.axhspan(WINDOW_LOW, WINDOW_HIGH, color="0.92", zorder=0)
    for level in (WINDOW_LOW, WINDOW_HIGH):
        axis.axhline(level, color="0.5", linestyle="--", linewidth=0.8)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DOTS_PER_INCH)
    plt.close(figure)
    print(f"datasheet_plots: wrote {path} ({os.path.getsize(path) // 1024} kB)", file=sys.stderr)


# Plots

def plot_ramp(folder, run, values, path):
    order = corner_order(values)
    runs = bench_runs(folder, "ramp", "ramp.txt", order)
    loads = sorted({parameters.get("iload", "") for _, parameters, _, _ in runs}, key=spice_number)
    if len(loads) != 2:
        raise PlotError(f"ramp runs at loads {loads}, and the plot expects two")

    # read every run before drawing
    traces = []
    for corner, parameters, lines, waveform in runs:
        print(f"datasheet_plots: reading {waveform}", file=sys.stderr)
        time, vout = read_output(waveform)
        traces.append((corner, parameters["iload"], time, vout, supply_ramp(lines, waveform)))

    figure, axes = plt.subplots(1, 2, figsize=SIZE_INCHES, sharey=True)
    for axis, load in zip(axes, loads):
        window(axis)
        supply = None
        for corner, iload, time, vout, ramp in traces:
            if iload != load:
                continue
            envelope_time, envelope_value = envelope(time, vout, 400)
            axis.plot(envelope_time * 1e6, envelope_value, color=colour(corner, order), linewidth=0.6,
                      label=corner)
            supply = ramp
        axis.set_xlabel("time (us)")
        axis.set_title(f"load {spice_number(load) * 1e6:g} uA")
        axis.set_ylim(1.6, 2.0)
        axis.set_xlim(0, max(trace[2][-1] for trace in traces) * 1e6)

        # supply on its own axis
        right = axis.twinx()
        right.plot(supply[0] * 1e6, supply[1], color="black", linestyle=":", linewidth=1.2, label="supply")
        right.set_ylim(0, 4)
        if axis is axes[-1]:
            right.set_ylabel("supply before 10 ohm (V)")
        else:
            right.set_yticklabels([])
    axes[0].set_ylabel("output (V)")
    handles, labels = axes[0].get_legend_handles_labels()
    handles.append(plt.Line2D([], [], color="black", linestyle=":"))
    labels.append("supply")
    axes[0].legend(handles, labels, loc="lower left", fontsize=8)
    figure.suptitle(f"Output over the input ramp, {run}", fontsize=11)
    save(figure, path)


def plot_startup(folder, run, values, path):
    order = corner_order(values)
    runs = bench_runs(folder, "startup", "startup.txt", order)

    # settling times as the run measured them
    settle = {}
    for where, value, _ in values.get("startup_time", []):
        settle[where.split()[0]] = value

    conditions = sorted({(parameters.get("vin", ""), parameters.get("iload", "")) for _, parameters, _, _ in runs})
    if len(conditions) != 1 or not all(conditions[0]):
        raise PlotError(f"start-up runs at input and load {conditions}, and the plot expects one of each")
    vin, iload = conditions[0]

    figure, axis = plt.subplots(figsize=SIZE_INCHES)
    window(axis)
    for corner, _, _, waveform in runs:
        print(f"datasheet_plots: reading {waveform}", file=sys.stderr)
        time, vout = read_output(waveform)
        envelope_time, envelope_value = envelope(time, vout, 600)
        axis.plot(envelope_time * 1e6, envelope_value, color=colour(corner, order), linewidth=0.7,
                  label=corner if corner not in settle else f"{corner}, settled at {settle[corner]:.1f} us")
        if corner in settle:
            axis.axvline(settle[corner], color=colour(corner, order), linestyle=":", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("output (V)")
    axis.set_ylim(0, 2.1)
    axis.set_xlim(left=0)
    axis.legend(loc="lower right", fontsize=8)
    axis.set_title(f"Start-up from 0 V at {spice_number(vin):g} V input and {spice_number(iload) * 1e6:g} uA, {run}",
                   fontsize=11)
    save(figure, path)


def read_discharge(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: not found; the model bench writes the discharge curve there")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != DISCHARGE_COLUMNS:
            raise PlotError(f"{path}: header must be {','.join(DISCHARGE_COLUMNS)}, found {header}")
        vin, efficiency = [], []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(DISCHARGE_COLUMNS):
                raise PlotError(f"{path}: line {number} has {len(fields)} fields, not {len(DISCHARGE_COLUMNS)}")
            try:
                vin.append(float(fields[1]))
                efficiency.append(float(fields[4]))
            except ValueError:
                raise PlotError(f"{path}: line {number} holds a value that is not a number") from None
            if not (math.isfinite(vin[-1]) and math.isfinite(efficiency[-1])):
                raise PlotError(f"{path}: line {number} holds nan or inf")
    if len(vin) < 2:
        raise PlotError(f"{path}: fewer than two points")
    return np.array(vin), np.array(efficiency)


def plot_efficiency(folder, run, values, path):
    discharge = os.path.join(folder, "spec", "model", "tt", "discharge.csv")
    vin, efficiency = read_discharge(discharge)
    points = values.get("efficiency", [])
    if not points:
        raise PlotError(f"{folder}: values.csv has no efficiency row")
    order = corner_order(values)

    figure, axis = plt.subplots(figsize=SIZE_INCHES)
    axis.plot(vin, efficiency, color="black", linewidth=1.2, label="model, tt")
    for where, value, _ in points:
        corner = where.split()[0]
        conditions = dict(re.findall(r"(\w+)=(\S+)", where))
        if "vin" not in conditions or "iload" not in conditions:
            raise PlotError(f"values.csv: efficiency at {where!r} names no input voltage or load")
        load = spice_number(conditions["iload"]) * 1e6
        axis.plot(spice_number(conditions["vin"]), value, marker="o", linestyle="none",
                  color=colour(corner, order), label=f"transistors, {corner}, {load:g} uA: {value:.1f}%")
    axis.set_xlabel("input (V)")
    axis.set_ylabel("efficiency (%)")
    axis.set_ylim(0, 100)
    axis.grid(color="0.9")
    axis.legend(loc="lower right", fontsize=8)
    axis.set_title(f"Efficiency over the supercapacitor discharge, {run}", fontsize=11)
    save(figure, path)


PLOTS = {
    "ramp": (plot_ramp, "ramp.png"),
    "startup": (plot_startup, "startup.png"),
    "efficiency": (plot_efficiency, "efficiency.png"),
}


def parse(arguments):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run.")
    parser.add_argument("run", help="name of the run, as the plots' titles cite it (for example 'run C')")
    parser.add_argument("plots", nargs="*", help=f"plots to draw: {', '.join(PLOTS)} (default all)")
    parser.add_argument("--signoff-dir", default="build/signoff/anchor_ratio",
                        help="folder of the finished sign-off run (default build/signoff/anchor_ratio)")
    parser.add_argument("--out", default="doc", help="folder for the PNG files (default doc)")
    return parser.parse_args(arguments)


def main(arguments=None):
    options = parse(arguments)
    failed = 0
    try:
        unknown = [name for name in options.plots if name not in PLOTS]
        if unknown:
            raise PlotError(f"no plot {', '.join(unknown)}; plots are {', '.join(PLOTS)}")
        if not options.run.strip():
            raise PlotError("the run name is empty")
        if not os.path.isdir(options.signoff_dir):
            raise PlotError(f"{options.signoff_dir}: no such sign-off folder")
        values = read_values(options.signoff_dir)
    except (PlotError, DatasheetError) as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1

    # draw each plot, and go on to the next when one cannot be drawn
    for name in options.plots or list(PLOTS):
        draw, file_name = PLOTS[name]
        try:
            draw(options.signoff_dir, options.run, values, os.path.join(options.out, file_name))
        except PlotError as error:
            print(f"datasheet_plots: error: {name} plot not drawn: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
