#!/usr/bin/env python3
# Block benches at the crossings

import argparse
import datetime
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings_table  # noqa: E402

CONFIG = ROOT / "signoff" / "recorded" / "crossings.toml"
# Benches in the order of the tables, with what each one measures
BENCHES = {
    "glitch": "glitch_gen",
    "ring_supply": "ring_supply",
    "filter_dc": "shaping_filter",
    "idle": "Whole circuit at idle",
    "startup": "Ring start-up of pulse_core",
    "pulse": "One trimmed burst of the whole circuit",
}
# Figures printed for context beside the judged ones
CONTEXT = {"ring_supply": ["vring_v"], "pulse": ["width_code", "frequency_code"]}
COMMANDS = {"startup", "pulse"}
# The pulse bench prints these for every burst, and its spectral figures only for a burst that it found
PULSE_ALWAYS = ["pulses_per_edge", "vpp_v"]
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
ROW = re.compile(r"^row (\w+), (met|missed|measured|not measured)\b[^:]*: (.*)$", re.MULTILINE)
PLAIN = re.compile(r"^Not a sign-off\. (?:Schematic of (.+)|Extracted netlists|Configured netlists); runs in ", re.MULTILINE)
BENCH_FAILED = re.compile(r"^(?:\w+ bench failed: .+|FAIL .+)$", re.MULTILINE)


def stop(message):
    sys.exit(f"crossings_blocks_table: {message}")


def load(path):
    """The configuration and the files it includes, each as (path, table), the configuration last."""
    path = Path(path)
    if not path.is_file():
        stop(f"missing configuration {path}")
    table = tomllib.loads(path.read_text())
    included = table.get("include", [])
    included = [included] if isinstance(included, str) else included
    return [part for name in included for part in load(ROOT / name)] + [(path, table)]


def configuration(path=CONFIG):
    """Crossing points, sign-off corners, benches and rows of the recorded configuration."""
    files = load(path)
    corners = {corner["name"]: corner for _, table in files for corner in table.get("corner", [])}
    points = [corner["name"] for corner in files[-1][1].get("corner", [])]
    if not points:
        stop(f"{path} adds no corner")
    rows = []
    for file, table in files:
        origin = "specification" if file.name.endswith(".limits.toml") else "project"
        rows += [dict(row, origin=origin) for row in table.get("spec", [])]
    benches = {bench["name"]: bench for _, table in files for bench in table.get("bench", [])}
    if missing := [name for name in BENCHES if name not in benches]:
        stop(f"no bench {', '.join(missing)} in {path}")
    return {"points": points, "corners": corners, "rows": rows, "benches": benches}


def passives(corner):
    return corner.get("res", "typ"), corner.get("cap", "typ"), corner.get("hbt", "typ")


def locked(config, point):
    """Sign-off corners of the point's process."""
    process = config["corners"][point]["process"]
    return [corner for name, corner in config["corners"].items()
            if name not in config["points"] and corner["process"] == process]


def crosses_passives(config, point):
    corner, others = config["corners"][point], locked(config, point)
    if not others:
        stop(f"no sign-off corner of process {corner['process']} beside {point}")
    return all(passives(other) != passives(corner) for other in others)


def describe(config, point):
    corner = config["corners"][point]
    if crosses_passives(config, point):
        return "passives against the transistors"
    supplies = {other["vdd"] for other in locked(config, point)}
    if corner["vdd"] not in supplies:
        return f"{'high' if corner['vdd'] > max(supplies) else 'low'} supply against the process"
    return "as a sign-off corner"


def bench_points(config, bench):
    """Points at which a bench runs, the pulse bench at the passives points only."""
    if bench == "pulse":
        return [point for point in config["points"] if crosses_passives(config, point)]
    return list(config["points"])


def left_out(row):
    return bool(row.get("stretch")) or "samples" in row


def applies(config, row, point):
    """Whether a row holds at a point. A row held at some corners holds at points of their process and temperature."""
    if left_out(row):
        return False
    if "corners" not in row:
        return True
    corner = config["corners"][point]
    return any(config["corners"][name]["process"] == corner["process"] and config["corners"][name]["temp"] == corner["temp"]
               for name in row["corners"])


def bench_rows(config, bench):
    return [row for row in config["rows"] if row["figure"].partition(".")[0] == bench]


def judged(config, bench):
    """Figures of the bench's rows that hold at one of its points at least, in the order of the rows."""
    names = [row["figure"].partition(".")[2] for row in bench_rows(config, bench)
             if any(applies(config, row, point) for point in bench_points(config, bench))]
    return list(dict.fromkeys(names))


def point_limits(config, bench, point):
    """(least, most) of each judged figure at a point, the tightest over the rows that hold there."""
    limits = {}
    for row in bench_rows(config, bench):
        if not applies(config, row, point):
            continue
        low, high = limits.get(row["figure"].partition(".")[2], (None, None))
        if row.get("min") is not None:
            low = row["min"] if low is None else max(low, row["min"])
        if row.get("max") is not None:
            high = row["max"] if high is None else min(high, row["max"])
        limits[row["figure"].partition(".")[2]] = (low, high)
    return limits


def outside(value, limit):
    low, high = limit
    return (low is not None and value < low) or (high is not None and value > high)


def check_conditions(path, corner):
    """Stop unless the run's models, supply and temperature are those of its point."""
    if not path.is_file():
        stop(f"missing {path}")
    text = path.read_text()
    wanted = [rf"^\.lib \S+ mos_{corner['process']}$", rf"^\.temp {corner['temp']:g}(\.0*)?$", rf"^\.param vdd={corner['vdd']:g}0*$"]
    wanted += [rf"^\.lib \S+ {part}_{level}$" for part, level in zip(("res", "cap", "hbt"), passives(corner))]
    if missing := [pattern for pattern in wanted if not re.search(pattern, text, re.MULTILINE)]:
        stop(f"{path}: not run at {corner['name']} (no line {missing[0]!r})")


def read_values(path, names, strict=True):
    """{name: [values]} of the lines 'name = number' in a bench log, for the names asked for.

    A value that is no number stops the script, or is passed over where strict is false.
    """
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = VALUE.match(line)
        if not match or match[1].lower() not in names:
            continue
        if not NUMBER.fullmatch(match[2]) or not math.isfinite(float(match[2])):
            if not strict:
                continue
            stop(f"{path} line {number}: {match[1]} has no number ({match[2]!r})")
        found.setdefault(match[1].lower(), []).append(float(match[2]))
    return found


def read_run(root, config, point, bench):
    """One run from signoff's output, its exit status and the bench's log."""
    run = Path(root) / point / bench
    status_path, output_path = run.with_suffix(".status"), run.with_suffix(".txt")
    for path in (status_path, output_path):
        if not path.is_file():
            stop(f"missing {path}")
    status = status_path.read_text().strip()
    if not status.isdigit():
        stop(f"{status_path}: no exit status ({status!r})")
    status = int(status)
    output = output_path.read_text()

    # Tell a run that stopped from one that missed a row
    summary = re.search(rf"^{re.escape(bench)} {re.escape(point)}\b[^:]*: (.+)$", output, re.MULTILINE)
    rows = {match[1]: (match[2], match[3]) for match in ROW.finditer(output)}
    # A stretch row gates nothing, so it leaves the exit status alone
    stretch = {row["name"] for row in config["rows"] if row.get("stretch")}
    gating = [word for name, (word, _) in rows.items() if name not in stretch]
    fault = None
    if status > 1:
        lines = output.strip().splitlines()
        fault = f"signoff sim exited with {status}" + (f": {lines[-1]}" if lines else "")
    elif summary is None:
        stop(f"{output_path}: no summary line for {bench} at {point}")
    elif not re.match(r"\w+=", summary[1]):
        fault = summary[1]
    elif unmeasured := [name for name, (word, _) in rows.items() if word == "not measured"]:
        fault = f"row {unmeasured[0]} not measured: {rows[unmeasured[0]][1]}"
    elif status == 1 and "missed" not in gating:
        stop(f"{output_path}: exit status 1 with no failed run and no missed row")
    elif status == 0 and "missed" in gating:
        stop(f"{output_path}: exit status 0 with a missed row")

    logs = sorted(run.glob(f"spec/{bench}/*/{'command' if bench in COMMANDS else 'run'}.log"))
    if len(logs) > 1:
        stop(f"{run}: {len(logs)} bench logs, expected one")
    log = logs[0] if logs else None
    own = BENCH_FAILED.findall(log.read_text()) if log else []

    if log:
        check_conditions(log.parent / ("header.spice" if bench in COMMANDS else "run.sp"), config["corners"][point])
    names = judged(config, bench) + CONTEXT.get(bench, [])

    # Keep a run that stopped as failed, with the bench's own reason and the figures it printed before it stopped
    if fault or own:
        printed = read_values(log, set(names), strict=False) if log and bench != "pulse" else {}
        return {"failed": "; ".join(dict.fromkeys(own)) or fault, "log": log, "output": output_path, "values": printed}
    if log is None:
        stop(f"missing log {run}/spec/{bench}/*/")
    plain = PLAIN.search(output)
    if not plain:
        stop(f"{output_path}: no line naming the schematics")
    result = {"log": log, "output": output_path, "schematics": [name.strip() for name in (plain[1] or "").split(",") if name.strip()]}

    # Read both bursts of the pulse bench as the crossings table does
    values = read_values(log, set(names))
    if bench == "pulse":
        corner = config["corners"][point]
        figures = crossings_table.read(log, crossings_table.PROCESSES | {point: corner["process"]})
        if (figures["vdd"], figures["temp"]) != (corner["vdd"], corner["temp"]):
            stop(f"{log}: held at {figures['vdd']:g} V and {figures['temp']:g} C, expected {corner['vdd']:g} V and {corner['temp']:g} C")
        if "failed" in figures:
            return {"failed": figures["failed"], "log": log, "output": output_path, "values": {}}
        bursts = figures["bursts"]
        if missing := [f"{name} in burst {burst}" for burst in (1, 2) for name in PULSE_ALWAYS if name not in bursts[burst]]:
            stop(f"{log}: missing {', '.join(missing)}")
        values = {name: [bursts[burst].get(name) for burst in (1, 2)] for name in judged(config, bench)}
        values |= {name: [figures[name]] for name in CONTEXT["pulse"] if name in figures}
        result["pulse"] = figures
    if missing := [name for name in names if not values.get(name)]:
        stop(f"{log}: missing {', '.join(missing)}")
    return result | {"values": values}


def bound(limit, unit=""):
    low, high = limit
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}" if low != high else f"exactly {low:g}{unit}"
    return f"at least {low:g}{unit}" if low is not None else f"at most {high:g}{unit}"


def misses(config, bench, point, run):
    """What a run misses among the rows that hold at its point, in words, a failed run first."""
    limits = point_limits(config, bench, point)
    if bench == "pulse" and "failed" not in run:
        return crossings_table.misses(run["pulse"], limits)
    found = [f"failed ({run['failed']})"] if "failed" in run else []
    return found + [f"{name} {value:.4g} ({bound(limit)})" for name, limit in limits.items()
                    for value in run["values"].get(name, []) if outside(value, limit)]


def figure_cell(values, limit):
    cells = []
    for value in values:
        text = "none" if value is None else f"{value:.4g}"
        cells.append(f"**{text}**" if limit and (value is None or outside(value, limit)) else text)
    return " / ".join(cells)


def headings(config, bench):
    context = ["Codes (width, frequency)"] if bench == "pulse" else CONTEXT.get(bench, [])
    return ["Point", "Transistors, passives", "vdd (V)", "Temperature (C)", *context, *judged(config, bench), "Misses"]


def table_line(config, bench, point, run):
    corner = config["corners"][point]
    found = ", ".join(misses(config, bench, point, run)) or "none"
    cells = [point, f"{corner['process']}, {passives(corner)[0]}", f"{corner['vdd']:g}", f"{corner['temp']:g}"]
    values, limits = run["values"], point_limits(config, bench, point)

    # Show a context figure once, as a meas and a print can both give it
    if bench == "pulse":
        cells.append(f"{values['width_code'][-1]:g}, {values['frequency_code'][-1]:g}" if "width_code" in values else "")
    else:
        cells += [figure_cell(values.get(name, [])[-1:], None) for name in CONTEXT.get(bench, [])]
    cells += [figure_cell(values.get(name, []), limits.get(name)) for name in judged(config, bench)]
    return "| " + " | ".join(cells + [found]) + " |"


def table(config, bench, runs):
    names = headings(config, bench)
    return ["| " + " | ".join(names) + " |", "|---" * len(names) + "|"] + \
        [table_line(config, bench, point, runs[point]) for point in bench_points(config, bench)]


def row_words(config, bench):
    """The rows judged in a bench's table, with their limits and where they hold."""
    words = []
    for row in bench_rows(config, bench):
        if left_out(row) or not any(applies(config, row, point) for point in bench_points(config, bench)):
            continue
        limit = bound((row.get("min"), row.get("max")), row.get("unit", ""))
        where = "" if "corners" not in row else \
            f", held at {' and '.join(row['corners'])} and so judged at {', '.join(point for point in bench_points(config, bench) if applies(config, row, point))} only"
        words.append(f"{row['name']} ({row['figure'].partition('.')[2]}, {limit}, the {row['origin']}'s{where})")
    return words


def run_date(runs):
    """UTC day, or first and last day, on which signoff wrote the runs' output."""
    dates = sorted({datetime.datetime.fromtimestamp(run["output"].stat().st_mtime, datetime.timezone.utc).date() for run in runs})
    return dates[0].isoformat() if len(dates) == 1 else f"{dates[0].isoformat()} to {dates[-1].isoformat()}"


NOTES = {
    "idle": "idle_ua is printed twice, with the trigger low and then high after its burst.",
    "startup": "The bench searches the codes at the point's transistors and passives, 1.2 V and 27 C, holds them and "
               "starts the ring at the point, with the widest gate.",
    "pulse": "Each figure is given for the first burst and then the second, and both count. The bench searches the "
             "codes at the point's transistors and passives, 1.2 V and 27 C, and holds them at the point.",
}


def listed(names):
    names = list(names)
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else "".join(names)


def document(config, runs, day):
    points, corners = config["points"], config["corners"]
    cells = {bench: config["benches"][bench]["cell"] for bench in BENCHES}
    schematics = sorted({name for bench in BENCHES for run in runs[bench].values() for name in run.get("schematics", [])})
    extracted = sorted({name for bench in BENCHES for run in runs[bench].values() if "schematics" in run
                        for name in cells[bench] if name not in run["schematics"]})
    held = [row for row in config["rows"] if "corners" in row and not left_out(row)]
    nowhere = [row["name"] for row in held if not any(applies(config, row, point) for point in points)]

    # Describe the sign-off pairing of each process that the points cross
    pairing = []
    for process in dict.fromkeys(corners[point]["process"] for point in points):
        others = locked(config, next(point for point in points if corners[point]["process"] == process))
        levels = listed(sorted({passives(other)[0] for other in others}))
        supplies = listed(f"{vdd:g}" for vdd in sorted({other["vdd"] for other in others}))
        pairing.append(f"{process} transistors with {levels} res, cap and hbt at {supplies} V")

    text = [
        "# Block benches at the crossings",
        "",
        f"Generated by benches/crossings_blocks_table.py from `make crossings_blocks`, run on {day} (UTC).",
        "",
        f"The sign-off corners pair {listed(pairing)}. The points below cross them the other way, with each process "
        "at the other end of the supply, and with the passives against the transistors. Each block's shortest bench "
        "was run once at every point with `signoff sim signoff/recorded/crossings.toml BENCH --corner POINT --samples 0 "
        "-j 1`. The pulse bench ran at the passives points only, because `make crossings` covers the supply and "
        "temperature crossings of each process with the sign-off passives (results/crossings.md).",
        "",
        f"{listed(extracted) or 'No cell'} {'is' if len(extracted) == 1 else 'are'} extracted from the layout in "
        f"every bench that holds {'it' if len(extracted) == 1 else 'them'}, and {listed(schematics) or 'no cell'} "
        f"{'is a schematic' if len(schematics) == 1 else 'are schematics'} with wire loads.",
        "",
        "| Point | Transistors | Res, cap and hbt | vdd (V) | vddio (V) | Temperature (C) | Crossing |",
        "|---|---|---|---|---|---|---|",
    ]
    for point in points:
        corner = corners[point]
        text.append(f"| {point} | {corner['process']} | {', '.join(passives(corner))} | {corner['vdd']:g} | "
                    f"{corner.get('params', {}).get('vddio', 'none')} | {corner['temp']:g} | {describe(config, point)} |")
    text += [
        "",
        "The limits are read from the specification's rows (signoff/agrip.limits.toml) and the project's rows "
        "(signoff/agrip.toml). A row that holds at some corners only is judged here at the points of the same process "
        "and temperature as one of those corners"
        + (f", so {listed(nowhere)} {'is' if len(nowhere) == 1 else 'are'} judged at no point" if nowhere else "")
        + ". Stretch rows and mismatch rows are left out. Note that `signoff sim --corner` judges every row at the "
        "point that it is given, so its own output can list a row that does not hold there. A figure in bold misses "
        "a row that holds at its point. A run that failed shows the figures that its bench printed before it "
        "stopped, judged in the same way, although signoff takes none of them.",
        "",
    ]

    failures, missed = [], []
    for bench, title in BENCHES.items():
        words = row_words(config, bench)
        text += [f"## {title} ({bench} bench)", "", f"Rows: {'; '.join(words)}.", ""]
        if bench in NOTES:
            text += [NOTES[bench], ""]
        text += table(config, bench, runs[bench]) + [""]
        for point in bench_points(config, bench):
            run = runs[bench][point]
            if "failed" in run:
                failures.append(f"{bench} at {point}: {run['failed']}")
            elif found := misses(config, bench, point, run):
                missed.append(f"{bench} at {point}: {', '.join(found)}")

    text += ["## Summary", ""]
    if not failures and not missed:
        text += ["Every run finished, and no figure misses a row that holds at its point.", ""]
    if missed:
        text += ["Runs that miss a row:", ""] + [f"- {line}" for line in missed] + [""]
    if failures:
        text += ["Runs that failed:", ""] + [f"- {line}" for line in failures] + [""]
    return text, failures, missed


def main():
    parser = argparse.ArgumentParser(description="Write the table of block benches at the crossings")
    parser.add_argument("--output", required=True, type=Path)
    parser.add_argument("root", type=Path, help="folder of the runs, with POINT/BENCH runs")
    parser.add_argument("--config", type=Path, default=CONFIG)
    options = parser.parse_args()
    config = configuration(options.config)

    # Read every run before writing anything
    runs, outputs = {}, []
    for bench in BENCHES:
        runs[bench] = {}
        for point in bench_points(config, bench):
            run = read_run(options.root, config, point, bench)
            runs[bench][point] = run
            outputs.append(run)
            print(f"read {bench} at {point}: {'failed' if 'failed' in run else 'finished'}", flush=True)
    text, failures, missed = document(config, runs, run_date(outputs))
    options.output.write_text("\n".join(text))
    print(f"wrote {options.output}, {len(missed)} runs with misses, {len(failures)} failed runs", flush=True)
    if failures or missed:
        sys.exit(f"crossings_blocks_table: {len(missed)} runs miss a row and {len(failures)} failed")


if __name__ == "__main__":
    main()
