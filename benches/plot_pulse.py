#!/usr/bin/env python3
# Plot one trimmed burst

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from agrip import measure  # noqa: E402

SECOND_EDGE = 51e-9


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_pulse.py WAVEFORM PNG")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    print(f"reading {source}", flush=True)
    t, traces = measure.read_wrdata(source, measure.wrdata_names(source))
    start, stop = measure.burst_window(SECOND_EDGE)

    # Draw the second burst and its spectrum
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6))
    grid, output = measure.resample(t, traces["v(rfout)"], start, stop)
    _, gate = measure.resample(t, traces["v(xdut.gate)"], start, stop)
    _, drain = measure.resample(t, traces["v(xdut.drain)"], start, stop)
    supply = float(traces["v(vdd)"][-1])
    top.plot((grid - SECOND_EDGE) * 1e9, output * 1e3, label="rfout")
    top.plot((grid - SECOND_EDGE) * 1e9, (drain - supply) * 200, label="drain less vdd (scaled by 0.2)", alpha=0.7)
    top.plot((grid - SECOND_EDGE) * 1e9, gate * 200, label="gate (scaled by 0.2)", alpha=0.5)
    top.set_xlabel("time after trigger edge (ns)")
    top.set_ylabel("mV")
    top.legend()
    frequency, density = measure.energy_spectral_density(t, traces["v(rfout)"], start, stop)
    shown = frequency <= 15e9
    bottom.plot(frequency[shown] / 1e9, 10 * measure.np.log10(density[shown] / density.max()))
    bottom.axvspan(4.9, 5.9, color="grey", alpha=0.3, label="4.9 to 5.9 GHz")
    bottom.set_ylim(-40, 2)
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_ylabel("energy spectral density (dB)")
    bottom.legend()
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    print(f"wrote {target}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except measure.WaveformError as error:
        sys.exit(f"plot failed: {error}")
