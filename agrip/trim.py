# Trim search on the whole circuit

import fcntl
import hashlib
import json
import math
import os
import re
from pathlib import Path

from . import measure
from .session import SimulationError, value

ROOT = Path(__file__).resolve().parent.parent

TRIM_VDD = 1.2
TRIM_TEMP = 27.0
WIDTH_TARGET = 0.85e-9
FREQUENCY_TARGET = 8.1e9
FIRST_EDGE = 1e-9
PERIOD = 50e-9
TRIGGER_HIGH = 10e-9
EDGE = 50e-12
SEARCH_STOP = FIRST_EDGE + PERIOD + 3e-9
RAIL_TARGET = 1.0
RAIL_CODES = range(8)
RAIL_START = 3
WIDTH_CODES = range(8)
FREQUENCY_CODES = range(8)
WIDTH_START = 3
# The width search runs at this frequency code, where the frequency walk then starts, since
# the gate does not depend on the ring's code.
FREQUENCY_START = 3
# Relative change of each searched figure for one code step, from the searches of the clean-clone
# CI run of 2026-12-24 (commit b0f9b25) at typ, ss and ff. A walk starts at the code that the
# step predicts from the first run, and then walks to the nearest code as before.
# rail: 0.9816, 1.0127, 1.0422 V at typ; 0.9718 to 1.0673 V over codes 0 to 3 at ss; 0.9087 to
#   1.0208 V over codes 3 to 7 at ff: 2.8 to 3.2% a code
# width: 0.797, 0.884 ns at typ; 0.866 to 1.275 ns over codes 0 to 3 at ss; 0.665 to 0.928 ns
#   over codes 3 to 7 at ff: 7.5 to 15% a code
# ring times three: 9.157, 8.606, 8.005, 7.423 GHz at typ; 7.812, 7.264, 6.743 GHz at ss;
#   11.571, 10.876 GHz at ff: 6.0 to 7.7% a code, falling
RAIL_STEP = 0.03
WIDTH_STEP = 0.11
FREQUENCY_STEP = 0.065
# Records of the searches, one for each die (see held_codes)
RECORDS = ROOT / "build" / "trim_records"
# The rail is read at idle over the second half of a transient with the trigger held low.
RAIL_STOP = 100e-9
RAIL_SETTLED = 1e-3
# The step is left to the truncation error with trtol=1, which follows the 8 GHz ringing
# as closely as a 2 ps step (vpp within 0.1%) and strides across the idle time between bursts.
MAX_STEP = 400e-12
SEARCH_VECTORS = ["v(rfout)", "v(xdut.gate)", "v(vdd)"]
RING_NODES = ["v(xdut.xcore.n1)", "v(xdut.xcore.n2)", "v(xdut.xcore.n3)"]
# ring_supply has a false operating point near 0.3 V, so a run whose rail is that low is refused
RAIL_FLOOR = 0.6
# Operating point aid for the runs at a corner, see TrimBench.settle
AID_START = 0.7
AID_TOLERANCE = 0.1e-3
AID_STEPS = 10
AID_RETRIES = 3
AID_NUDGE = 0.05e-3

CIRCUIT = """
* Supply and trim pins
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vwtrim0 wtrim0 0 dc 0
vwtrim1 wtrim1 0 dc 0
vwtrim2 wtrim2 0 dc 0
vrtrim0 rtrim0 0 dc 0
vrtrim1 rtrim1 0 dc 0
vrtrim2 rtrim2 0 dc 0
vftrim0 ftrim0 0 dc 0
vftrim1 ftrim1 0 dc 0
vftrim2 ftrim2 0 dc 0

* Trigger through 50 ohm
vtrig trigger_source 0 pulse(0 {vdd} 1n 50p 50p 10n 50n 2)
rtrig trigger_source trig 50

* Device and pad load
xdut trig wtrim0 wtrim1 wtrim2 ftrim0 ftrim1 ftrim2 rtrim0 rtrim1 rtrim2 rfout vdd vss agrip
rload rfout 0 50
cpad rfout 0 100f

* Operating point aid
* At ss and -40 C gmin and source stepping fail on ring_supply's loop around the held core.
* aid_on ties vring to aid_level through 1 kohm in the operating point only, and the bench
* moves aid_level onto vring itself, so the tie carries no current in the solution.
vaid_on aid_on 0 dc 0
vaid_level aid_level 0 dc 0
baid xdut.vring 0 i = time > 0 ? 0 : v(aid_on) * (v(xdut.vring) - v(aid_level)) / 1000

* ready's timer has no history in the operating point, and at ss source stepping left its
* node part-charged from vdd with every pull-up off, so ready started low. The tie pulls
* it with 1 Mohm in the operating point only, which any active pull-up overrides.
bwait xdut.xsupply.xloop.wait 0 i = time > 0 ? 0 : v(xdut.xsupply.xloop.wait) / 1e6

* KLU solves the extracted core about 2.5 times faster than Sparse, with the same waveforms.
.option method=gear reltol=1e-4 trtol=1 klu
"""


def code_bits(prefix, code):
    """The three pins' sources of one code, bit 0 first."""
    return {f"v{prefix}{bit}": code >> bit & 1 for bit in range(3)}


def code_lines(vdd, width_code, frequency_code, rail_code=None):
    """alter lines that set the trim pins' sources to the codes' bits at vdd.

    A deck on a fixed vring has no rail pins, so the rail code is left out when it is None.
    """
    bits = code_bits("wtrim", width_code) | code_bits("ftrim", frequency_code)
    if rail_code is not None:
        bits |= code_bits("rtrim", rail_code)
    return [f"alter {source} dc = {bit * vdd:g}" for source, bit in bits.items()]


class TrimBench:
    """Transients of the whole circuit in one ngspice session, codes and conditions set by alter."""

    def __init__(self, session, log, folder):
        self.session = session
        self.log = log
        self.folder = folder
        self.expected = []
        self.runs = 0
        # The rail code is chosen first and then held for every run, as on a trimmed die
        self.rail_code = 0
        self.rail_level = None

    def set_conditions(self, vdd, temp, width_code, frequency_code, edges=2, first_edge=FIRST_EDGE):
        lines = [f"option temp={temp:g}", f"alter vdd dc = {vdd:g}"]
        lines += code_lines(vdd, width_code, frequency_code, self.rail_code)
        lines.append(f"alter @vtrig[pulse] = [ 0 {vdd:g} {first_edge:g} {EDGE:g} {EDGE:g} {TRIGGER_HIGH:g} {PERIOD:g} {edges} ]")
        self.session.send("\n".join(lines))

    def settle(self, label, vdd, temp, conditions):
        """Find the operating point at a corner with the vring tie, and leave the tie current-free.

        The tie starts below every vring level, so ring_supply stays in regulation and sources
        the tie's current. Each step sets the tie to the vring just found, until it moves less
        than AID_TOLERANCE.

        At ss, -40 C and 1.32 V a step failed every stepping method with the tie at 0.97851785 V,
        while single operating points with the tie at 0.9785 V and near it converged. A failed
        step is therefore kept in the log, the circuit is reset, conditions() sets the corner
        again (reset drops every alter), and the step is repeated with the tie AID_NUDGE lower.
        """
        level = AID_START
        retries = 0
        moved = math.inf
        for step in range(1, AID_STEPS + 1):
            name = f"{label}_op{step}"
            self.session.send(f"alter vaid_on dc = 1\nalter vaid_level dc = {level:.9g}")
            try:
                reply = self.session.send("op\nprint v(vdd) v(xdut.vring)")
            except SimulationError as error:
                self.expected.append((name, temp, None))
                self.session.note(measure.conditions_line(name, temp, None))
                retries += 1
                if retries > AID_RETRIES:
                    raise SimulationError(f"{label}: {retries} operating points failed with the tie, the last: {error}")
                self.session.note(f"{label}: no operating point with the tie at {level:.9g} V ({error}), "
                                  f"reset and retried {1e3 * AID_NUDGE:g} mV lower")
                level -= AID_NUDGE
                self.session.send("reset")
                conditions()
                continue
            self.expected.append((name, temp, vdd))
            self.session.note(measure.conditions_line(name, temp, value(reply, "v(vdd)")))
            found = value(reply, "v(xdut.vring)")
            if found < RAIL_FLOOR:
                raise SimulationError(f"{label}: vring sits at {found:.3f} V with the tie, so ring_supply did not start")
            self.session.note(f"{label}: tie at {level:.6f} V, vring {found:.6f} V")
            moved = abs(found - level)
            if moved < AID_TOLERANCE:
                return found
            level = found
        raise SimulationError(f"{label}: vring still moved {1e3 * moved:.3f} mV after {AID_STEPS} steps of the tie")

    def run(self, label, vdd, temp, width_code, frequency_code, stop, vectors, edges=2, max_step=MAX_STEP,
            first_edge=FIRST_EDGE):
        """One transient. Returns (t, {vector: values}).

        A run away from the trim conditions first settles its operating point with the vring tie.
        """
        def conditions():
            self.set_conditions(vdd, temp, width_code, frequency_code, edges, first_edge)

        conditions()
        if (vdd, temp) != (TRIM_VDD, TRIM_TEMP):
            self.settle(label, vdd, temp, conditions)
        else:
            self.session.send("alter vaid_on dc = 0")
        self.runs += 1
        data = self.folder / f"run{self.runs}.txt"
        saved = list(dict.fromkeys(list(vectors) + ["v(vdd)", "v(xdut.vring)"]))
        commands = "\n".join([
            f"save {' '.join(saved)}",
            f"tran 1p {stop:g} 0 {max_step:g}",
            f"meas tran supply avg v(vdd) from=0 to={stop:g}",
            f"meas tran rail min v(xdut.vring) from=0 to={stop:g}",
            "set wr_vecnames",
            f"wrdata {data} {' '.join(saved)}",
        ])

        # Retry a failed operating point at the trim conditions with the vring tie
        # The drawn core at ss, 27 C failed every stepping method at rail code 3, where the tie converged.
        try:
            reply = self.session.send(commands)
        except SimulationError as error:
            if (vdd, temp) != (TRIM_VDD, TRIM_TEMP):
                raise
            self.expected.append((f"{label}_untied", temp, None))
            self.session.note(measure.conditions_line(f"{label}_untied", temp, None))
            self.session.note(f"{label}: the transient found no operating point ({error}), settled with the tie and retried")
            self.session.send("reset")
            conditions()
            self.settle(label, vdd, temp, conditions)
            reply = self.session.send(commands)
        measured = value(reply, "supply")
        rail = value(reply, "rail")
        if rail < RAIL_FLOOR:
            raise SimulationError(f"{label}: vring falls to {rail:.3f} V, so ring_supply did not start")
        self.expected.append((label, temp, vdd))
        self.session.note(measure.conditions_line(label, temp, measured))

        # Stop at the first analysis that ran at other conditions than meant
        measure.check_conditions(self.log.read_text(), self.expected)
        return measure.read_wrdata(data, saved)

    def gate_width(self, t, traces, vdd, edge=FIRST_EDGE + PERIOD):
        return measure.pulse_width(t, traces["v(xdut.gate)"], vdd / 2, edge - 0.2e-9)


def nearest(values, target):
    """Index of the value nearest target; the lower index wins a tie."""
    if not values:
        raise ValueError("no values to choose from")
    distances = [abs(value - target) for value in values]
    return distances.index(min(distances))


def walk(evaluate, codes, start, target, rising, step=None):
    """Code whose value is nearest target, walking from start while the distance falls.

    The value must move monotonically with the code, upwards when rising is true. With step, the
    relative change of the value for one code, the walk evaluates start and then starts again
    from the code that the step predicts for target; the distance to target falls and then rises
    along the codes, so the walk ends at the same code from any start. Returns the code and the
    values that were evaluated, by code.
    """
    codes = list(codes)
    values = {}

    def at(code):
        if code not in values:
            values[code] = evaluate(code)
        return values[code]

    code = start
    if step is not None and at(start) > 0 and target > 0:
        moved = round(math.log(target / at(start)) / math.log(1 + step if rising else 1 - step))
        code = min(max(start + moved, codes[0]), codes[-1])
    direction = 1 if (at(code) < target) == rising else -1
    while code + direction in codes:
        if abs(at(code + direction) - target) >= abs(at(code) - target):
            break
        code += direction
    chosen = sorted(values)
    return chosen[nearest([values[code] for code in chosen], target)], values


def rail_level(bench, code, report=print):
    """Idle vring at rail code code, 1.2 V and 27 C, from a transient with the trigger held low."""
    bench.rail_code = code
    t, traces = bench.run(f"rail{code}", TRIM_VDD, TRIM_TEMP, 0, FREQUENCY_START, RAIL_STOP, ["v(xdut.vring)"],
                          first_edge=2 * RAIL_STOP)
    rail = traces["v(xdut.vring)"]
    early = measure.mean_over(t, rail, 0.25 * RAIL_STOP, 0.5 * RAIL_STOP)
    level = measure.mean_over(t, rail, 0.5 * RAIL_STOP, RAIL_STOP)
    if abs(level - early) > RAIL_SETTLED * level:
        raise SimulationError(f"rail code {code}: vring still moves from {early:.6f} V to {level:.6f} V at idle")
    report(f"search rail code {code}: vring {level:.6f} V")
    return level


def search(bench, frequency_code=None, report=print):
    """Rail code, width code, then frequency code, at 1.2 V and 27 C on the second burst.

    Returns the three codes and leaves the rail code set on the bench.
    """
    # Walk the rail code from the middle of its range, a higher code giving a higher vring
    rail_code, levels = walk(lambda code: rail_level(bench, code, report), RAIL_CODES, RAIL_START, RAIL_TARGET,
                             rising=True, step=RAIL_STEP)
    bench.rail_code = rail_code
    bench.rail_level = levels[rail_code]

    # Walk the width code from the middle of its range, keeping the ring's frequency of each run
    ring = {}

    def width(code):
        t, traces = bench.run(f"width{code}", TRIM_VDD, TRIM_TEMP, code, FREQUENCY_START, SEARCH_STOP,
                              SEARCH_VECTORS + RING_NODES)
        value = bench.gate_width(t, traces, TRIM_VDD)
        report(f"search width code {code}: gate {value * 1e9:.4f} ns")
        ring[code] = ring_times_three(bench, t, traces)
        return value

    width_code, _ = walk(width, WIDTH_CODES, WIDTH_START, WIDTH_TARGET, rising=True, step=WIDTH_STEP)
    if frequency_code is not None:
        return rail_code, width_code, frequency_code

    # Search the frequency code on the ring itself, three times its frequency while the gate
    # is high in the second burst. The output's spectral peak is no measure here: a ring too
    # slow for the gate leaves a burst of one or two periods whose spectrum peaks at the
    # filter's centre, so the peak did not fall with the code. The walk starts at the code
    # whose run at the chosen width the width search has already made.
    def third_harmonic(code):
        if code == FREQUENCY_START:
            value = ring[width_code]
            report(f"search frequency code {code}: ring times three {value / 1e9:.3f} GHz, from the width run")
            return value
        t, traces = bench.run(f"frequency{code}", TRIM_VDD, TRIM_TEMP, width_code, code, SEARCH_STOP,
                              SEARCH_VECTORS + RING_NODES)
        value = ring_times_three(bench, t, traces)
        report(f"search frequency code {code}: ring times three {value / 1e9:.3f} GHz")
        return value

    frequency_code, _ = walk(third_harmonic, FREQUENCY_CODES, FREQUENCY_START, FREQUENCY_TARGET, rising=False,
                             step=FREQUENCY_STEP)
    return rail_code, width_code, frequency_code


def ring_times_three(bench, t, traces):
    """Three times the ring frequency while the gate is high in the second burst."""
    rising = measure.rising_edges(t, traces["v(xdut.gate)"], TRIM_VDD / 2)
    rising = rising[rising > FIRST_EDGE + PERIOD - 0.2e-9]
    if len(rising) == 0:
        raise measure.WaveformError("the gate never rises in the second burst of a search run")
    opened = float(rising[0])
    closed = opened + bench.gate_width(t, traces, TRIM_VDD)
    return measure.ring_third_harmonic(t, [traces[node] for node in RING_NODES], opened, closed)


# The header's lines that only set the corner's own conditions, and comment lines
CORNER_LINE = re.compile(r"^\s*(\*|\.temp\b|\.param\s+vdd(io)?\s*=)", re.IGNORECASE)
INCLUDE_LINE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.IGNORECASE)


def die_key(includes, frequency_code=None):
    """Key of the die that a search trims: what its deck simulates, less the corner's conditions.

    includes are the deck's included files, the signoff header first. Every search run sets its
    temperature and supply itself and check_conditions stops a run at any other, so the header's
    .temp and .param vdd lines are left out, and so are comment lines: the two corners of one
    process, and the benches of one mismatch sample, which draw the same mismatch from the same
    seed and netlist, share a key. Files that an included file includes in turn are read too,
    but for the kit's. The search's own modules are part of the key, so a change to them starts
    new records.
    """
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    digest = hashlib.sha256()

    def add(path, header):
        path = Path(path)
        text = path.read_text()
        kept = [line for line in text.splitlines() if not (header and CORNER_LINE.match(line)) and not line.startswith("*")]
        digest.update("\n".join(kept).encode() + b"\0")
        for line in kept:
            match = INCLUDE_LINE.match(line)
            if match and not match.group(1).startswith(kit):
                add(path.parent / match.group(1), False)

    for number, path in enumerate(includes):
        add(path, number == 0)
    digest.update(CIRCUIT.encode() + b"\0" + repr(frequency_code).encode() + b"\0")
    for module in ("trim.py", "measure.py", "session.py"):
        digest.update((Path(__file__).parent / module).read_bytes())
    return digest.hexdigest()


def held_codes(bench, includes, frequency_code=None, report=print, records=RECORDS):
    """Rail, width and frequency codes of the die, searched once and then held, as on a trimmed die.

    The first bench of a die to get here searches its codes and writes a record of them; every
    other bench of that die waits for the record and holds the same codes. The record keeps the
    search's lines and says which run made it. A search that fails writes no record, so the next
    bench searches again. Leaves the rail code and level set on the bench.
    """
    key = die_key(includes, frequency_code)
    records.mkdir(parents=True, exist_ok=True)
    path = records / f"{key}.json"
    with open(records / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            record = json.loads(path.read_text())
            report(f"codes held from the trim record {key[:16]}, searched by {record['searched_by']}")
            for line in record["lines"]:
                report(f"record: {line}")
            bench.rail_code, bench.rail_level = record["rail_code"], record["rail_level"]
            return tuple(record["codes"])
        lines = []

        def note(line):
            lines.append(line)
            report(line)

        codes = search(bench, frequency_code, note)
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        sample = os.environ.get("SIGNOFF_SEED") or "none"
        folder = Path(bench.folder).resolve()
        shown = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
        record = {"codes": list(codes), "rail_code": bench.rail_code, "rail_level": bench.rail_level, "lines": lines,
                  "searched_by": f"the run in {shown} at {corner}, sample {sample}"}
        written = path.with_suffix(".part")
        written.write_text(json.dumps(record, indent=1) + "\n")
        written.replace(path)
        report(f"codes searched and written to the trim record {key[:16]}")
        return codes
