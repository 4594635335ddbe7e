#!/usr/bin/env python3
# Loaded ring against its rail

import csv
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agrip import measure  # noqa: E402
from agrip.session import Session, SimulationError, deck_text, value  # noqa: E402

GATE_VDD = 1.2
TEMPERATURES = (-40.0, 27.0, 125.0)
RAILS = (0.95, 1.0, 1.05)
CODES = (0, 7)
SECOND_GATE = 51e-9
GATE_LENGTH = 4e-9
SETTLE = 1e-9
STOP = SECOND_GATE + GATE_LENGTH + 0.2e-9
MAX_STEP = 2e-12
NODES = ["v(xcore.n1)", "v(xcore.n2)", "v(xcore.n3)"]

CIRCUIT = """
* Supplies, ideal ring rail and trim pins
vdd vdd 0 dc 1.2
vring vring 0 dc 1.0
vftrim0 ftrim0 0 dc 0
vftrim1 ftrim1 0 dc 0
vftrim2 ftrim2 0 dc 0

* Gate source through 50 ohm, a conditioning pulse and then 4 ns on 50 ns later
vgate gate_source 0 pwl(0 0 1n 0 1.05n 1.2 1.9n 1.2 1.95n 0 51n 0 51.05n 1.2 55n 1.2 55.05n 0)
rgate gate_source gate_in 50

* Two-inverter gate driver, as the last glitch_gen stages
xdrive1p gate_mid gate_in vdd vdd sg13_lv_pmos w=28u l=0.13u ng=14
xdrive1n gate_mid gate_in 0 0 sg13_lv_nmos w=24u l=0.13u ng=12
xdrive2p gate gate_mid vdd vdd sg13_lv_pmos w=110u l=0.13u ng=55
xdrive2n gate gate_mid 0 0 sg13_lv_nmos w=40u l=0.13u ng=20

* Core with its filter and pad load
xcore gate ftrim0 ftrim1 ftrim2 drain vring vdd 0 pulse_core
xfilter drain rfout vdd 0 shaping_filter
rload rfout 0 50
cpad rfout 0 100f

.option method=gear reltol=1e-4
"""


class RingError(RuntimeError):
    """A run in which the ring did not oscillate as expected."""


def duty(t, v, start, stop):
    """Share of the window that v spends above the middle of its swing in the window."""
    inside = (t >= start) & (t <= stop)
    middle = 0.5 * (v[inside].max() + v[inside].min())
    grid, values = measure.resample(t, v, start, stop)
    return float(np.mean(values > middle))


def point(t, traces, rail):
    """Frequency, duties and start-up of one run."""
    crossings = [edge for edge in measure.rising_edges(t, traces["v(gate)"], GATE_VDD / 2) if edge > SECOND_GATE - 0.2e-9]
    if not crossings:
        raise RingError("the gate never rises in the second pulse")
    crossing = crossings[0]
    start, stop = crossing + SETTLE, crossing + GATE_LENGTH - 0.1e-9
    first_node = traces[NODES[0]]
    inside = (t >= start) & (t <= stop)
    swing = float(first_node[inside].max() - first_node[inside].min())
    if swing < 0.5 * rail:
        raise RingError(f"n1 swings only {swing:.3f} V")

    # Cut the window to whole periods of n1, so that every duty counts the same cycles
    middle = 0.5 * float(first_node[inside].max() + first_node[inside].min())
    edges = measure.rising_edges(t, first_node, middle)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise RingError(f"only {edges.size} rising edges of n1 in the settled window")
    first, last = float(edges[0]), float(edges[-1])
    times = {node: measure.startup_time(t, traces[node], crossing, start, stop) for node in NODES}
    return {
        "frequency_ghz": (edges.size - 1) / (last - first) / 1e9,
        "duty_n1": duty(t, traces[NODES[0]], first, last),
        "duty_n2": duty(t, traces[NODES[1]], first, last),
        "duty_n3": duty(t, traces[NODES[2]], first, last),
        "swing_v": swing,
        "startup_ps": measure.slowest(times)[1] * 1e12,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    process = os.environ.get("SIGNOFF_PROCESS", "?")
    print(f"ring_vring bench on process {process}", flush=True)

    deck = folder / "ring_vring.sp"
    deck.write_text(deck_text("Agrip loaded ring against vring", [header, netlist], CIRCUIT))
    log = folder / "session.log"
    rows, expected, runs = [], [], 0
    with Session(deck, log, cwd=folder) as session:
        for temp in TEMPERATURES:
            for rail in RAILS:
                for code in CODES:
                    runs += 1
                    label = f"t{temp:g}_v{rail:g}_c{code}"
                    bits = [(code >> bit) & 1 for bit in range(3)]
                    data = folder / f"run{runs}.txt"
                    vectors = ["v(gate)"] + NODES
                    lines = [f"option temp={temp:g}", f"alter vring dc = {rail:g}"]
                    lines += [f"alter vftrim{bit} dc = {level * GATE_VDD:g}" for bit, level in enumerate(bits)]
                    lines += [f"save {' '.join(vectors)} v(vdd)", f"tran 1p {STOP:g} 0 {MAX_STEP:g}",
                              f"meas tran supply avg v(vdd) from=0 to={STOP:g}", "set wr_vecnames",
                              f"wrdata {data} {' '.join(vectors)}"]
                    reply = session.send("\n".join(lines))
                    expected.append((label, temp, GATE_VDD))
                    session.note(measure.conditions_line(label, temp, value(reply, "supply")))
                    measure.check_conditions(log.read_text(), expected)
                    t, traces = measure.read_wrdata(data, vectors)
                    figures = point(t, traces, rail)
                    rows.append(dict(process=process, temp=temp, vring=rail, code=code, **figures))
                    print(f"{label}: {figures['frequency_ghz']:.4f} GHz, duty {figures['duty_n1']:.3f} "
                          f"{figures['duty_n2']:.3f} {figures['duty_n3']:.3f}, start-up {figures['startup_ps']:.1f} ps",
                          flush=True)
                    data.unlink()

    # Write the points for the table
    with open(folder / "points.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"points = {len(rows)}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, RingError, measure.WaveformError, measure.ConditionError) as error:
        print(f"ring_vring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
