# Block decks and trim pins

import pytest

from agrip import blocks, trim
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
