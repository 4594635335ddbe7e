#!/usr/bin/env python3
# Held-code peak against temperature

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import crossings_table  # noqa: E402

PROCESSES = ("ss", "tt", "ff")
COLOURS = {"ss": "tab:blue", "tt": "tab:green", "ff": "tab:red"}
STYLES = ("-", "--", ":", "-.")


def fail(message):
    sys.exit(f"plot_temperature: {message}")


def load(paths):
    """Points of the crossings logs, each with the second burst's peak."""
    points = []
    for path in paths:
        if not Path(path).is_file():
            fail(f"missing log {path}")
        try:
            point = crossings_table.read(path)
        except (OSError, ValueError) as error:
            fail(f"{path}: unreadable ({error})")
        if "failed" in point:
            fail(f"{path}: the run stopped ({point['failed']})")
        if "peak_ghz" not in point["bursts"][2]:
            fail(f"{path}: no peak in the second burst")
        point["path"] = path
        points.append(point)
    return points


def check_grid(points):
    """Every process at every supply and temperature found, once each."""
    supplies = sorted({point["vdd"] for point in points})
    temperatures = sorted({point["temp"] for point in points})
    if len(temperatures) < 2:
        fail(f"one temperature only ({temperatures[0]:g} C), nothing to plot against")
    seen = {}
    for point in points:
        key = (point["process"], point["vdd"], point["temp"])
        if key in seen:
            fail(f"{point['path']} and {seen[key]} are both {key[0]} at {key[1]:g} V and {key[2]:g} C")
        seen[key] = point["path"]
    missing = [f"{process} {vdd:g} V {temp:g} C" for process in PROCESSES for vdd in supplies for temp in temperatures
               if (process, vdd, temp) not in seen]
    if missing:
        fail(f"no log for {', '.join(missing)}")
    return supplies, temperatures


def main():
    parser = argparse.ArgumentParser(description="Plot the held-code peak of the crossings against temperature")
    parser.add_argument("--output", required=True)
    parser.add_argument("logs", nargs="+")
    options = parser.parse_args()

    # Read the logs and the peak row
    print(f"reading {len(options.logs)} pulse bench logs", flush=True)
    points = load(options.logs)
    # The skewed processes run at the trim point alone, so they have no line against temperature
    skewed = [point for point in points if point["process"] not in PROCESSES]
    if skewed:
        print(f"leaving out {len(skewed)} points of {', '.join(sorted({point['process'] for point in skewed}))}, "
              "run at one temperature only", flush=True)
    points = [point for point in points if point["process"] in PROCESSES]
    supplies, temperatures = check_grid(points)
    if len(supplies) > len(STYLES):
        fail(f"{len(supplies)} supplies, at most {len(STYLES)} can be told apart")
    low, high = crossings_table.pulse_limits()["peak_ghz"]
    if low is None or high is None:
        fail("the peak row has no lower or no upper limit")

    # Draw one line per process and supply
    figure, axes = plt.subplots(figsize=(7, 4))
    for process in PROCESSES:
        for vdd, style in zip(supplies, STYLES):
            line = sorted((point["temp"], point["bursts"][2]["peak_ghz"]) for point in points
                          if point["process"] == process and point["vdd"] == vdd)
            axes.plot([temp for temp, _ in line], [peak for _, peak in line], style, marker="o",
                      color=COLOURS[process], label=f"{process}, {vdd:g} V")

    # Mark the limits, keeping every point in view
    peaks = [point["bursts"][2]["peak_ghz"] for point in points]
    bottom, top = min(low - 0.5, min(peaks) - 0.2), max(high + 0.5, max(peaks) + 0.2)
    for limit in (low, high):
        axes.axhline(limit, color="black", linewidth=1)
    axes.axhspan(bottom, low, color="grey", alpha=0.2)
    axes.axhspan(high, top, color="grey", alpha=0.2)
    axes.set_ylim(bottom, top)
    axes.set_xticks(temperatures)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("spectral peak, second burst (GHz)")
    axes.legend(fontsize="small", loc="center left", bbox_to_anchor=(1.02, 0.5))
    figure.text(0.01, 0.01, "benches/plot_temperature.py, logs of make crossings", fontsize="x-small", color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(options.output, dpi=80, metadata={"Software": "benches/plot_temperature.py"})
    print(f"wrote {options.output}, {len(points)} points, limits {low:g} and {high:g} GHz", flush=True)


if __name__ == "__main__":
    main()
