# Pulse model relations

import math

import numpy as np
import pytest

from agrip import model

STEP = 1e-12


def gated_sine(amplitude, frequency, duration, start=1e-9, stop=4e-9):
    t = np.arange(0, stop, STEP)
    values = np.where((t >= start) & (t < start + duration), amplitude * np.sin(2 * np.pi * frequency * (t - start)), 0.0)
    return t, values


def value_at(frequency, values, where):
    return np.interp(where, frequency, values.real) + 1j * np.interp(where, frequency, values.imag)


# Spectrum and line formula

def test_gated_sine_spectrum_peaks_at_a_tau_over_two():
    # |V(f0)| of a sine of amplitude A gated for tau is A tau / 2
    print("transforming a 0.1 V, 8 GHz sine gated for 1 ns", flush=True)
    t, values = gated_sine(0.1, 8e9, 1e-9)
    frequency, spectrum = model.spectrum(t, values)
    assert abs(value_at(frequency, spectrum, 8e9)) == pytest.approx(0.1 * 1e-9 / 2, rel=0.01)
    assert model.peak_frequency(frequency, spectrum) == pytest.approx(8e9, abs=50e6)


def test_spectrum_keeps_the_record_start():
    # A burst later by d has the same magnitude and a phase of -2 pi f d
    t, values = gated_sine(0.1, 8e9, 1e-9, start=1e-9)
    frequency, early = model.spectrum(t, values)
    later = t >= 0.5e-9
    _, late = model.spectrum(t[later], values[later])
    assert np.allclose(early[:2000], late[:2000], atol=1e-14)


def test_line_formula_on_a_gated_sine():
    # P = 2 |A tau / 2|^2 PRF^2 / 50 ohm: 0.1 V for 1 ns at 20 MHz is 4e-8 W, -43.98 dBm
    t, values = gated_sine(0.1, 8e9, 1e-9)
    frequency, spectrum = model.spectrum(t, values)
    power = model.line_power(value_at(frequency, spectrum, 8e9))
    assert power == pytest.approx(4e-8, rel=0.02)
    assert model.dbm(power) == pytest.approx(-43.98, abs=0.1)


def test_line_formula_matches_the_fourier_series_of_a_train():
    # One period of a 20 MHz train: the one-sided line power into 50 ohm is 2 |c_k|^2 / 50
    print("comparing the train's lines with the Fourier series of one period", flush=True)
    t, values = gated_sine(0.1, 8e9, 1e-9, stop=50e-9)
    coefficients = np.fft.rfft(values) / len(values)
    frequency, spectrum = model.spectrum(t, values)
    lines, power = model.train_spectrum(frequency, spectrum, 0.0, (3.1e9, 10.6e9))
    expected = 2 * np.abs(coefficients[np.rint(lines / model.PRF_HZ).astype(int)]) ** 2 / model.LOAD_OHM
    assert np.allclose(power, expected, rtol=0.02, atol=1e-12 * expected.max())
    level, where = model.mask_level(frequency, spectrum, 0.0, (3.1e9, 10.6e9))
    assert where == pytest.approx(8e9, abs=model.PRF_HZ)
    assert level == pytest.approx(float(model.dbm(expected.max())), abs=0.1)


def test_train_lines_sit_on_the_rate():
    t, values = gated_sine(0.1, 8e9, 1e-9)
    frequency, spectrum = model.spectrum(t, values)
    lines, _ = model.train_spectrum(frequency, spectrum, 0.0, (0.96e9, 1.61e9))
    assert lines[0] == pytest.approx(0.96e9) and lines[-1] == pytest.approx(1.6e9)
    assert np.allclose(np.diff(lines), model.PRF_HZ)


def test_jitter_moves_line_power_into_the_continuum():
    # Gaussian timing error of 10 ps keeps exp(-(2 pi f sigma)^2) of each line at 8 GHz, 0.777,
    # and spreads the rest over the line spacing
    voltage = np.array([5e-11 + 0j])
    frequency = np.array([8e9])
    sigma = 10e-12
    factor = model.jitter_line_factor(frequency, sigma)
    assert factor[0] == pytest.approx(math.exp(-(2 * math.pi * 8e9 * 1e-11) ** 2), rel=1e-9)
    assert factor[0] == pytest.approx(0.7767, abs=1e-3)
    lost = model.line_power(voltage) * (1 - factor)
    spread = model.jitter_continuum(voltage, frequency, sigma) * model.PRF_HZ / model.RESOLUTION_HZ
    assert spread[0] == pytest.approx(lost[0], rel=1e-9)


def test_train_spectrum_refuses_a_band_beyond_the_spectrum():
    frequency = np.linspace(0, 5e9, 501)
    with pytest.raises(model.ModelError):
        model.train_spectrum(frequency, np.ones(501, complex), 0.0, (3.1e9, 10.6e9))


def test_spectrum_refuses_a_garbled_record():
    with pytest.raises(model.ModelError):
        model.spectrum(np.array([0.0, 2e-12, 1e-12]), np.zeros(3))


def test_warp_of_a_slower_burst():
    # A ring 5% slower throughout plays the burst 5% lower and 1 / 0.95 as long
    t, values = gated_sine(0.1, 8e9, 1e-9)
    frequency, slower = model.spectrum(t, model.warped(t, values, 0.95))
    assert model.peak_frequency(frequency, slower) == pytest.approx(0.95 * 8e9, abs=20e6)
    t, stretched = gated_sine(0.1, 0.95 * 8e9, 1e-9 / 0.95)
    _, direct = model.spectrum(t, stretched)
    assert np.abs(slower).max() == pytest.approx(np.abs(direct).max(), rel=0.01)


def test_warp_follows_a_falling_clock():
    # A clock falling from 1 to 0.9 over the first nanosecond ends a 1 ns burst 0.05 / 0.9 ns late
    t, values = gated_sine(0.1, 8e9, 1e-9, start=0.0, stop=2e-9)
    ratio = np.where(t < 1e-9, 1 - 0.1 * t / 1e-9, 0.9)
    tau = np.concatenate(([0.0], np.cumsum(np.diff(t) * (ratio[1:] + ratio[:-1]) / 2)))
    # Phase 2 pi f tau(t): tau(1 ns) = 0.95 ns, so the burst ends at 1.0 + 0.05 / 0.9 ns
    assert tau[np.searchsorted(t, 1e-9)] == pytest.approx(0.95e-9, rel=1e-3)
    warped = model.warped(t, values, ratio)
    assert np.allclose(warped, np.interp(tau, t, values))
    assert np.abs(warped[(t > 1.0e-9) & (t < 1.05e-9)]).max() > 0.05
    assert np.abs(warped[t > 1.06e-9]).max() == 0
    assert np.array_equal(model.warped(t, values, 1.0), values)


def test_warp_refuses_a_garbled_record():
    with pytest.raises(model.ModelError):
        model.warped(np.array([0.0, 2e-12, 1e-12]), np.zeros(3), 1.0)
    with pytest.raises(model.ModelError):
        model.warped(np.array([0.0, 1e-12, 2e-12]), np.zeros(3), np.array([1.0, 0.0, 1.0]))


def test_waveform_returns_the_burst():
    t, values = gated_sine(0.1, 8e9, 1e-9)
    frequency, spectrum = model.spectrum(t, values)
    assert model.peak_to_peak(frequency, spectrum) == pytest.approx(0.2, rel=0.01)


# Ring and combiner

def test_ring_frequency_of_three_stages():
    # f = 1 / (2 N t_d): 3 stages of 50 ps make 3.33 GHz
    assert model.ring_frequency(50e-12) == pytest.approx(3.3333e9, rel=1e-4)
    assert model.stage_delay(model.ring_frequency(61e-12)) == pytest.approx(61e-12)
    with pytest.raises(model.ModelError):
        model.ring_frequency(0.0)


def test_trim_relation_through_the_bank():
    # 60 ps at code 0 and 95 ps at code 7 with 175 fF switched: 200 ohm of drive, 300 fF of node
    elements = [20e-15, 22e-15, 24e-15, 25e-15, 26e-15, 28e-15, 30e-15]
    resistance = model.drive_resistance(60e-12, 95e-12, elements)
    assert resistance == pytest.approx(200.0)
    assert model.node_capacitance(60e-12, resistance) == pytest.approx(300e-15)
    assert model.trimmed_delay(60e-12, resistance, elements, 3) == pytest.approx(73.2e-12)
    assert model.trimmed_delay(60e-12, resistance, elements, 7) == pytest.approx(95e-12)
    with pytest.raises(model.ModelError):
        model.node_capacitance(60e-12, 0.0)
    with pytest.raises(model.ModelError):
        model.trimmed_delay(60e-12, resistance, elements, 8)
    with pytest.raises(model.ModelError):
        model.drive_resistance(60e-12, 95e-12, elements[:3])


@pytest.mark.parametrize("frequencies, code", [
    ([8.7e9, 8.0e9, 7.3e9], 1), ([7.9e9, 7.2e9], 0), ([9.4e9, 8.6e9, 8.3e9, 7.95e9], 3), ([7.9e9, 8.3e9], 0),
])
def test_trim_code_nearest_the_target(frequencies, code):
    assert model.trim_code(frequencies) == code


def test_three_phases_keep_only_the_third_harmonic():
    # Equal paths 120 degrees apart: the first and second harmonics cancel, the third adds to 3 I
    phases = [0, 2 * math.pi / 3, 4 * math.pi / 3]
    assert abs(model.combined_harmonic([1e-3] * 3, phases, 1)) < 1e-15
    assert abs(model.combined_harmonic([1e-3] * 3, phases, 2)) < 1e-15
    assert abs(model.combined_harmonic([1e-3] * 3, phases, 3)) == pytest.approx(3e-3)
    # One path 10% weak leaves a tenth of a path at the fundamental
    assert abs(model.combined_harmonic([0.9e-3, 1e-3, 1e-3], phases, 1)) == pytest.approx(0.1e-3)


def test_combiner_peak_at_three_times_the_ring():
    # Three squared phases of a 2.7 GHz ring on one drain, gated for 1.1 ns, peak at 8.1 GHz
    print("combining three squared phases of a 2.7 GHz ring", flush=True)
    ring = 2.7e9
    t = np.arange(0, 4e-9, STEP)
    gate = (t >= 1e-9) & (t < 2.1e-9)
    drain = sum(np.where(gate & (np.sin(2 * np.pi * ring * t - 2 * math.pi * path / 3) > 0), 1e-3, 0.0) for path in range(3))
    ripple = drain - np.where(gate, 1.5e-3, 0.0)
    frequency, spectrum = model.spectrum(t, ripple)
    peak = model.peak_frequency(frequency, spectrum, floor=1e9)
    assert peak == pytest.approx(model.output_frequency(ring), rel=0.02)
    assert abs(value_at(frequency, spectrum, ring)) < 0.05 * abs(value_at(frequency, spectrum, 3 * ring))


def test_harmonic_amplitude_of_a_known_current():
    t = np.arange(0, 2e-9, STEP)
    current = 2e-3 + 1.5e-3 * np.cos(2 * np.pi * 8e9 * t + 0.3) + 0.2e-3 * np.cos(2 * np.pi * 2.667e9 * t)
    assert abs(model.harmonic_amplitude(t, current, 8e9, 0.2e-9, 1.2e-9)) == pytest.approx(1.5e-3, rel=0.01)
    with pytest.raises(model.ModelError):
        model.harmonic_amplitude(t, current, 8e9, 0.2e-9, 0.25e-9)


# Rail

def test_droop_and_recovery():
    # 3.9 pC from 454 pF is 8.6 mV; a dip of 8 mV with 2 mV left after 50 ns recovers with 36 ns
    assert model.droop(3.9e-12, 454e-12) == pytest.approx(8.59e-3, rel=1e-3)
    tau = model.recovery_time_constant(8e-3, 2e-3, 50e-9)
    assert tau == pytest.approx(50e-9 / math.log(4))
    # One burst before leaves q = 1/4 of its dip, and many add up to q / (1 - q) = 1/3
    assert model.carried_deficit(8e-3, tau, 50e-9) == pytest.approx(2e-3)
    assert model.carried_deficit(8e-3, tau, 50e-9, bursts=2) == pytest.approx(2.5e-3)
    assert model.carried_deficit(8e-3, tau, 50e-9, bursts=40) == pytest.approx(8e-3 / 3, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.recovery_time_constant(8e-3, 9e-3, 50e-9)


def test_rail_sensitivity_and_ratio():
    # f proportional to v^2.5: a 1% lower rail gives a ring 2.5% slower, near enough
    sensitivity = model.rail_sensitivity(2.7e9, 2.7e9 * 0.98 ** 2.5, 1.0, 0.98)
    assert sensitivity == pytest.approx(2.5)
    assert model.rail_ratio(2.5, 0.01, 1.0) == pytest.approx(0.99 ** 2.5)
    with pytest.raises(model.ModelError):
        model.rail_ratio(2.5, 1.2, 1.0)
    # A trace of deficits gives a trace of ratios, a rail above its level a faster ring
    assert np.allclose(model.rail_ratio(2.5, np.array([0.0, 0.01]), 1.0), [1.0, 0.99 ** 2.5])
    assert model.rail_ratio(2.5, -0.01, 1.0) == pytest.approx(1.01 ** 2.5)
    with pytest.raises(model.ModelError):
        model.rail_ratio(2.5, np.array([0.0, 1.0]), 1.0)


def test_burst_deficit_follows_the_charge():
    # 4.54 pC drawn from 454 pF after a 2 mV start leaves the rail 12 mV low
    deficit = model.burst_deficit(np.array([0.0, 2.27e-12, 4.54e-12]), 454e-12, 2e-3)
    assert deficit == pytest.approx([2e-3, 7e-3, 12e-3])


# Jitter

def test_jitter_from_stage_noise():
    # 1 mV of node noise at 10 V/ns is 0.1 ps an edge; 16 edges add to 0.4 ps
    edge = model.edge_jitter(1e-3, 10e9)
    assert edge == pytest.approx(0.1e-12)
    assert model.accumulated_jitter(edge, 16) == pytest.approx(0.4e-12)
    # 100 uV on a 1 V rail with a sensitivity of 2.5 moves a 1 ns burst by 0.25 ps
    assert model.rail_jitter(100e-6, 2.5, 1.0, 1e-9) == pytest.approx(0.25e-12)
    assert model.total_jitter(0.3e-12, 0.4e-12) == pytest.approx(0.5e-12)


# Budget

def test_budget_terms_add_up_to_the_deviation():
    # Known steps from the target: +10%, -5%, -8%, +1%, +2%, -2% and +3%
    steps = [("process", 1.10), ("extraction", 0.95), ("trim_step", 0.92), ("supply", 1.01),
             ("temperature", 1.02), ("rail", 0.98), ("filter", 1.03)]
    chain, frequency = [], model.TARGET_HZ
    for term, ratio in steps:
        frequency *= ratio
        chain.append((term, frequency))
    terms = model.budget(chain)
    for term, ratio in steps:
        assert terms[term] == pytest.approx(100 * math.log(ratio))
    assert sum(terms.values()) == pytest.approx(100 * math.log(frequency / model.TARGET_HZ))
    assert list(terms) == [term for term, _ in steps]
    assert model.budget_residual(terms, frequency * 1.02) == pytest.approx(100 * math.log(1.02))
    assert model.budget_residual(terms, frequency) == pytest.approx(0.0, abs=1e-9)


def test_budget_refuses_a_missing_frequency():
    with pytest.raises(model.ModelError):
        model.budget([("process", 8.1e9), ("extraction", 0.0)])
