#!/usr/bin/env python3
# Jitter estimate from .noise at the held codes

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agrip import measure, model, trim  # noqa: E402
from agrip.blocks import Blocks, Chain, jitter, passive_figures, supply_figures  # noqa: E402
from agrip.session import Session, SimulationError, deck_text  # noqa: E402

RAIL_STEP = 0.02


def search(folder, header, netlist):
    """Codes of the trim search on the whole circuit."""
    deck = folder / "search.sp"
    includes = [header, netlist, ROOT / "cells" / "agrip.spice"]
    deck.write_text(deck_text("Agrip jitter search", includes, trim.CIRCUIT))
    log = folder / "search.log"
    with Session(deck, log, cwd=folder) as session:
        bench = trim.TrimBench(session, log, folder)
        codes = trim.held_codes(bench, includes, None, lambda line: print(line, flush=True))
    measure.check_conditions(log.read_text(), bench.expected)
    return codes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    print(f"jitter bench at {os.environ.get('SIGNOFF_CORNER', '?')}, sample {os.environ.get('SIGNOFF_SEED') or 'none'}",
          flush=True)
    rail_code, width_code, frequency_code = search(folder, header, netlist)
    print(f"rail_code = {rail_code}")
    print(f"width_code = {width_code}")
    print(f"frequency_code = {frequency_code}", flush=True)

    # Run the held burst, a neighbouring code and a lower rail
    blocks = Blocks(folder, [header, netlist])
    elements, _ = passive_figures(blocks, vdd, temp)
    rail = supply_figures(blocks, vdd, temp, "rail", rail_code)["rail"]
    neighbour = frequency_code + 1 if frequency_code < max(trim.FREQUENCY_CODES) else frequency_code - 1
    chain = Chain(blocks, "chain", "pulse_core")
    burst = chain.run("held", vdd, temp, rail, width_code, frequency_code)
    other = chain.run("neighbour", vdd, temp, rail, width_code, neighbour)
    lowered = chain.run("low_rail", vdd, temp, rail * (1 - RAIL_STEP), width_code, frequency_code)
    chain.close()

    # Find the node capacitance from the bank's step
    delay = model.stage_delay(burst.ring)
    switched = sum(elements[:neighbour]) - sum(elements[:frequency_code])
    drive = (model.stage_delay(other.ring) - delay) / switched
    node = model.node_capacitance(delay, drive)
    sensitivity = model.rail_sensitivity(burst.ring, lowered.ring, rail, rail * (1 - RAIL_STEP))
    supply = supply_figures(blocks, vdd, temp, "rail_burst", rail_code, burst.charge)
    print(f"vring_v = {rail:.6g}")
    print(f"ring_ghz = {burst.ring / 1e9:.6g}")
    print(f"gate_ns = {burst.gate * 1e9:.6g}")
    print(f"node_ff = {node * 1e15:.6g}")
    print(f"rail_sensitivity = {sensitivity:.6g}")

    # Estimate the jitter
    sigma, ring_sigma, rail_sigma, stage = jitter(blocks, vdd, temp, rail, burst, supply, node, sensitivity)
    print("jitter_ps is an estimate from .noise of one ring stage at its trip point and of ring_supply, "
          "with the slopes of a block transient; glitch_gen's edges are not included")
    print(f"stage_noise_mv = {stage * 1e3:.6g}")
    print(f"rail_noise_uv = {supply['rail_noise'] * 1e6:.6g}")
    print(f"ring_jitter_ps = {ring_sigma * 1e12:.6g}")
    print(f"supply_jitter_ps = {rail_sigma * 1e12:.6g}")
    print(f"jitter_ps = {sigma * 1e12:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.WaveformError, measure.ConditionError, model.ModelError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
