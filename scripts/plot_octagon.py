import math
import os
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
from matplotlib.ticker import MultipleLocator
import numpy

COLUMNS = 13
LOW, HIGH = 0.5, 20.0
L_BAND = (1.0, 4.0)
Q_BAND = (6.8, 9.2)


def fail(message):
    sys.exit(f"plot_octagon.py: {message}")


def read(path):
    if not os.path.isfile(path):
        fail(f"no such file: {path}")
    if os.path.getsize(path) == 0:
        fail(f"{path} is empty")

    rows = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != COLUMNS:
                fail(f"{path} line {number} has {len(fields)} columns, not {COLUMNS}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                fail(f"{path} line {number} holds a non-number: {line.strip()}")
            if not all(math.isfinite(value) for value in values):
                fail(f"{path} line {number} holds a non-finite number: {line.strip()}")
            rows.append(values)

    if not rows:
        fail(f"{path} holds no rows")
    rows = numpy.array(rows)
    frequency = rows[:, 0]
    if numpy.any(numpy.diff(frequency) <= 0):
        fail(f"{path} has frequencies that do not rise")
    if frequency[0] > LOW + 1e-9 or frequency[-1] < HIGH - 1e-9:
        fail(f"{path} covers {frequency[0]:g} to {frequency[-1]:g} GHz, not {LOW:g} to {HIGH:g} GHz")
    return rows


def plot(rows, path):
    frequency = rows[:, 0]
    curves = [("die x2y7 measured", 1, dict(color="tab:blue", linewidth=0.9, linestyle="-")),
              ("die x5y8 measured", 4, dict(color="tab:orange", linewidth=0.9, linestyle="-")),
              ("model, skin depth at 8 GHz", 7, dict(color="black", linewidth=1.4, linestyle="--")),
              ("model, skin depth at f", 10, dict(color="tab:red", linewidth=1.6, linestyle=":"))]

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 4), dpi=100)
    left.axvspan(*L_BAND, color="0.85", linewidth=0, label="band judged")
    right.axvspan(*Q_BAND, color="0.85", linewidth=0)
    for label, column, style in curves:
        left.plot(frequency, rows[:, column], label=label, **style)
        right.plot(frequency, rows[:, column + 2], **style)

    left.set_ylim(1.4, 3.0)
    left.set_ylabel("L (nH)")
    right.set_ylim(0, 30)
    right.set_ylabel("Q")
    for axes in (left, right):
        axes.set_xlim(LOW, HIGH)
        axes.xaxis.set_major_locator(MultipleLocator(5))
        axes.xaxis.set_minor_locator(MultipleLocator(1))
        axes.set_xlabel("f (GHz)")
        axes.grid(color="0.8", linewidth=0.5)
    left.legend(loc="upper left", fontsize=8, framealpha=1)
    figure.suptitle("Two-turn octagon, w 12 µm, s 3 µm, 200 µm inside: measured and inductor2 model", fontsize=10)
    figure.tight_layout()

    # Drop the Software key, which names the matplotlib version, so that the bytes change only with the plot.
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


if len(sys.argv) != 3:
    sys.exit("usage: plot_octagon.py TABLE PNG")
plot(read(sys.argv[1]), sys.argv[2])
