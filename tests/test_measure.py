# Pulse measurement tests

import math
from pathlib import Path

import numpy as np
import pytest

from agrip import measure, trim
from agrip.measure import ConditionError, WaveformError

CASES = Path(__file__).parent / "cases"

# Offset of the 10% point of a raised-cosine edge from its 50% point, per second of edge
EDGE_TENTH = 0.5 - math.acos(0.8) / math.pi


def ngspice_times(stop, seed=1):
    """Non-uniform time steps from 0.2 ps to 2 ps, as a transient run writes them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2e-12, 2e-12, int(stop / 1.1e-12) + 10)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(times[times < stop], stop)


def gate(t, begin, length, rise=150e-12, fall=None):
    """Rectangular gate with raised-cosine edges, begin and length taken at the 50% points."""
    fall = rise if fall is None else fall
    end = begin + length
    shape = np.zeros_like(t)
    shape[(t >= begin + rise / 2) & (t <= end - fall / 2)] = 1.0
    rising = (t > begin - rise / 2) & (t < begin + rise / 2)
    shape[rising] = 0.5 * (1 - np.cos(np.pi * (t[rising] - begin + rise / 2) / rise))
    falling = (t > end - fall / 2) & (t < end + fall / 2)
    shape[falling] = 0.5 * (1 + np.cos(np.pi * (t[falling] - end + fall / 2) / fall))
    return shape


def hann(t, begin, length):
    phase = (t - begin) / length
    shape = 0.5 * (1 - np.cos(2 * np.pi * phase))
    shape[(phase < 0) | (phase > 1)] = 0.0
    return shape


def burst(t, begin, length=0.45e-9, frequency=8e9, vpp=0.3, rise=150e-12, fall=None):
    return 0.5 * vpp * np.sin(2 * np.pi * frequency * (t - begin)) * gate(t, begin, length, rise, fall)


def trapezoid(t, begin, width, rise, fall, high=1.2):
    """Pulse from 0 to high whose width is taken at half height."""
    points = [begin - rise / 2, begin + rise / 2, begin + width - fall / 2, begin + width + fall / 2]
    return np.interp(t, points, [0.0, high, high, 0.0])


def write_wrdata(path, t, vectors, header=None):
    lines = [] if header is None else [" ".join("%-15s" % name for name in header)]
    for row in range(len(t)):
        lines.append("".join(" %.8e  %.8e " % (t[row], vector[row]) for vector in vectors))
    path.write_text("\n".join(lines) + "\n")


# wrdata reader

@pytest.mark.parametrize("header", [None, ["time", "v(out)", "time", "i(vdd)"]])
def test_read_wrdata_round_trip(tmp_path, header):
    t = ngspice_times(1e-9)
    out = np.sin(2 * np.pi * 8e9 * t)
    supply = -1e-3 * np.ones_like(t)
    path = tmp_path / "record.txt"
    write_wrdata(path, t, [out, supply], header)

    time, vectors = measure.read_wrdata(path, ["out", "idd"])

    assert sorted(vectors) == ["idd", "out"]
    np.testing.assert_allclose(time, t, rtol=1e-8, atol=1e-20)
    np.testing.assert_allclose(vectors["out"], out, rtol=1e-7, atol=1e-8)
    np.testing.assert_allclose(vectors["idd"], supply, rtol=1e-7)


def test_read_wrdata_ngspice_file():
    time, vectors = measure.read_wrdata(CASES / "wrdata_named.txt", ["a", "b", "source"])

    assert len(time) == 12
    assert time[1] == pytest.approx(1e-13)
    assert vectors["a"][-1] == pytest.approx(0.265690728)
    assert vectors["b"][-1] == pytest.approx(5.63604447e-3)
    assert np.all(vectors["source"][1:] < 0)


def test_wrdata_names_from_the_header(tmp_path):
    assert measure.wrdata_names(CASES / "wrdata_named.txt") == ["v(a)", "v(b)", "i(v1)"]
    bare = tmp_path / "bare.txt"
    bare.write_text(" 0.0e+00  1.0e-01\n")
    with pytest.raises(measure.WaveformError):
        measure.wrdata_names(bare)


def test_read_wrdata_header_with_spaces(tmp_path):
    path = tmp_path / "expression.txt"
    path.write_text(" time                v(a) - v(b)         time                v(b)\n"
                    " 0.0e+00  1.0e-01  0.0e+00  2.0e-01\n"
                    " 1.0e-12  3.0e-01  1.0e-12  4.0e-01\n")

    time, vectors = measure.read_wrdata(path, ["difference", "b"])

    np.testing.assert_array_equal(time, [0.0, 1e-12])
    np.testing.assert_array_equal(vectors["difference"], [0.1, 0.3])
    np.testing.assert_array_equal(vectors["b"], [0.2, 0.4])


GOOD_ROWS = [" 0.0e+00  1.0e-01  0.0e+00  2.0e-01",
             " 1.0e-12  3.0e-01  1.0e-12  4.0e-01",
             " 2.0e-12  5.0e-01  2.0e-12  6.0e-01"]

BAD_FILES = {
    "empty": "",
    "blank": "\n  \n",
    "header only": " time  v(a)  time  v(b)\n",
    "short row": "\n".join([GOOD_ROWS[0], " 1.0e-12  3.0e-01  1.0e-12", GOOD_ROWS[2]]),
    "non-numeric": "\n".join([GOOD_ROWS[0], " 1.0e-12  3.0e-01  1.0e-12  x.0e-01", GOOD_ROWS[2]]),
    "garbled first row": "\n".join([" 0.0e+00  abc  0.0e+00  2.0e-01", GOOD_ROWS[1]]),
    "nan": "\n".join([GOOD_ROWS[0], " 1.0e-12  nan  1.0e-12  4.0e-01", GOOD_ROWS[2]]),
    "too many columns": "\n".join(row + "  0.0e+00  7.0e-01" for row in GOOD_ROWS),
    "repeated time": "\n".join([GOOD_ROWS[0], GOOD_ROWS[1], GOOD_ROWS[1]]),
    "time going back": "\n".join([GOOD_ROWS[0], GOOD_ROWS[2], GOOD_ROWS[1]]),
    "time columns differ": "\n".join([GOOD_ROWS[0], " 1.0e-12  3.0e-01  1.5e-12  4.0e-01"]),
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_read_wrdata_rejects_bad_file(tmp_path, case):
    path = tmp_path / "bad.txt"
    path.write_text(BAD_FILES[case])
    with pytest.raises(WaveformError):
        measure.read_wrdata(path, ["a", "b"])


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="not found"):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])


def test_read_wrdata_rejects_fewer_vectors_than_names(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text("\n".join(GOOD_ROWS) + "\n")
    with pytest.raises(WaveformError, match="columns"):
        measure.read_wrdata(path, ["a", "b", "c"])


# Burst detection and count

def falling_edge_record():
    t = ngspice_times(100e-9)
    trigger = trapezoid(t, 1e-9, 10e-9, 20e-12, 20e-12) + trapezoid(t, 51e-9, 10e-9, 20e-12, 20e-12)
    return t, trigger


def test_pulses_per_edge_counts_falling_edge_burst():
    t, trigger = falling_edge_record()
    out = burst(t, 1.1e-9) + burst(t, 11.2e-9) + burst(t, 51.1e-9)

    edges = measure.rising_edges(t, trigger, 0.6)
    np.testing.assert_allclose(edges, [1e-9, 51e-9], atol=1e-15)

    assert measure.pulses_per_edge(t, out, edges) == [2, 1]


def test_burst_start_is_first_sample_above_threshold():
    t, _ = falling_edge_record()
    out = burst(t, 1.1e-9) + burst(t, 11.2e-9) + burst(t, 51.1e-9)

    starts = [start for start, _ in measure.find_bursts(t, out)]

    expected = np.array([1.1e-9, 11.2e-9, 51.1e-9]) - EDGE_TENTH * 150e-12
    np.testing.assert_allclose(starts, expected, atol=3e-12)


def test_burst_before_first_edge_counts_against_it():
    t, _ = falling_edge_record()
    out = burst(t, 1.1e-9) + burst(t, 5.1e-9) + burst(t, 55.1e-9)
    assert measure.pulses_per_edge(t, out, [5e-9, 55e-9]) == [2, 1]


def test_late_burst_counts_against_edge_before():
    t, _ = falling_edge_record()
    out = burst(t, 1.1e-9) + burst(t, 48.0e-9) + burst(t, 51.1e-9) + burst(t, 70e-9)
    assert measure.pulses_per_edge(t, out, [1e-9, 51e-9]) == [2, 2]


@pytest.mark.parametrize("record", ["zero", "supply level", "4 mV sine"])
def test_flat_record_has_no_burst(record):
    t = ngspice_times(100e-9)
    out = {"zero": np.zeros_like(t),
           "supply level": np.full_like(t, 1.2),
           "4 mV sine": 4e-3 * np.sin(2 * np.pi * 8e9 * t)}[record]

    assert measure.find_bursts(t, out) == []
    assert measure.pulses_per_edge(t, out, [1e-9, 51e-9]) == [0, 0]


def test_residue_gives_no_burst_figures():
    # A 5 mV residue at 8 GHz has a peak, but no counted burst, so only vpp is given
    t = ngspice_times(60e-9)
    out = burst(t, 51.1e-9, vpp=5e-3)
    counts = measure.pulses_per_edge(t, out, [1e-9, 51e-9])
    assert counts == [0, 0]
    figures = measure.burst_figures(t, out, 51e-9, counts[1])
    assert list(figures) == ["vpp_v"]
    assert figures["vpp_v"] == pytest.approx(5e-3, rel=0.05)


def test_counted_burst_gives_every_figure():
    t = ngspice_times(60e-9)
    out = burst(t, 51.1e-9, vpp=0.3)
    counts = measure.pulses_per_edge(t, out, [1e-9, 51e-9])
    figures = measure.burst_figures(t, out, 51e-9, counts[1])
    assert counts == [0, 1]
    assert set(figures) == {"vpp_v", "peak_ghz", "wlan_rejection_db", "duration_ns"}
    assert figures["peak_ghz"] == pytest.approx(8.0, abs=0.05)
    assert figures["vpp_v"] == pytest.approx(0.3, rel=0.02)


@pytest.mark.parametrize("order", ["large first", "small first"])
@pytest.mark.parametrize("ratio, counts", [(0.3, [1, 1]), (0.05, None)])
def test_bursts_of_unequal_size(order, ratio, counts):
    t, _ = falling_edge_record()
    sizes = [0.3, 0.3 * ratio] if order == "large first" else [0.3 * ratio, 0.3]
    out = burst(t, 1.1e-9, vpp=sizes[0]) + burst(t, 51.1e-9, vpp=sizes[1])

    # Drop the small burst when it is under 10% of the large one
    expected = counts or ([1, 0] if order == "large first" else [0, 1])
    assert measure.pulses_per_edge(t, out, [1e-9, 51e-9]) == expected


@pytest.mark.parametrize("gap, count", [(0.5e-9, 1), (1.6e-9, 2)])
def test_close_stretches_merge(gap, count):
    t = ngspice_times(10e-9)
    second = 1.1e-9 + 0.45e-9 + gap
    out = burst(t, 1.1e-9) + burst(t, second)

    bursts = measure.find_bursts(t, out)

    assert len(bursts) == count
    assert measure.pulses_per_edge(t, out, [1e-9]) == [count]


# Amplitude and spectrum

def test_vpp_of_gated_sine():
    t = ngspice_times(5e-9)
    out = 0.6 + burst(t, 1.2e-9)
    start, stop = measure.burst_window(1e-9)

    assert stop - start == pytest.approx(3e-9)
    assert measure.vpp(t, out, start, stop) == pytest.approx(0.300, rel=0.01)
    assert measure.vpp(t, out, 2e-9, 4e-9) < 1e-3


def test_peak_frequency_of_gated_sine():
    t = ngspice_times(5e-9)
    out = burst(t, 1.2e-9)
    assert measure.peak_frequency(t, out, 1e-9, 4e-9) == pytest.approx(8.0e9, abs=0.1e9)


@pytest.mark.parametrize("amplitudes, expected", [((1.0, 0.5), 7e9), ((0.5, 1.0), 9e9)])
def test_peak_frequency_picks_larger_tone(amplitudes, expected):
    t = ngspice_times(12e-9)
    out = 0.15 * hann(t, 1.5e-9, 9e-9) * (amplitudes[0] * np.sin(2 * np.pi * 7e9 * t)
                                           + amplitudes[1] * np.sin(2 * np.pi * 9e9 * t))
    assert measure.peak_frequency(t, out, 1e-9, 11e-9) == pytest.approx(expected, abs=0.02e9)


def test_peak_frequency_ignores_low_bins():
    t = ngspice_times(12e-9)
    out = (0.15 * np.sin(2 * np.pi * 8e9 * t) * gate(t, 5e-9, 2e-9, 0.3e-9)
           + 0.3 * np.exp(-0.5 * ((t - 6e-9) / 1e-9) ** 2))

    # Check the slow bump really holds the largest bin
    frequency, density = measure.energy_spectral_density(t, out, 1e-9, 11e-9)
    assert frequency[np.argmax(density)] < 0.5e9

    assert measure.peak_frequency(t, out, 1e-9, 11e-9) == pytest.approx(8.0e9, abs=0.1e9)


def test_energy_spectral_density_scale():
    t = ngspice_times(5e-9)
    out = burst(t, 1.2e-9, length=1.5e-9)

    frequency, density = measure.energy_spectral_density(t, out, 1e-9, 4e-9)

    # Check 10 MHz bins and the two-sided V^2 s/Hz scale
    assert np.diff(frequency[:3]) == pytest.approx([10e6, 10e6])
    grid, values = measure.resample(t, out, 1e-9, 4e-9)
    energy = np.trapezoid((values - values.mean()) ** 2, grid)
    assert 2 * density[1:].sum() * 10e6 == pytest.approx(energy, rel=0.01)


def test_wlan_rejection_of_two_tones():
    t = ngspice_times(12e-9)
    band_amplitude = 10 ** (-12 / 20)
    out = 0.15 * hann(t, 1.5e-9, 9e-9) * (np.sin(2 * np.pi * 8e9 * t)
                                          + band_amplitude * np.sin(2 * np.pi * 5.4e9 * t))
    assert measure.wlan_rejection_db(t, out, 1e-9, 11e-9) == pytest.approx(12.0, abs=0.2)


@pytest.mark.parametrize("amplitudes", [(0.3, 0.1), (0.1, 0.3)])
def test_wlan_rejection_takes_band_maximum(amplitudes):
    t = ngspice_times(12e-9)
    out = 0.15 * hann(t, 1.5e-9, 9e-9) * (np.sin(2 * np.pi * 8e9 * t)
                                          + amplitudes[0] * np.sin(2 * np.pi * 5.0e9 * t)
                                          + amplitudes[1] * np.sin(2 * np.pi * 5.8e9 * t))
    expected = -20 * math.log10(0.3)
    assert measure.wlan_rejection_db(t, out, 1e-9, 11e-9) == pytest.approx(expected, abs=0.2)


def test_wlan_rejection_is_zero_when_band_holds_peak():
    t = ngspice_times(12e-9)
    out = 0.15 * hann(t, 1.5e-9, 9e-9) * (0.5 * np.sin(2 * np.pi * 8e9 * t)
                                          + np.sin(2 * np.pi * 5.4e9 * t))
    assert measure.peak_frequency(t, out, 1e-9, 11e-9) == pytest.approx(5.4e9, abs=0.02e9)
    assert measure.wlan_rejection_db(t, out, 1e-9, 11e-9) == pytest.approx(0.0, abs=1e-9)


# Line level of a 20 MHz train

def rectangular_burst(t, begin, length, frequency, amplitude):
    inside = (t >= begin) & (t < begin + length)
    return np.where(inside, amplitude * np.sin(2 * np.pi * frequency * (t - begin)), 0.0)


def test_line_level_of_a_rectangular_burst():
    # |V(f0)| = A tau / 2, so 0.1 V at 8 GHz for 1 ns gives 2 (5e-11)^2 (20 MHz)^2 / 50 ohm, -43.98 dBm
    print("measuring the 20 MHz line of a 0.1 V, 8 GHz burst of 1 ns", flush=True)
    t = ngspice_times(5e-9)
    out = 0.6 + rectangular_burst(t, 1.5e-9, 1e-9, 8e9, 0.1)
    level, where = measure.line_level(t, out, 1e-9)
    expected = 10 * math.log10(2 * (0.1 * 1e-9 / 2) ** 2 * 20e6 ** 2 / 50 / 1e-3)
    assert level == pytest.approx(expected, abs=0.05)
    assert where == pytest.approx(8e9, abs=20e6)


def test_line_level_grows_with_amplitude_squared():
    t = ngspice_times(5e-9)
    small, _ = measure.line_level(t, rectangular_burst(t, 1.5e-9, 1e-9, 8e9, 0.1), 1e-9)
    large, _ = measure.line_level(t, rectangular_burst(t, 1.5e-9, 1e-9, 8e9, 0.2), 1e-9)
    assert large - small == pytest.approx(20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("amplitudes", [(0.1, 0.2), (0.2, 0.1)])
def test_line_level_reads_the_burst_after_its_edge(amplitudes):
    t = ngspice_times(12e-9)
    out = rectangular_burst(t, 1.5e-9, 1e-9, 8e9, amplitudes[0]) + rectangular_burst(t, 6.5e-9, 1e-9, 7e9, amplitudes[1])
    first, first_at = measure.line_level(t, out, 1e-9)
    second, second_at = measure.line_level(t, out, 6e-9)
    assert second - first == pytest.approx(20 * math.log10(amplitudes[1] / amplitudes[0]), abs=0.05)
    assert (first_at, second_at) == (pytest.approx(8e9, abs=20e6), pytest.approx(7e9, abs=20e6))


def test_line_level_holds_to_the_band():
    # A 12 GHz burst lies above the band, so its highest line in the band is far under its peak
    t = ngspice_times(5e-9)
    inband, _ = measure.line_level(t, rectangular_burst(t, 1.5e-9, 1e-9, 8e9, 0.1), 1e-9)
    above, where = measure.line_level(t, rectangular_burst(t, 1.5e-9, 1e-9, 12e9, 0.1), 1e-9)
    assert where <= 10.6e9
    assert above < inband - 10


def test_line_level_refuses_a_garbled_record():
    t = ngspice_times(5e-9)
    out = rectangular_burst(t, 1.5e-9, 1e-9, 8e9, 0.1)
    with pytest.raises(WaveformError):
        measure.line_level(t[::-1], out, 1e-9)
    with pytest.raises(WaveformError):
        measure.line_level(t, out, 20e-9)


# Envelope duration

def test_envelope_duration_of_gated_sine():
    t = ngspice_times(5e-9)
    out = burst(t, 1.2e-9)

    # Add the 10% offset of both raised-cosine edges to the gate length
    expected = 0.45e-9 + 2 * EDGE_TENTH * 150e-12
    assert measure.envelope_duration(t, out, 1e-9, 4e-9) == pytest.approx(expected, abs=5e-12)


@pytest.mark.parametrize("step", [1e-12, 10e-12])
@pytest.mark.parametrize("rise, fall", [(150e-12, 300e-12), (300e-12, 150e-12)])
def test_envelope_span_with_unequal_edges(rise, fall, step):
    t = ngspice_times(5e-9)
    out = burst(t, 1.5e-9, length=0.6e-9, rise=rise, fall=fall)

    # Hold 2 ps on a 10 ps grid, which only interpolated crossings can do
    begin, end = measure.envelope_span(t, out, 1e-9, 4e-9, step=step)

    assert begin == pytest.approx(1.5e-9 - EDGE_TENTH * rise, abs=2e-12)
    assert end == pytest.approx(2.1e-9 + EDGE_TENTH * fall, abs=2e-12)


def test_envelope_duration_spans_both_bursts():
    t = ngspice_times(5e-9)
    out = burst(t, 1.2e-9, length=0.3e-9) + burst(t, 2.4e-9, length=0.3e-9, vpp=0.1)

    # Cross the small burst at 30% of its own height, since the level is 10% of the large one
    small_offset = 0.5 - math.acos(1 - 2 * 0.3) / math.pi
    expected = 2.7e-9 - 1.2e-9 + (EDGE_TENTH + small_offset) * 150e-12
    assert measure.envelope_duration(t, out, 1e-9, 4e-9) == pytest.approx(expected, abs=5e-12)


# Supply energy

def test_supply_energy_of_constant_current():
    t = ngspice_times(10e-9)
    vdd = np.full_like(t, 1.2)
    idd = np.full_like(t, -5e-3)

    # Place the window ends between samples
    start, stop = 1.00033e-9, 4.00071e-9
    expected = 1.2 * 5e-3 * (stop - start)
    assert measure.supply_energy(t, vdd, idd, start, stop) == pytest.approx(expected, rel=0.005)


def test_supply_energy_sign():
    t = ngspice_times(10e-9)
    vdd = np.full_like(t, 1.2)
    absorbed = np.full_like(t, 5e-3)
    assert measure.supply_energy(t, vdd, absorbed, 1e-9, 4e-9) == pytest.approx(-18e-12, rel=0.005)

    # Check a source delivering current in an ngspice run reads positive
    time, vectors = measure.read_wrdata(CASES / "wrdata_named.txt", ["a", "b", "source"])
    assert measure.supply_energy(time, vectors["a"], vectors["source"], time[0], time[-1]) > 0


def test_supply_energy_of_current_pulse():
    t = np.sort(np.concatenate((ngspice_times(10e-9), [2e-9, 2.1e-9, 2.4e-9, 2.5e-9])))
    vdd = np.full_like(t, 1.2)
    idd = -np.interp(t, [2e-9, 2.1e-9, 2.4e-9, 2.5e-9], [0.0, 20e-3, 20e-3, 0.0]) - 1e-3

    # Integrate 20 mA over 0.4 ns of trapezoid plus 1 mA idle over 3 ns
    expected = 1.2 * (20e-3 * 0.4e-9 + 1e-3 * 3e-9)
    assert measure.supply_energy(t, vdd, idd, 1e-9, 4e-9) == pytest.approx(expected, rel=1e-6)


# Gate pulse width

@pytest.mark.parametrize("widths", [(60e-12, 120e-12), (120e-12, 60e-12)])
def test_pulse_width_takes_first_pulse(widths):
    t = ngspice_times(5e-9)
    gate_voltage = (trapezoid(t, 1e-9, widths[0], 20e-12, 40e-12)
                    + trapezoid(t, 2e-9, widths[1], 20e-12, 40e-12))
    assert measure.pulse_width(t, gate_voltage, 0.6, 0.5e-9) == pytest.approx(widths[0], abs=0.1e-12)
    assert measure.pulse_width(t, gate_voltage, 0.6, 1.5e-9) == pytest.approx(widths[1], abs=0.1e-12)


def test_pulse_width_skips_pulse_already_high():
    t = ngspice_times(5e-9)
    gate_voltage = trapezoid(t, 1e-9, 200e-12, 20e-12, 20e-12) + trapezoid(t, 2e-9, 80e-12, 20e-12, 20e-12)
    assert measure.pulse_width(t, gate_voltage, 0.6, 1.1e-9) == pytest.approx(80e-12, abs=0.1e-12)


def test_pulse_width_without_pulse_raises():
    t = ngspice_times(5e-9)
    gate_voltage = trapezoid(t, 1e-9, 200e-12, 20e-12, 20e-12)
    with pytest.raises(WaveformError):
        measure.pulse_width(t, gate_voltage, 0.6, 2e-9)
    with pytest.raises(WaveformError):
        measure.pulse_width(t, 0.3 * gate_voltage, 0.6, 0.0)


def test_window_outside_record_raises():
    t = ngspice_times(5e-9)
    out = burst(t, 1.2e-9)
    with pytest.raises(WaveformError):
        measure.vpp(t, out, 4e-9, 8e-9)
    with pytest.raises(WaveformError):
        measure.peak_frequency(t, out, 3e-9, 2e-9)


# Analysis conditions

def analysis_log(runs):
    """ngspice batch output with the bench's own conditions line after each analysis."""
    lines = ["", "Note: No compatibility mode selected!", "", "Circuit: * trim search", ""]
    for label, temp, vdd in runs:
        lines += ["Doing analysis at TEMP = %.6f and TNOM = 27.000000" % temp, "",
                  "Using SPARSE 1.3 as Direct Linear Solver", "", "No. of Data Rows : 2081",
                  "conditions: label=%s temp=%g vdd=%.6e" % (label, temp, vdd)]
    return "\n".join(lines) + "\n"


EXPECTED_RUNS = [("search", 27.0, 1.2), ("slow_cold", -40.0, 1.08), ("fast_hot", 125.0, 1.32)]


def test_conditions_pass():
    log = analysis_log([("search", 27.0, 1.2004), ("slow_cold", -40.0, 1.0795), ("fast_hot", 125.0, 1.32)])
    measure.check_conditions(log, EXPECTED_RUNS)


def test_conditions_reject_search_at_wrong_temperature():
    log = analysis_log([("search", -40.0, 1.2), ("slow_cold", -40.0, 1.08), ("fast_hot", 125.0, 1.32)])
    log = log.replace("label=search temp=-40", "label=search temp=27")
    with pytest.raises(ConditionError, match="search.*-40"):
        measure.check_conditions(log, EXPECTED_RUNS)


def test_conditions_reject_wrong_vdd():
    log = analysis_log([("search", 27.0, 1.2), ("slow_cold", -40.0, 1.0785), ("fast_hot", 125.0, 1.32)])
    with pytest.raises(ConditionError, match="slow_cold.*vdd"):
        measure.check_conditions(log, EXPECTED_RUNS)


def test_conditions_reject_missing_analysis():
    log = analysis_log(EXPECTED_RUNS[:2])
    with pytest.raises(ConditionError, match="2 analyses"):
        measure.check_conditions(log, EXPECTED_RUNS)


def test_conditions_reject_swapped_labels():
    log = analysis_log([("slow_cold", 27.0, 1.2), ("search", -40.0, 1.08), ("fast_hot", 125.0, 1.32)])
    with pytest.raises(ConditionError, match="labelled"):
        measure.check_conditions(log, EXPECTED_RUNS)


def test_conditions_reject_missing_conditions_line():
    log = analysis_log(EXPECTED_RUNS).replace("conditions: label=fast_hot", "label=fast_hot")
    with pytest.raises(ConditionError, match="conditions lines"):
        measure.check_conditions(log, EXPECTED_RUNS)


# Start-up time

def growing_burst(start, frequency, amplitude, growth_stop, small=0.3, level=0.6, stop=3e-9):
    """Sine about level that holds small * amplitude until growth_stop, then amplitude."""
    t = np.linspace(0, stop, int(round(stop / 0.5e-12)) + 1)
    phase = 2 * np.pi * frequency * (t - start)
    size = np.where(t < growth_stop, small * amplitude, amplitude)
    v = np.where(t < start, level, level + size * np.sin(phase))
    return t, v


# Offset of the 80% point of a cosine half period from its turning point, per period
EIGHTY_PERCENT = (math.pi / 2 + math.asin(0.6)) / (2 * math.pi)


def test_startup_time_of_stepped_burst():
    # Turning points every 100 ps from 50 ps; the first full swing leaves 0.8 V at 250 ps
    t, v = growing_burst(0.5e-9, 5e9, 0.2, 0.7e-9)
    expected = 250e-12 + EIGHTY_PERCENT / 5e9
    assert measure.startup_time(t, v, 0.5e-9, 2e-9, 3e-9) == pytest.approx(expected, abs=2e-12)


def test_startup_time_counts_from_crossing():
    t, v = growing_burst(0.5e-9, 5e9, 0.2, 0.7e-9)
    early = measure.startup_time(t, v, 0.4e-9, 2e-9, 3e-9)
    assert early == pytest.approx(350e-12 + EIGHTY_PERCENT / 5e9, abs=2e-12)


@pytest.mark.parametrize("growth, turning", [(0.7e-9, 250e-12), (0.9e-9, 450e-12)])
def test_startup_time_follows_growth(growth, turning):
    t, v = growing_burst(0.5e-9, 5e9, 0.2, growth)
    expected = turning + EIGHTY_PERCENT / 5e9
    assert measure.startup_time(t, v, 0.5e-9, 2e-9, 3e-9) == pytest.approx(expected, abs=2e-12)


@pytest.mark.parametrize("idle", ["high", "low"])
def test_startup_time_from_held_rail(idle):
    # A node held at a rail starts with a full transition, 80% of it 130 ps in at 2.7 GHz
    t = np.linspace(0, 4e-9, 8001)
    phase = 2 * np.pi * 2.7e9 * np.clip(t - 0.5e-9, 0, None)
    v = 0.5 + 0.5 * np.cos(phase) if idle == "high" else 0.5 - 0.5 * np.cos(phase)
    expected = 50e-12 + EIGHTY_PERCENT / 2.7e9
    assert measure.startup_time(t, v, 0.45e-9, 2.5e-9, 4e-9) == pytest.approx(expected, abs=2e-12)


def test_startup_time_skips_short_first_transition():
    # The node first falls only halfway, comes back, and then swings fully one period later
    t = np.linspace(0, 4e-9, 8001)
    phase = 2 * np.pi * 2.5e9 * np.clip(t - 0.5e-9, 0, None)
    size = np.where(t < 0.9e-9, 0.25, 0.5)
    v = 0.75 + 0.25 * np.cos(phase)
    v = np.where(t < 0.9e-9, v, 0.5 + size * np.cos(phase))
    expected = 400e-12 + EIGHTY_PERCENT / 2.5e9
    assert measure.startup_time(t, v, 0.5e-9, 2.5e-9, 4e-9) == pytest.approx(expected, abs=2e-12)


def test_startup_time_of_node_that_falls_from_vdd():
    # The node falls 0.6 V from the rail in one step at the start, more than 80% of its swing
    t, v = growing_burst(0.5e-9, 5e9, 0.2, 0.9e-9)
    v = np.where(t < 0.5e-9, 1.2, v)
    assert measure.startup_time(t, v, 0.45e-9, 2e-9, 3e-9) == pytest.approx(49.5e-12, abs=2e-12)


def test_startup_time_of_node_that_drifts():
    # A slow drift in the settled window is no oscillation swing
    t, v = growing_burst(0.5e-9, 5e9, 0.02, 0.5e-9)
    v = v + np.clip((t - 2e-9) / 1e-9, 0, 1) * 0.4
    with pytest.raises(WaveformError):
        measure.startup_time(t, v, 0.5e-9, 2e-9, 3e-9)


def test_startup_time_of_flat_node():
    t = np.linspace(0, 3e-9, 3001)
    with pytest.raises(WaveformError):
        measure.startup_time(t, np.full_like(t, 0.6), 0.5e-9, 2e-9, 3e-9)


@pytest.mark.parametrize("times", [[120e-12, 180e-12, 150e-12], [180e-12, 120e-12, 150e-12]])
def test_slowest_node_in_either_order(times):
    nodes = dict(zip(["n1", "n2", "n3"], times))
    assert measure.slowest(nodes) == ("n1" if times[0] > times[1] else "n2", 180e-12)


def test_slowest_node_of_nothing():
    with pytest.raises(WaveformError):
        measure.slowest({})


def test_conditions_accept_a_marked_analysis_without_solution():
    log = analysis_log(EXPECTED_RUNS).replace("label=slow_cold temp=-40 vdd=1.080000e+00", "label=slow_cold temp=-40 vdd=none")
    runs = [EXPECTED_RUNS[0], ("slow_cold", -40.0, None), EXPECTED_RUNS[2]]
    measure.check_conditions(log, runs)


def test_conditions_reject_unmarked_analysis_without_solution():
    # A failed analysis must not pass as one at the meant supply, nor a solved one as failed
    runs = [EXPECTED_RUNS[0], ("slow_cold", -40.0, None), EXPECTED_RUNS[2]]
    with pytest.raises(ConditionError, match="slow_cold.*without a solution"):
        measure.check_conditions(analysis_log(EXPECTED_RUNS), runs)
    log = analysis_log(EXPECTED_RUNS).replace("label=slow_cold temp=-40 vdd=1.080000e+00", "label=slow_cold temp=-40 vdd=none")
    with pytest.raises(ConditionError, match="slow_cold.*not a number"):
        measure.check_conditions(log, EXPECTED_RUNS)


def test_conditions_reject_wrong_temperature_of_analysis_without_solution():
    log = analysis_log([EXPECTED_RUNS[0], ("slow_cold", 27.0, 1.08), EXPECTED_RUNS[2]])
    log = log.replace("label=slow_cold temp=27 vdd=1.080000e+00", "label=slow_cold temp=-40 vdd=none")
    runs = [EXPECTED_RUNS[0], ("slow_cold", -40.0, None), EXPECTED_RUNS[2]]
    with pytest.raises(ConditionError, match="slow_cold.*ran at 27"):
        measure.check_conditions(log, runs)


def test_conditions_line_round_trip():
    # The line that the benches write must be the line that the check reads
    log = "\n".join(["Doing analysis at TEMP = 125.000000 and TNOM = 27.000000",
                     measure.conditions_line("final", 125.0, 1.0801)])
    measure.check_conditions(log, [("final", 125.0, 1.08)])
    with pytest.raises(ConditionError):
        measure.check_conditions(log, [("final", 125.0, 1.2)])
    failed = "\n".join(["Doing analysis at TEMP = 125.000000 and TNOM = 27.000000",
                        measure.conditions_line("final_op2", 125.0, None)])
    measure.check_conditions(failed, [("final_op2", 125.0, None)])


# Trim choice

@pytest.mark.parametrize("values, target, index", [
    ([0.72e-9, 0.85e-9, 1.0e-9, 1.18e-9], 0.85e-9, 1),
    ([1.18e-9, 1.0e-9, 0.85e-9, 0.72e-9], 0.85e-9, 2),
    ([9.1e9, 8.6e9, 8.0e9, 7.5e9], 8.1e9, 2),
    ([7.5e9, 8.0e9, 8.6e9, 9.1e9], 8.1e9, 1),
    ([8.0e9, 8.2e9], 8.1e9, 0),
])
def test_nearest_code(values, target, index):
    assert trim.nearest(values, target) == index


def test_nearest_code_of_nothing():
    with pytest.raises(ValueError):
        trim.nearest([], 8.1e9)


@pytest.mark.parametrize("target, code", [(8.1e9, 4), (9.9e9, 1), (11e9, 0), (5e9, 7), (7.3e9, 5)])
def test_walk_finds_nearest_falling_value(target, code):
    # Peak falls with the code, as the bank slows the ring
    peaks = [10.8e9, 9.7e9, 9.0e9, 8.7e9, 8.0e9, 7.2e9, 6.9e9, 6.3e9]
    seen = []

    def evaluate(index):
        seen.append(index)
        return peaks[index]

    chosen, values = trim.walk(evaluate, range(8), 3, target, rising=False)
    assert chosen == code
    assert len(seen) == len(set(seen)) <= 5
    assert set(values) == set(seen)


@pytest.mark.parametrize("target, code", [(0.85e-9, 1), (0.6e-9, 0), (1.3e-9, 3), (1.0e-9, 2)])
def test_walk_finds_nearest_rising_value(target, code):
    widths = [0.63e-9, 0.85e-9, 0.97e-9, 1.20e-9]
    chosen, _ = trim.walk(lambda index: widths[index], range(4), 1, target, rising=True)
    assert chosen == code


@pytest.mark.parametrize("target, code", [(8.1e9, 4), (9.9e9, 1), (11e9, 0), (5e9, 7), (7.3e9, 5), (8.35e9, 3)])
def test_walk_from_first_code_finds_nearest_falling_value(target, code):
    # The frequency search starts at code 0, whose run the width search has made
    peaks = [10.8e9, 9.7e9, 9.0e9, 8.7e9, 8.0e9, 7.2e9, 6.9e9, 6.3e9]
    seen = []

    def evaluate(index):
        seen.append(index)
        return peaks[index]

    chosen, values = trim.walk(evaluate, range(8), 0, target, rising=False)
    assert chosen == code
    assert seen == list(range(1 if peaks[0] < target else min(code + 2, 8)))
    assert set(values) == set(seen)


def three_phase_ring(t, frequency, start, stop, low=0.07, high=0.82, rail=0.9):
    """Three ring nodes held at vring, vss and vring before start and after stop, and
    running a third of a period apart between them, with the duty of each node set by its
    own offset so that the phases are not all alike."""
    nodes = []
    for index, (held, offset) in enumerate(((rail, 0.02), (0.0, -0.03), (rail, 0.0))):
        phase = 2 * math.pi * frequency * (t - start) - 2 * math.pi * index / 3
        running = (low + high) / 2 + (high - low) / 2 * np.cos(phase) + offset
        # The nodes leave their swing only after the footers have opened
        nodes.append(np.where((t >= start) & (t <= stop + 0.1e-9), running, held))
    return nodes


def test_ring_third_harmonic_reads_three_times_the_ring():
    t = ngspice_times(4e-9)
    for frequency in (1.9e9, 2.7e9):
        nodes = three_phase_ring(t, frequency, 1.0e-9, 1.0e-9 + 0.85e-9)
        value = measure.ring_third_harmonic(t, nodes, 1.0e-9, 1.0e-9 + 0.85e-9)
        assert value == pytest.approx(3 * frequency, rel=0.03)


def test_ring_third_harmonic_falls_with_a_slower_ring():
    # A burst of under two ring periods still gives a reading that moves with the ring
    t = ngspice_times(4e-9)
    readings = [measure.ring_third_harmonic(t, three_phase_ring(t, frequency, 1.0e-9, 1.85e-9), 1.0e-9, 1.85e-9)
                for frequency in (2.8e9, 2.4e9, 2.0e9, 1.8e9)]
    assert readings == sorted(readings, reverse=True)


def test_ring_third_harmonic_refuses_a_ring_that_does_not_run():
    t = ngspice_times(4e-9)
    held = [np.full_like(t, 0.9), np.zeros_like(t), np.full_like(t, 0.9)]
    with pytest.raises(WaveformError):
        measure.ring_third_harmonic(t, held, 1.0e-9, 1.85e-9)


# Rail level, second lobe and device stress

def test_mean_over_a_ramp():
    t = ngspice_times(10e-9)
    assert measure.mean_over(t, 2e8 * t, 2e-9, 6e-9) == pytest.approx(0.8, rel=1e-6)


def test_mean_over_an_empty_window_raises():
    t = ngspice_times(10e-9)
    with pytest.raises(WaveformError):
        measure.mean_over(t, t, 6e-9, 2e-9)


def two_tones(t, first, second, frequencies=(8e9, 4e9)):
    """Two tones of the given peak-to-peak values under one 1 ns Hann window."""
    window = hann(t, 1e-9, 1e-9)
    return window * sum(0.5 * amplitude * np.sin(2 * np.pi * frequency * t)
                        for amplitude, frequency in zip((first, second), frequencies))


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_second_lobe_of_two_tones(first, second):
    # A tone three times weaker lies 9.5 dB under the peak, whichever is the larger
    t = ngspice_times(3e-9)
    level = measure.second_lobe_db(t, two_tones(t, first, second), 0, 3e-9)
    assert level == pytest.approx(20 * math.log10(3), abs=0.3)


def test_second_lobe_of_one_tone_is_its_window_sidelobe():
    # The Hann window's first sidelobe lies 31.5 dB under its peak
    t = ngspice_times(3e-9)
    level = measure.second_lobe_db(t, two_tones(t, 0.3, 0), 0, 3e-9)
    assert level == pytest.approx(31.5, abs=1)


def test_second_lobe_ignores_an_unresolved_tone():
    # Tones 0.4 GHz apart under a 1 ns window merge into one lobe, so no lobe lies near the peak
    t = ngspice_times(3e-9)
    level = measure.second_lobe_db(t, two_tones(t, 0.3, 0.25, frequencies=(8e9, 8.4e9)), 0, 3e-9)
    assert level > 20


@pytest.mark.parametrize("order", [0, 1])
def test_largest_terminal_voltage_takes_the_worst_device(order):
    t = np.linspace(0, 1e-9, 101)
    traces = {"d": 1.2 + 0.5 * np.sin(2e10 * t), "s": np.zeros_like(t), "g": np.full_like(t, 1.0),
              "m": 0.4 + 0.1 * np.sin(2e10 * t)}
    devices = {"cascode": ["d", "g", "m"], "amplifier": ["m", "g", "s"]}
    if order:
        devices = dict(reversed(list(devices.items())))
    worst, name = measure.largest_terminal_voltage(traces, devices)
    assert name == "cascode"
    assert worst == pytest.approx(1.2, abs=0.01)


def test_largest_terminal_voltage_of_nothing_raises():
    with pytest.raises(WaveformError):
        measure.largest_terminal_voltage({}, {})


def ring_nodes(t, period, delays, names=("n1", "n2", "n3")):
    """Square-ish ring nodes with rising edges at the given delays (s) into each period."""
    return {name: np.tanh(8 * np.sin(2 * np.pi * (t - delay) / period)) for name, delay in zip(names, delays)}


def test_phase_intervals_of_balanced_ring():
    period = 372e-12
    t = ngspice_times(4e-9)
    nodes = ring_nodes(t, period, (0.0, 2 * period / 3, period / 3))
    intervals = measure.phase_intervals(t, nodes, 0.5e-9, 3.5e-9)
    assert {(first, following) for first, following, _ in intervals} == {("n1", "n3"), ("n3", "n2"), ("n2", "n1")}
    for _, _, interval in intervals:
        assert interval == pytest.approx(period / 3, abs=0.05e-12)


@pytest.mark.parametrize("late", ["n2", "n3"])
def test_phase_intervals_of_unbalanced_ring(late):
    period = 372e-12
    shift = 10e-12
    delays = {"n1": 0.0, "n3": period / 3, "n2": 2 * period / 3}
    delays[late] += shift
    t = ngspice_times(4e-9)
    nodes = ring_nodes(t, period, [delays[name] for name in ("n1", "n2", "n3")])
    intervals = {(first, following): interval for first, following, interval in measure.phase_intervals(t, nodes, 0.5e-9, 3.5e-9)}
    before = ("n1", "n3") if late == "n3" else ("n3", "n2")
    after = ("n3", "n2") if late == "n3" else ("n2", "n1")
    assert intervals[before] == pytest.approx(period / 3 + shift, abs=0.1e-12)
    assert intervals[after] == pytest.approx(period / 3 - shift, abs=0.1e-12)
    assert sum(intervals.values()) == pytest.approx(period, abs=0.1e-12)


def test_phase_intervals_reject_stopped_node():
    period = 372e-12
    t = ngspice_times(4e-9)
    nodes = ring_nodes(t, period, (0.0, 2 * period / 3, period / 3))
    nodes["n2"] = np.zeros_like(t)
    with pytest.raises(WaveformError):
        measure.phase_intervals(t, nodes, 0.5e-9, 3.5e-9)


def test_phase_intervals_reject_node_out_of_turn():
    period = 372e-12
    t = ngspice_times(4e-9)
    nodes = ring_nodes(t, period, (0.0, 2 * period / 3, period / 3))
    nodes["n2"] = np.tanh(8 * np.sin(2 * np.pi * t / (period / 2)))
    with pytest.raises(WaveformError):
        measure.phase_intervals(t, nodes, 0.5e-9, 3.5e-9)


@pytest.mark.parametrize("first, third", [(0.01, 0.3), (0.3, 0.01)])
def test_harmonic_amplitude_of_two_tones(first, third):
    frequency = 2.7e9
    t = ngspice_times(3e-9)
    v = 0.6 + first * np.sin(2 * np.pi * frequency * t) + third * np.cos(2 * np.pi * 3 * frequency * t + 0.4)
    start = 0.2e-9
    stop = start + 7 / frequency
    assert measure.harmonic_amplitude(t, v, frequency, start, stop) == pytest.approx(first, rel=0.01, abs=1e-4)
    assert measure.harmonic_amplitude(t, v, 3 * frequency, start, stop) == pytest.approx(third, rel=0.01, abs=1e-4)


def test_harmonic_amplitude_outside_record_raises():
    t = ngspice_times(1e-9)
    with pytest.raises(WaveformError):
        measure.harmonic_amplitude(t, np.sin(t), 1e9, 0.5e-9, 2e-9)
