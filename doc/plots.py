"""Datasheet plots: end-point linearity of the transistor runs and the model records.

    python3 doc/plots.py tt=LOG slow_cold=LOG fast_hot=LOG
    python3 doc/plots.py records

Each LOG is the output of the linearity bench at that corner (its point_0 .. point_8 lines). The
word records draws the model records and the transistor spectrum from doc/records/ into doc/records/.
"""

import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from waksar.measure import LSB_INPUT  # noqa: E402

HERE = Path(__file__).resolve().parent
RECORDS = HERE / "records" / "model_records.json"
SPECTRUM = HERE / "records" / "spectrum.json"
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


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


def read_records(path):
    try:
        return json.loads(Path(path).read_text())["corners"]
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"{path}: {error}") from None


def save(figure, name):
    figure.tight_layout()
    figure.savefig(HERE / "records" / name, dpi=100)
    plt.close(figure)


def code_linearity(corners):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for corner, run in corners.items():
        dnl, inl = run["linearity"]["worst_dnl"], run["linearity"]["worst_inl"]
        upper.plot(np.arange(1, len(dnl["lsb"]) + 1), dnl["lsb"], linewidth=0.5, color=COLOURS.get(corner),
                   label=f"{corner}, draw {dnl['seed']} bank {dnl['bank']}")
        lower.plot(np.arange(1, len(inl["lsb"]) + 1), inl["lsb"], linewidth=0.7, color=COLOURS.get(corner),
                   label=f"{corner}, draw {inl['seed']} bank {inl['bank']}")
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL, end-point (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, 1023)
    upper.set_title("Full-code linearity, model with the extracted array, worst of 20 draws", fontsize=9)
    for axes in (upper, lower):
        axes.legend(fontsize=6, loc="upper right")
        axes.grid(linewidth=0.3)
    save(figure, "linearity.png")


def sndr(corners):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    gain_axes = axes.twinx()
    for corner, run in corners.items():
        record = run["sndr"]
        tones = np.array(record["tone_hz"]) / 1e3
        axes.plot(tones, record["worst_db"], marker="o", markersize=3, color=COLOURS.get(corner),
                  label=f"{corner}, worst draw")
        axes.plot(tones, record["nominal_db"], linestyle=":", linewidth=0.8, color=COLOURS.get(corner))
        gain_axes.plot(tones, record["boxcar_gain_db"], linestyle="--", linewidth=0.8, color="grey")
    level = next(iter(corners.values()))["sndr"]["level_dbfs"]
    axes.plot([], [], linestyle=":", linewidth=0.8, color="black", label="nominal array")
    axes.plot([], [], linestyle="--", linewidth=0.8, color="grey", label="boxcar gain (right)")
    axes.set_xscale("log")
    axes.set_xlabel("input frequency (kHz)")
    axes.set_ylabel("SNDR (dB)")
    gain_axes.set_ylabel("boxcar gain (dB)", color="grey")
    gain_axes.set_ylim(-8, 0.5)
    axes.set_title(f"SNDR at {level:g} dBFS, model with noise and mismatch", fontsize=9)
    axes.legend(fontsize=6, loc="lower left")
    axes.grid(linewidth=0.3)
    save(figure, "sndr.png")


def boxcar_records(corners):
    figure, axes = plt.subplots(figsize=(5, 3))
    for corner, run in corners.items():
        record = run["boxcar"]
        frequencies = np.array(record["frequency_hz"]) / 1e6
        axes.plot(frequencies, record["worst_db"], linewidth=0.8, color=COLOURS.get(corner),
                  label=f"{corner}, worst draw")
        axes.plot(frequencies, record["nominal_db"], linewidth=0.6, linestyle=":", color=COLOURS.get(corner))
    axes.axhline(-34, color="grey", linestyle="--", linewidth=0.8, label="notch limit at 1 MHz")
    axes.plot([], [], linestyle=":", linewidth=0.6, color="black", label="nominal array")
    axes.set_ylim(-90, 5)
    axes.set_xlim(0, 4)
    axes.set_xlabel("tone frequency (MHz)")
    axes.set_ylabel("response, worst phase (dB)")
    axes.set_title("Four-sample boxcar, model with the extracted array", fontsize=9)
    axes.legend(fontsize=6, loc="lower left")
    save(figure, "boxcar.png")


def calibration(corners):
    figure, axes = plt.subplots(figsize=(5, 3))
    for corner, run in corners.items():
        record = run["calibration"]
        edges = np.array(record["histogram_edges_lsb"])
        counts = np.array(record["histogram_counts"], dtype=float)
        share = counts / counts.sum() * 100
        axes.stairs(share, edges, color=COLOURS.get(corner),
                    label=f"{corner}, {len(record['seeds'])} comparators x {record['trials']} searches")
    axes.set_xlabel("offset after calibration (LSB)")
    axes.set_ylabel("share of searches (%)")
    axes.set_xlim(-1, 1)
    axes.set_title("Start-up calibration, model with comparator noise", fontsize=9)
    axes.legend(fontsize=6, loc="upper left")
    axes.grid(linewidth=0.3)
    save(figure, "calibration.png")


def spectrum(path=SPECTRUM):
    try:
        record = json.loads(Path(path).read_text())
        corners, seed = record["corners"], str(record["seed"])
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"{path}: {error}") from None
    figure, panels = plt.subplots(1, len(corners), figsize=(7, 3), sharey=True)
    for axes, (corner, run) in zip(np.atleast_1d(panels), corners.items()):
        transistors, modelled = run["transistors"][seed], run["model"]
        bins = np.arange(1, len(transistors["spectrum_dbfs"]) + 1)
        axes.plot(bins, transistors["spectrum_dbfs"], marker="o", markersize=2.5, linewidth=0.8,
                  color=COLOURS.get(corner), label=f"transistors, {transistors['sndr_db']:.1f} dB")
        axes.plot(bins, modelled["spectrum_dbfs"], marker="x", markersize=3, linestyle="none",
                  color="black", label=f"model, {modelled['sndr_db']:.1f} dB")
        axes.set_ylim(-120, 5)
        axes.set_xlabel("bin (15.625 kHz)")
        axes.set_title(f"{corner}, 64 codes, noiseless", fontsize=9)
        axes.legend(fontsize=6, loc="upper right")
        axes.grid(linewidth=0.3)
    np.atleast_1d(panels)[0].set_ylabel("power (dBFS)")
    save(figure, "spectrum.png")


def records(path=RECORDS):
    corners = read_records(path)
    calibration(corners)
    code_linearity(corners)
    sndr(corners)
    boxcar_records(corners)
    spectrum()


def main():
    arguments = sys.argv[1:]
    if arguments == ["records"]:
        records()
        return
    runs = dict(argument.split("=", 1) for argument in arguments)
    linearity(runs)


if __name__ == "__main__":
    main()
