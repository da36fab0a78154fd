"""Datasheet plots: end-point linearity of the transistor runs and the boxcar response of the model.

    python3 doc/plots.py tt=LOG slow_cold=LOG fast_hot=LOG

Each LOG is the output of the linearity bench at that corner (its point_0 .. point_8 lines).
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from waksar import model  # noqa: E402
from waksar.measure import LSB_INPUT  # noqa: E402

HERE = Path(__file__).resolve().parent


def points(log):
    found = dict(re.findall(r"(?m)^point_(\d) = ([-\d.]+)$", Path(log).read_text()))
    if len(found) != 9:
        raise SystemExit(f"{log}: {len(found)} of 9 points")
    return np.array([float(found[str(index)]) for index in range(9)])


def linearity(runs):
    inputs = np.linspace(-1.08, 1.08, 9)
    figure, axes = plt.subplots(figsize=(5, 3))
    for corner, log in runs.items():
        codes = points(log)
        line = codes[0] + (codes[-1] - codes[0]) * (inputs - inputs[0]) / (inputs[-1] - inputs[0])
        axes.plot(inputs, (codes - line) * (inputs[-1] - inputs[0]) / LSB_INPUT / (codes[-1] - codes[0]),
                  marker="o", label=corner)
    axes.axhline(2, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-2, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("error after end-point fit (LSB)")
    axes.set_title("Linearity, extracted array", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / "linearity.png", dpi=100)


def boxcar():
    parameters = model.Parameters()
    frequencies = np.linspace(1e3, 4e6, 800)
    dc = abs(model.boxcar_response(parameters, 0.0, 0.2, np.pi / 2))
    worst = [max(abs(model.boxcar_response(parameters, frequency, 0.2, phase))
                 for phase in np.linspace(0, np.pi, 8)) for frequency in frequencies]
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.plot(frequencies / 1e6, 20 * np.log10(np.maximum(worst, 1e-12) / dc))
    axes.axhline(-34, color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("tone frequency (MHz)")
    axes.set_ylabel("response, worst phase (dB)")
    axes.set_title("Four-sample boxcar, model", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "boxcar.png", dpi=100)


def main():
    runs = dict(argument.split("=", 1) for argument in sys.argv[1:])
    linearity(runs)
    boxcar()


if __name__ == "__main__":
    main()
