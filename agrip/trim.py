# Trim search on the whole circuit

import math

from . import measure
from .session import SimulationError, value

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


def walk(evaluate, codes, start, target, rising):
    """Code whose value is nearest target, walking from start while the distance falls.

    The value must move monotonically with the code, upwards when rising is true. Returns the
    code and the values that were evaluated, by code.
    """
    codes = list(codes)
    values = {start: evaluate(start)}
    step = 1 if (values[start] < target) == rising else -1
    code = start
    while code + step in codes:
        values[code + step] = evaluate(code + step)
        if abs(values[code + step] - target) >= abs(values[code] - target):
            break
        code += step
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
    rail_code, levels = walk(lambda code: rail_level(bench, code, report), RAIL_CODES, RAIL_START, RAIL_TARGET, rising=True)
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

    width_code, _ = walk(width, WIDTH_CODES, WIDTH_START, WIDTH_TARGET, rising=True)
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

    frequency_code, _ = walk(third_harmonic, FREQUENCY_CODES, FREQUENCY_START, FREQUENCY_TARGET, rising=False)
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
