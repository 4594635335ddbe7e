#!/usr/bin/env python3
# Plot the spectra over the frequency codes

import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent))
sys.path.insert(0, str(BENCHES))

from agrip import measure  # noqa: E402
from plot_pulse import SECOND_EDGE, VECTORS  # noqa: E402
import spectra_table  # noqa: E402

SHOWN_HZ = 15e9
FLOOR_DB = -40
COLOURS = 64


def spectrum(waveform):
    """Energy spectral density of the second burst on rfout, up to SHOWN_HZ."""
    t, traces = measure.read_wrdata(waveform, VECTORS)
    start, stop = measure.burst_window(SECOND_EDGE)
    frequency, density = measure.energy_spectral_density(t, traces["v(rfout)"], start, stop)
    shown = frequency <= SHOWN_HZ
    return frequency[shown], density[shown]


def main():
    parser = argparse.ArgumentParser(description="Plot the second burst's spectrum at every frequency code")
    parser.add_argument("root", type=Path, help="folder of the sweep, with CORNER/codeN runs")
    parser.add_argument("output", type=Path)
    options = parser.parse_args()
    low, high = spectra_table.band_limits()["peak_ghz"]

    runs = {corner: [(code, spectra_table.read_run(options.root, corner, code)) for code in spectra_table.CODES]
            for corner in spectra_table.POINTS}
    figure, axes = plt.subplots(1, len(spectra_table.POINTS), figsize=(10.5, 3.4), sharey=True)
    colours = plt.get_cmap("tab10")
    for axis, (corner, process) in zip(axes, spectra_table.POINTS.items()):
        # Read each code's waveform, naming the runs that failed
        curves, failed = [], []
        for code, run in runs[corner]:
            if "failed" in run:
                failed.append(code)
                continue
            waveform = run["log"].parent / "final.txt"
            print(f"reading {waveform}", flush=True)
            curves.append((code, *spectrum(waveform)))
        if not curves:
            sys.exit(f"plot_spectra: every run at {corner} failed")

        # Draw against the largest density of the panel
        largest = max(density.max() for _, _, density in curves)
        for code, frequency, density in curves:
            level = 10 * measure.np.log10(measure.np.maximum(density / largest, 1e-12))
            axis.plot(frequency / 1e9, level, color=colours(code), linewidth=1, label=str(code))
        axis.axvspan(4.9, 5.9, color="grey", alpha=0.3)
        for edge in (low, high):
            axis.axvline(edge, color="black", linestyle="--", linewidth=0.8)
        title = f"{process} ({corner}), {spectra_table.TRIM_VDD:g} V, {spectra_table.TRIM_TEMP:g} C"
        if failed:
            title += "\nfailed: code " + ", ".join(map(str, failed))
        axis.set_title(title, fontsize=9)
        axis.set_xlim(0, SHOWN_HZ / 1e9)
        axis.set_xticks(range(0, 16, 3))
        axis.set_ylim(FLOOR_DB, 2)
        axis.set_xlabel("frequency (GHz)")
    axes[0].set_ylabel("second burst ESD (dB)")

    # Name the codes once for the three panels
    entries = {}
    for axis in axes:
        entries.update(zip(*reversed(axis.get_legend_handles_labels())))
    labels = sorted(entries, key=int)
    figure.legend([entries[label] for label in labels], labels, loc="center right", fontsize=8,
                  title="frequency code", title_fontsize=8)
    day = spectra_table.run_date(run for listed in runs.values() for _, run in listed)
    figure.text(0.005, 0.01, f"make spectra, run on {day}", fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.03, 0.9, 1))

    # Save with a small palette, since the antialiased curves would take the file past 100 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=80)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(COLOURS).save(options.output, optimize=True)
    print(f"wrote {options.output}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except measure.WaveformError as error:
        sys.exit(f"plot_spectra: {error}")
