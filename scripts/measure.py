#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure.py   waveform figures for the channel benches
# ---------------------------------------------------------------------------
"""Reads a table written by ngspice (wrdata with wr_singlescale and
wr_vecnames) and prints figures as `name = number`."""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# input
# ---------------------------------------------------------------------------
def read_table(path):
    if not os.path.isfile(path):
        raise MeasureError("no table at %s" % path)
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, 2):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != len(header):
                raise MeasureError("%s:%d has %d fields, the header %d" % (path, number, len(fields), len(header)))
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError("%s:%d is not numeric" % (path, number))
    if not header or len(rows) < 2:
        raise MeasureError("%s holds no waveform" % path)
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(header)}


def column(table, name):
    if name not in table:
        raise MeasureError("no column %s (have %s)" % (name, " ".join(sorted(table))))
    return table[name]


def window(time, value, start, length, points=4096):
    """Resamples [start, start + length) on a uniform grid."""
    if start < time[0] or start + length > time[-1] * (1 + 1e-9):
        raise MeasureError("window %g..%g s lies outside the run (%g..%g s)" % (start, start + length, time[0], time[-1]))
    grid = start + length * np.arange(points) / points
    return grid, np.interp(grid, time, value)


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def fit_tones(time, value, frequencies, start, length):
    """Least-squares amplitudes of the given tones over a window of whole half periods."""
    for frequency in frequencies:
        halves = 2 * length * frequency
        if abs(halves - round(halves)) > 1e-6 or round(halves) < 1:
            raise MeasureError("%g Hz has no whole number of half periods in %g s" % (frequency, length))
    grid, samples = window(time, value, start, length)
    columns = [np.ones_like(grid)]
    for frequency in frequencies:
        columns += [np.sin(2 * math.pi * frequency * grid), np.cos(2 * math.pi * frequency * grid)]
    solution = np.linalg.lstsq(np.array(columns).T, samples, rcond=None)[0]
    return [math.hypot(solution[1 + 2 * index], solution[2 + 2 * index]) for index in range(len(frequencies))]


def tone_gain_db(time, value, frequency, amplitude, start, length=None):
    if amplitude <= 0:
        raise MeasureError("input amplitude must be positive")
    output = fit_tones(time, value, [frequency], start, length if length else 1 / frequency)[0]
    if output <= 0:
        raise MeasureError("no tone at the output")
    return 20 * math.log10(output / amplitude)


def bandwidth_hz(time, value, frequencies, amplitude, start, length):
    """-3 dB frequency relative to the lowest tone, log-interpolated between tones."""
    frequencies = sorted(frequencies)
    gains = [20 * math.log10(max(output, 1e-30) / amplitude)
             for output in fit_tones(time, value, frequencies, start, length)]
    reference = gains[0]
    for index in range(1, len(frequencies)):
        if gains[index] <= reference - 3:
            low, high = gains[index - 1] - reference, gains[index] - reference
            share = (-3 - low) / (high - low)
            return math.exp(math.log(frequencies[index - 1]) + share * math.log(frequencies[index] / frequencies[index - 1]))
    raise MeasureError("the response stays within 3 dB up to %g Hz" % frequencies[-1])


def period_mean(time, value, period, start, count):
    return exact_mean(time, value, start, start + period * count)


def exact_mean(time, value, start, end):
    """Trapezoidal mean over [start, end] on the simulator's own points."""
    grid, samples = window_points(time, value, start, end)
    area = np.sum(np.diff(grid) * (samples[1:] + samples[:-1])) / 2
    return float(area / (grid[-1] - grid[0]))


def window_points(time, value, start, end):
    """The record's points inside [start, end] with both edges interpolated
    onto it, so that a reading over them starts and ends on the window."""
    if not end > start:
        raise MeasureError("window %g..%g s is empty or reversed" % (start, end))
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or end > time[-1] + slack:
        raise MeasureError("window %g..%g s lies outside the run (%g..%g s)" % (start, end, time[0], time[-1]))
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not rise")

    # window edges interpolated onto the record
    start, end = max(start, time[0]), min(end, time[-1])
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]))
    if not np.all(np.isfinite(samples)):
        raise MeasureError("window %g..%g s holds a value that is not finite" % (start, end))
    return grid, samples


def period_means(time, value, period, start, end=None):
    """Mean of each whole period from start up to end (default the end of the run)."""
    if not period > 0:
        raise MeasureError("period must be positive, got %g" % period)
    if end is None:
        end = time[-1]
    count = int(math.floor((end - start) / period + 1e-6))
    if count < 1:
        raise MeasureError("no whole period of %g s in %g..%g s" % (period, start, end))
    return [(start + index * period,
             exact_mean(time, value, start + index * period, start + (index + 1) * period))
            for index in range(count)]


def offset_and_gain(time, value, zero, plus, minus, step):
    """Input-referred offset (V) and gain from exact means over the windows
    (start, end) with no input, +step and -step at the input."""
    if not step > 0:
        raise MeasureError("input step must be positive, got %g" % step)
    level = {name: exact_mean(time, value, *span) for name, span in (("zero", zero), ("plus", plus), ("minus", minus))}
    gain = (level["plus"] - level["minus"]) / (2 * step)
    if not gain > 0:
        raise MeasureError("the output does not follow the input steps (gain %g)" % gain)
    return level["zero"] / gain, gain, level


def settle_time(time, value, tolerance, final=None, start=0.0):
    """Time from start after which the value stays within tolerance of its final value."""
    if final is None:
        tail = value[time >= time[-1] - 0.05 * (time[-1] - start)]
        final = float(np.mean(tail))
    outside = np.nonzero((np.abs(value - final) > tolerance) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("still outside %g of %g at the end of the run" % (tolerance, final))
    return float(time[last + 1] - start)


def worst_settle(runs):
    """runs: {label: [(time, value, tolerance), ...]} -> ({label: seconds}, worst seconds)."""
    if not runs:
        raise MeasureError("no start-up run")
    each = {}
    for label, signals in runs.items():
        each[label] = max(settle_time(time, value, tolerance) for time, value, tolerance in signals)
    return each, max(each.values())


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def parse_pair(item, convert):
    name, separator, value = item.partition("=")
    if not separator or not name:
        raise MeasureError("expected name=value, got %s" % item)
    return name, convert(value)


def parse_span(text):
    start, separator, end = text.partition(":")
    if not separator or float(end) <= float(start):
        raise MeasureError("expected start:end, got %s" % text)
    return float(start), float(end)


def difference(table, positive, negative):
    if not negative:
        return column(table, positive)
    return column(table, positive) - column(table, negative)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["tone", "bandwidth", "startup", "means", "offset"])
    parser.add_argument("table")
    parser.add_argument("--name", required=True, help="figure name to print")
    parser.add_argument("--positive", default="v(outp)")
    parser.add_argument("--negative", default="v(outn)", help="empty for a table that holds the difference")
    parser.add_argument("--freq", type=float, nargs="+")
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--length", type=float)
    parser.add_argument("--amp", type=float, nargs="+")
    parser.add_argument("--tolerance", nargs="+", help="column=volts, for startup")
    parser.add_argument("--window", nargs="+", help="label=start:end in seconds, for startup and means")
    parser.add_argument("--period", type=float, help="seconds, for the means of each period")
    parser.add_argument("--step", type=float, help="volts at the input, for offset")
    arguments = parser.parse_args(argv)

    path = arguments.table
    if not os.path.isabs(path):
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), path)
    lines = []
    try:
        table = read_table(path)
        time = column(table, "time")
        if arguments.kind == "tone":
            value = difference(table, arguments.positive, arguments.negative)
            figure = tone_gain_db(time, value, arguments.freq[0], arguments.amp[0], arguments.start, arguments.length)
        elif arguments.kind == "bandwidth":
            value = difference(table, arguments.positive, arguments.negative)
            figure = bandwidth_hz(time, value, arguments.freq, arguments.amp[0], arguments.start, arguments.length) / 1e3
        elif arguments.kind == "means":
            value = difference(table, arguments.positive, arguments.negative)
            windows = [parse_pair(item, parse_span) for item in arguments.window or []]
            if not windows:
                raise MeasureError("means needs --window label=start:end")
            for label, (start, end) in windows:
                if arguments.period is not None:
                    for index, (_, mean) in enumerate(period_means(time, value, arguments.period, start, end), 1):
                        lines.append("%s_%s_%d = %.9g" % (arguments.name, label, index, mean))
                lines.append("%s_%s = %.9g" % (arguments.name, label, exact_mean(time, value, start, end)))
            figure = None
        elif arguments.kind == "offset":
            value = difference(table, arguments.positive, arguments.negative)
            windows = dict(parse_pair(item, parse_span) for item in arguments.window or [])
            if sorted(windows) != ["minus", "plus", "zero"] or arguments.step is None:
                raise MeasureError("offset needs --step and --window zero=, plus= and minus=start:end")
            offset, gain, level = offset_and_gain(time, value, windows["zero"], windows["plus"], windows["minus"], arguments.step)
            lines = ["out_%s = %.9g" % (name, level[name]) for name in ("zero", "plus", "minus")]
            lines.append("gain_db = %.9g" % (20 * math.log10(gain)))
            figure = offset * 1e6
        else:
            tolerances = dict(parse_pair(item, float) for item in arguments.tolerance or [])
            windows = dict(parse_pair(item, parse_span) for item in arguments.window or [])
            if not tolerances or not windows:
                raise MeasureError("startup needs --tolerance column=volts and --window label=start:end")
            runs = {}
            for label, (start, end) in windows.items():
                inside = (time >= start) & (time <= end)
                if np.count_nonzero(inside) < 2:
                    raise MeasureError("window %s holds no samples" % label)
                runs[label] = [(time[inside] - start, column(table, name)[inside], tolerance)
                               for name, tolerance in tolerances.items()]
            each, worst = worst_settle(runs)
            lines = ["settle_%s_us = %.6g" % (label, seconds * 1e6) for label, seconds in each.items()]
            figure = worst * 1e6
    except (MeasureError, ValueError, IndexError, TypeError) as error:
        print("measure: %s" % error, file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    if figure is not None:
        print("%s = %.6g" % (arguments.name, figure))
    return 0


if __name__ == "__main__":
    sys.exit(main())
