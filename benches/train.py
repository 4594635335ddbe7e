#!/usr/bin/env python3
# 20 MHz train with the held codes

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agrip import measure, trim  # noqa: E402
from agrip.session import Session, SimulationError, deck_text  # noqa: E402

EDGES = 20
STOP = trim.FIRST_EDGE + EDGES * trim.PERIOD - 0.5e-9
VECTORS = ["v(rfout)", "v(xdut.vring)", "v(vdd)"]
# vring is read just before each trigger edge and at its lowest within the burst
BEFORE = 2e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner_vdd, corner_temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    print(f"train bench at {os.environ.get('SIGNOFF_CORNER', '?')}, sample {os.environ.get('SIGNOFF_SEED') or 'none'}, "
          f"held at {corner_vdd:g} V and {corner_temp:g} C", flush=True)

    deck = folder / "train.sp"
    includes = [header, netlist, ROOT / "cells" / "agrip.spice"]
    deck.write_text(deck_text("Agrip train bench", includes, trim.CIRCUIT))
    log = folder / "session.log"
    with Session(deck, log, cwd=folder) as session:
        bench = trim.TrimBench(session, log, folder)
        codes = trim.held_codes(bench, includes, None, lambda line: print(line, flush=True))
        print(f"running {EDGES} bursts at 20 MHz", flush=True)
        t, traces = bench.run("train", corner_vdd, corner_temp, codes[1], codes[2], STOP, VECTORS, edges=EDGES)
    measure.check_conditions(log.read_text(), bench.expected)
    print(f"rail_code = {codes[0]}\nwidth_code = {codes[1]}\nfrequency_code = {codes[2]}")

    # Measure each burst against the second
    edges = [trim.FIRST_EDGE + number * trim.PERIOD for number in range(EDGES)]
    output, rail = traces["v(rfout)"], traces["v(xdut.vring)"]
    counts = measure.pulses_per_edge(t, output, edges)
    idle = measure.mean_over(t, rail, trim.FIRST_EDGE - 0.9e-9, trim.FIRST_EDGE - 0.1e-9)
    print(f"vring_idle_v = {idle:.6g}")
    figures = []
    for number, (edge, count) in enumerate(zip(edges, counts), 1):
        burst = measure.burst_figures(t, output, edge, count)
        if "peak_ghz" not in burst:
            raise measure.WaveformError(f"burst {number} of the train was not found")
        start, stop = measure.burst_window(edge)
        # The first edge comes 1 ns after the start, so its window starts with the record
        burst["vring_before_v"] = measure.mean_over(t, rail, max(edge - BEFORE, 0.1e-9), edge - 0.1e-9)
        burst["vring_low_v"] = float(rail[(t >= start) & (t <= stop)].min())
        burst["pulses_per_edge"] = count
        figures.append(burst)
    reference = figures[1]
    for number, burst in enumerate(figures, 1):
        print(f"burst {number}")
        for name in ("pulses_per_edge", "vpp_v", "peak_ghz", "wlan_rejection_db", "duration_ns", "vring_before_v",
                     "vring_low_v"):
            print(f"{name} = {burst[name]:.6g}")
        print(f"vpp_change_pct = {(burst['vpp_v'] / reference['vpp_v'] - 1) * 100:.6g}")
        print(f"peak_change_pct = {(burst['peak_ghz'] / reference['peak_ghz'] - 1) * 100:.6g}")
        print(f"vring_change_pct = {(burst['vring_low_v'] / idle - 1) * 100:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.WaveformError, measure.ConditionError) as error:
        print(f"train bench failed: {error}", file=sys.stderr)
        sys.exit(1)
