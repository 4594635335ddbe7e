#!/usr/bin/env python3
# Power-up bench with a trigger every microsecond

import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agrip import measure, trim  # noqa: E402
from agrip.session import Session, SimulationError, deck_text, value  # noqa: E402

RAMP = 1e-6
PERIOD = 1e-6
EDGES = 12
STOP = EDGES * PERIOD + 0.1e-6
PULSE_ROWS = ["vpp", "peak", "wlan_rejection", "duration"]
VECTORS = ["v(rfout)", "v(vdd)", "v(xdut.vring)", "v(xdut.ready)"]

# The pins follow the supply ramp, as a register on vdd would. Each burst is judged on the
# pulse rows of the specification.
CIRCUIT = """
* Supply ramp and trim pins
vdd vdd 0 dc 0 pwl(0 0 RAMP {vdd})
vss vss 0 dc 0
PINS

* Trigger through 50 ohm, one edge a microsecond from the end of the ramp
vtrig trigger_source 0 pulse(0 {vdd} PERIOD TRANSITION TRANSITION HIGH PERIOD EDGES)
rtrig trigger_source trig 50

* Device and pad load
xdut trig wtrim0 wtrim1 wtrim2 ftrim0 ftrim1 ftrim2 rtrim0 rtrim1 rtrim2 rfout vdd vss agrip
rload rfout 0 50
cpad rfout 0 100f
.option method=gear reltol=1e-4 trtol=1 klu
"""


def pulse_limits():
    """Bounds of the pulse rows, from the project's copy of the specification's limits."""
    rows = tomllib.loads((ROOT / "signoff" / "agrip.limits.toml").read_text())["spec"]
    found = {row["name"]: row for row in rows if row["name"] in PULSE_ROWS}
    if set(found) != set(PULSE_ROWS):
        raise KeyError(f"the limits file lacks {sorted(set(PULSE_ROWS) - set(found))}")
    return {row["figure"].split(".")[1]: (row.get("min", -float("inf")), row.get("max", float("inf")))
            for row in found.values()}


def pins(codes, vdd):
    """Trim pin sources that ramp with the supply to the codes' bits."""
    lines = []
    for prefix, code in zip(("rtrim", "wtrim", "ftrim"), codes):
        for source, bit in trim.code_bits(prefix, code).items():
            lines.append(f"{source} {source[1:]} 0 dc 0 pwl(0 0 {RAMP:g} {bit * vdd:g})")
    return "\n".join(lines)


def judge(figures, bounds):
    """Names of the pulse rows that a burst's figures miss; a missing figure misses its row."""
    missed = []
    for name, (low, high) in bounds.items():
        if name not in figures or not low <= figures[name] <= high:
            missed.append(name)
    return missed


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner_vdd, corner_temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    bounds = pulse_limits()
    print(f"powerup bench at {os.environ.get('SIGNOFF_CORNER', '?')}, sample {os.environ.get('SIGNOFF_SEED') or 'none'}",
          flush=True)
    cells = [header, netlist, ROOT / "cells" / "agrip.spice"]

    # Search the codes at the trim point
    deck = folder / "search.sp"
    deck.write_text(deck_text("Agrip power-up code search", cells, trim.CIRCUIT))
    log = folder / "search.log"
    with Session(deck, log, cwd=folder) as session:
        bench = trim.TrimBench(session, log, folder)
        codes = trim.held_codes(bench, cells, None, lambda line: print(line, flush=True))
    measure.check_conditions(log.read_text(), bench.expected)
    print(f"rail_code = {codes[0]}\nwidth_code = {codes[1]}\nfrequency_code = {codes[2]}", flush=True)

    # Ramp the supply with the codes held
    body = CIRCUIT.replace("PINS", pins(codes, corner_vdd))
    for name, number in (("RAMP", RAMP), ("PERIOD", PERIOD), ("TRANSITION", trim.EDGE), ("HIGH", trim.TRIGGER_HIGH),
                         ("EDGES", EDGES)):
        body = body.replace(name, f"{number:g}")
    deck = folder / "powerup.sp"
    deck.write_text(deck_text("Agrip power-up bench", cells, body))
    log = folder / "powerup.log"
    data = folder / "powerup.txt"
    print(f"running {STOP * 1e6:g} us from the supply ramp", flush=True)
    with Session(deck, log, cwd=folder) as session:
        reply = session.send("\n".join([
            f"save {' '.join(VECTORS)}",
            f"tran 1p {STOP:g} 0 {trim.MAX_STEP:g}",
            f"meas tran supply avg v(vdd) from={2 * RAMP:g} to={STOP:g}",
            "set wr_vecnames",
            f"wrdata {data} {' '.join(VECTORS)}",
        ]))
        expected = [("powerup", corner_temp, corner_vdd)]
        session.note(measure.conditions_line("powerup", corner_temp, value(reply, "supply")))
    measure.check_conditions(log.read_text(), expected)
    t, traces = measure.read_wrdata(data, VECTORS)

    # Judge each edge's burst
    edges = [PERIOD * (number + 1) for number in range(EDGES)]
    counts = measure.pulses_per_edge(t, traces["v(rfout)"], edges)
    fired, out_of_rows = [], 0
    for edge, count in zip(edges, counts):
        ready = float(traces["v(xdut.ready)"][t <= edge][-1])
        rail = float(traces["v(xdut.vring)"][t <= edge][-1])
        if count == 0:
            print(f"edge at {edge * 1e6:g} us: no burst, vring {rail:.4f} V, ready {ready:.3f} V")
            continue
        figures = measure.burst_figures(t, traces["v(rfout)"], edge, count)
        missed = judge(figures, bounds) + (["pulses_per_edge"] if count != 1 else [])
        fired.append(edge)
        out_of_rows += bool(missed)
        shown = ", ".join(f"{name} {value:.4g}" for name, value in figures.items())
        print(f"edge at {edge * 1e6:g} us: {count} burst(s), {shown}, vring {rail:.4f} V, ready {ready:.3f} V"
              + (f", misses {' '.join(missed)}" if missed else ""))
    print(f"bursts_fired = {len(fired)}")
    print(f"first_burst_us = {fired[0] * 1e6 if fired else -1:g}")
    print(f"last_edge_bursts = {counts[-1]}")
    print(f"bursts_out_of_rows = {out_of_rows}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.WaveformError, measure.ConditionError, KeyError) as error:
        print(f"powerup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
