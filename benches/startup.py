#!/usr/bin/env python3
# Ring start-up after the trim search

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agrip import measure, trim  # noqa: E402
from agrip.session import Session, SimulationError, deck_text  # noqa: E402

# The widest gate leaves more than one ring period after start-up for the settled swing.
# The width code does not move the start itself.
WIDTH_CODE = max(trim.WIDTH_CODES)
STOP = trim.FIRST_EDGE + 2 * trim.PERIOD - 0.5e-9
SETTLE = 0.45e-9
NODES = {f"n{number}": f"v(xdut.xcore.n{number})" for number in (1, 2, 3)}
OTHER_CELLS = ["glitch_gen.spice", "ring_supply.spice", "shaping_filter.spice"]


def main():
    parser = argparse.ArgumentParser(description="Trim search, then ring start-up on the second burst")
    parser.add_argument("--core-only", action="store_true",
                        help="the netlist holds pulse_core alone; take the other cells from their schematics")
    options = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner_vdd, corner_temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    print(f"startup bench at {os.environ.get('SIGNOFF_CORNER', '?')}, sample {os.environ.get('SIGNOFF_SEED') or 'none'}", flush=True)

    includes = [header, netlist] + [ROOT / "cells" / name for name in OTHER_CELLS] * options.core_only
    includes.append(ROOT / "cells" / "agrip.spice")
    deck = folder / "startup.sp"
    deck.write_text(deck_text("Agrip start-up bench", includes, trim.CIRCUIT))
    log = folder / "session.log"
    with Session(deck, log, cwd=folder) as session:
        bench = trim.TrimBench(session, log, folder)
        rail_code, _, frequency_code = trim.held_codes(bench, includes, None, lambda line: print(line, flush=True))

        # Start the held ring at the corner
        vectors = ["v(xdut.gate)"] + list(NODES.values())
        t, traces = bench.run("startup", corner_vdd, corner_temp, WIDTH_CODE, frequency_code, STOP, vectors)
    measure.check_conditions(log.read_text(), bench.expected)

    # Find the gate edges of the second burst
    second = trim.FIRST_EDGE + trim.PERIOD
    rising = [edge for edge in measure.rising_edges(t, traces["v(xdut.gate)"], corner_vdd / 2) if edge > second - 0.2e-9]
    if not rising:
        raise measure.WaveformError("gate never crosses half supply in the second burst")
    crossing = rising[0]
    width = measure.pulse_width(t, traces["v(xdut.gate)"], corner_vdd / 2, second - 0.2e-9)
    settled = (crossing + SETTLE, crossing + width - 20e-12)
    print(f"rail_code = {rail_code}")
    print(f"frequency_code = {frequency_code}")
    print(f"gate crossing {crossing * 1e9:.4f} ns, gate {width * 1e9:.4f} ns wide")

    # Time each node to 80% of its settled swing
    times = {}
    for name, node in NODES.items():
        times[name] = measure.startup_time(t, traces[node], crossing, *settled)
        print(f"startup_{name}_ps = {times[name] * 1e12:.4g}")
        print(f"swing_{name}_v = {measure.vpp(t, traces[node], *settled):.4g}")
    name, slowest = measure.slowest(times)
    print(f"slowest node {name}")
    print(f"startup_ps = {slowest * 1e12:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.WaveformError, measure.ConditionError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
