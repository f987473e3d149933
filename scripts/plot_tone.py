#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_tone.py   datasheet plot of the channel tone output
# ---------------------------------------------------------------------------
"""Plots the differential output of a channel bench run (its tone.txt) into a
small PNG for the documents."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv)
    try:
        table = measure.read_table(arguments.table)
        time = measure.column(table, "time")
        value = measure.difference(table, "v(outp)", "v(outn)")
    except measure.MeasureError as error:
        print("plot_tone: %s" % error, file=sys.stderr)
        return 1
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(time * 1e6, value * 1e3, linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUTP - OUTN (mV)")
    axis.set_title(arguments.title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
