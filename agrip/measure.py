# Pulse measurements

import math
import re
from pathlib import Path

import numpy as np
from scipy.signal import hilbert

from . import model

STEP = 1e-12
BIN_HZ = 10e6
BURST_FRACTION = 0.1
BURST_FLOOR = 10e-3
BURST_MERGE = 1e-9
BURST_WINDOW = 3e-9
PROMPT_WINDOW = 0.5e-9
PEAK_FLOOR_HZ = 0.5e9
WLAN_BAND = (4.9e9, 5.9e9)
LOBE_DIP_DB = 3
TEMP_TOLERANCE = 0.01
VDD_TOLERANCE = 1e-3
STARTUP_FRACTION = 0.8
EXTREMUM_HYSTERESIS = 0.02


class WaveformError(ValueError):
    """A waveform file or record that cannot be measured."""


class ConditionError(ValueError):
    """An analysis that ran at the wrong temperature or supply."""


def wrdata_names(path):
    """Vector names from the wr_vecnames header of an ngspice wrdata file whose names hold no spaces."""
    path = Path(path)
    try:
        header = path.read_text().splitlines()[0].split()
    except (OSError, UnicodeDecodeError, IndexError) as error:
        raise WaveformError("%s: no header line (%s)" % (path, error)) from None
    if not header or len(header) % 2 or header[0::2] != ["time"] * (len(header) // 2):
        raise WaveformError("%s: the first line is no header of time and vector pairs" % path)
    return header[1::2]


def read_wrdata(path, names):
    """Read an ngspice wrdata file with columns t v1 t v2 ... and return (t, {name: v})."""
    path = Path(path)
    names = list(names)
    if not names:
        raise WaveformError("no vector names given for %s" % path)
    columns = 2 * len(names)

    # Read the raw lines
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise WaveformError("%s: file not found" % path) from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError("%s: cannot read (%s)" % (path, error)) from None
    numbered = [(index + 1, line.split()) for index, line in enumerate(lines) if line.strip()]
    if not numbered:
        raise WaveformError("%s: file is empty" % path)

    # Skip the wr_vecnames header
    # Only the first token decides, because a header name may contain spaces (v(a) - v(b))
    # and a garbled first data row must still be reported.
    if not _is_number(numbered[0][1][0]):
        numbered = numbered[1:]
    if not numbered:
        raise WaveformError("%s: header but no data rows" % path)

    # Check the column count
    for line_number, tokens in numbered:
        if len(tokens) != columns:
            raise WaveformError("%s line %d: %d columns, expected %d for %d vectors (t v pairs)"
                                % (path, line_number, len(tokens), columns, len(names)))

    # Convert in bulk, then find the bad row
    try:
        rows = np.array([tokens for _, tokens in numbered], dtype=float)
    except ValueError as error:
        bad = [line_number for line_number, tokens in numbered
               if not all(_is_number(token) for token in tokens)]
        where = " line %d" % bad[0] if bad else ""
        raise WaveformError("%s%s: non-numeric value (%s)" % (path, where, error)) from None
    finite = np.isfinite(rows).all(axis=1)
    if not finite.all():
        raise WaveformError("%s line %d: NaN or infinite value"
                            % (path, numbered[int(np.argmin(finite))][0]))

    # Check the time columns
    time = rows[:, 0]
    for pair in range(1, len(names)):
        if not np.array_equal(rows[:, 2 * pair], time):
            raise WaveformError("%s: time column of %s differs from the first"
                                % (path, names[pair]))
    steps = np.diff(time)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0))
        raise WaveformError("%s line %d: time not increasing (%.9e s after %.9e s)"
                            % (path, numbered[bad + 1][0], time[bad + 1], time[bad]))

    return time.copy(), {name: rows[:, 2 * pair + 1].copy() for pair, name in enumerate(names)}


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _window(t, start, stop):
    first = t[0] if start is None else start
    last = t[-1] if stop is None else stop
    slack = 1e-6 * (t[-1] - t[0])
    if last <= first:
        raise WaveformError("window %.4g s to %.4g s is empty" % (first, last))
    if first < t[0] - slack or last > t[-1] + slack:
        raise WaveformError("window %.4g s to %.4g s lies outside the record (%.4g s to %.4g s)"
                            % (first, last, t[0], t[-1]))
    return max(first, t[0]), min(last, t[-1])


def resample(t, v, start=None, stop=None, step=STEP):
    """Linearly interpolate v onto a uniform grid from start to stop (s), step in s."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    start, stop = _window(t, start, stop)
    count = int(math.floor((stop - start) / step + 1e-9)) + 1
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, t, v)


def envelope(t, v, start=None, stop=None, step=STEP):
    """Hilbert envelope (V) of the window with its mean removed, on a uniform grid."""
    grid, values = resample(t, v, start, stop, step)
    values = values - values.mean()

    # Zero-pad the transform
    # The FFT-based Hilbert transform is circular. Padding to twice the length keeps
    # the two ends of the record from leaking into each other.
    length = 1 << int(2 * len(values) - 1).bit_length()
    analytic = hilbert(values, length)[:len(values)]
    return grid, np.abs(analytic)


def find_bursts(t, v, step=STEP):
    """Return (start, stop) times (s) of every burst in the record."""
    grid, magnitude = envelope(t, v, step=step)
    threshold = max(BURST_FRACTION * magnitude.max(), BURST_FLOOR)

    # Find stretches above threshold
    above = np.concatenate(([False], magnitude > threshold, [False]))
    changes = np.flatnonzero(np.diff(above.astype(np.int8)))
    firsts, lasts = changes[0::2], changes[1::2] - 1

    # Merge stretches closer than 1 ns
    bursts = []
    for first, last in zip(grid[firsts], grid[lasts]):
        if bursts and first - bursts[-1][1] < BURST_MERGE:
            bursts[-1] = (bursts[-1][0], last)
        else:
            bursts.append((first, last))
    return [(float(first), float(last)) for first, last in bursts]


def rising_edges(t, v, level):
    """Interpolated times (s) where v rises above level (V)."""
    rising, _ = _crossings(t, v, level)
    return rising


def _crossings(t, v, level):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    return _interpolate(t, v, level, rising), _interpolate(t, v, level, falling)


def _interpolate(t, v, level, index):
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def ring_third_harmonic(t, nodes, start, stop):
    """Three times the ring frequency (Hz), from the rising edges of its three nodes.

    Each node is crossed at the middle of its own swing between start and stop (s). The
    rising edges of the three nodes follow each other a third of a period apart, so their
    mean spacing is the period of the third harmonic. The first edge, which leaves the held
    pattern, is not counted.
    """
    t = np.asarray(t, dtype=float)
    start, stop = _window(t, start, stop)
    inside = (t >= start) & (t <= stop)
    edges = []
    for v in nodes:
        v = np.asarray(v, dtype=float)
        level = (v[inside].max() + v[inside].min()) / 2
        edges.extend(edge for edge in rising_edges(t, v, level) if start <= edge <= stop)
    edges = sorted(edges)
    if len(edges) < 3:
        raise WaveformError("%d rising ring edges between %.4g s and %.4g s, at least 3 needed" % (len(edges), start, stop))
    return (len(edges) - 2) / (edges[-1] - edges[1])


def pulses_per_edge(t, v, rising_edges, window=PROMPT_WINDOW, step=STEP):
    """Count bursts per trigger edge (edge times in s).

    A burst that starts within window after an edge belongs to that edge. Any other
    burst counts against the edge before it, or against the first edge if it starts
    before every edge.
    """
    edges = np.asarray(rising_edges, dtype=float)
    if edges.size == 0:
        return []
    if np.any(np.diff(edges) <= 0):
        raise WaveformError("trigger edges must be increasing")

    counts = [0] * edges.size
    for start, _ in find_bursts(t, v, step):
        # Prefer the latest edge whose window holds the start
        prompt = np.flatnonzero((edges <= start) & (start <= edges + window))
        if prompt.size:
            counts[prompt[-1]] += 1
        else:
            counts[max(int(np.searchsorted(edges, start, side="right")) - 1, 0)] += 1
    return counts


def burst_window(edge):
    """Measurement window (s) of the burst that follows a trigger edge."""
    return edge, edge + BURST_WINDOW


def burst_figures(t, v, edge, count):
    """Figures of the burst after a trigger edge (s), as printed names to values.

    vpp_v is always given. Peak, rejection and duration are given only when the burst
    counter found a burst for this edge, so that a residue cannot pass their rows.
    """
    start, stop = burst_window(edge)
    figures = {"vpp_v": vpp(t, v, start, stop)}
    if count < 1:
        return figures
    figures["peak_ghz"] = peak_frequency(t, v, start, stop) / 1e9
    figures["wlan_rejection_db"] = wlan_rejection_db(t, v, start, stop)
    figures["duration_ns"] = envelope_duration(t, v, start, stop) * 1e9
    return figures


def line_level(t, v, edge, band=model.UWB_BAND):
    """Highest line of a 20 MHz train of the burst after edge, in dBm per 1 MHz, and its frequency (Hz).

    Each line carries 2 |V(f)|^2 PRF^2 / 50 ohm, V(f) being the burst window's transform. The
    window's mean is taken out first, because a constant level makes no line in the band.
    """
    start, stop = burst_window(edge)
    try:
        grid, values = resample(t, v, start, stop)
        frequency, voltage = model.spectrum(grid, values - values.mean(), bin_hz=BIN_HZ)
        return model.mask_level(frequency, voltage, 0.0, band)
    except model.ModelError as error:
        raise WaveformError(f"no line level: {error}") from error


def vpp(t, v, start, stop):
    """Peak-to-peak value (V) between start and stop (s)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    start, stop = _window(t, start, stop)
    inside = v[(t >= start) & (t <= stop)]
    ends = np.interp([start, stop], t, v)
    values = np.concatenate((inside, ends))
    return float(values.max() - values.min())


def mean_over(t, v, start, stop, step=STEP):
    """Time average of v between start and stop (s)."""
    grid, values = resample(t, v, start, stop, step)
    if len(grid) < 2:
        raise WaveformError("window %.4g s to %.4g s holds no step" % (start, stop))
    return float(np.trapezoid(values, grid) / (grid[-1] - grid[0]))


def largest_terminal_voltage(traces, devices):
    """Largest voltage (V) across any two terminals of any device, and that device's name.

    devices maps a name to its terminals' traces, all on one time grid.
    """
    if not devices:
        raise WaveformError("no devices to judge")
    worst, name = -math.inf, None
    for device, terminals in devices.items():
        for first in range(len(terminals)):
            for second in range(first + 1, len(terminals)):
                across = float(np.max(np.abs(np.asarray(traces[terminals[first]]) - np.asarray(traces[terminals[second]]))))
                if across > worst:
                    worst, name = across, device
    return worst, name


def energy_spectral_density(t, v, start, stop, bin_hz=BIN_HZ, step=STEP):
    """Energy spectral density of the window.

    Returns (f in Hz, |V(f)|^2 in V^2 s/Hz), where V(f) is the Fourier transform of
    the window (step times the DFT). The density is two-sided, so the energy into
    1 ohm is twice its sum over the positive bins times bin_hz.
    """
    _, values = resample(t, v, start, stop, step)
    values = values - values.mean()

    # Pad to the bin spacing
    length = int(round(1 / (bin_hz * step)))
    if len(values) > length:
        raise WaveformError("window of %.4g s is longer than 1/bin_hz" % (len(values) * step))
    spectrum = step * np.fft.rfft(values, length)
    return np.fft.rfftfreq(length, step), np.abs(spectrum) ** 2


def peak_frequency(t, v, start, stop, bin_hz=BIN_HZ, step=STEP):
    """Frequency (Hz) of the largest ESD bin above 0.5 GHz."""
    frequency, density = energy_spectral_density(t, v, start, stop, bin_hz, step)
    return float(frequency[_peak_bin(frequency, density)])


def _peak_bin(frequency, density):
    candidates = np.flatnonzero(frequency >= PEAK_FLOOR_HZ)
    return candidates[np.argmax(density[candidates])]


def wlan_rejection_db(t, v, start, stop, bin_hz=BIN_HZ, step=STEP, band=WLAN_BAND):
    """Peak ESD over the largest ESD in the WLAN band (dB), positive when the band is lower."""
    frequency, density = energy_spectral_density(t, v, start, stop, bin_hz, step)
    peak = density[_peak_bin(frequency, density)]
    inband = density[(frequency >= band[0]) & (frequency <= band[1])]
    if inband.max() <= 0:
        return math.inf
    return float(10 * np.log10(peak / inband.max()))


def second_lobe_db(t, v, start, stop, bin_hz=BIN_HZ, step=STEP, dip_db=LOBE_DIP_DB):
    """Level of the highest spectral lobe other than the main one under the peak (dB).

    A lobe is a local maximum of the ESD above PEAK_FLOOR_HZ that a dip of at least dip_db
    under the lower of the two separates from every higher lobe. Returns inf for a single lobe.
    """
    frequency, density = energy_spectral_density(t, v, start, stop, bin_hz, step)
    keep = frequency >= PEAK_FLOOR_HZ
    level = 10 * np.log10(np.maximum(density[keep], 1e-300))
    peak = int(np.argmax(level))

    # Walk out from the main lobe on each side, tracking the deepest dip passed
    best = -math.inf
    for direction in (-1, 1):
        lowest = level[peak]
        index = peak + direction
        while 0 <= index < len(level):
            lowest = min(lowest, level[index])
            is_maximum = all(level[index] >= level[neighbour] for neighbour in (index - 1, index + 1)
                             if 0 <= neighbour < len(level))
            if is_maximum and level[index] - lowest >= dip_db:
                best = max(best, level[index])
            index += direction
    return float(level[peak] - best) if best > -math.inf else math.inf


def envelope_span(t, v, start, stop, fraction=BURST_FRACTION, step=STEP):
    """First and last times (s) that the envelope is above fraction of its peak in the window."""
    grid, magnitude = envelope(t, v, start, stop, step)
    level = fraction * magnitude.max()
    above = np.flatnonzero(magnitude > level)
    if above.size == 0:
        raise WaveformError("no envelope in window %.4g s to %.4g s" % (start, stop))
    first, last = above[0], above[-1]

    # Interpolate the outer crossings
    begin = grid[0] if first == 0 else _interpolate(grid, magnitude, level, np.array([first - 1]))[0]
    end = grid[-1] if last == len(grid) - 1 else _interpolate(grid, magnitude, level, np.array([last]))[0]
    return float(begin), float(end)


def envelope_duration(t, v, start, stop, fraction=BURST_FRACTION, step=STEP):
    """Time (s) from the first to the last envelope crossing of fraction of its peak."""
    begin, end = envelope_span(t, v, start, stop, fraction, step)
    return end - begin


def extrema(t, v, hysteresis):
    """Times (s) and values of alternating turning points, each at least hysteresis (V) from the last."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times, values = [], []
    index, direction = 0, 0
    for position in range(1, v.size):
        if direction == 0:
            if v[position] - v[0] >= hysteresis:
                direction, index = 1, position
            elif v[0] - v[position] >= hysteresis:
                direction, index = -1, position
            continue
        if direction > 0:
            if v[position] > v[index]:
                index = position
            elif v[index] - v[position] >= hysteresis:
                times.append(t[index]); values.append(v[index])
                direction, index = -1, position
        else:
            if v[position] < v[index]:
                index = position
            elif v[position] - v[index] >= hysteresis:
                times.append(t[index]); values.append(v[index])
                direction, index = 1, position
    return np.array(times), np.array(values)


def startup_time(t, v, crossing, settled_start, settled_stop, fraction=STARTUP_FRACTION):
    """Time (s) from crossing until the node's first transition that covers fraction of its settled swing.

    The settled swing is the peak-to-peak in the settled window. The first transition starts
    at the node's level at crossing (its idle level), and each later one at a turning point.
    The time is when the first transition that spans fraction of the settled swing has moved
    that far from where it started.
    """
    settled = vpp(t, v, settled_start, settled_stop)
    if settled <= 0:
        raise WaveformError("node does not swing in the settled window")
    grid, values = resample(t, v, crossing, settled_stop)
    times, levels = extrema(grid, values, EXTREMUM_HYSTERESIS * settled)
    starts = np.concatenate(([grid[0]], times))
    begins = np.concatenate(([values[0]], levels))
    ends = np.concatenate((levels, [values[-1]]))
    stops = np.concatenate((times, [grid[-1]]))
    target = fraction * settled

    # Find the first transition that spans the target
    for first, last, begin, end in zip(starts, stops, begins, ends):
        if abs(end - begin) < target:
            continue
        direction = 1.0 if end > begin else -1.0
        inside = (grid >= first) & (grid <= last)
        moved = direction * (values[inside] - begin)
        index = int(np.argmax(moved >= target))
        segment_t, segment_v = grid[inside], values[inside]
        if index == 0:
            return float(segment_t[0] - crossing)
        level = begin + direction * target
        before, after = segment_v[index - 1], segment_v[index]
        share = (level - before) / (after - before)
        return float(segment_t[index - 1] + share * (segment_t[index] - segment_t[index - 1]) - crossing)
    raise WaveformError("node never moves %.0f%% of its settled swing in one transition" % (100 * fraction))


def slowest(times):
    """The (name, time) of the largest time in a mapping of names to times."""
    if not times:
        raise WaveformError("no node times to compare")
    name = max(times, key=times.get)
    return name, times[name]


def supply_energy(t, vdd, idd, start, stop):
    """Energy (J) delivered by the supply between start and stop (s).

    idd is ngspice's i(vsource), which is negative while the source delivers current,
    so the delivered power is -vdd * idd and a drawing load reads positive.
    """
    t = np.asarray(t, dtype=float)
    start, stop = _window(t, start, stop)
    power = -np.asarray(vdd, dtype=float) * np.asarray(idd, dtype=float)

    # Integrate with exact window ends
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, power)], power[inside], [np.interp(stop, t, power)]))
    return float(np.trapezoid(values, times))


def pulse_width(t, v, level, after):
    """Width (s) of the first pulse above level (V) that starts after time after (s)."""
    rising, falling = _crossings(t, v, level)
    starts = rising[rising > after]
    if starts.size == 0:
        raise WaveformError("no pulse above %.4g V after %.4g s" % (level, after))
    ends = falling[falling > starts[0]]
    if ends.size == 0:
        raise WaveformError("pulse at %.4g s does not fall below %.4g V" % (starts[0], level))
    return float(ends[0] - starts[0])


ANALYSIS_LINE = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)\s+and\s+TNOM\s*=\s*(\S+)")
CONDITIONS_LINE = re.compile(r"conditions:\s+label=(\S+)\s+temp=(\S+)\s+vdd=(\S+)")


def conditions_line(label, temp, vdd):
    """The log line that a bench writes after an analysis: its label, meant temperature and measured vdd.

    vdd None marks an operating point that found no solution, so that no vdd was measured.
    """
    measured = "none" if vdd is None else f"{vdd:.6g}"
    return f"conditions: label={label} temp={temp:g} vdd={measured}"


def check_conditions(log_text, expected):
    """Check each analysis of an ngspice log against (label, temp in C, vdd in V), in run order.

    An expected vdd of None is an analysis that found no solution, whose line must say vdd=none.
    """
    expected = list(expected)
    analyses = ANALYSIS_LINE.findall(log_text)
    reports = CONDITIONS_LINE.findall(log_text)

    # Compare the counts
    if len(analyses) != len(expected):
        raise ConditionError("log has %d analyses, expected %d (%s)"
                             % (len(analyses), len(expected), ", ".join(str(item[0]) for item in expected)))
    if len(reports) != len(expected):
        raise ConditionError("log has %d conditions lines, expected %d"
                             % (len(reports), len(expected)))

    # Compare each analysis
    for (label, temp, vdd), (simulated, _), (reported, bench_temp, measured) in zip(expected, analyses, reports):
        if reported != label:
            raise ConditionError("analysis %s: conditions line is labelled %s" % (label, reported))
        simulated = _condition_value(label, "TEMP", simulated)
        bench_temp = _condition_value(label, "temp", bench_temp)
        if abs(simulated - temp) > TEMP_TOLERANCE:
            raise ConditionError("analysis %s: ngspice ran at %.3f C, meant %.3f C" % (label, simulated, temp))
        if abs(bench_temp - temp) > TEMP_TOLERANCE:
            raise ConditionError("analysis %s: bench reports %.3f C, meant %.3f C" % (label, bench_temp, temp))

        # Compare vdd, or the mark of an analysis without a solution
        if vdd is None:
            if measured != "none":
                raise ConditionError("analysis %s: reports vdd %s, meant one without a solution" % (label, measured))
            continue
        measured = _condition_value(label, "vdd", measured)
        if abs(measured - vdd) > VDD_TOLERANCE:
            raise ConditionError("analysis %s: measured vdd %.4f V, meant %.4f V" % (label, measured, vdd))


def _condition_value(label, name, text):
    try:
        value = float(text)
    except ValueError:
        raise ConditionError("analysis %s: %s value %r is not a number" % (label, name, text)) from None
    if not math.isfinite(value):
        raise ConditionError("analysis %s: %s value is %s" % (label, name, text))
    return value


def phase_intervals(t, nodes, start, stop):
    """Mean times (s) between the rising edges of the ring's nodes, in the order they fire.

    nodes maps a name to its waveform. Each node is crossed at the middle of its own swing
    between start and stop (s). Returns [(first, next, interval)], one entry per node,
    starting with the node whose edge comes first, so the three intervals add up to one
    ring period. A node that fires twice before another fires once is an error.
    """
    t = np.asarray(t, dtype=float)
    start, stop = _window(t, start, stop)
    inside = (t >= start) & (t <= stop)
    edges = []
    for name, v in nodes.items():
        v = np.asarray(v, dtype=float)
        level = (v[inside].max() + v[inside].min()) / 2
        edges.extend((edge, name) for edge in rising_edges(t, v, level) if start <= edge <= stop)
    edges.sort()
    count = len(nodes)
    if len(edges) < 2 * count:
        raise WaveformError("%d rising edges of %d nodes between %.4g s and %.4g s, at least %d needed"
                            % (len(edges), count, start, stop, 2 * count))

    # Keep whole rounds in the firing order of the first round
    order = [name for _, name in edges[:count]]
    if len(set(order)) != count:
        raise WaveformError("the nodes do not fire in turn: %s" % " ".join(order))
    rounds = len(edges) // count
    edges = edges[:rounds * count]
    for index, (time, name) in enumerate(edges):
        if name != order[index % count]:
            raise WaveformError("edge at %.4g s is %s, %s expected" % (time, name, order[index % count]))

    # Average each interval over the rounds
    times = np.array([time for time, _ in edges])
    gaps = np.diff(times)
    return [(order[position], order[(position + 1) % count], float(gaps[position::count].mean()))
            for position in range(count)]


def harmonic_amplitude(t, v, frequency, start, stop, step=STEP):
    """Amplitude (V) of the tone at frequency (Hz) in v over the window.

    The window should hold a whole number of periods of the fundamental, so that the
    harmonics of the fundamental fall on zeros of each other's leakage.
    """
    grid, values = resample(t, v, start, stop, step)
    if len(grid) < 2:
        raise WaveformError("window of %d samples" % len(grid))
    values = values - values.mean()
    phasor = np.exp(-2j * np.pi * frequency * (grid - grid[0]))
    return float(2 * abs(np.trapezoid(values * phasor, grid)) / (grid[-1] - grid[0]))
