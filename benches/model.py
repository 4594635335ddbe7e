#!/usr/bin/env python3
# Model bench: block simulations, the model and one trimmed transistor run

import os
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agrip import measure, model, trim  # noqa: E402
from agrip.blocks import Blocks, Chain, jitter, passive_figures, supply_figures  # noqa: E402
from agrip.session import Session, SimulationError, deck_text  # noqa: E402

RAIL_STEP = 0.02
SECOND_EDGE = trim.FIRST_EDGE + trim.PERIOD
FINAL_STOP = SECOND_EDGE + measure.BURST_WINDOW + 0.5e-9
# Rows of the mask, as the model's figures
MASK = {"fcc_uwb": ("fcc_uwb_dbm", model.UWB_BAND), "fcc_gps": ("fcc_gps_dbm", model.GPS_BAND)}
PLOT_BAND = (0.02e9, 15e9)


def reference(folder, header, netlist, corner_vdd, corner_temp):
    """Trim search and the two-burst run at the corner on the whole circuit; the second burst's figures."""
    deck = folder / "reference.sp"
    includes = [header, netlist, ROOT / "cells" / "agrip.spice"]
    deck.write_text(deck_text("Agrip model reference", includes, trim.CIRCUIT))
    log = folder / "reference.log"
    with Session(deck, log, cwd=folder) as session:
        bench = trim.TrimBench(session, log, folder)
        rail_code, width_code, frequency_code = trim.held_codes(bench, includes, None, lambda line: print(line, flush=True))
        t, traces = bench.run("final", corner_vdd, corner_temp, width_code, frequency_code, FINAL_STOP,
                              trim.SEARCH_VECTORS)
    measure.check_conditions(log.read_text(), bench.expected)
    output = traces["v(rfout)"]
    count = measure.pulses_per_edge(t, output, [trim.FIRST_EDGE, SECOND_EDGE])[1]
    figures = measure.burst_figures(t, output, SECOND_EDGE, count)
    if "peak_ghz" not in figures:
        raise measure.WaveformError("the transistor run found no second burst, so it has no peak")
    figures["uwb_line_dbm"], _ = measure.line_level(t, output, SECOND_EDGE)
    return rail_code, width_code, frequency_code, figures


def schematic_core(name):
    """The drawn core's schematic as a subcircuit of another name, for the extraction term."""
    cells = ROOT / "cells"
    text = "\n".join((cells / part).read_text() for part in ("ring_osc.spice", "out_buffer.spice"))
    core = (cells / "pulse_core.spice").read_text()
    core = "\n".join(line for line in core.splitlines() if not line.lower().startswith(".include"))
    core = core.replace(".subckt pulse_core", f".subckt {name}").replace(".ends pulse_core", f".ends {name}")
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{name}.spice"
    path.write_text(text + "\n" + core + "\n")
    return path


def limits():
    """The mask rows' maximum levels, from the project's copy of the specification's limits."""
    rows = tomllib.loads((ROOT / "signoff" / "agrip.limits.toml").read_text())["spec"]
    found = {row["name"]: row["max"] for row in rows if row["name"] in MASK}
    if set(found) != set(MASK):
        raise KeyError(f"the limits file lacks {sorted(set(MASK) - set(found))}")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner_vdd, corner_temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    extracted = "xring_xbank1_plate4" in Path(netlist).read_text()
    bounds = limits()
    print(f"model bench at {corner}, sample {os.environ.get('SIGNOFF_SEED') or 'none'}, "
          f"pulse_core {'extracted' if extracted else 'schematic'}", flush=True)

    # Run the transistor reference
    rail_code, width_code, frequency_code, figures = reference(folder, header, netlist, corner_vdd, corner_temp)
    measured = figures["peak_ghz"] * 1e9
    print(f"reference_rail_code = {rail_code}")
    print(f"reference_width_code = {width_code}")
    print(f"reference_frequency_code = {frequency_code}")
    print(f"reference_peak_ghz = {figures['peak_ghz']:.6g}")
    print(f"reference_vpp_v = {figures['vpp_v']:.6g}", flush=True)

    # Simulate the blocks
    blocks = Blocks(folder, [header, netlist])
    trim_point = (trim.TRIM_VDD, trim.TRIM_TEMP)
    middle = (corner_vdd, trim.TRIM_TEMP)
    here = (corner_vdd, corner_temp)
    elements, resistance = passive_figures(blocks, *here)
    for number, element in enumerate(elements, 1):
        print(f"trim_element{number}_ff = {element * 1e15:.6g}")
    print(f"rsil_kohm = {resistance / 1e3:.6g}", flush=True)

    # Find each point's rail, then run the chain there
    rails = {}
    for point in dict.fromkeys([trim_point, middle, here]):
        rails[point] = supply_figures(blocks, *point, f"rail_{point[0]:g}V_{point[1]:g}C", rail_code)["rail"]
    chain = Chain(blocks, "chain", "pulse_core")
    bursts = {}
    for point, code in dict.fromkeys([(trim_point, 0), (trim_point, model.TRIM_UNITS), (trim_point, frequency_code),
                                      (middle, frequency_code), (here, frequency_code)]):
        bursts[point, code] = chain.run(f"chain_{point[0]:g}V_{point[1]:g}C_code{code}", *point, rails[point], width_code, code)
        print(f"block ring times three at {point[0]:g} V, {point[1]:g} C, code {code}: "
              f"{bursts[point, code].third / 1e9:.4f} GHz, gate {bursts[point, code].gate * 1e9:.4f} ns", flush=True)
    low_rail = rails[here] * (1 - RAIL_STEP)
    lowered = chain.run("chain_low_rail", *here, low_rail, width_code, frequency_code)
    load = chain.load("chain_load", *here, rails[here], width_code, frequency_code)
    chain.close()

    # Run the schematic core for the extraction term
    if extracted:
        schematic = Chain(blocks, "schematic", "pulse_core_schematic", [schematic_core("pulse_core_schematic")])
        schematic_third = schematic.run("schematic_code0", *trim_point, rails[trim_point], width_code, 0).third
        schematic.close()
    else:
        schematic_third = bursts[trim_point, 0].third

    # Predict the trim code from the bank
    burst = bursts[here, frequency_code]
    delay_low = model.stage_delay(bursts[trim_point, 0].ring)
    delay_high = model.stage_delay(bursts[trim_point, model.TRIM_UNITS].ring)
    drive = model.drive_resistance(delay_low, delay_high, elements)
    node = model.node_capacitance(model.trimmed_delay(delay_low, drive, elements, frequency_code), drive)
    predicted = [model.output_frequency(model.ring_frequency(model.trimmed_delay(delay_low, drive, elements, code)))
                 for code in trim.FREQUENCY_CODES]
    code_model = model.trim_code(predicted)
    print(f"drive_resistance_ohm = {drive:.6g}")
    print(f"node_ff = {node * 1e15:.6g}")
    print(f"frequency_code_model = {code_model}")

    # Follow the rail through a burst and the one before it
    rail = supply_figures(blocks, *here, "rail_burst", rail_code, burst.charge)
    dip = model.droop(burst.charge, rail["capacitance"])
    tau = model.recovery_time_constant(rail["dip"], rail["left"], trim.PERIOD)
    sensitivity = model.rail_sensitivity(burst.ring, lowered.ring, rails[here], low_rail)
    gain = model.rail_sensitivity(abs(burst.conduction()[0]), abs(lowered.conduction()[0]), rails[here], low_rail)
    second = model.rail_ratio(sensitivity, dip / 2 + model.carried_deficit(dip, tau, trim.PERIOD), rails[here])
    print(f"vring_v = {rails[here]:.6g}")
    print(f"burst_charge_pc = {burst.charge * 1e12:.6g}")
    print(f"rail_capacitance_pf = {rail['capacitance'] * 1e12:.6g}")
    print(f"droop_mv = {dip * 1e3:.6g}")
    print(f"droop_simulated_mv = {rail['dip'] * 1e3:.6g}")
    print(f"recovery_tau_ns = {tau * 1e9:.6g}")
    print(f"train_start_deficit_mv = {rail['train'] * 1e3:.6g}")
    print(f"train_start_settling_mv = {rail['train_settling'] * 1e3:.6g}")
    print(f"rail_sensitivity = {sensitivity:.6g}")
    print(f"rail_gain = {gain:.6g}")

    # Build the output of the second burst and of a long train, each on the rail that droops through it
    starts = {"second": model.carried_deficit(dip, tau, trim.PERIOD), "train": rail["train"]}
    outputs = {}
    for name, deficit in starts.items():
        current_frequency, outputs[name] = burst.output(load, sensitivity, gain, rail["capacitance"], deficit)
    peak = model.peak_frequency(current_frequency, outputs["second"])
    step, third = burst.conduction()
    print(f"gate_ns = {burst.gate * 1e9:.6g}")
    print(f"drain_step_ma = {abs(step) * 1e3:.6g}")
    print(f"drain_third_harmonic_ma = {abs(third) * 1e3:.6g}")
    print(f"ring_times_three_ghz = {burst.third * second / 1e9:.6g}")
    print(f"peak_ghz_model = {peak / 1e9:.6g}")
    print(f"vpp_v_model = {model.peak_to_peak(current_frequency, outputs['second']):.6g}", flush=True)

    # Estimate the jitter
    sigma, ring_sigma, rail_sigma, stage = jitter(blocks, *here, rails[here], burst, rail, node, sensitivity)
    print(f"stage_noise_mv = {stage * 1e3:.6g}")
    print(f"rail_noise_uv = {rail['rail_noise'] * 1e6:.6g}")
    print(f"jitter estimate from .noise: ring stage {ring_sigma * 1e12:.3g} ps, ring_supply {rail_sigma * 1e12:.3g} ps, "
          "glitch_gen not included")
    print(f"jitter_ps_model = {sigma * 1e12:.6g}")

    # Write the train's lines for the plot, then hold them against the mask
    lines, power = model.train_spectrum(current_frequency, outputs["train"], sigma, PLOT_BAND)
    rows = [f"{line / 1e9:.4f} {level:.3f}" for line, level in zip(lines, model.dbm(power))]
    (folder / "train_spectrum.txt").write_text("frequency_ghz dbm_per_mhz\n" + "\n".join(rows) + "\n")
    for row, (name, band) in MASK.items():
        level, where = model.mask_level(current_frequency, outputs["train"], sigma, band)
        print(f"{name} = {level:.6g}")
        print(f"{row}_at_ghz = {where / 1e9:.6g}")
        print(f"{row}_margin_db = {bounds[row] - level:.6g}")

    # Set the model's lines beside the transistors' second burst
    second_level, _ = model.mask_level(current_frequency, outputs["second"], 0.0, model.UWB_BAND)
    train_level, _ = model.mask_level(current_frequency, outputs["train"], sigma, model.UWB_BAND)
    print(f"fcc_uwb_dbm_transistors = {figures['uwb_line_dbm']:.6g}")
    print(f"fcc_uwb_less_transistors_db = {train_level - figures['uwb_line_dbm']:.6g}")
    print(f"uwb_line_dbm_model = {second_level:.6g}")
    print(f"uwb_line_error_db = {second_level - figures['uwb_line_dbm']:.6g}")

    # Split the held code's deviation from the target
    ring = {key: item.third for key, item in bursts.items()}
    terms = model.budget([
        ("process", schematic_third),
        ("extraction", ring[trim_point, 0]),
        ("trim_step", ring[trim_point, frequency_code]),
        ("supply", ring[middle, frequency_code]),
        ("temperature", ring[here, frequency_code]),
        ("rail", ring[here, frequency_code] * second),
        ("filter", peak),
    ])
    for term, share in terms.items():
        print(f"budget_{term}_pct = {share:.6g}")
    residual = model.budget_residual(terms, measured)
    print(f"budget_sum_pct = {sum(terms.values()):.6g}")
    print(f"budget_measured_pct = {model.log_percent(measured / model.TARGET_HZ):.6g}")
    print(f"budget_residual_pct = {residual:.6g}")

    # Compare with the transistors
    print(f"freq_error_pct = {abs(peak / measured - 1) * 100:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.WaveformError, measure.ConditionError, model.ModelError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
