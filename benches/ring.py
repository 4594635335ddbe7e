#!/usr/bin/env python3
# Ring oscillator characterisation

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agrip import measure  # noqa: E402
from agrip.session import Session, SimulationError, deck_text, value  # noqa: E402

TRIM_VDD = 1.2
TRIM_TEMP = 27.0
CODES = range(8)
GATE_EDGE = 0.2e-9
EDGE = 50e-12
SETTLE = 2e-9
WINDOW = 4e-9
STOP = GATE_EDGE + SETTLE + WINDOW
MAX_STEP = 1e-12
LEAST_SWING = 0.5
LEAST_PERIODS = 6
PERIOD_SPREAD = 0.01
TRIP_SPREAD = 5e-3
STAGES = (1, 2, 3)
TRANSIENT_OP = "transient op"

CIRCUIT = """
* Supply and trim pins
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vftrim0 ftrim0 0 dc 0
vftrim1 ftrim1 0 dc 0
vftrim2 ftrim2 0 dc 0

* Footer gate through 50 ohm
vgate gate_source 0 pulse(0 {vdd} 0.2n 50p 50p 10n 20n)
rgate gate_source gate 50

* Ring with its buffer load
xring gate ftrim0 ftrim1 ftrim2 n3 vdd vss ring_osc
xbuffer n3 gate drain vdd vss out_buffer
rdrain drain vdd 50

.option method=gear reltol=1e-4
"""


class RingError(RuntimeError):
    """A run in which the ring did not oscillate as expected."""


class Bench:
    def __init__(self, session, folder):
        self.session = session
        self.folder = folder
        self.expected = []
        self.runs = 0

    def set_conditions(self, vdd, temp, code, gate_low):
        bits = {"vftrim0": code & 1, "vftrim1": code >> 1 & 1, "vftrim2": code >> 2 & 1}
        lines = [f"option temp={temp:g}", f"alter vdd dc = {vdd:g}"]
        lines += [f"alter {source} dc = {bit * vdd:g}" for source, bit in bits.items()]
        lines.append(f"alter @vgate[pulse] = [ {gate_low:g} {vdd:g} {GATE_EDGE:g} {EDGE:g} {EDGE:g} 10n 20n ]")
        self.session.send("\n".join(lines))

    def record(self, label, temp, vdd, measured):
        self.expected.append((label, temp, vdd))
        self.session.note(measure.conditions_line(label, temp, measured))

    def frequency(self, label, vdd, temp, code):
        """Free-running frequency (Hz) of n3 over the window after the ring has settled."""
        self.set_conditions(vdd, temp, code, 0)
        self.runs += 1
        data = self.folder / f"run{self.runs}.txt"
        reply = self.session.send("\n".join([
            "save v(n3) v(vdd)",
            f"tran 1p {STOP:g} 0 {MAX_STEP:g}",
            f"meas tran supply avg v(vdd) from=0 to={STOP:g}",
            "set wr_vecnames",
            f"wrdata {data} v(n3)",
        ]))
        self.record(label, temp, vdd, value(reply, "supply"))
        t, traces = measure.read_wrdata(data, ["v(n3)"])
        return settled_frequency(label, t, traces["v(n3)"], vdd)

    def trip_point(self, label, vdd, temp):
        """Operating point with the footer on and code 0."""
        self.set_conditions(vdd, temp, 0, vdd)
        names = [f"v(xring.n{stage})" for stage in STAGES[:2]] + ["v(n3)", "v(xring.virtual)", "v(vdd)"]
        for stage in STAGES:
            names += [f"@n.xring.xn{stage}.nsg13_lv_nmos[gm]", f"@n.xring.xp{stage}.nsg13_lv_pmos[gm]",
                      f"@n.xring.xr{stage}.nr1[r_ac]"]
        names.append("@n.xring.xn1.nsg13_lv_nmos[cjd]")
        reply = self.session.send("save all\nop\n" + "\n".join(f"print {name}" for name in names))

        # Refuse a point that ngspice found by a transient
        # The fallback reports success, but it can settle on another state than the trip point.
        for line in reply.splitlines():
            if TRANSIENT_OP in line.lower():
                raise SimulationError(f"{label}: operating point came from a transient ({line.strip()})")
        point = {name: value(reply, name) for name in names}
        self.record(label, temp, vdd, point["v(vdd)"])
        return point


def settled_frequency(label, t, v, vdd):
    start = GATE_EDGE + SETTLE
    inside = t >= start
    swing = float(v[inside].max() - v[inside].min())
    if swing < LEAST_SWING * vdd:
        raise RingError(f"{label}: no oscillation, n3 swings {swing:.3f} V after {start * 1e9:g} ns")
    level = float(v[inside].mean())
    edges = measure.rising_edges(t, v, level)
    edges = edges[edges >= start]
    if edges.size < LEAST_PERIODS + 1:
        raise RingError(f"{label}: only {edges.size} rising edges of n3 in the window")
    periods = np.diff(edges)
    spread = float((periods.max() - periods.min()) / periods.mean())
    if spread > PERIOD_SPREAD:
        raise RingError(f"{label}: period still moving by {spread * 100:.2f}% in the window")
    return (edges.size - 1) / float(edges[-1] - edges[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    corner_vdd, corner_temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    print(f"ring bench at {corner}, trim at 1.2 V and 27 C, held at {corner_vdd:g} V and {corner_temp:g} C", flush=True)

    deck = folder / "ring.sp"
    deck.write_text(deck_text("Agrip ring oscillator bench", [header, netlist], CIRCUIT))
    log = folder / "session.log"
    with Session(deck, log, cwd=folder) as session:
        bench = Bench(session, folder)

        # Sweep the code at the trim conditions
        trim = {}
        for code in CODES:
            trim[code] = bench.frequency(f"trim{code}", TRIM_VDD, TRIM_TEMP, code)
            print(f"trim code {code}: {trim[code] / 1e9:.4f} GHz", flush=True)

        # Hold each code at the corner
        held = {}
        for code in CODES:
            held[code] = bench.frequency(f"held{code}", corner_vdd, corner_temp, code)
            print(f"held code {code}: {held[code] / 1e9:.4f} GHz", flush=True)

        # Linearise at the trip point
        point = bench.trip_point("trip", corner_vdd, corner_temp)

    measure.check_conditions(log.read_text(), bench.expected)

    # Check the trip point
    nodes = [point["v(xring.n1)"], point["v(xring.n2)"], point["v(n3)"]]
    if max(nodes) - min(nodes) > TRIP_SPREAD:
        raise RingError("operating point is not the symmetric trip point: " + ", ".join(f"{node:.4f} V" for node in nodes))
    print(f"trip point {np.mean(nodes):.4f} V, virtual ground {point['v(xring.virtual)'] * 1e3:.2f} mV", flush=True)

    # Print the figures
    # Keep to 30 figures at most. The summary line of signoff sim shows no more, and
    # ring_table.py builds the table from that line.
    for code in CODES:
        print(f"trim_code{code}_ghz = {trim[code] / 1e9:.6g}")
    for code in CODES:
        print(f"held_code{code}_ghz = {held[code] / 1e9:.6g}")
        print(f"drift_code{code}_pct = {(held[code] / trim[code] - 1) * 100:.6g}")
    products = []
    for stage in STAGES:
        gm = point[f"@n.xring.xn{stage}.nsg13_lv_nmos[gm]"] + point[f"@n.xring.xp{stage}.nsg13_lv_pmos[gm]"]
        resistance = point[f"@n.xring.xr{stage}.nr1[r_ac]"]
        products.append(gm * resistance)
        print(f"stage {stage}: gm {gm * 1e3:.4g} mS, rsil {resistance / 1e3:.4g} kohm", flush=True)
        print(f"gm_r_stage{stage} = {gm * resistance:.6g}")
    print(f"gm_r_min = {min(products):.6g}")
    print(f"drain_cj_ff = {point['@n.xring.xn1.nsg13_lv_nmos[cjd]'] * 1e15:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, RingError, measure.WaveformError, measure.ConditionError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
