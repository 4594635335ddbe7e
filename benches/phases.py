#!/usr/bin/env python3
# Phase balance of the extracted ring

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agrip import measure  # noqa: E402
from agrip.session import Session, SimulationError, deck_text, value  # noqa: E402

# The core runs on a fixed 1.00 V vring at frequency code 3, the middle of the bank, where
# four of the seven plates of every node are switched in.
VRING = 1.00
FREQUENCY_CODE = 3
GATE_START = 0.5e-9
GATE_LENGTH = 4e-9
GATE_EDGE = 30e-12
SETTLE = 1.5e-9
STOP = GATE_START + GATE_LENGTH + 0.2e-9
MAX_STEP = 1e-12
NODES = {f"n{number}": f"v(xcore.n{number})" for number in (1, 2, 3)}
VECTORS = list(NODES.values()) + ["v(gate)", "v(drain)"]
OTHER_CELLS = ["shaping_filter.spice"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

CIRCUIT = """
* Supplies and code pins
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vring vring 0 dc {vring}
vftrim0 ftrim0 0 dc {ftrim0}
vftrim1 ftrim1 0 dc {ftrim1}
vftrim2 ftrim2 0 dc {ftrim2}

* Gate through the driver's resistance
vgate gate_source 0 pulse(0 {vdd} {start} {edge} {edge} {length} 1)
rgate gate_source gate 20

* Core, drain resonator and pad load
xcore gate ftrim0 ftrim1 ftrim2 drain vring vdd vss pulse_core
xfilter drain rfout vdd vss shaping_filter
rload rfout 0 50
cpad rfout 0 100f
"""


def number(text):
    """A SPICE value such as 1.2e-15 or 3.4f."""
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    suffix = match.group(2).lower()
    return float(match.group(1)) * (SCALE.get(suffix[:1], 1.0) if suffix and not suffix.startswith("meg") else 1.0)


def node_capacitances(netlist):
    """Capacitance (F) of each ring node to vss and in total, from the extracted capacitors."""
    to_vss = {name: 0.0 for name in NODES}
    total = {name: 0.0 for name in NODES}
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "pulse_core"
            continue
        if not inside or not words[0].upper().startswith("C") or len(words) < 4:
            continue
        ends, farad = words[1:3], number(words[3])
        for near, far in (ends, ends[::-1]):
            if near in total:
                total[near] += farad
                if far == "vss":
                    to_vss[near] += farad
    if not any(total.values()):
        raise measure.WaveformError(f"{netlist}: no capacitors on n1, n2 or n3 in pulse_core")
    return to_vss, total


def spread(values):
    values = list(values)
    return 100 * (max(values) - min(values)) / (sum(values) / len(values))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    print(f"phases bench at {os.environ.get('SIGNOFF_CORNER', '?')}, vring {VRING:.2f} V, frequency code {FREQUENCY_CODE}", flush=True)

    # Read the node capacitances
    to_vss, total = node_capacitances(netlist)
    for name in NODES:
        print(f"cap_{name}_vss_ff = {to_vss[name] * 1e15:.4g}")
        print(f"cap_{name}_total_ff = {total[name] * 1e15:.4g}")
    print(f"cap_vss_spread_pct = {spread(to_vss.values()):.3g}")
    print(f"cap_total_spread_pct = {spread(total.values()):.3g}")

    # Run one long burst
    bits = {f"ftrim{bit}": (FREQUENCY_CODE >> bit & 1) * vdd for bit in range(3)}
    body = CIRCUIT.format(vdd=vdd, vring=VRING, start=GATE_START, edge=GATE_EDGE, length=GATE_LENGTH, **bits)
    includes = [header, netlist] + [ROOT / "cells" / name for name in OTHER_CELLS]
    deck = folder / "phases.sp"
    deck.write_text(deck_text("Agrip phases bench", includes, body))
    data = folder / "phases.txt"
    print("transient of one burst", flush=True)
    log = folder / "session.log"
    with Session(deck, log, cwd=folder) as session:
        session.send("set num_threads=1")
        reply = session.send("\n".join([
            f"option temp={temp:g}",
            f"save {' '.join(VECTORS)} v(vdd)",
            f"tran 1p {STOP:g} 0 {MAX_STEP:g}",
            f"meas tran supply avg v(vdd) from=0 to={STOP:g}",
            "set wr_vecnames",
            f"wrdata {data} {' '.join(VECTORS)}",
        ]))
        session.note(measure.conditions_line("phases", temp, value(reply, "supply")))
    measure.check_conditions(log.read_text(), [("phases", temp, vdd)])
    t, traces = measure.read_wrdata(data, VECTORS)

    # Find the settled window
    rising = measure.rising_edges(t, traces["v(gate)"], vdd / 2)
    if not len(rising):
        raise measure.WaveformError("gate never crosses half supply")
    width = measure.pulse_width(t, traces["v(gate)"], vdd / 2, GATE_START - 0.1e-9)
    start, stop = rising[0] + SETTLE, rising[0] + width - 0.1e-9

    # Time the phase intervals
    intervals = measure.phase_intervals(t, {name: traces[node] for name, node in NODES.items()}, start, stop)
    for first, following, interval in intervals:
        print(f"interval_{first}_{following}_ps = {interval * 1e12:.4g}")
    period = sum(interval for _, _, interval in intervals)
    ring = 1 / period
    print(f"ring_ghz = {ring * 1e-9:.4g}")
    print(f"phase_spread_pct = {spread(interval for _, _, interval in intervals):.3g}")

    # Compare the drain's first and third harmonics over whole ring periods
    periods = math.floor((stop - start) * ring)
    if periods < 3:
        raise measure.WaveformError(f"{periods} ring periods in the settled window")
    window = (start, start + periods / ring)
    first = measure.harmonic_amplitude(t, traces["v(drain)"], ring, *window)
    third = measure.harmonic_amplitude(t, traces["v(drain)"], 3 * ring, *window)
    print(f"drain_first_mv = {first * 1e3:.4g}")
    print(f"drain_third_mv = {third * 1e3:.4g}")
    print(f"drain_fundamental_db = {20 * math.log10(third / first):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.WaveformError, ValueError, KeyError) as error:
        print(f"phases bench failed: {error}", file=sys.stderr)
        sys.exit(1)
