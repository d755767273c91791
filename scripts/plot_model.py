#!/usr/bin/env python3
"""Plot the model against the transistors and the calibrated error per pixel from model bench runs.

usage: plot_model.py FIGURES RUN_FOLDER [RUN_FOLDER ...]  (one folder per corner, named .../CORNER_sample_N)
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CURRENTS = (1e-9, 3.16e-9, 10e-9, 31.6e-9, 100e-9)


def rows(path):
    with open(path, newline="") as handle:
        found = list(csv.DictReader(handle))
    if not found:
        raise SystemExit(f"plot_model: {path} holds no rows")
    return found


def corner_of(folder):
    return Path(folder).name.split("_sample_")[0]


def frames_of(folder):
    """The frames of each measurement that a run's judged calibration averaged."""
    for line in (Path(folder) / "calibrated_measurements.csv").read_text().splitlines():
        if line.startswith("frames,"):
            return int(line.split(",")[1])
    raise SystemExit(f"plot_model: {folder} names no frames")


def main():
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    figures, folders = Path(sys.argv[1]), sys.argv[2:]

    # model against transistors, first run's reads
    agreement = rows(Path(folders[0]) / "agreement.csv")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True, dpi=100,
                                          gridspec_kw={"height_ratios": [2, 1]})
    for pixel in range(16):
        points = []
        for index, current in enumerate(CURRENTS):
            entry = next(item for item in agreement if item["read"] == f"read_{index}/{pixel}/out")
            points.append((current, float(entry["transistors"]), float(entry["model"]), float(entry["error_mv"])))
        upper.semilogx([p[0] for p in points], [p[1] for p in points], "o", color="tab:blue", markersize=3,
                       label="transistors" if pixel == 0 else None)
        upper.semilogx([p[0] for p in points], [p[2] for p in points], "-", color="tab:orange", linewidth=0.7,
                       label="model" if pixel == 0 else None)
        lower.semilogx([p[0] for p in points], [p[3] for p in points], ".-", linewidth=0.5, markersize=3)
    upper.set_ylabel("out (V)")
    upper.legend(loc="upper left")
    upper.set_title(f"caplux model against the extracted column, {corner_of(folders[0])}, 16 pixels", fontsize=9)
    lower.axhline(10, color="red", linewidth=0.8)
    lower.axhline(-10, color="red", linewidth=0.8)
    lower.set_ylabel("model - transistors (mV)")
    lower.set_xlabel("photocurrent (A)")
    figure.tight_layout()
    figure.savefig(figures / "model_agreement.png")

    # calibrated deviation per pixel at every corner: the model (the specification's row) and the
    # same calibration on the transistors' own reads
    figure, axes = plt.subplots(2, 1, figsize=(6, 5.2), sharex=True, dpi=100)
    markers = {"tt": "o", "ss_cold": "v", "ff_hot": "^"}
    frames = {frames_of(folder) for folder in folders}
    if len(frames) != 1:
        raise SystemExit("plot_model: the runs averaged different frames")
    noisy = f"read noise on, {frames.pop()} frames averaged"
    for axis, name, title in ((axes[0], "calibrated.csv", f"on the model, {noisy} (calibrated_error)"),
                              (axes[1], "transistors_calibrated.csv", f"on the transistors' reads, {noisy}")):
        for folder in folders:
            corner = corner_of(folder)
            deviations = rows(Path(folder) / name)
            for index, current in enumerate(CURRENTS):
                chosen = [entry for entry in deviations if float(entry["current"]) == float(f"{current:.4g}")]
                axis.plot([int(entry["pixel"]) + 0.12 * (index - 2) for entry in chosen],
                          [1000 * float(entry["deviation_dec"]) for entry in chosen], markers.get(corner, "o"),
                          markersize=3, color=f"C{index}",
                          label=f"{current * 1e9:g} nA" if folder == folders[0] else None)
        axis.set_ylabel("deviation (mdecade)")
        axis.set_title(f"calibrated error per pixel {title}", fontsize=8)
    axes[0].legend(fontsize=7, ncol=5, loc="lower center")
    axes[1].set_xlabel("pixel (" + ", ".join(f"{corner_of(f)} {markers.get(corner_of(f), 'o')}" for f in folders)
                       + "); the specification's limit is 100 mdecade")
    figure.tight_layout()
    figure.savefig(figures / "calibrated_error.png")


if __name__ == "__main__":
    main()
