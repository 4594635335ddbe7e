# Pulse model

import math

import numpy as np

BOLTZMANN = 1.380649e-23
LOAD_OHM = 50.0
PRF_HZ = 20e6
RESOLUTION_HZ = 1e6
TARGET_HZ = 8.1e9
STAGES = 3
TRIM_UNITS = 7
# Bands of the specification's mask rows
UWB_BAND = (3.1e9, 10.6e9)
GPS_BAND = (0.96e9, 1.61e9)
PEAK_FLOOR_HZ = 0.5e9


class ModelError(ValueError):
    """An input that the model cannot use."""


# Ring

def ring_frequency(stage_delay, stages=STAGES):
    """f_ring = 1 / (2 N t_d)"""
    if stage_delay <= 0:
        raise ModelError(f"stage delay {stage_delay} is not positive")
    return 1 / (2 * stages * stage_delay)


def stage_delay(ring_hz, stages=STAGES):
    """t_d = 1 / (2 N f_ring)"""
    if ring_hz <= 0:
        raise ModelError(f"ring frequency {ring_hz} is not positive")
    return 1 / (2 * stages * ring_hz)


def drive_resistance(delay_low, delay_high, elements):
    """R_drive = (t_d(7) - t_d(0)) / (C_1 + ... + C_7): the stage delay grows with the switched capacitance"""
    if len(elements) != TRIM_UNITS or min(elements) <= 0:
        raise ModelError(f"the bank needs {TRIM_UNITS} positive elements, not {list(elements)}")
    return (delay_high - delay_low) / sum(elements)


def node_capacitance(delay, resistance):
    """C_node = t_d / R_drive, the load that the stage drives"""
    if resistance <= 0:
        raise ModelError(f"drive resistance {resistance} is not positive, so the bank does not slow the ring")
    return delay / resistance


def trimmed_delay(delay_low, resistance, elements, code):
    """t_d(code) = t_d(0) + R_drive (C_1 + ... + C_code): code k switches in elements 1 to k"""
    if not 0 <= code <= len(elements):
        raise ModelError(f"code {code} is outside a bank of {len(elements)} elements")
    return delay_low + resistance * sum(elements[:code])


def output_frequency(ring_hz, harmonic=3):
    """f_out = 3 f_ring: the three phases cancel every harmonic but multiples of three"""
    return harmonic * ring_hz


def trim_code(frequencies, target=TARGET_HZ):
    """The code whose output frequency is nearest the target; the lower code wins a tie"""
    if len(frequencies) == 0:
        raise ModelError("no codes to choose from")
    distances = [abs(frequency - target) for frequency in frequencies]
    return distances.index(min(distances))


# Combiner

def combined_harmonic(path_harmonic, phases, harmonic):
    """I_k = sum over paths of I_k,path exp(-j k phi_path), phi = 0, 2 pi / 3, 4 pi / 3 for three paths"""
    return sum(current * np.exp(-1j * harmonic * phase) for current, phase in zip(path_harmonic, phases))


def harmonic_amplitude(t, current, frequency, start, stop):
    """I_k = (2 / T) integral of i(t) exp(-j 2 pi f t) dt over whole periods from start to stop"""
    periods = math.floor((stop - start) * frequency + 1e-6)
    if periods < 1:
        raise ModelError("the window holds less than one period")
    stop = start + periods / frequency
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 8:
        raise ModelError("too few samples in the window")
    grid = np.linspace(start, stop, 64 * periods + 1)
    values = np.interp(grid, t, current)
    return 2 * np.trapezoid(values * np.exp(-2j * np.pi * frequency * grid), grid) / (stop - start)


# Burst spectrum

def spectrum(t, values, step=1e-12, bin_hz=10e6):
    """X(f) = integral of x(t) exp(-j 2 pi f t) dt, on a uniform grid zero-padded to bin_hz"""
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise ModelError("the record is not a rising time series")
    grid = np.arange(t[0], t[-1], step)
    points = int(round(1 / (bin_hz * step)))
    if points < len(grid):
        raise ModelError("the record is longer than one bin's period")
    uniform = np.interp(grid, t, values)
    frequency = np.fft.rfftfreq(points, step)
    return frequency, np.fft.rfft(uniform, points) * step * np.exp(-2j * np.pi * frequency * t[0])


def device_current(port, share):
    """I_dev(f) = I_port(f) / H(f): H is the share of the buffer's current that the drain's own capacitance leaves the filter"""
    share = np.asarray(share)
    if np.any(np.abs(share) == 0):
        raise ModelError("the filter takes no share of the drain current at some frequency")
    return port / share


def output_voltage(transfer, current):
    """V(f) = Z_t(f) I_d(f), the filter driven by the buffer's drain current"""
    return transfer * current


def peak_frequency(frequency, voltage, floor=PEAK_FLOOR_HZ):
    """f_peak = argmax |V(f)|^2 above the floor"""
    above = frequency >= floor
    if not above.any():
        raise ModelError("no frequency above the floor")
    return float(frequency[above][np.argmax(np.abs(voltage[above]))])


def waveform(frequency, voltage):
    """v(t) from V(f), the inverse of spectrum()"""
    points = 2 * (len(frequency) - 1)
    step = 1 / (points * (frequency[1] - frequency[0]))
    return np.arange(points) * step, np.fft.irfft(voltage, points) / step


def peak_to_peak(frequency, voltage):
    _, values = waveform(frequency, voltage)
    return float(values.max() - values.min())


# Rail

def droop(charge, capacitance):
    """dV = Q / C_rail: the loop is too slow to follow a burst"""
    if capacitance <= 0:
        raise ModelError(f"rail capacitance {capacitance} is not positive")
    return charge / capacitance


def recovery_time_constant(dip, left, period):
    """tau = T / ln(dV / dV(T)) for an exponential recovery"""
    if not 0 < left < dip:
        raise ModelError(f"a deficit of {left} V after a dip of {dip} V is no recovery")
    return period / math.log(dip / left)


def carried_deficit(dip, tau, period, bursts=1):
    """dV_carry = dV sum_k exp(-k T / tau) over the bursts before"""
    ratio = math.exp(-period / tau)
    return dip * sum(ratio ** k for k in range(1, bursts + 1))


def rail_sensitivity(ring_high, ring_low, rail_high, rail_low):
    """S = d ln f / d ln v_ring"""
    return math.log(ring_high / ring_low) / math.log(rail_high / rail_low)


def rail_ratio(sensitivity, deficit, rail):
    """y / y0 = (1 - dV / v_ring)^k for d ln y / d ln v_ring = k, such as the ring's frequency or the buffer's current"""
    deficit = np.asarray(deficit, dtype=float)
    if np.any(deficit >= rail):
        raise ModelError(f"a deficit of {deficit.min():.4g} to {deficit.max():.4g} V on a {rail} V rail")
    ratio = (1 - deficit / rail) ** sensitivity
    return float(ratio) if ratio.ndim == 0 else ratio


def burst_deficit(drawn, capacitance, start=0.0):
    """dV(t) = dV_0 + q(t) / C_rail: within a burst the decoupling alone carries the charge drawn"""
    return start + droop(np.asarray(drawn, dtype=float), capacitance)


def warped(t, values, ratio):
    """x(tau(t)), tau(t) = t_0 + integral of f(t') / f_0 dt': a ring slowed by ratio(t) plays its burst on a slower clock"""
    t = np.asarray(t, dtype=float)
    ratio = np.broadcast_to(np.asarray(ratio, dtype=float), t.shape)
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise ModelError("the record is not a rising time series")
    if np.any(ratio <= 0):
        raise ModelError("the clock ratio is not positive")
    tau = t[0] + np.concatenate(([0.0], np.cumsum(np.diff(t) * (ratio[1:] + ratio[:-1]) / 2)))
    return np.interp(tau, t, values)


# Jitter

def edge_jitter(noise_rms, slew):
    """sigma_edge = v_n / (dv/dt) at the trip point"""
    if slew <= 0:
        raise ModelError(f"slew {slew} is not positive")
    return noise_rms / slew


def accumulated_jitter(edge_sigma, transitions):
    """sigma_N = sigma_edge sqrt(N): stage noise is independent from edge to edge"""
    return edge_sigma * math.sqrt(transitions)


def rail_jitter(rail_noise_rms, sensitivity, rail, duration):
    """sigma = S (v_n / v_ring) t_burst: a slow rail error shifts every period alike"""
    return sensitivity * rail_noise_rms / rail * duration


def total_jitter(*sigmas):
    """sigma = sqrt(sum sigma_i^2)"""
    return math.sqrt(sum(sigma ** 2 for sigma in sigmas))


# Pulse train

def line_power(voltage, prf=PRF_HZ, load=LOAD_OHM):
    """P_k = 2 |V(k PRF)|^2 PRF^2 / R, one line of a periodic train, one-sided"""
    return 2 * np.abs(voltage) ** 2 * prf ** 2 / load


def jitter_line_factor(frequency, sigma):
    """|E exp(-j 2 pi f dt)|^2 = exp(-(2 pi f sigma)^2) for Gaussian timing error"""
    return np.exp(-(2 * np.pi * frequency * sigma) ** 2)


def jitter_continuum(voltage, frequency, sigma, prf=PRF_HZ, load=LOAD_OHM, resolution=RESOLUTION_HZ):
    """P = 2 |V(f)|^2 PRF (1 - exp(-(2 pi f sigma)^2)) RBW / R, the spread that timing error adds"""
    return 2 * np.abs(voltage) ** 2 * prf * (1 - jitter_line_factor(frequency, sigma)) * resolution / load


def train_spectrum(frequency, voltage, sigma, band, prf=PRF_HZ, load=LOAD_OHM, resolution=RESOLUTION_HZ):
    """Average power in each resolution bin of band that holds a line, in W

    With the bin under the line spacing, a bin holds at most one line, so the bins with
    lines carry the line's power, scaled for jitter, plus the continuum in the bin.
    """
    if resolution > prf:
        raise ModelError("the resolution holds more than one line")
    first, last = math.ceil(band[0] / prf), math.floor(band[1] / prf)
    lines = np.arange(first, last + 1) * prf
    if lines.size == 0 or lines[-1] > frequency[-1]:
        raise ModelError("the spectrum does not cover the band")
    real = np.interp(lines, frequency, voltage.real)
    imaginary = np.interp(lines, frequency, voltage.imag)
    at_lines = real + 1j * imaginary
    power = line_power(at_lines, prf, load) * jitter_line_factor(lines, sigma)
    power += jitter_continuum(at_lines, lines, sigma, prf, load, resolution)
    return lines, power


def dbm(power):
    """P in dBm = 10 log10(P / 1 mW)"""
    return 10 * np.log10(np.asarray(power) / 1e-3)


def mask_level(frequency, voltage, sigma, band):
    """Highest average level over the band in dBm per resolution bin, and its frequency"""
    lines, power = train_spectrum(frequency, voltage, sigma, band)
    index = int(np.argmax(power))
    return float(dbm(power[index])), float(lines[index])


# Frequency budget

def log_percent(ratio):
    """100 ln(ratio), which adds along a chain of ratios"""
    if ratio <= 0:
        raise ModelError(f"ratio {ratio} is not positive")
    return 100 * math.log(ratio)


def budget(chain, target=TARGET_HZ):
    """Terms of the held-code frequency's deviation from the target, in log percent

    chain is a list of (term, frequency) in order, starting from the target: each term is the
    step from the frequency before it, so the terms add up to the last frequency's deviation.
    """
    terms = {}
    before = target
    for term, frequency in chain:
        terms[term] = log_percent(frequency / before)
        before = frequency
    return terms


def budget_residual(terms, measured, target=TARGET_HZ):
    """Measured deviation less the sum of the terms, in log percent"""
    return log_percent(measured / target) - sum(terms.values())
