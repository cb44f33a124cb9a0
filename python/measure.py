#!/usr/bin/env python3
# Waveform measurements

import argparse
import math
import os
import re
import sys

import numpy as np

WINDOW_LOW = 1.69
WINDOW_HIGH = 1.91
SETTLED_SLOPE_MV_PER_US = 0.25
DROOP_BEFORE = 5e-6
CLOCK_PERIOD = 500e-9


class MeasureError(Exception):
    pass


class Waveform:
    def __init__(self, names, rows, path):
        self.names = names
        self.data = rows
        self.path = path
        self.time = rows[:, 0]

    def column(self, name):
        wanted = [name]
        if name.startswith("v(") and name.endswith(")"):
            wanted.append(name[2:-1])
        else:
            wanted.append("v(" + name + ")")
        for candidate in wanted:
            if candidate in self.names:
                return self.data[:, self.names.index(candidate)]
        raise MeasureError(f"{self.path}: no column {name} (columns: {' '.join(self.names)})")


def read_waveform(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file not found")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # check the header and every row
    names = lines[0]
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: header must start with time, found {names[0]}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in header")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} columns, header has {len(names)} (truncated or garbled file)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} holds nan or inf")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")

    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise MeasureError(f"{path}: time goes backwards")

    # keep the last row of a repeated time point
    # ngspice writes a time point twice where an XSPICE event falls on it.
    data = data[np.append(steps > 0, True)]
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two distinct time points")
    return Waveform(names, data, path)


def require_span(wave, start, stop):
    if start < wave.time[0] or stop > wave.time[-1] or stop <= start:
        raise MeasureError(
            f"window {start:.4g} s to {stop:.4g} s lies outside the data "
            f"({wave.time[0]:.4g} s to {wave.time[-1]:.4g} s)")


def clip(time, values, start, stop):
    inside = (time > start) & (time < stop)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    clipped_values = np.concatenate(([np.interp(start, time, values)], values[inside],
                                     [np.interp(stop, time, values)]))
    return clipped_time, clipped_values


def integral(time, values, start, stop):
    clipped_time, clipped_values = clip(time, values, start, stop)
    return float(np.sum(0.5 * (clipped_values[1:] + clipped_values[:-1]) * np.diff(clipped_time)))


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def edge_level(values):
    # Fall back to the extremes when the signal is high for under a tenth of the run,
    # because the 90th percentile then sits on the low level.
    low, high = np.percentile(values, [10, 90])
    if high - low < 0.5 * (values.max() - values.min()):
        low, high = values.min(), values.max()
    return 0.5 * (low + high), high - low


def rising_edges(time, values):
    level, swing = edge_level(values)
    if swing <= 0:
        return np.array([])
    index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def marker_edges(wave, start, needed):
    edges = rising_edges(wave.time, wave.column("v(marker)"))
    edges = edges[edges > start]
    if len(edges) < needed:
        raise MeasureError(f"{len(edges)} marker edges after {start:.4g} s, at least {needed} needed (too few pulses)")
    return edges


def measure_ramp(wave, options):
    vout = wave.column("v(vout)")
    require_span(wave, options.start, options.stop)
    count = int(math.floor((options.stop - options.start) / options.window + 1e-9))
    if count < 1:
        raise MeasureError("the ramp is shorter than one window")
    means = [mean(wave.time, vout, options.start + k * options.window, options.start + (k + 1) * options.window)
             for k in range(count)]

    # peak while the converter starts into its preset output
    first = wave.time[0]
    if first > 1e-9:
        raise MeasureError(f"the waveform starts at {first:.4g} s, after the converter's start")
    require_span(wave, first, options.start_peak)
    start_peak = float(np.max(clip(wave.time, vout, first, options.start_peak)[1]))
    return {"vout_mean_min": min(means), "vout_mean_max": max(means), "start_peak_v": start_peak}


def measure_startup(wave, options):
    vout = wave.column("v(vout)")
    outside = (vout < WINDOW_LOW) | (vout > WINDOW_HIGH)
    if outside[-1]:
        raise MeasureError(f"not settled: vout is {vout[-1]:.4f} V at the end, outside {WINDOW_LOW} V to {WINDOW_HIGH} V")

    # interpolate the last entry into the window
    if not outside.any():
        settle = wave.time[0]
    else:
        last = np.nonzero(outside)[0][-1]
        edge = WINDOW_LOW if vout[last] < WINDOW_LOW else WINDOW_HIGH
        fraction = (edge - vout[last]) / (vout[last + 1] - vout[last])
        settle = wave.time[last] + fraction * (wave.time[last + 1] - wave.time[last])
    return {"settle_us": settle * 1e6, "vout_peak": float(vout.max())}


def measure_ripple(wave, options):
    vout = wave.column("v(vout)")
    edges = marker_edges(wave, options.start_from, 4)
    _, span = clip(wave.time, vout, edges[0], edges[3])
    return {"ripple_mv": 1e3 * float(span.max() - span.min())}


def measure_efficiency(wave, options):
    power_in = wave.column("pin")
    power_out = wave.column("pout")
    vout = wave.column("v(vout)")
    edges = marker_edges(wave, options.start_from, 2)
    energy_in = integral(wave.time, power_in, edges[0], edges[-1])
    energy_out = integral(wave.time, power_out, edges[0], edges[-1])

    # count the energy that the output capacitor gained over the span
    start, stop = np.interp([edges[0], edges[-1]], wave.time, vout)
    energy_out += 0.5 * options.cout * (stop ** 2 - start ** 2)
    if energy_in <= 0:
        raise MeasureError(f"input energy {energy_in:.4g} J is not positive")
    return {"efficiency_pct": 100 * energy_out / energy_in}


def measure_quiescent(wave, options):
    current = wave.column("iin")
    edges = marker_edges(wave, options.start_from, 2)
    return {"iin_ua": 1e6 * mean(wave.time, current, edges[0], edges[-1])}


def measure_low_input(wave, options):
    vout = wave.column("v(vout)")
    stop = wave.time[-1]
    start = stop - options.last
    require_span(wave, start, stop)

    # fit on an even grid so that dense time steps carry no extra weight
    grid = np.linspace(start, stop, 2001)
    slope, _ = np.polyfit(grid, np.interp(grid, wave.time, vout), 1)
    slope_mv_per_us = slope * 1e-3
    # Give no mean for a falling output, whose mean would only show how slowly
    # the preset decays. A rising one is being pulled back up, and its mean
    # then understates the level it settles at.
    if slope_mv_per_us < -SETTLED_SLOPE_MV_PER_US:
        print(f"measure low_input: not settled: slope {slope_mv_per_us:.4f} mV/us over the last "
              f"{options.last * 1e6:.4g} us, so no vout_mean", file=sys.stderr)
        return {"settled": 0, "vout_slope_mv_per_us": slope_mv_per_us}
    return {"vout_mean": mean(wave.time, vout, start, stop), "vout_slope_mv_per_us": slope_mv_per_us, "settled": 1}


def measure_droop(wave, options):
    vout = wave.column("v(vout)")
    edges = rising_edges(wave.time, wave.column("iload"))
    if len(edges) == 0:
        raise MeasureError("no up-step found in iload")
    step = edges[0]
    require_span(wave, step - DROOP_BEFORE, step + options.span)
    before = mean(wave.time, vout, step - DROOP_BEFORE, step)
    _, after = clip(wave.time, vout, step, step + options.span)
    return {"droop_mv": 1e3 * (before - float(after.min()))}


MEASURES = {
    "ramp": measure_ramp,
    "startup": measure_startup,
    "ripple": measure_ripple,
    "efficiency": measure_efficiency,
    "quiescent": measure_quiescent,
    "low_input": measure_low_input,
    "droop": measure_droop,
}


def simulation_cost(log_path, stop):
    """CPU seconds a clock, from the analysis time that ngspice logs."""
    if not os.path.isfile(log_path):
        raise MeasureError(f"{log_path}: file not found")
    with open(log_path, errors="replace") as handle:
        text = handle.read()
    times = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", text, re.M)
    if not times:
        raise MeasureError(f"{log_path}: no analysis time (the run was cut off, or the deck has no rusage)")
    if stop <= 0:
        raise MeasureError(f"simulated time {stop} s is not positive")
    return {"cpu_s_per_clock": float(times[-1]) / (stop / CLOCK_PERIOD)}


def parse(arguments):
    parser = argparse.ArgumentParser(description="Print the figures of one whole-circuit bench.")
    parser.add_argument("bench", choices=sorted(MEASURES) + ["cost"])
    parser.add_argument("--file", help="waveform file (default $SIGNOFF_DIR/BENCH.txt)")
    parser.add_argument("--start", type=float, default=20e-6, help="ramp start, s")
    parser.add_argument("--stop", type=float, default=170e-6, help="ramp stop, s")
    parser.add_argument("--window", type=float, default=5e-6, help="ramp window, s")
    parser.add_argument("--start-peak", dest="start_peak", type=float, default=25e-6,
                        help="end of the ramp's start window for the output peak, s")
    parser.add_argument("--from", dest="start_from", type=float, default=20e-6,
                        help="settled time for ripple, efficiency and quiescent, s")
    parser.add_argument("--cout", type=float, default=4.7e-9, help="output capacitor of the board, F")
    parser.add_argument("--last", type=float, default=20e-6, help="low_input window at the end, s")
    parser.add_argument("--span", type=float, default=20e-6, help="droop search after the step, s")
    parser.add_argument("--log", help="ngspice log for the CPU time a clock (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--simulated", type=float,
                        help="simulated time of a run with no waveform file, for the cost bench, s")
    return parser.parse_args(arguments)


def main(arguments=None):
    options = parse(arguments)
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        figures = {}
        stop = None
        if options.bench != "cost":
            path = options.file
            if path is None:
                if not folder:
                    raise MeasureError("SIGNOFF_DIR is not set and no --file given")
                path = os.path.join(folder, options.bench + ".txt")
            wave = read_waveform(path)
            figures = MEASURES[options.bench](wave, options)
            stop = wave.time[-1]
        elif options.simulated is None:
            raise MeasureError("the cost bench needs the run's simulated time (--simulated)")
        else:
            stop = options.simulated

        # add the simulation cost from the run's log
        log = options.log
        if log is None and options.file is None:
            if not folder:
                raise MeasureError("SIGNOFF_DIR is not set and no --log given")
            log = os.path.join(folder, "run.log")
        if log is not None:
            figures.update(simulation_cost(log, stop))
    except MeasureError as error:
        print(f"measure {options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
