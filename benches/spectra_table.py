#!/usr/bin/env python3
# Spectra over the frequency codes

import argparse
import datetime
import math
import re
import sys
import tomllib
from pathlib import Path

# Trim point of each process, in the order of the tables
POINTS = {"slow_hot": "ss", "typ": "tt", "fast_hot": "ff"}
CODES = range(8)
TRIM_VDD = 1.2
TRIM_TEMP = 27.0
SCHEMATICS = {"glitch_gen", "ring_supply", "shaping_filter"}
LIMITS_FILE = Path(__file__).resolve().parent.parent / "signoff" / "agrip.limits.toml"

HEADER = re.compile(r"^pulse bench at (\S+), sample \S+, held at (\S+) V and (\S+) C$", re.MULTILINE)
HELD = re.compile(r"^frequency code held at (\d+), no search$", re.MULTILINE)
FAILED = re.compile(r"^pulse bench failed: (.+)$", re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = (.*)$")
BURST = re.compile(r"^burst (\d+)$")
PLAIN = re.compile(r"^Not a sign-off\. Schematic of (.+); runs in ", re.MULTILINE)
ALWAYS = ["pulses_per_edge", "vpp_v", "gate_ns"]
# Peak, rejection and duration are printed only for a burst that the counter found
SPECTRAL = ["peak_ghz", "wlan_rejection_db", "duration_ns"]
RUN_FIGURES = ["width_code", "frequency_code", "energy_pj"]


def stop(message):
    sys.exit(f"spectra_table: {message}")


def band_limits(path=LIMITS_FILE):
    """Peak band and least rejection from the specification's rows that hold at every corner."""
    limits = {}
    for row in tomllib.loads(Path(path).read_text())["spec"]:
        bench, _, figure = row.get("figure", "").partition(".")
        if bench == "pulse" and figure in ("peak_ghz", "wlan_rejection_db") and not (
                "corners" in row or "samples" in row or row.get("stretch")):
            limits[figure] = (row.get("min"), row.get("max"))
    if set(limits) != {"peak_ghz", "wlan_rejection_db"} or None in limits["peak_ghz"] or limits["wlan_rejection_db"][0] is None:
        stop(f"no peak band or least rejection among the pulse rows of {path}")
    return limits


def read_log(path, corner, code):
    """Codes and both bursts' figures of one pulse bench log, or the reason the bench gave for stopping."""
    path = Path(path)
    if not path.is_file():
        stop(f"missing log {path}")
    text = path.read_text()

    # Check the conditions and the held code
    header = HEADER.search(text)
    if not header:
        stop(f"{path}: no bench header")
    if header[1] != corner or float(header[2]) != TRIM_VDD or float(header[3]) != TRIM_TEMP:
        stop(f"{path}: ran at {header[1]}, {header[2]} V and {header[3]} C, expected {corner}, {TRIM_VDD:g} V and {TRIM_TEMP:g} C")
    failed = FAILED.search(text)
    if failed:
        return {"failed": failed[1].strip()}
    held = HELD.search(text)
    if not held or int(held[1]) != code:
        stop(f"{path}: frequency code not held at {code}")

    # Collect the run's figures and those of each burst
    run, bursts, current = {}, {}, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if match := BURST.match(line):
            current = bursts.setdefault(int(match[1]), {})
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match[1], match[2].strip()
        try:
            figure = float(value)
        except ValueError:
            figure = math.nan
        if math.isnan(figure):
            stop(f"{path} line {number}: {name} has no number ({value!r})")
        target = run if name in RUN_FIGURES or current is None else current
        if name in target:
            stop(f"{path} line {number}: {name} given twice")
        target[name] = figure

    # Require every figure that the bench prints for what it found
    if sorted(bursts) != [1, 2]:
        stop(f"{path}: expected bursts 1 and 2, found {sorted(bursts) or 'none'}")
    missing = [name for name in RUN_FIGURES if name not in run]
    for number, figures in bursts.items():
        wanted = ALWAYS + SPECTRAL * (figures.get("pulses_per_edge", 0) >= 1)
        missing += [f"{name} in burst {number}" for name in wanted if name not in figures]
    if missing:
        stop(f"{path}: missing {', '.join(missing)}")
    if run["frequency_code"] != code:
        stop(f"{path}: frequency_code = {run['frequency_code']:g}, expected {code}")
    return {**run, "bursts": bursts}


def run_folder(root, corner, code):
    return Path(root) / corner / f"code{code}"


def read_run(root, corner, code):
    """One run of the sweep from its log, signoff's output and its exit status."""
    folder = run_folder(root, corner, code)
    status_path, output_path = folder.with_suffix(".status"), folder.with_suffix(".txt")
    for path in (status_path, output_path):
        if not path.is_file():
            stop(f"missing {path}")
    status = status_path.read_text().strip()
    if not status.isdigit():
        stop(f"{status_path}: no exit status ({status!r})")
    output = output_path.read_text()

    # Take signoff's word on a run that stopped, since a bench cut off by its time limit prints no reason
    summary = re.search(rf"^pulse {re.escape(corner)}\b[^:]*: (.+)$", output, re.MULTILINE)
    fault = None
    if int(status) > 1:
        fault = f"signoff sim exited with {status}"
    elif summary is None:
        stop(f"{output_path}: no summary line for the pulse bench")
    elif not re.match(r"\w+=", summary[1]):
        fault = summary[1]

    logs = sorted(folder.glob("spec/pulse/*/command.log"))
    if len(logs) > 1:
        stop(f"{folder}: {len(logs)} command logs, expected one")

    # Keep a run that stopped as failed, with the bench's own reason where it gave one
    if fault:
        reason = FAILED.search(logs[0].read_text()) if logs else None
        return {"failed": reason[1].strip() if reason else fault, "log": logs[0] if logs else None}
    if not logs:
        stop(f"missing log {folder}/spec/pulse/*/command.log")
    figures = read_log(logs[0], corner, code)
    if "failed" not in figures:
        plain = PLAIN.search(output)
        if not plain or {name.strip() for name in plain[1].split(",")} != SCHEMATICS:
            stop(f"{output_path}: expected schematics of {', '.join(sorted(SCHEMATICS))} only")
    return {**figures, "log": logs[0]}


def run_date(runs):
    """UTC day, or first and last day, on which the runs wrote their logs."""
    dates = sorted({datetime.datetime.fromtimestamp(run["log"].stat().st_mtime, datetime.timezone.utc).date()
                    for run in runs if run["log"]})
    if not dates:
        stop("no run left a log")
    return dates[0].isoformat() if len(dates) == 1 else f"{dates[0].isoformat()} to {dates[-1].isoformat()}"


def marks(run, limits):
    if "failed" in run:
        return [f"failed ({run['failed']})"]
    found = []
    second = run["bursts"][2]
    if second["pulses_per_edge"] < 1:
        return ["no second burst"]
    low, high = limits["peak_ghz"]
    if not low <= second["peak_ghz"] <= high:
        found.append(f"peak outside {low:g} to {high:g} GHz")
    least = limits["wlan_rejection_db"][0]
    if second["wlan_rejection_db"] < least:
        found.append(f"rejection under {least:g} dB")
    return found


def cell(figures, name, digits):
    return f"{figures[name]:.{digits}f}" if name in figures else "none"


def table(runs, limits):
    rows = ["| Frequency code | Width code | Pulses per edge | Vpp (V) | Peak (GHz) | Rejection (dB) | Duration (ns) "
            "| First burst peak (GHz) | First burst rejection (dB) | Marks |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for code, run in runs:
        found = ", ".join(marks(run, limits)) or "none"
        if "failed" in run:
            rows.append(f"| {code} | | | | | | | | | {found} |")
            continue
        first, second = run["bursts"][1], run["bursts"][2]
        rows.append(f"| {code} | {run['width_code']:.0f} | {second['pulses_per_edge']:.0f} | {second['vpp_v']:.3f} | "
                    f"{cell(second, 'peak_ghz', 2)} | {cell(second, 'wlan_rejection_db', 1)} | {cell(second, 'duration_ns', 3)} | "
                    f"{cell(first, 'peak_ghz', 2)} | {cell(first, 'wlan_rejection_db', 1)} | {found} |")
    return rows


def main():
    parser = argparse.ArgumentParser(description="Write the table of pulse runs over every frequency code")
    parser.add_argument("--output", required=True, type=Path)
    parser.add_argument("root", type=Path, help="folder of the sweep, with CORNER/codeN runs")
    options = parser.parse_args()
    limits = band_limits()

    # Read every run before writing anything
    runs = {}
    for corner in POINTS:
        for code in CODES:
            runs.setdefault(corner, []).append((code, read_run(options.root, corner, code)))
            print(f"read {corner} code {code}", flush=True)
    day = run_date(run for listed in runs.values() for _, run in listed)
    low, high = limits["peak_ghz"]
    least = limits["wlan_rejection_db"][0]

    text = [
        "# Pulse spectra over the frequency codes",
        "",
        f"Generated by benches/spectra_table.py from `make spectra`, run on {day} (UTC). Each run is "
        "`AGRIP_FREQUENCY_CODE=N AGRIP_NO_TRAIN=1 signoff sim signoff/agrip.toml pulse --corner CORNER --samples 0`, "
        "with the frequency code held at N from 0 to 7 and the width code searched by the bench, at typ and at "
        "slow_hot and fast_hot with `--at vdd=1.2 --at temp=27` (the ss and ff trim points, with those corners' res "
        "and cap). pulse_core is extracted from its layout, while glitch_gen, ring_supply and shaping_filter are "
        "schematics.",
        "",
        "The figures are those of the second burst, on which the trim search measures the gate and the ring, with the "
        f"first burst's peak and rejection beside them. A code is marked where its second burst peaks outside {low:g} "
        f"to {high:g} GHz or rejects 4.9 to 5.9 GHz by less than {least:g} dB, the specification's rows read from "
        "signoff/agrip.limits.toml. doc/trim_spectra.png shows the spectra, drawn by benches/plot_spectra.py from the "
        "same runs.",
        "",
    ]
    failures = []
    for corner, process in POINTS.items():
        clear = [str(code) for code, run in runs[corner] if not marks(run, limits)]
        text += [f"## {process} ({corner}, {TRIM_VDD:g} V, {TRIM_TEMP:g} C)", "", *table(runs[corner], limits), "",
                 f"Codes without a mark: {', '.join(clear) or 'none'}.", ""]
        failures += [f"{corner} code {code}: {run['failed']}" for code, run in runs[corner] if "failed" in run]
    if failures:
        text += ["Runs that failed:", ""] + [f"- {line}" for line in failures] + [""]
    options.output.write_text("\n".join(text))
    print(f"wrote {options.output}, {len(failures)} failed runs", flush=True)
    if failures:
        sys.exit(f"spectra_table: {len(failures)} of {len(POINTS) * len(CODES)} runs failed: " + "; ".join(failures))


if __name__ == "__main__":
    main()
