#!/usr/bin/env python3
# Plot the model's 20 MHz train against the mask

import argparse
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agrip import model  # noqa: E402

ROWS = {"fcc_uwb": model.UWB_BAND, "fcc_gps": model.GPS_BAND}


def read_lines(path):
    """Frequency (GHz) and level (dBm/MHz) of each line that the model bench wrote."""
    if not path.is_file():
        sys.exit(f"plot_train: missing {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency_ghz", "dbm_per_mhz"]:
        sys.exit(f"plot_train: {path} has no header line")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        sys.exit(f"plot_train: {path}: {error}")
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 2:
        sys.exit(f"plot_train: {path} holds no lines")
    return data[:, 0], data[:, 1]


def limits():
    rows = tomllib.loads((ROOT / "signoff" / "agrip.limits.toml").read_text())["spec"]
    found = {row["name"]: row["max"] for row in rows if row["name"] in ROWS}
    if set(found) != set(ROWS):
        sys.exit("plot_train: the limits file lacks a mask row")
    return found


def main():
    parser = argparse.ArgumentParser(description="Plot the model's train spectra against the mask")
    parser.add_argument("--output", required=True, type=Path)
    parser.add_argument("--label", required=True, help="the run that made the spectra, for the footer")
    parser.add_argument("spectra", nargs="+", type=Path, help="train_spectrum.txt of each corner, in a folder named after it")
    options = parser.parse_args()
    bounds = limits()

    # Draw each corner's lines
    figure, axes = plt.subplots(figsize=(7, 3.6))
    for path in options.spectra:
        print(f"reading {path}", flush=True)
        frequency, level = read_lines(path)
        axes.plot(frequency, level, linewidth=0.8, label=path.parent.name)

    # Draw the mask rows
    for row, band in ROWS.items():
        axes.hlines(bounds[row], band[0] / 1e9, band[1] / 1e9, colors="black", linewidth=1.5)
    axes.set_xlim(0, 15)
    axes.set_ylim(-130, -30)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dBm/MHz into 50 ohm")
    axes.legend(fontsize=7, loc="lower center", ncol=5)
    figure.text(0.01, 0.01, f"benches/plot_train.py, {options.label}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(options.output, dpi=80)
    print(f"wrote {options.output}", flush=True)


if __name__ == "__main__":
    main()
