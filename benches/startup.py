#!/usr/bin/env python3
# Ring start-up after the second gate pulse

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from agrip import measure  # noqa: E402

SECOND_PULSE = 51e-9
SETTLED = (53e-9, 54e-9)
NODES = ["v(xdut.xring.n1)", "v(xdut.xring.n2)", "v(xdut.n3)"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    t, traces = measure.read_wrdata(folder / "startup.txt", ["v(gate)"] + NODES)

    # Find the gate edge of the second pulse
    edges = [edge for edge in measure.rising_edges(t, traces["v(gate)"], vdd / 2) if edge > SECOND_PULSE - 0.2e-9]
    if not edges:
        raise measure.WaveformError("gate never crosses half supply in the second pulse")
    crossing = edges[0]
    print(f"gate crossing = {crossing * 1e9:.4f} ns")

    # Time each node to 80% of its settled swing
    times = []
    for number, node in enumerate(NODES, 1):
        time = measure.startup_time(t, traces[node], crossing, *SETTLED)
        swing = measure.vpp(t, traces[node], *SETTLED)
        print(f"startup_n{number}_ps = {time * 1e12:.4g}")
        print(f"swing_n{number}_v = {swing:.4g}")
        times.append(time)
    print(f"startup_ps = {max(times) * 1e12:.4g}")


if __name__ == "__main__":
    try:
        main()
    except measure.WaveformError as error:
        print(f"startup measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
