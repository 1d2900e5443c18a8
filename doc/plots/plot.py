# ==============================================================================
# plot.py    datasheet figures from the committed result tables
# ==============================================================================

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

SIZE = (6.4, 4.4)
DPI = 100
LSB_PER_NA = 128 / 56


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def rows(path):
    """Whitespace-separated rows of a result table, comments left out."""
    result = []
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            result.append(line.split())
    if not result:
        raise SystemExit(f"plot: {path} holds no rows")
    return result


def number(text):
    return float("nan") if text in ("-", "none") else float(text)


def source(path):
    """Table name and commit of its run, from the table's first line."""
    first = Path(path).read_text().splitlines()[0]
    found = re.search(r"on commit (\w+( with local changes)?)", first)
    commit = found.group(1) if found else "unknown commit"
    return f"{Path(path).name}, run on commit {commit}, extracted conveyor"


def save(figure, path, table):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.text(0.01, 0.008, source(table), fontsize=6, color="grey")
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > 100_000:
        raise SystemExit(f"plot: {path} is {size} bytes, over 100 kB")
    print(f"{path}: {size} bytes")


# ------------------------------------------------------------------------------
# Electrode range
# ------------------------------------------------------------------------------

def electrode_range(results, target):
    table = [row for row in rows(results / "electrode_range.txt") if len(row) == 6]
    resistances = sorted({float(row[0]) for row in table})
    capacitances = sorted({float(row[1]) for row in table})
    margin = np.full((len(capacitances), len(resistances)), np.nan)
    for row in table:
        margin[capacitances.index(float(row[1])), resistances.index(float(row[0]))] = number(row[5])

    figure, axes = plt.subplots(figsize=SIZE)
    grid_r, grid_c = np.meshgrid(np.array(resistances) / 1e3, np.array(capacitances) * 1e9)
    shade = axes.contourf(grid_r, grid_c, np.nan_to_num(margin, nan=-1), levels=np.arange(0, 105, 5),
                          cmap="viridis", extend="both")
    figure.colorbar(shade, ax=axes, label="worst phase margin (deg)")
    axes.contour(grid_r, grid_c, margin, levels=[45], colors="white", linewidths=1.8)
    axes.contour(grid_r, grid_c, margin, levels=[50], colors="red", linewidths=1.2, linestyles="--")
    axes.plot(grid_r.ravel(), grid_c.ravel(), ".", color="black", markersize=1.5)
    axes.plot([], [], color="white", linewidth=1.8, label="45 deg")
    axes.plot([], [], color="red", linewidth=1.2, linestyle="--", label="50 deg")
    axes.plot(5, 1, marker="*", color="red", markersize=12, linestyle="none", label="bench electrode")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("solution resistance Rs (kOhm)")
    axes.set_ylabel("double-layer capacitance Cdl (nF)")
    axes.set_title("Potentiostat loop margin, worst of tt, slow, fast and 0, +-1, +-50 nA", fontsize=9)
    axes.legend(loc="lower right", fontsize=8, facecolor="lightgrey")
    save(figure, target / "electrode_range.png", results / "electrode_range.txt")


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def loop_gain(results, target):
    path = results / "loop_gain_tt.txt"
    table = np.array([[float(value) for value in row] for row in rows(path)])
    header = [line for line in path.read_text().splitlines() if line.startswith("# frequency")][0].split()[2:]
    currents = [name.split("_", 1)[1] for name in header[0::2]]

    figure, (gain, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for k, current in enumerate(currents):
        gain.semilogx(table[:, 0], table[:, 1 + 2 * k], label=current.replace("n", " nA"))
        phase.semilogx(table[:, 0], table[:, 2 + 2 * k])
    gain.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    phase.axhline(-130, color="red", linewidth=0.8, linestyle="--", label="50 deg margin")
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("Potentiostat loop at tt, Rs 5 kOhm, Cdl 1 nF", fontsize=9)
    gain.legend(fontsize=7, ncol=3)
    phase.legend(fontsize=7)
    for axes in (gain, phase):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, target / "loop_gain.png", path)


# ------------------------------------------------------------------------------
# Transfer curve
# ------------------------------------------------------------------------------

def transfer(results, target):
    table = rows(results / "transfer.txt")
    runs = [row for row in table if len(row) == 4]
    frames = [row for row in table if len(row) == 8]
    valid = [row for row in frames if row[4] == "1"]
    invalid = [row for row in frames if row[4] == "0" and row[1] != "1"]

    figure, (axes, error) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True, height_ratios=(2, 1))
    span = np.linspace(-60, 60, 2)
    axes.plot(span, span * LSB_PER_NA, color="grey", linewidth=0.8, linestyle=":", label="ideal, 128/56 LSB per nA")
    error.axhline(0, color="grey", linewidth=0.8, linestyle=":")
    levels = np.array([float(row[0]) for row in valid])
    axes.plot(levels, [float(row[3]) for row in valid], "o", markersize=5, fillstyle="none",
              label="transistors, code of valid frames")
    axes.plot(levels, [float(row[6]) for row in valid], "+", markersize=7, label="transistors, exact code")
    error.plot(levels, [float(row[3]) for row in valid] - levels * LSB_PER_NA, "o", markersize=5, fillstyle="none")
    error.plot(levels, [float(row[6]) for row in valid] - levels * LSB_PER_NA, "+", markersize=7)
    if invalid:
        axes.plot([float(row[0]) for row in invalid], [float(row[3]) for row in invalid],
                  "x", color="red", label="transistors, frame not valid")

    model_path = results / "transfer_model.txt"
    if model_path.exists():
        model = np.array([[float(value) for value in row] for row in rows(model_path)])
        axes.plot(model[:, 0], model[:, 3], color="black", linewidth=1, label="model, exact code")
        error.plot(model[:, 0], model[:, 3] - model[:, 0] * LSB_PER_NA, color="black", linewidth=1)
        title = "Transfer at tt: transistors and model"
    else:
        title = "Transfer at tt: transistors only, no model curve (transfer_model.txt absent)"

    stopped = [f"{row[0]} nA at {row[2]} us" for row in runs if row[1] == "stopped"]
    if stopped:
        title += "\nruns stopped: " + ", ".join(stopped)
    axes.set_title(title, fontsize=9)
    axes.set_ylabel("code (LSB)")
    error.set_ylabel("code - ideal (LSB)")
    error.set_xlabel("input current (nA)")
    for panel in (axes, error):
        panel.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    save(figure, target / "transfer.png", results / "transfer.txt")


# ------------------------------------------------------------------------------
# Code spectrum of the model
# ------------------------------------------------------------------------------

FRAME = 28.8e-6


def codes(path):
    values = [int(row[0]) for row in rows(path)]
    if len(values) < 1024:
        raise SystemExit(f"plot: {path} holds only {len(values)} codes")
    return np.array(values, dtype=float)


# The record is coherent (3 cycles in 6944 frames), so no window is used,
# and each bin is in dB against a sine of full scale (127.5 LSB).
def code_spectrum(results, codes_folder, target):
    figure, axes = plt.subplots(figsize=SIZE)
    for name, label in (("noisy", "with frame noise"), ("quiet", "without frame noise")):
        record = codes(codes_folder / f"codes_{name}.txt")
        count = len(record)
        spectrum = np.abs(np.fft.rfft(record - record.mean())) * 2 / count
        power = 20 * np.log10(np.maximum(spectrum, 1e-9) / 127.5)
        frequency = np.arange(len(spectrum)) / (count * FRAME)
        axes.semilogx(frequency[1:], power[1:], linewidth=0.5, label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("code (dB full scale)")
    axes.set_title("Model codes at tt for a 50 nA sine at 15.001 Hz, 6944 frames", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, target / "code_spectrum.png", results / "parameters_tt.run")


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: plot.py RESULTS_FOLDER TARGET_FOLDER CODES_FOLDER")
    results, target, codes_folder = Path(arguments[0]), Path(arguments[1]), Path(arguments[2])
    electrode_range(results, target)
    loop_gain(results, target)
    transfer(results, target)
    code_spectrum(results, codes_folder, target)


if __name__ == "__main__":
    main(sys.argv[1:])
