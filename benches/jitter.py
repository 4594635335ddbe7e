#!/usr/bin/env python3
# Jitter estimate from .noise

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agrip import measure  # noqa: E402
from agrip.session import Session, SimulationError, deck_text, value  # noqa: E402

FIRST_EDGE = 1e-9
EDGE = 50e-12
STOP = 3e-9
MAX_STEP = 1e-12
NOISE_BAND = "dec 40 100k 100g"
OPEN = 1e12
CLOSED = 1e-3
COARSE_STEP = 2e-3
FINE_SPAN = 4e-3
FINE_STEP = 50e-6
TRIP_TOLERANCE = 10e-3
# Largest ring sensitivity d ln f / d ln vring in the ring_vring run (ss, code 7), used as
# an upper bound for the ring_supply noise term
RAIL_SENSITIVITY = 3.5

GLITCH = "xdut.xglitch"
# pulse_core is simulated from its flat extraction, where x1/n is named x1_n
BUFFER = "xdut.xcore.xbuffer_"
CORE = "xdut.xcore"
HOLDERS = {
    "trig_n": f"{GLITCH}.trig_n",
    "trig_buf": f"{GLITCH}.trig_buf",
    "late": f"{GLITCH}.late",
    "pulse_n": f"{GLITCH}.pulse_n",
    "drive1": f"{GLITCH}.drive1",
    "drive2": f"{GLITCH}.drive2",
    "gate": "xdut.gate",
    "delay1": f"{BUFFER}delay1",
    "delayed": f"{BUFFER}delayed",
    "enable_b": f"{BUFFER}enable_b",
    "n1": f"{CORE}.n1",
    "n2": f"{CORE}.n2",
    "n3": f"{CORE}.n3",
}
NODES = dict(HOLDERS, enable=f"{BUFFER}enable", vring="xdut.vring")

# Stages as (label, held input, output, output edge, other holds)
# The input None is the trigger pin, held by the trigger source through its 50 ohm.
START_STAGES = [
    ("in1", None, "trig_n", -1, {}),
    ("in2", "trig_n", "trig_buf", 1, {}),
    ("nand", "trig_buf", "pulse_n", -1, {"late": 1.0}),
    ("drive1", "pulse_n", "drive1", 1, {}),
    ("drive2", "drive1", "drive2", -1, {}),
    ("last", "drive2", "gate", 1, {}),
]
SWITCH_STAGES = [
    ("delay1", "gate", "delay1", -1, {}),
    ("delay2", "delay1", "delayed", 1, {}),
    ("and", "delayed", "enable_b", -1, {"gate": 1.0}),
    ("driver", "enable_b", "enable", 1, {}),
]
RING_STAGES = [("stage1", "n1", "n2"), ("stage2", "n2", "n3"), ("stage3", "n3", "n1")]

# Ring hold for the edge sweeps
# A ring whose footers are half on has no DC solution that Newton finds, so n1 is held at
# vss while the edges are swept. This only changes the ring side of the footers.
RING_AT_REST = {"n1": 0.0}

CIRCUIT = """
* Supply and trim pins
vdd vdd 0 dc {{vdd}}
vss vss 0 dc 0
vwtrim0 wtrim0 0 dc 0
vwtrim1 wtrim1 0 dc 0
vftrim0 ftrim0 0 dc 0
vftrim1 ftrim1 0 dc 0
vftrim2 ftrim2 0 dc 0

* Trigger through 50 ohm, one rising edge
vtrig trigger_source 0 dc 0 ac 1 pulse(0 {{vdd}} {first_edge:g} {edge:g} {edge:g} 10n 50n 1)
rtrig trigger_source trig 50

* Device and pad load
xdut trig wtrim0 wtrim1 ftrim0 ftrim1 ftrim2 rfout vdd vss agrip
rload rfout 0 50
cpad rfout 0 100f

* Node holders
* Each holder is left open at {open:g} ohm until a stage closes it. Holders are noiseless so
* that a closed one only removes the noise of the stage that drives the held node.
{holders}

* The solver is pinned to Sparse, because KLU breaks .noise.
.option method=gear reltol=1e-4 sparse
"""


def circuit():
    holders = []
    for name, node in HOLDERS.items():
        holders.append(f"vhold_{name} hold_{name} 0 dc 0 ac 1")
        holders.append(f"rhold_{name} hold_{name} {node} {OPEN:g} noisy=0")
    return CIRCUIT.format(first_edge=FIRST_EDGE, edge=EDGE, open=OPEN, holders="\n".join(holders))


def voltage(name):
    return f"v({NODES[name]})"


def crossings(t, v, level, start, stop):
    """Times (s) and slopes (V/s) of every crossing of level between start and stop."""
    inside = np.flatnonzero((t[:-1] >= start) & (t[1:] <= stop))
    above = v > level
    index = inside[above[inside] != above[inside + 1]]
    slope = (v[index + 1] - v[index]) / (t[index + 1] - t[index])
    time = t[index] + (level - v[index]) / slope
    return time, slope


def first_crossing(t, v, level, direction, after):
    """Time (s) and slope (V/s) of the first crossing of level in direction after a time."""
    time, slope = crossings(t, v, level, after, t[-1])
    wanted = np.flatnonzero(np.sign(slope) == direction)
    if wanted.size == 0:
        raise measure.WaveformError(f"no {'rising' if direction > 0 else 'falling'} crossing of "
                                    f"{level:.4g} V after {after * 1e9:.4g} ns")
    return float(time[wanted[0]]), float(slope[wanted[0]])


class Bench:
    def __init__(self, session, folder, vdd, temp):
        self.session = session
        self.folder = folder
        self.vdd = vdd
        self.temp = temp
        self.expected = []
        self.closed = set()
        self.files = 0

    def send(self, text):
        reply = self.session.send(text)
        if "transient op" in reply.lower():
            raise SimulationError("the operating point fell back to a transient one")
        return reply

    def record(self, label, vdd):
        self.expected.append((label, self.temp, self.vdd))
        self.session.note(measure.conditions_line(label, self.temp, vdd))

    def data_file(self):
        self.files += 1
        return self.folder / f"data{self.files}.txt"

    def set_codes(self, width_code, frequency_code):
        bits = {"vwtrim0": width_code & 1, "vwtrim1": width_code >> 1 & 1,
                "vftrim0": frequency_code & 1, "vftrim1": frequency_code >> 1 & 1, "vftrim2": frequency_code >> 2 & 1}
        self.send("\n".join(f"alter {source} dc = {bit * self.vdd:g}" for source, bit in bits.items()))

    def hold(self, name, level):
        self.send(f"alter vhold_{name} dc = {level:.9g}\nalter rhold_{name} = {CLOSED:g}")
        self.closed.add(name)

    def release(self, *names):
        """Open the named holders, or every holder and the trigger level when none are named."""
        opened = sorted(names or self.closed)
        if opened:
            self.send("\n".join(f"alter rhold_{name} = {OPEN:g}" for name in opened))
        self.closed.difference_update(opened)
        if not names:
            self.send("alter vtrig dc = 0")

    def transient(self, names):
        vectors = ["v(vdd)"] + [voltage(name) for name in names]
        data = self.data_file()
        reply = self.send("\n".join([
            "destroy all",
            f"save {' '.join(vectors)}",
            f"tran 0.5p {STOP:g} 0 {MAX_STEP:g}",
            f"meas tran supply avg v(vdd) from=0 to={STOP:g}",
            "set wr_vecnames",
            f"wrdata {data} {' '.join(vectors)}",
            "delete all",
        ]))
        self.record("transient", value(reply, "supply"))
        t, traces = measure.read_wrdata(data, vectors)
        return t, {name: traces[voltage(name)] for name in names}

    def operating_point(self, label, names):
        vectors = ["v(vdd)"] + [voltage(name) for name in names]
        reply = self.send(f"destroy all\nop\nprint {' '.join(vectors)}")
        point = {name: value(reply, voltage(name)) for name in names}
        point["vdd"] = value(reply, "v(vdd)")
        self.record(label, point["vdd"])
        return point

    def sweep(self, label, source, start, stop, step, output):
        vectors = ["v(vdd)", voltage(output)]
        data = self.data_file()
        self.send("\n".join([
            "destroy all",
            f"dc {source} {start:.9g} {stop:.9g} {step:.9g}",
            "set wr_vecnames",
            f"wrdata {data} {' '.join(vectors)}",
        ]))
        level, traces = measure.read_wrdata(data, vectors)
        self.record(label, float(np.mean(traces["v(vdd)"])))
        return level, traces[voltage(output)]

    def noise(self, label, output, source, supply):
        reply = self.send(f"destroy all\nnoise {output} {source} {NOISE_BAND}\nprint onoise_total")
        if "using sparse" not in reply.lower():
            raise SimulationError(f"{label}: .noise did not report the Sparse solver")
        self.record(label, supply)
        return value(reply, "onoise_total")

    def trip_input(self, label, source, output):
        """Input level (V) that puts output at half supply, from a coarse and a fine sweep."""
        level = self.half_supply_input(label, source, 0.0, self.vdd, COARSE_STEP, output)
        return self.half_supply_input(label, source, level - FINE_SPAN, level + FINE_SPAN, FINE_STEP, output)

    def half_supply_input(self, label, source, start, stop, step, output):
        level, out = self.sweep(f"{label}.sweep", source, start, stop, step, output)
        above = out > self.vdd / 2
        index = np.flatnonzero(above[:-1] != above[1:])
        if index.size != 1:
            raise measure.WaveformError(f"{label}: {index.size} crossings of half supply in the sweep")
        i = index[0]
        return float(level[i] + (self.vdd / 2 - out[i]) * (level[i + 1] - level[i]) / (out[i + 1] - out[i]))

    def stage_noise(self, label, held, output, others):
        """RMS noise (V) at output with the stage input held where output sits at half supply."""
        for name, fraction in others.items():
            self.hold(name, fraction * self.vdd)
        source = "vtrig" if held is None else f"vhold_{held}"
        if held is not None:
            self.hold(held, self.vdd / 2)
        level = self.trip_input(label, source, output)
        self.send(f"alter {source} dc = {level:.9g}")
        point = self.operating_point(f"{label}.op", [output])
        if abs(point[output] - self.vdd / 2) > TRIP_TOLERANCE:
            raise SimulationError(f"{label}: {output} at {point[output]:.4f} V, not half supply")
        rms = self.noise(f"{label}.noise", voltage(output), source, point["vdd"])
        self.release()
        return level, rms


def edge_jitter(bench, stages, t, traces, after):
    """Jitter (s) of a chain of edges after a time, summed in power.

    The stationary noise of a held stage is more than one edge collects where the node time
    constant exceeds the edge time, so each stage term is an upper bound.
    """
    total = 0.0
    for label, held, output, direction, others in stages:
        level, rms = bench.stage_noise(label, held, output, {**RING_AT_REST, **others})
        after, slope = first_crossing(t, traces[output], bench.vdd / 2, direction, after)
        jitter = rms / abs(slope)
        total += jitter ** 2
        print(f"{label}: input {level:.4f} V, {output} noise {rms * 1e3:.4g} mV rms, "
              f"slew {abs(slope) * 1e-9:.4g} V/ns, {jitter * 1e15:.4g} fs", flush=True)
    return math.sqrt(total)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    width_code = int(os.environ.get("AGRIP_WIDTH_CODE", "1"))
    frequency_code = int(os.environ.get("AGRIP_FREQUENCY_CODE", "3"))
    if width_code not in range(4) or frequency_code not in range(8):
        raise SimulationError(f"trim codes {width_code} and {frequency_code} are out of range")
    print(f"jitter bench at {os.environ.get('SIGNOFF_CORNER', '?')}, width code {width_code}, "
          f"frequency code {frequency_code}", flush=True)

    deck = folder / "jitter.sp"
    deck.write_text(deck_text("Agrip jitter bench", [header, netlist, ROOT / "cells" / "agrip.spice"], circuit()))
    log = folder / "session.log"
    with Session(deck, log, cwd=folder) as session:
        bench = Bench(session, folder, vdd, temp)
        bench.set_codes(width_code, frequency_code)

        # Run one trigger edge for the slopes
        names = ["gate", "trig_n", "trig_buf", "pulse_n", "drive1", "drive2", "delay1", "delayed", "enable_b",
                 "enable", "n1", "n2", "n3"]
        t, traces = bench.transient(names)
        gate_rise, _ = first_crossing(t, traces["gate"], vdd / 2, 1, FIRST_EDGE)
        gate_fall, _ = first_crossing(t, traces["gate"], vdd / 2, -1, gate_rise)
        print(f"gate high from {gate_rise * 1e9:.4f} ns to {gate_fall * 1e9:.4f} ns", flush=True)

        # Add up the edges from trigger to gate and to the buffer switches
        # The switches only move the start of the output envelope, not the carrier phase. They
        # are still added to the total as though they moved the whole burst.
        start_edges = edge_jitter(bench, START_STAGES, t, traces, FIRST_EDGE)
        switch_edges = edge_jitter(bench, SWITCH_STAGES, t, traces, gate_rise)

        # Find the ring trip point with the gate held high
        # Holding pulse_n low drives gate high through the real driver, as during a burst.
        bench.hold("pulse_n", 0.0)
        trip = bench.operating_point("ring.op", ["gate", "n1", "n2", "n3", "vring"])
        if trip["gate"] < 0.95 * vdd:
            raise SimulationError(f"gate at {trip['gate']:.4f} V with pulse_n held low")
        levels = [trip[name] for name in ("n1", "n2", "n3")]
        if max(levels) - min(levels) > TRIP_TOLERANCE:
            raise SimulationError(f"ring nodes not at one trip point: {', '.join(f'{v:.4f}' for v in levels)} V")
        print(f"ring trip point: {np.mean(levels):.4f} V on vring {trip['vring']:.4f} V", flush=True)

        # Measure the ring rail noise during a burst
        rail = bench.noise("vring.noise", voltage("vring"), "vhold_pulse_n", trip["vdd"])
        print(f"vring noise: {rail * 1e6:.4g} uV rms", flush=True)

        # Measure each ring stage with its input held at the trip point
        ring_noise = {}
        for label, held, output in RING_STAGES:
            bench.hold(held, trip[held])
            point = bench.operating_point(f"{label}.op", [output])
            if abs(point[output] - trip[output]) > TRIP_TOLERANCE:
                raise SimulationError(f"{label}: {output} moved to {point[output]:.4f} V with {held} held")
            ring_noise[output] = bench.noise(f"{label}.noise", voltage(output), f"vhold_{held}", point["vdd"])
            bench.release(held)
        bench.release()

    measure.check_conditions(log.read_text(), bench.expected)

    # Accumulate ring edges from the gate to its fall
    # The ring starts from a held pattern, so its first edges are ordinary stage edges. Each
    # stage adds its own edge jitter at every transition, taken as independent.
    accumulated = 0.0
    transitions = 0
    for label, held, output in RING_STAGES:
        _, slopes = crossings(t, traces[output], trip[output], gate_rise, gate_fall)
        accumulated += np.sum((ring_noise[output] / slopes) ** 2)
        transitions += slopes.size
        print(f"ring {label}: {output} noise {ring_noise[output] * 1e3:.4g} mV rms, {slopes.size} transitions, "
              f"slew {np.mean(np.abs(slopes)) * 1e-9 if slopes.size else 0:.4g} V/ns", flush=True)
    ring = math.sqrt(accumulated)
    times, _ = crossings(t, traces["n1"], trip["n1"], gate_rise, gate_fall)
    if times.size < 3:
        raise measure.WaveformError(f"only {times.size} crossings of n1 between gate rise and fall")
    frequency = (times.size - 1) / (2 * (times[-1] - times[0]))

    # Add the ring supply noise
    # Rail noise below the ring frequency moves every edge of a burst the same way, so it is
    # added as a frequency error held over the whole gate, with the largest rail sensitivity.
    supply = RAIL_SENSITIVITY * rail / trip["vring"] * (gate_fall - gate_rise)
    print(f"ring supply: {rail * 1e6:.4g} uV rms on {trip['vring']:.4f} V, {(gate_fall - gate_rise) * 1e9:.4g} ns, "
          f"{supply * 1e15:.4g} fs", flush=True)

    # Report
    total = math.sqrt(start_edges ** 2 + switch_edges ** 2 + ring ** 2 + supply ** 2)
    print("jitter_ps is an estimate from .noise at held operating points and transient slopes, "
          "not a transient noise simulation, and includes the noise of ring_supply")
    print(f"edge_jitter_ps = {start_edges * 1e12:.6g}")
    print(f"switch_jitter_ps = {switch_edges * 1e12:.6g}")
    print(f"ring_jitter_ps = {ring * 1e12:.6g}")
    print(f"supply_jitter_ps = {supply * 1e12:.6g}")
    print(f"ring_ghz = {frequency / 1e9:.6g}")
    print(f"jitter_ps = {total * 1e12:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.WaveformError, measure.ConditionError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
