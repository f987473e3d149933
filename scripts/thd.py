#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# thd.py   total harmonic distortion of a recorded tone
# ---------------------------------------------------------------------------
"""THD of a tone from a record of time (s) and one or two value columns.

A uniformly sampled record must span a whole number of tone periods, so the
least-squares fit of the harmonics is exact and needs no window. A record on
the simulator's own time points (--start, --length) is read as the
piecewise-linear waveform through its points, integrated exactly against
each harmonic over whole tone periods. Two value columns are read as their
difference (outp, outn).
"""
import argparse
import os
import sys

import numpy as np

import measure


def read_record(path):
    """Columns of numbers, after one optional line of names (wr_vecnames)."""
    with open(path) as handle:
        first = handle.readline().split()
    names = bool(first) and not all(_is_number(field) for field in first)
    data = np.loadtxt(path, ndmin=2, skiprows=1 if names else 0)
    if data.shape[1] not in (2, 3) or data.shape[0] < 16:
        raise ValueError("%s: expected two or three columns and at least 16 rows" % path)
    if not np.all(np.isfinite(data)):
        raise ValueError("%s: holds values that are not finite" % path)
    if data.shape[1] == 3:
        return data[:, 0], data[:, 1] - data[:, 2]
    return data[:, 0], data[:, 1]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def harmonic_amplitudes(time, value, freq, harmonics=9):
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * np.mean(steps):
        raise ValueError("the record is not uniformly sampled")
    span = len(time) * np.mean(steps)
    cycles = span * freq
    if cycles < 1 - 1e-6 or abs(cycles - round(cycles)) > 1e-3:
        raise ValueError("the record spans %.4f tone periods, not a whole number" % cycles)
    if harmonics * freq * 2 >= 1 / np.mean(steps):
        raise ValueError("harmonic %d lies beyond half the sample rate" % harmonics)

    columns = [np.ones_like(time)]
    for h in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * h * freq * time), np.sin(2 * np.pi * h * freq * time)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), value, rcond=None)
    return np.hypot(coefficients[1::2], coefficients[2::2])


def exact_amplitudes(time, value, freq, start, length, harmonics=9):
    """Peak amplitudes of harmonics 1 to harmonics over [start, start + length],
    which must hold whole tone periods, from the straight segments between the
    record's own points."""
    cycles = length * freq
    if cycles < 1 - 1e-6 or abs(cycles - round(cycles)) > 1e-6:
        raise ValueError("the window holds %.6f tone periods, not a whole number" % cycles)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not rise")
    try:
        grid, samples = measure.window_points(time, value, start, start + length)
    except measure.MeasureError as problem:
        raise ValueError(str(problem)) from None
    start = grid[0]
    width = np.diff(grid)
    slope = np.diff(samples) / width

    # integral of (x_a + s (t - t_a)) exp(-j w t) over each segment
    amplitude = []
    for h in range(1, harmonics + 1):
        omega = 2 * np.pi * h * freq
        phase_a = np.exp(-1j * omega * (grid[:-1] - start))
        phase_b = np.exp(-1j * omega * (grid[1:] - start))
        area = (samples[:-1] * (phase_b - phase_a) / (-1j * omega)
                + slope * (width * phase_b / (-1j * omega) + (phase_b - phase_a) / omega ** 2))
        amplitude.append(2 * abs(np.sum(area)) / length)
    return np.array(amplitude)


def distortion_dbc(amplitude):
    """THD from the amplitudes of the fundamental and its harmonics."""
    if amplitude[0] <= 0:
        raise ValueError("no tone at the fundamental")
    distortion = np.sum(amplitude[1:] ** 2)
    if distortion == 0:
        return -400.0
    return 10 * np.log10(distortion / amplitude[0] ** 2)


def thd_dbc(time, value, freq, harmonics=9):
    return distortion_dbc(harmonic_amplitudes(time, value, freq, harmonics))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--harmonics", type=int, default=9)
    parser.add_argument("--start", type=float, help="window start (s) of a record on the simulator's points")
    parser.add_argument("--length", type=float, help="window length (s), whole tone periods")
    parser.add_argument("--name", default="thd_dbc")
    args = parser.parse_args(argv)
    path = args.record
    if not os.path.isabs(path):
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), path)
    time, value = read_record(path)
    if (args.start is None) != (args.length is None):
        parser.error("--start and --length go together")
    if args.start is None:
        amplitude = harmonic_amplitudes(time, value, args.freq, args.harmonics)
        shown = (2, 3)
    else:
        amplitude = exact_amplitudes(time, value, args.freq, args.start, args.length, args.harmonics)
        shown = (2, 3, 4, 5)
    print("fundamental_mv = %.4f" % (amplitude[0] * 1e3))
    for h in shown:
        print("hd%d_dbc = %.2f" % (h, 20 * np.log10(max(amplitude[h - 1], 1e-300) / amplitude[0])))
    print("%s = %.2f" % (args.name, distortion_dbc(amplitude)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
