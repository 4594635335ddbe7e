#!/usr/bin/env python3
# Held-code spread at the crossings

import argparse
import datetime
import math
import re
import sys
import tomllib
from pathlib import Path

HEADER = re.compile(r"pulse bench at (\S+), sample \S+, held at (\S+) V and (\S+) C")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
PROCESSES = {"typ": "tt", "slow_hot": "ss", "slow_cold": "ss", "fast_cold": "ff", "fast_hot": "ff", "sf": "sf", "fs": "fs"}
# Processes run at the four crossings of supply and temperature, and the skewed ones run at 1.2 V and 27 C
CROSSED = ("ss", "tt", "ff")
SKEWED = ("sf", "fs")
# Held-code budget of the plan: trim step, temperature, supply, mismatch and droop add to +-14.5%
BUDGET = 0.145
MASK_ROW = "fcc_uwb"
LIMITS_FILE = Path(__file__).resolve().parent.parent / "signoff" / "agrip.limits.toml"


def pulse_limits(path=LIMITS_FILE):
    """(min, max) of each pulse bench figure from the specification's rows at every corner.

    Rows held at fewer corners, over mismatch samples or as a stretch do not apply to a crossing.
    """
    limits = {}
    rows = tomllib.loads(Path(path).read_text())["spec"]
    for row in rows:
        bench, _, figure = row.get("figure", "").partition(".")
        if bench != "pulse" or "corners" in row or "samples" in row or row.get("stretch"):
            continue
        limits[figure] = (row.get("min"), row.get("max"))
    if not limits:
        sys.exit(f"crossings_table: no pulse rows in {path}")

    # Hold each burst's 20 MHz line to the mask row, which the model's train answers at the corners
    mask = [row for row in rows if row.get("name") == MASK_ROW]
    if len(mask) != 1 or "max" not in mask[0]:
        sys.exit(f"crossings_table: no {MASK_ROW} row with a maximum in {path}")
    limits["uwb_line_dbm"] = (None, mask[0]["max"])
    return limits


def number(text, path):
    """A finite figure of a log, or stop."""
    try:
        value = float(text)
    except ValueError:
        sys.exit(f"crossings_table: figure {text!r} in {path} is not a number")
    if not math.isfinite(value):
        sys.exit(f"crossings_table: figure {text!r} in {path} is not finite")
    return value


def read(path, processes=PROCESSES):
    """Conditions, the second burst's figures and every burst's figures of one pulse bench log."""
    text = Path(path).read_text()
    header = HEADER.search(text)
    if not header:
        sys.exit(f"crossings_table: no bench header in {path}")
    figures, bursts, burst, once = {}, {1: {}, 2: {}}, 0, {}
    for line in text.splitlines():
        if line.strip() in ("burst 1", "burst 2"):
            burst = int(line.split()[1])
        match = FIGURE.match(line.strip())
        if match and burst:
            bursts[burst][match.group(1)] = number(match.group(2), path)
        elif match:
            once[match.group(1)] = number(match.group(2), path)
        if match and (burst == 2 or match.group(1) in ("width_code", "frequency_code")):
            figures[match.group(1)] = number(match.group(2), path)

    # Give each burst the figures printed once before the bursts, such as the rail and the stress
    bursts = {index: once | found for index, found in bursts.items()}
    corner, vdd, temp = header.groups()
    if corner not in processes:
        sys.exit(f"crossings_table: corner {corner} of {path} has no process")
    point = dict(process=processes[corner], vdd=number(vdd, path), temp=number(temp, path), bursts=bursts, **figures)

    # Keep a run that stopped as a miss with its reason
    failed = re.search(r"^pulse bench failed: (.+)$", text, re.MULTILINE)
    if failed:
        point["failed"] = failed.group(1).strip()
    elif "pulses_per_edge" not in figures:
        sys.exit(f"crossings_table: no second burst in {path}")
    return point


def misses(point, limits):
    if "failed" in point:
        return [f"did not run ({point['failed']})"]
    found = []
    for burst, figures in point["bursts"].items():
        for name, (low, high) in limits.items():
            value = figures.get(name)
            if value is None:
                found.append(f"{name} missing in burst {burst}")
            elif (low is not None and value < low) or (high is not None and value > high):
                found.append(f"{name} {value:.3g} in burst {burst}")
    return found


def main():
    parser = argparse.ArgumentParser(description="Write the crossings table")
    parser.add_argument("--output", required=True)
    parser.add_argument("logs", nargs="+")
    options = parser.parse_args()
    limits = pulse_limits()
    print(f"reading {len(options.logs)} pulse bench logs against {', '.join(limits)}", flush=True)
    points = sorted((read(path) for path in options.logs), key=lambda p: (p["process"], p["vdd"], p["temp"]))
    crossed = [point for point in points if point["process"] in CROSSED]
    skewed = sorted(point["process"] for point in points if point["process"] in SKEWED)
    if len(crossed) != 12 or skewed != sorted(SKEWED):
        sys.exit(f"crossings_table: {len(crossed)} crossing points and skewed processes {skewed or 'none'}, "
                 f"expected 12 and {', '.join(SKEWED)}")

    rows = ["| Process | vdd (V) | Temperature (C) | Codes (width, frequency) | Bursts | Vpp (V) | Peak (GHz) | Rejection (dB) "
            "| Duration (ns) | 20 MHz line (dBm/MHz) | Misses |",
            "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    failing = []
    for point in points:
        found = misses(point, limits)
        if found:
            failing.append(f"{point['process']} {point['vdd']:g} V {point['temp']:g} C: {', '.join(found)}")
        codes = f"{point['width_code']:g}, {point['frequency_code']:g}" if "frequency_code" in point else "none"
        cells = [point["process"], f"{point['vdd']:g}", f"{point['temp']:g}", codes,
                 f"{point['pulses_per_edge']:g}" if "pulses_per_edge" in point else "none",
                 f"{point['vpp_v']:.3f}" if "vpp_v" in point else "none"]
        cells += [f"{point[name]:.3g}" if name in point else "none" for name in ("peak_ghz", "wlan_rejection_db", "duration_ns")]
        cells.append(f"{point['uwb_line_dbm']:.2f}" if "uwb_line_dbm" in point else "none")
        rows.append("| " + " | ".join(cells + [", ".join(found) or "none"]) + " |")

    spread = ["| Process | Lowest peak (GHz) | Highest peak (GHz) | Spread, highest over lowest | Within the budget of 1.34 |",
              "| --- | --- | --- | --- | --- |"]
    for process in ("ss", "tt", "ff"):
        judged = [point for point in points if point["process"] == process and "peak_ghz" in point]
        peaks = [figures["peak_ghz"] for point in judged for figures in point["bursts"].values() if "peak_ghz" in figures]
        if len(judged) < 4:
            missing = f"{4 - len(judged)} point{'s' if len(judged) < 3 else ''} without a burst or a run"
            if judged:
                spread.append(f"| {process} | {min(peaks):.3f} | {max(peaks):.3f} | "
                              f"{max(peaks) / min(peaks):.3f} over {len(judged)} points, {missing} | not judged |")
            else:
                spread.append(f"| {process} | | | {missing} | not judged |")
            failing.append(f"{process}: held-code spread not judged, {missing}")
            continue
        ratio = max(peaks) / min(peaks)
        within = ratio <= (1 + BUDGET) / (1 - BUDGET)
        spread.append(f"| {process} | {min(peaks):.3f} | {max(peaks):.3f} | {ratio:.3f} | {'yes' if within else 'no'} |")
        if not within:
            failing.append(f"{process}: held-code spread {ratio:.3f} over the budget")

    command = "python3 benches/crossings_table.py --output " + options.output + " LOGS"
    text = ["# Held codes at the crossings", "",
            f"Generated by benches/crossings_table.py on {datetime.date.today().isoformat()} from `make crossings`, "
            f"which runs `signoff sim signoff/agrip.toml pulse --corner CORNER --samples 0 --at vdd=V --at temp=T` for "
            f"each process (slow_hot for ss, typ for tt, fast_hot for ff, with their res and cap corners) at 1.08 and "
            f"1.32 V and -40 and 125 C, and `signoff sim signoff/recorded/outside.toml pulse --corner CORNER --samples 0` "
            f"at the skewed processes sf and fs at 1.2 V and 27 C, and then `{command}`. The codes of each process are "
            "searched at 1.2 V and 27 C and held. The figures are those of the second burst, with pulse_core extracted from its layout and the other "
            "blocks as schematics. The 20 MHz line is the highest line in 3.1 to 10.6 GHz of a train of the burst, "
            "2 |V(f)|^2 PRF^2 / 50 ohm in 1 MHz, held to the mask row. The misses and the spreads count both bursts, "
            "against the specification's rows read from signoff/agrip.limits.toml.", "",
            *rows, "",
            "The plan's held-code budget is +-14.5% about the trim point, a spread of at most 1.34 within a process. "
            "The skewed processes are run at the trim point alone, so they have no spread.", "",
            *spread, "",
            "Points that miss a row:" if failing else "No point misses a row.", ""]
    text += [f"- {line}" for line in failing] + ([""] if failing else [])
    Path(options.output).write_text("\n".join(text))
    print(f"wrote {options.output}, {len(failing)} misses")


if __name__ == "__main__":
    main()
