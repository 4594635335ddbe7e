#!/usr/bin/env python3
# Pulse bench with trim search

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agrip import measure  # noqa: E402
from agrip.session import Session, SimulationError, deck_text, value  # noqa: E402

TRIM_VDD = 1.2
TRIM_TEMP = 27.0
WIDTH_LIMIT = 0.475e-9
# Middle of the held ring's drift window (-22.3% slow, +21.9% fast_cold) in 6.5 to 10 GHz
FREQUENCY_TARGET = 8.3e9
FIRST_EDGE = 1e-9
PERIOD = 50e-9
TRIGGER_HIGH = 10e-9
EDGE = 50e-12
SEARCH_STOP = FIRST_EDGE + PERIOD + 3e-9
FINAL_STOP = FIRST_EDGE + 2 * PERIOD - 0.5e-9
WIDTH_CODES = range(4)
FREQUENCY_CODES = range(8)
MAX_STEP = 2e-12
PLATE = "xdut.xcore.xring.xbank1.plate4"

CIRCUIT = """
* Supply and trim pins
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vwtrim0 wtrim0 0 dc 0
vwtrim1 wtrim1 0 dc 0
vftrim0 ftrim0 0 dc 0
vftrim1 ftrim1 0 dc 0
vftrim2 ftrim2 0 dc 0

* Trigger through 50 ohm, two edges
vtrig trigger_source 0 pulse(0 {vdd} 1n 50p 50p 10n 50n 2)
rtrig trigger_source trig 50

* Device and pad load
xdut trig wtrim0 wtrim1 ftrim0 ftrim1 ftrim2 rfout vdd vss agrip
rload rfout 0 50
cpad rfout 0 100f

.option method=gear reltol=1e-4
"""


def parse():
    """Options from the command line, or from AGRIP_FREQUENCY_CODE and AGRIP_PLATE under signoff."""
    parser = argparse.ArgumentParser(description="Trim search and two-burst pulse measurement")
    parser.add_argument("--frequency-code", type=int, choices=FREQUENCY_CODES, help="hold this code and skip its search")
    parser.add_argument("--plate", action="store_true", help="also print the swing of one off trim plate")
    options = parser.parse_args()
    if options.frequency_code is None and os.environ.get("AGRIP_FREQUENCY_CODE"):
        options.frequency_code = int(os.environ["AGRIP_FREQUENCY_CODE"])
        if options.frequency_code not in FREQUENCY_CODES:
            parser.error(f"AGRIP_FREQUENCY_CODE {options.frequency_code} is no frequency code")
    options.plate = options.plate or os.environ.get("AGRIP_PLATE") == "1"
    return options


class Bench:
    def __init__(self, session, log, folder, plate):
        self.session = session
        self.log = log
        self.folder = folder
        self.plate = plate
        self.expected = []
        self.runs = 0

    def set_conditions(self, vdd, temp, width_code, frequency_code):
        bits = {"vwtrim0": width_code & 1, "vwtrim1": width_code >> 1 & 1,
                "vftrim0": frequency_code & 1, "vftrim1": frequency_code >> 1 & 1, "vftrim2": frequency_code >> 2 & 1}
        lines = [f"option temp={temp:g}", f"alter vdd dc = {vdd:g}"]
        lines += [f"alter {source} dc = {bit * vdd:g}" for source, bit in bits.items()]
        lines.append(f"alter @vtrig[pulse] = [ 0 {vdd:g} {FIRST_EDGE:g} {EDGE:g} {EDGE:g} {TRIGGER_HIGH:g} {PERIOD:g} 2 ]")
        self.session.send("\n".join(lines))

    def run(self, label, vdd, temp, width_code, frequency_code, stop):
        """One transient. Returns (t, {vector: values})."""
        self.set_conditions(vdd, temp, width_code, frequency_code)
        self.runs += 1
        data = self.folder / f"run{self.runs}.txt"
        vectors = ["v(rfout)", "v(xdut.gate)", "v(xdut.drain)", "v(vdd)", "i(vdd)"] + [f"v({self.plate})"] * bool(self.plate)
        reply = self.session.send("\n".join([
            f"save {' '.join(vectors)}",
            f"tran 1p {stop:g} 0 {MAX_STEP:g}",
            f"meas tran supply avg v(vdd) from=0 to={stop:g}",
            "set wr_vecnames",
            f"wrdata {data} {' '.join(vectors)}",
        ]))
        measured = value(reply, "supply")
        self.expected.append((label, temp, vdd))
        self.session.note(measure.conditions_line(label, temp, measured))

        # Stop at the first analysis that ran at other conditions than meant
        measure.check_conditions(self.log.read_text(), self.expected)
        return measure.read_wrdata(data, vectors)

    def gate_width(self, t, traces, vdd):
        return measure.pulse_width(t, traces["v(xdut.gate)"], vdd / 2, FIRST_EDGE + PERIOD - 0.2e-9)


def main():
    options = parse()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner_vdd, corner_temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    print(f"pulse bench at {os.environ.get('SIGNOFF_CORNER', '?')}, sample {os.environ.get('SIGNOFF_SEED') or 'none'}", flush=True)

    deck = folder / "pulse.sp"
    deck.write_text(deck_text("Agrip pulse bench", [header, netlist, ROOT / "cells" / "agrip.spice"], CIRCUIT))
    log = folder / "session.log"
    with Session(deck, log, cwd=folder) as session:
        bench = Bench(session, log, folder, PLATE if options.plate else None)

        # Search the width code at 1.2 V and 27 C
        width_code = 0
        for code in WIDTH_CODES:
            t, traces = bench.run(f"width{code}", TRIM_VDD, TRIM_TEMP, code, 0, SEARCH_STOP)
            width = bench.gate_width(t, traces, TRIM_VDD)
            print(f"search width code {code}: gate {width * 1e9:.4f} ns", flush=True)
            if width <= WIDTH_LIMIT:
                width_code = code

        # Search the frequency code on the second burst
        frequency_code, best = options.frequency_code, None
        if frequency_code is None:
            start, stop = measure.burst_window(FIRST_EDGE + PERIOD)
            for code in FREQUENCY_CODES:
                t, traces = bench.run(f"frequency{code}", TRIM_VDD, TRIM_TEMP, width_code, code, SEARCH_STOP)
                peak = measure.peak_frequency(t, traces["v(rfout)"], start, stop)
                print(f"search frequency code {code}: peak {peak / 1e9:.3f} GHz", flush=True)
                if best is None or abs(peak - FREQUENCY_TARGET) < best:
                    frequency_code, best = code, abs(peak - FREQUENCY_TARGET)

        # Measure at the corner with the codes held
        t, traces = bench.run("final", corner_vdd, corner_temp, width_code, frequency_code, FINAL_STOP)

    measure.check_conditions(log.read_text(), bench.expected)
    output = traces["v(rfout)"]
    edges = [FIRST_EDGE, FIRST_EDGE + PERIOD]
    counts = measure.pulses_per_edge(t, output, edges)
    if options.frequency_code is not None:
        print(f"frequency code held at {options.frequency_code}, no search")
    print(f"width_code = {width_code}")
    print(f"frequency_code = {frequency_code}")
    for burst, (edge, count) in enumerate(zip(edges, counts), 1):
        start, stop = measure.burst_window(edge)
        print(f"burst {burst}")
        print(f"pulses_per_edge = {count}")
        print(f"vpp_v = {measure.vpp(t, output, start, stop):.6g}")
        print(f"peak_ghz = {measure.peak_frequency(t, output, start, stop) / 1e9:.6g}")
        print(f"wlan_rejection_db = {measure.wlan_rejection_db(t, output, start, stop):.6g}")
        print(f"duration_ns = {measure.envelope_duration(t, output, start, stop) * 1e9:.6g}")
        print(f"gate_ns = {measure.pulse_width(t, traces['v(xdut.gate)'], corner_vdd / 2, edge - 0.2e-9) * 1e9:.6g}")
    energy = measure.supply_energy(t, traces["v(vdd)"], traces["i(vdd)"], FIRST_EDGE + PERIOD - 0.5e-9, FINAL_STOP)
    print(f"energy_pj = {energy * 1e12:.6g}")
    if options.plate:
        plate = traces[f"v({PLATE})"]
        print(f"plate_min_v = {plate.min():.6g}")
        print(f"plate_max_v = {plate.max():.6g}")
    (folder / "final.txt").write_text((folder / f"run{bench.runs}.txt").read_text())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.WaveformError, measure.ConditionError) as error:
        print(f"pulse bench failed: {error}", file=sys.stderr)
        sys.exit(1)
