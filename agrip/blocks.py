# Block simulations for the model and jitter benches

import math
from pathlib import Path

import numpy as np

from . import measure, model, trim
from .session import Session, SimulationError, deck_text, value

TRANSITIONS_PER_PERIOD = 2 * model.STAGES

EDGE = 0.2e-9
WINDOW = measure.BURST_WINDOW
STOP = EDGE + WINDOW
STEP = 5e-12
# The switches close after the ring has started, so the buffer's harmonics are read in the
# last ring period of the gate, which must start this long after the gate opens.
SWITCH_DELAY = 0.3e-9
AC_POINTS = 2000
AC_STOP = 20e9
CHARGE_START = 1e-9
CHARGE_WIDTH = 1e-9
RECOVERY_STOP = CHARGE_START + trim.PERIOD + 2e-9
TRAIN_BURSTS = 20
TRAIN_STOP = CHARGE_START + TRAIN_BURSTS * trim.PERIOD
# A 100 ps step limit gave the train's start level of a 10 ps one within 3 uV at typ, in a tenth of the time
TRAIN_MAX_STEP = 100e-12
CAPACITANCE_HZ = 300e6
NOISE_BAND = "dec 20 1meg 100g"
RAIL_NOISE_BAND = "dec 20 1k 1g"
RING = Path(__file__).resolve().parent.parent / "cells" / "ring_osc.spice"
BANK_ELEMENTS = 7
NODES = [f"v(xcore.n{number})" for number in (1, 2, 3)]

CHAIN = """
* Supply and pins
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vrail vring 0 dc 1.0
vwtrim0 wtrim0 0 dc 0
vwtrim1 wtrim1 0 dc 0
vwtrim2 wtrim2 0 dc 0
vftrim0 ftrim0 0 dc 0
vftrim1 ftrim1 0 dc 0
vftrim2 ftrim2 0 dc 0

* Trigger through 50 ohm
vtrig trigger_source 0 pulse(0 {vdd} 0.2n 50p 50p 10n 50n 1)
rtrig trigger_source trig 50

* Gate, core and filter on a fixed rail, with ready held high
xglitch trig wtrim0 wtrim1 wtrim2 vdd gate vring vdd vss glitch_gen
xcore gate ftrim0 ftrim1 ftrim2 drain vring vdd vss CORE
vport drain filter_in dc 0
xfilter filter_in rfout vdd vss shaping_filter
rload rfout 0 50
cpad rfout 0 100f

* Drain probe for the load that the idle core's drain and the filter make together
iprobe 0 drain dc 0 ac 1
.option method=gear reltol=1e-4 trtol=1 klu
"""

SUPPLY = """
* Regulator with a burst's charge as its load
vdd vdd 0 dc {vdd} ac 1
vss vss 0 dc 0
vrtrim0 rtrim0 0 dc 0
vrtrim1 rtrim1 0 dc 0
vrtrim2 rtrim2 0 dc 0
xsupply rtrim0 rtrim1 rtrim2 ready vring vdd vss ring_supply
iburst vring 0 dc 0 pulse(0 0 1n 50p 50p 1n 100n 1) ac 0
.nodeset v(vring)=1.0
.option method=gear reltol=1e-4
"""

PASSIVES = """
* The trim bank's elements and one feedback resistor
vdd vdd 0 dc {{vdd}}
vss vss 0 dc 0
{elements}vrsil rsil_top 0 dc 0.1
xrsil rsil_top 0 0 rsil {rsil}
"""

STAGE = """
* One ring stage held at its trip point by its own rsil, the node capacitance on both sides
vring vring 0 dc 1.0 ac 1
vdd vdd 0 dc {{vdd}}
xp out in vring vring sg13_lv_pmos {pmos}
xn out in source 0 sg13_lv_nmos {nmos}
xfooter source vdd 0 0 sg13_lv_nmos {footer}
xr out in 0 rsil {rsil}
cout out 0 {node:.6g}
cin in 0 {node:.6g}
"""


def ring_parameters(name, device):
    """Parameters of one device line of ring_osc, so that the block decks follow its sizes."""
    for line in RING.read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0] == name and device in words:
            return " ".join(words[words.index(device) + 1:])
    raise SimulationError(f"no {device} named {name} in {RING}")


class Blocks:
    """Block simulations, each in its own ngspice session, conditions set by alter."""

    def __init__(self, folder, includes):
        self.folder = folder
        self.includes = includes
        self.expected = {}
        self.runs = 0

    def session(self, name, body, extra=()):
        deck = self.folder / f"{name}.sp"
        deck.write_text(deck_text(f"Agrip block {name}", list(self.includes) + list(extra), body))
        self.expected[name] = []
        return Session(deck, self.folder / f"{name}.log", cwd=self.folder)

    def conditions(self, session, vdd, temp):
        """Set temperature and supply."""
        session.send(f"option temp={temp:g}\nalter vdd dc = {vdd:g}")

    def analysis(self, session, name, label, temp, vdd):
        """Log one analysis with its meant temperature and measured vdd, for the conditions check."""
        self.expected[name].append((label, temp, vdd))
        session.note(measure.conditions_line(label, temp, vdd))

    def check(self, name):
        measure.check_conditions((self.folder / f"{name}.log").read_text(), self.expected[name])


class Chain:
    """glitch_gen, pulse_core and shaping_filter on a fixed vring: gate, ring and drain current."""

    def __init__(self, blocks, name, core, extra=()):
        self.blocks = blocks
        self.name = name
        self.session = blocks.session(name, CHAIN.replace("CORE", core), extra)

    def run(self, label, vdd, temp, rail, width_code, frequency_code):
        session = self.session
        self.blocks.conditions(session, vdd, temp)
        lines = [f"alter vrail dc = {rail:.9g}"] + trim.code_lines(vdd, width_code, frequency_code)
        lines.append(f"alter @vtrig[pulse] = [ 0 {vdd:g} {EDGE:g} {trim.EDGE:g} {trim.EDGE:g} {trim.TRIGGER_HIGH:g} {trim.PERIOD:g} 1 ]")
        session.send("\n".join(lines))
        self.blocks.runs += 1
        data = self.blocks.folder / f"{self.name}{self.blocks.runs}.txt"
        vectors = ["v(gate)", "i(vport)", "i(vrail)", "v(rfout)"] + NODES
        reply = session.send("\n".join([
            f"tran {STEP:g} {STOP:g}",
            f"meas tran supply avg v(vdd) from=0 to={STOP:g}",
            "set wr_vecnames",
            f"wrdata {data} {' '.join(vectors)}",
        ]))
        self.blocks.analysis(session, self.name, label, temp, value(reply, "supply"))
        t, traces = measure.read_wrdata(data, vectors)
        return Burst(t, traces, vdd, rail)

    def load(self, label, vdd, temp, rail, width_code, frequency_code):
        """From a current into the idle core's drain: rfout per ampere, and the share that enters the filter."""
        session = self.session
        self.blocks.conditions(session, vdd, temp)
        session.send("\n".join([f"alter vrail dc = {rail:.9g}"] + trim.code_lines(vdd, width_code, frequency_code)))
        data = self.blocks.folder / f"{self.name}_load.txt"
        supply = value(session.send("op\nprint v(vdd)"), "v(vdd)")
        self.blocks.analysis(session, self.name, f"{label}_op", temp, supply)
        session.send("\n".join([
            f"ac lin {AC_POINTS} {AC_STOP / AC_POINTS:g} {AC_STOP:g}",
            "set wr_vecnames",
            f"wrdata {data} v(rfout) i(vport)",
        ]))
        self.blocks.analysis(session, self.name, f"{label}_ac", temp, supply)
        frequency, (transfer, share) = read_ac(data, 2)
        return Load(frequency, transfer, share)

    def close(self):
        self.session.close()
        self.blocks.check(self.name)


class Load:
    """The drain's load: rfout per ampere of device current, and the share of it that enters the filter."""

    def __init__(self, frequency, transfer, share):
        self.frequency = frequency
        self.transfer = transfer
        self.share = share

    def at(self, frequency):
        def resample(values, outside):
            return (np.interp(frequency, self.frequency, values.real, left=outside, right=outside)
                    + 1j * np.interp(frequency, self.frequency, values.imag, left=0, right=0))
        return resample(self.transfer, 0), resample(self.share, 1)


class Burst:
    """Figures of one block burst."""

    def __init__(self, t, traces, vdd, rail):
        self.t = t
        self.traces = traces
        self.rail = rail
        rising = measure.rising_edges(t, traces["v(gate)"], vdd / 2)
        if rising.size == 0:
            raise measure.WaveformError("the gate never rises through half supply")
        self.opened = float(rising[0])
        self.gate = measure.pulse_width(t, traces["v(gate)"], vdd / 2, EDGE)
        self.closed = self.opened + self.gate
        self.third = measure.ring_third_harmonic(t, [traces[node] for node in NODES], self.opened, self.closed)
        self.ring = self.third / 3

        # Charge from the rail over the burst
        inside = (t >= EDGE) & (t <= STOP)
        self.charge = float(np.trapezoid(-traces["i(vrail)"][inside], t[inside]))

    def window(self):
        """Time, drain current into the filter and charge drawn from the rail since the window opened."""
        start, stop = measure.burst_window(EDGE)
        inside = (self.t >= start) & (self.t <= stop)
        t, rail = self.t[inside], -self.traces["i(vrail)"][inside]
        drawn = np.concatenate(([0.0], np.cumsum(np.diff(t) * (rail[1:] + rail[:-1]) / 2)))
        return t, self.traces["i(vport)"][inside], drawn

    def output(self, load, sensitivity=0.0, gain=0.0, capacitance=math.inf, deficit=0.0):
        """Spectrum of rfout with the burst on a rail that droops, and its frequencies.

        The buffer's own current is the filter's share of it divided out of the port current.
        The rail starts deficit under the block's level and falls by the charge drawn over
        capacitance, so the burst plays on the slower clock of model.warped (sensitivity) and
        with a current lowered by the rail (gain). The defaults give the block's own burst.
        """
        t, port, drawn = self.window()
        frequency, port_spectrum = model.spectrum(t, port, bin_hz=measure.BIN_HZ)
        transfer, share = load.at(frequency)
        grid, device = model.waveform(frequency, model.device_current(port_spectrum, share))
        inside = (grid >= t[0]) & (grid <= t[-1])
        grid, device = grid[inside], device[inside]
        deficit = model.burst_deficit(np.interp(grid, t, drawn), capacitance, deficit)
        played = model.warped(grid, device, model.rail_ratio(sensitivity, deficit, self.rail)) * \
            model.rail_ratio(gain, deficit, self.rail)
        frequency, current = model.spectrum(grid, played, bin_hz=measure.BIN_HZ)
        return frequency, model.output_voltage(load.at(frequency)[0], current)

    def conduction(self):
        """Mean drain current and its third harmonic over the gate's last ring period."""
        start = self.closed - 1 / self.ring
        if start < self.opened + SWITCH_DELAY:
            raise measure.WaveformError("the gate holds no ring period after the switch closes")
        inside = (self.t >= start) & (self.t <= self.closed)
        mean = float(np.trapezoid(self.traces["i(vport)"][inside], self.t[inside]) / (self.t[inside][-1] - self.t[inside][0]))
        return mean, model.harmonic_amplitude(self.t, self.traces["i(vport)"], 3 * self.ring, start, self.closed)

    def slew(self):
        """Mean slope of the ring nodes through the middle of their swing while the gate is high."""
        slopes = []
        for node in NODES:
            v = self.traces[node]
            inside = (self.t >= self.opened) & (self.t <= self.closed)
            level = (v[inside].max() + v[inside].min()) / 2
            slope = np.gradient(v, self.t)
            for edge in measure.rising_edges(self.t, v, level):
                if self.opened < edge < self.closed:
                    slopes.append(abs(np.interp(edge, self.t, slope)))
        if not slopes:
            raise measure.WaveformError("no ring edge while the gate is high")
        return float(np.mean(slopes))


def supply_figures(blocks, vdd, temp, label, rail_code, charge=None):
    """vring at idle, and with a burst's charge the rail capacitance, the dip and deficit after it, and rail noise."""
    name = f"supply_{label}"
    with blocks.session(name, SUPPLY) as session:
        blocks.conditions(session, vdd, temp)
        session.send("\n".join(f"alter {source} dc = {bit * vdd:g}" for source, bit in trim.code_bits("rtrim", rail_code).items()))
        reply = session.send("op\nprint v(vdd) v(vring)")
        supply = value(reply, "v(vdd)")
        blocks.analysis(session, name, f"{label}_op", temp, supply)
        rail = value(reply, "v(vring)")
        if rail < trim.RAIL_FLOOR:
            raise SimulationError(f"vring sits at {rail:.3f} V, so ring_supply did not start")
        if charge is None:
            session.close()
            blocks.check(name)
            return {"rail": rail}

        # Integrate the rail noise
        reply = session.send(f"noise v(vring) vdd {RAIL_NOISE_BAND}\n"
                             "setplot noise2\nprint onoise_total")
        blocks.analysis(session, name, f"{label}_noise", temp, supply)
        rail_noise = value(reply, "onoise_total")

        # Read the rail capacitance above the loop's bandwidth
        reply = session.send(f"alter @vdd[acmag] = 0\nalter @iburst[acmag] = 1\nac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}\n"
                             "let impedance = mag(v(vring))\nprint impedance")
        blocks.analysis(session, name, f"{label}_ac", temp, supply)
        capacitance = 1 / (2 * math.pi * CAPACITANCE_HZ * value(reply, "impedance"))

        # Draw one burst's charge and follow the recovery
        current = charge / CHARGE_WIDTH
        reply = session.send("\n".join([
            f"alter @iburst[pulse] = [ 0 {current:.6g} {CHARGE_START:g} 50p 50p {CHARGE_WIDTH - 50e-12:g} 100n 1 ]",
            f"tran 10p {RECOVERY_STOP:g}",
            f"meas tran supply avg v(vdd) from=0 to={RECOVERY_STOP:g}",
            f"meas tran idle find v(vring) at={CHARGE_START:g}",
            f"meas tran lowest min v(vring) from={CHARGE_START:g} to={RECOVERY_STOP:g}",
            f"meas tran later find v(vring) at={CHARGE_START + trim.PERIOD:g}",
        ]))
        blocks.analysis(session, name, f"{label}_recovery", temp, value(reply, "supply"))
        idle, lowest, later = value(reply, "idle"), value(reply, "lowest"), value(reply, "later")

        # Draw the charge at the train's rate until the burst starts repeat
        last = CHARGE_START + (TRAIN_BURSTS - 1) * trim.PERIOD
        reply = session.send("\n".join([
            f"alter @iburst[pulse] = [ 0 {current:.6g} {CHARGE_START:g} 50p 50p {CHARGE_WIDTH - 50e-12:g} {trim.PERIOD:g} {TRAIN_BURSTS} ]",
            f"tran 10p {TRAIN_STOP:g} 0 {TRAIN_MAX_STEP:g}",
            f"meas tran supply avg v(vdd) from=0 to={TRAIN_STOP:g}",
            f"meas tran before_last find v(vring) at={last:g}",
            f"meas tran before_previous find v(vring) at={last - trim.PERIOD:g}",
        ]))
        blocks.analysis(session, name, f"{label}_train", temp, value(reply, "supply"))
        start, previous = value(reply, "before_last"), value(reply, "before_previous")
    blocks.check(name)
    return {"rail": rail, "capacitance": capacitance, "dip": idle - lowest, "left": idle - later,
            "train": idle - start, "train_settling": abs(start - previous), "rail_noise": rail_noise}


def passive_figures(blocks, vdd, temp):
    """The capacitance of each trim element in code order, and one feedback resistor."""
    numbers = range(1, BANK_ELEMENTS + 1)
    elements = "".join(f"velement{number} element{number} 0 dc 0 ac 1\n"
                       f"xelement{number} element{number} 0 cap_cmim {ring_parameters(f'xc{number}', 'cap_cmim')}\n"
                       for number in numbers)
    body = PASSIVES.format(elements=elements, rsil=ring_parameters("xr1", "rsil"))
    with blocks.session("passives", body) as session:
        blocks.conditions(session, vdd, temp)
        reply = session.send("op\nprint v(vdd)\nlet resistance = 0.1 / abs(i(vrsil))\nprint resistance")
        supply = value(reply, "v(vdd)")
        blocks.analysis(session, "passives", "passives_op", temp, supply)
        resistance = value(reply, "resistance")
        reply = session.send("\n".join([
            f"ac lin {AC_POINTS} {AC_STOP / AC_POINTS:g} {AC_STOP:g}",
            *[f"let element{number} = mag(i(velement{number})) / (2 * pi * frequency)\n"
              f"meas ac element{number}_f find element{number} at={CAPACITANCE_HZ:g}" for number in numbers],
        ]))
        blocks.analysis(session, "passives", "passives_ac", temp, supply)
        capacitances = [value(reply, f"element{number}_f") for number in numbers]
    blocks.check("passives")
    return capacitances, resistance


def read_ac(path, vectors=1):
    """Frequency and complex values of the vectors written by wrdata after an AC analysis.

    One vector gives (frequency, values); more give (frequency, [values, ...]).
    """
    rows = []
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        if len(words) != 3 * vectors:
            raise measure.WaveformError(f"{path}: line {line!r} is not {vectors} sets of frequency, real and imaginary")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise measure.WaveformError(f"{path}: no AC points")
    data = np.array(rows)
    if vectors > 1 and np.any(data[:, 0::3] != data[:, [0]]):
        raise measure.WaveformError(f"{path}: the vectors are on different frequencies")
    values = [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(vectors)]
    return data[:, 0], values[0] if vectors == 1 else values


def stage_noise(blocks, vdd, temp, rail, node):
    """Integrated output noise of one ring stage at its trip point with the node's capacitance."""
    body = STAGE.format(pmos=ring_parameters("xp1", "sg13_lv_pmos"), nmos=ring_parameters("xn1", "sg13_lv_nmos"),
                        footer=ring_parameters("xfooter1", "sg13_lv_nmos"), rsil=ring_parameters("xr1", "rsil"), node=node)
    with blocks.session("stage", body) as session:
        blocks.conditions(session, vdd, temp)
        reply = session.send(f"alter vring dc = {rail:.9g}\nop\nprint v(vdd) v(out)")
        supply = value(reply, "v(vdd)")
        blocks.analysis(session, "stage", "stage_op", temp, supply)
        reply = session.send(f"noise v(out) vring {NOISE_BAND}\nsetplot noise2\nprint onoise_total")
        blocks.analysis(session, "stage", "stage_noise", temp, supply)
        noise = value(reply, "onoise_total")
    blocks.check("stage")
    return noise


def jitter(blocks, vdd, temp, rail, burst, supply, node, sensitivity):
    """RMS timing error of the burst's last ring edge, from .noise of one stage and of ring_supply.

    Returns the total and its ring stage and ring_supply parts, in s. glitch_gen's edges are
    not included.
    """
    stage = stage_noise(blocks, vdd, temp, rail, node)
    transitions = TRANSITIONS_PER_PERIOD * burst.ring * burst.gate
    ring_sigma = model.accumulated_jitter(model.edge_jitter(stage, burst.slew()), transitions)
    rail_sigma = model.rail_jitter(supply["rail_noise"], sensitivity, rail, burst.gate)
    return model.total_jitter(ring_sigma, rail_sigma), ring_sigma, rail_sigma, stage
