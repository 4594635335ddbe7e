# Block decks and trim pins

import numpy as np
import pytest

from agrip import blocks, model, trim
from agrip.measure import WaveformError
from agrip.session import SimulationError


def test_block_decks_take_the_ring_stage_sizes_from_the_cell():
    assert blocks.ring_parameters("xp1", "sg13_lv_pmos") == "w=58.5u l=0.13u ng=13"
    assert blocks.ring_parameters("xfooter1", "sg13_lv_nmos") == "w=78u l=0.13u ng=26"
    assert blocks.ring_parameters("xr1", "rsil") == "w=0.5u l=180u"
    assert blocks.ring_parameters("xc1", "cap_cmim") == "w=4.2u l=4.2u"


def test_a_device_missing_from_the_cell_stops_the_bench():
    with pytest.raises(SimulationError):
        blocks.ring_parameters("xp9", "sg13_lv_pmos")
    with pytest.raises(SimulationError):
        blocks.ring_parameters("xp1", "sg13_lv_nmos")


def test_code_bits_on_the_trim_pins():
    # Width code 2 and frequency code 5 at 1.2 V: wtrim1, ftrim0 and ftrim2 high
    lines = trim.code_lines(1.2, 2, 5)
    assert lines == ["alter vwtrim0 dc = 0", "alter vwtrim1 dc = 1.2", "alter vwtrim2 dc = 0", "alter vftrim0 dc = 1.2",
                     "alter vftrim1 dc = 0", "alter vftrim2 dc = 1.2"]


def test_rail_code_bits_on_the_trim_pins():
    # Rail code 6 at 1.08 V: rtrim1 and rtrim2 high, after the width and frequency pins
    lines = trim.code_lines(1.08, 7, 0, 6)
    assert lines[:3] == ["alter vwtrim0 dc = 1.08", "alter vwtrim1 dc = 1.08", "alter vwtrim2 dc = 1.08"]
    assert lines[-3:] == ["alter vrtrim0 dc = 0", "alter vrtrim1 dc = 1.08", "alter vrtrim2 dc = 1.08"]


# Drain load and the burst on a drooping rail

def write_ac(path, rows):
    path.write_text("frequency v(rfout) v(rfout) frequency i(vport) i(vport)\n" + "".join(" ".join(f"{value:g}" for value in row) + "\n" for row in rows))
    return path


def test_read_ac_of_two_vectors(tmp_path):
    path = write_ac(tmp_path / "load.txt", [(1e9, 10, -1, 1e9, 0.5, 0.1), (2e9, 20, -2, 2e9, 0.25, 0.2)])
    frequency, (transfer, share) = blocks.read_ac(path, 2)
    assert list(frequency) == [1e9, 2e9]
    assert list(transfer) == [10 - 1j, 20 - 2j]
    assert list(share) == [0.5 + 0.1j, 0.25 + 0.2j]


def test_read_ac_refuses_garbled_vectors(tmp_path):
    with pytest.raises(WaveformError):
        blocks.read_ac(write_ac(tmp_path / "shifted.txt", [(1e9, 10, -1, 1.5e9, 0.5, 0.1), (2e9, 20, -2, 2e9, 0.25, 0.2)]), 2)
    with pytest.raises(WaveformError):
        blocks.read_ac(write_ac(tmp_path / "short.txt", [(1e9, 10, -1), (2e9, 20, -2)]), 2)


def test_device_current_divides_out_the_filter_share():
    # Half of the device current enters the filter, so the device carries twice the port current
    assert np.allclose(model.device_current(np.array([1.0, 2.0j]), np.array([0.5, 1.0])), [2.0, 2.0j])
    with pytest.raises(model.ModelError):
        model.device_current(np.array([1.0]), np.array([0.0]))


def flat_burst(rail=1.0):
    """A 1 mA, 8 GHz drain current gated for 1 ns, drawing 5 pC from the rail over the burst."""
    t = np.arange(0, blocks.STOP, 1e-12)
    inside = (t >= 0.5e-9) & (t < 1.5e-9)
    burst = blocks.Burst.__new__(blocks.Burst)
    burst.t, burst.rail = t, rail
    burst.traces = {"i(vport)": np.where(inside, 1e-3 * np.sin(2 * np.pi * 8e9 * t), 0.0),
                    "i(vrail)": np.where(inside, -5e-3, 0.0)}
    return burst


def flat_load(share=1.0):
    frequency = np.linspace(10e6, 20e9, 2000)
    return blocks.Load(frequency, np.full(frequency.shape, 50.0 + 0j), np.full(frequency.shape, share + 0j))


def test_burst_output_on_its_own_rail():
    # 1 mA into 50 ohm for 1 ns: |V(8 GHz)| = 50 mV x 1 ns / 2
    frequency, output = flat_burst().output(flat_load())
    assert model.peak_frequency(frequency, output) == pytest.approx(8e9, abs=20e6)
    assert np.abs(output).max() == pytest.approx(0.05 * 1e-9 / 2, rel=0.02)


def test_burst_output_with_a_share_and_a_drooping_rail():
    print("playing a burst on a rail that droops by 5 pC over 500 pF", flush=True)
    _, plain = flat_burst().output(flat_load())
    _, halved = flat_burst().output(flat_load(0.5))
    assert np.abs(halved).max() == pytest.approx(2 * np.abs(plain).max(), rel=0.01)

    # 5 pC over 500 pF ends the burst 10 mV low: the ring slows, the current falls
    frequency, slower = flat_burst().output(flat_load(), sensitivity=2.5, capacitance=500e-12)
    assert 0.975 * 8e9 < model.peak_frequency(frequency, slower) < 0.995 * 8e9
    _, weaker = flat_burst().output(flat_load(), gain=3.0, capacitance=500e-12)
    assert np.abs(weaker).max() == pytest.approx(np.abs(plain).max() * (1 - 0.005) ** 3, rel=0.01)

    # A start deficit of 10 mV takes the whole burst 1% lower in rail
    _, started = flat_burst().output(flat_load(), gain=3.0, deficit=0.01)
    assert np.abs(started).max() == pytest.approx(np.abs(plain).max() * 0.99 ** 3, rel=0.005)
