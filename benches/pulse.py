#!/usr/bin/env python3
# Pulse bench with trim search

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agrip import measure, trim  # noqa: E402
from agrip.session import Session, SimulationError, deck_text  # noqa: E402

FINAL_STOP = trim.FIRST_EDGE + 2 * trim.PERIOD - 0.5e-9
TRAIN_EDGES = 3
TRAIN_STOP = trim.FIRST_EDGE + TRAIN_EDGES * trim.PERIOD - 0.5e-9
# The largest off plate of the high bank on n1, as named in the schematic and in the extraction
PLATE = {"schematic": "xdut.xcore.xring.xbank1.plate4", "extracted": "xdut.xcore.xring_xbank1_plate4"}
VECTORS = ["v(rfout)", "v(xdut.gate)", "v(xdut.drain)", "v(xdut.vring)", "v(vdd)", "i(vdd)"]
PATHS = (1, 2, 3)


def stressed_devices(extracted):
    """Terminal traces of each path's cascode, amplifier and switch; vss is the bench's 0 V."""
    def node(path, name):
        return f"v(xdut.xcore.xbuffer_xpath{path}_{name})" if extracted else f"v(xdut.xcore.xbuffer.xpath{path}.{name})"
    enable = "v(xdut.xcore.xbuffer_enable)" if extracted else "v(xdut.xcore.xbuffer.enable)"
    devices = {}
    for path in PATHS:
        devices[f"path{path} cascode"] = {"drain": "v(xdut.drain)", "gate": "v(vdd)", "source": node(path, "mid"), "bulk": "ground"}
        devices[f"path{path} amplifier"] = {"drain": node(path, "mid"), "gate": node(path, "square2"), "source": node(path, "source"),
                                            "bulk": "ground"}
        devices[f"path{path} switch"] = {"drain": node(path, "source"), "gate": enable, "source": "ground"}
    return devices


def parse():
    """Options from the command line, or from AGRIP_FREQUENCY_CODE and AGRIP_PLATE under signoff."""
    parser = argparse.ArgumentParser(description="Trim search and two-burst pulse measurement")
    parser.add_argument("--frequency-code", type=int, choices=trim.FREQUENCY_CODES, help="hold this code and skip its search")
    parser.add_argument("--plate", action="store_true", help="also print the swing of one off trim plate")
    parser.add_argument("--no-train", action="store_true", help="skip the 20 MHz train")
    options = parser.parse_args()
    if options.frequency_code is None and os.environ.get("AGRIP_FREQUENCY_CODE"):
        options.frequency_code = int(os.environ["AGRIP_FREQUENCY_CODE"])
        if options.frequency_code not in trim.FREQUENCY_CODES:
            parser.error(f"AGRIP_FREQUENCY_CODE {options.frequency_code} is no frequency code")
    options.plate = options.plate or os.environ.get("AGRIP_PLATE") == "1"
    # Mismatch samples are run for amplitude and peak only, so they skip the train
    options.no_train = options.no_train or os.environ.get("AGRIP_NO_TRAIN") == "1" or bool(os.environ.get("SIGNOFF_SEED"))
    return options


def main():
    options = parse()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner_vdd, corner_temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    print(f"pulse bench at {os.environ.get('SIGNOFF_CORNER', '?')}, sample {os.environ.get('SIGNOFF_SEED') or 'none'}, "
          f"held at {corner_vdd:g} V and {corner_temp:g} C", flush=True)

    deck = folder / "pulse.sp"
    includes = [header, netlist, ROOT / "cells" / "agrip.spice"]
    deck.write_text(deck_text("Agrip pulse bench", includes, trim.CIRCUIT))
    log = folder / "session.log"
    extracted = "xring_xbank1_plate4" in Path(netlist).read_text()
    plate_node = PLATE["extracted" if extracted else "schematic"]
    devices = stressed_devices(extracted)
    stress_vectors = sorted({trace for terminals in devices.values() for trace in terminals.values()} - {"ground"} - set(VECTORS))
    vectors = VECTORS + stress_vectors + [f"v({plate_node})"] * options.plate
    with Session(deck, log, cwd=folder) as session:
        bench = trim.TrimBench(session, log, folder)
        rail_code, width_code, frequency_code = trim.held_codes(bench, includes, options.frequency_code,
                                                            lambda line: print(line, flush=True))

        # Measure two bursts at the corner with the codes held
        t, traces = bench.run("final", corner_vdd, corner_temp, width_code, frequency_code, FINAL_STOP, vectors)
        (folder / "final.txt").write_text((folder / f"run{bench.runs}.txt").read_text())

        # Measure the last period of a 20 MHz train
        if not options.no_train:
            train_t, train = bench.run("train", corner_vdd, corner_temp, width_code, frequency_code, TRAIN_STOP,
                                       VECTORS, edges=TRAIN_EDGES)

    measure.check_conditions(log.read_text(), bench.expected)
    output = traces["v(rfout)"]
    edges = [trim.FIRST_EDGE, trim.FIRST_EDGE + trim.PERIOD]
    counts = measure.pulses_per_edge(t, output, edges)
    if options.frequency_code is not None:
        print(f"frequency code held at {options.frequency_code}, no search")
    print(f"rail_code = {rail_code}")
    print(f"width_code = {width_code}")
    print(f"frequency_code = {frequency_code}")
    print(f"vring_trim_v = {bench.rail_level:.6g}")
    print(f"rail_error_pct = {abs(bench.rail_level / trim.RAIL_TARGET - 1) * 100:.6g}")
    idle = measure.mean_over(t, traces["v(xdut.vring)"], edges[1] - 10e-9, edges[1])
    print(f"vring_v = {idle:.6g}")

    # Find the largest voltage across any thin-oxide output device
    traces["ground"] = 0 * t
    stress, device = measure.largest_terminal_voltage(traces, {name: list(terminals.values()) for name, terminals in devices.items()})
    pair = max(((first, second) for first in devices[device] for second in devices[device] if first < second),
               key=lambda names: float(np.max(np.abs(traces[devices[device][names[0]]] - traces[devices[device][names[1]]]))))
    print(f"stress_device = {device}, {pair[0]} to {pair[1]}")
    print(f"stress_v = {stress:.6g}")
    for burst, (edge, count) in enumerate(zip(edges, counts), 1):
        print(f"burst {burst}")
        print(f"pulses_per_edge = {count}")
        for name, figure in measure.burst_figures(t, output, edge, count).items():
            print(f"{name} = {figure:.6g}")
        gate = measure.pulse_width(t, traces["v(xdut.gate)"], corner_vdd / 2, edge - 0.2e-9)
        print(f"gate_ns = {gate * 1e9:.6g}")
        if count < 1:
            continue

        # Judge how much of the burst the ring builds while the gate is high
        rising = measure.rising_edges(t, traces["v(xdut.gate)"], corner_vdd / 2)
        opened = float(rising[rising > edge - 0.2e-9][0])
        within = measure.vpp(t, output, opened, opened + gate)
        start, stop = measure.burst_window(edge)
        print(f"vpp_gate_v = {within:.6g}")
        print(f"gate_fill = {within / measure.vpp(t, output, start, stop):.6g}")
        print(f"second_lobe_db = {measure.second_lobe_db(t, output, start, stop):.6g}")

        # Hold the burst's lines in a 20 MHz train against the mask
        level, where = measure.line_level(t, output, edge)
        print(f"uwb_line_dbm = {level:.6g}")
        print(f"uwb_line_ghz = {where / 1e9:.6g}")
    energy = measure.supply_energy(t, traces["v(vdd)"], traces["i(vdd)"], edges[1] - 0.5e-9, FINAL_STOP)
    print(f"energy_pj = {energy * 1e12:.6g}")
    if not options.no_train:
        last = trim.FIRST_EDGE + (TRAIN_EDGES - 1) * trim.PERIOD
        energy = measure.supply_energy(train_t, train["v(vdd)"], train["i(vdd)"], last - 0.5e-9, TRAIN_STOP)
        print(f"energy_train_pj = {energy * 1e12:.6g}")

    if options.plate:
        plate = traces[f"v({plate_node})"]
        print(f"plate_min_v = {plate.min():.6g}")
        print(f"plate_max_v = {plate.max():.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.WaveformError, measure.ConditionError) as error:
        print(f"pulse bench failed: {error}", file=sys.stderr)
        sys.exit(1)
