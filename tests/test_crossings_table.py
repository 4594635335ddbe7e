# Crossings table

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "crossings_table.py"
SPEC = importlib.util.spec_from_file_location("crossings_table", SCRIPT)
table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(table)

HEADER = "pulse bench at fast_hot, sample none, held at 1.32 V and -40 C\nwidth_code = 0\nfrequency_code = 1\n"


def burst(number, vpp, peak=8.0, rejection=15.0, duration=1.0, count=1, line=-45.0):
    return (f"burst {number}\npulses_per_edge = {count}\nvpp_v = {vpp}\npeak_ghz = {peak}\n"
            f"wlan_rejection_db = {rejection}\nduration_ns = {duration}\nuwb_line_dbm = {line}\n")


def write(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    return path


def test_limits_come_from_the_specification_rows():
    limits = table.pulse_limits()
    assert limits["vpp_v"] == (0.2, None)
    assert limits["peak_ghz"] == (6.5, 10.0)
    assert limits["duration_ns"] == (None, 1.2)
    assert limits["pulses_per_edge"] == (1, 1)
    assert limits["uwb_line_dbm"] == (None, -41.3)


def test_a_burst_over_the_mask_is_listed(tmp_path):
    print("reading a log whose second burst puts its line over the mask", flush=True)
    point = table.read(write(tmp_path, HEADER + burst(1, 0.3, line=-41.5) + burst(2, 0.3, line=-40.8)))
    assert table.misses(point, table.pulse_limits()) == ["uwb_line_dbm -40.8 in burst 2"]
    point = table.read(write(tmp_path, HEADER + burst(1, 0.3, line=-40.8) + burst(2, 0.3, line=-41.5)))
    assert table.misses(point, table.pulse_limits()) == ["uwb_line_dbm -40.8 in burst 1"]


def test_limits_without_the_mask_row_stop(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "vpp"\nfigure = "pulse.vpp_v"\nmin = 0.2\n')
    with pytest.raises(SystemExit):
        table.pulse_limits(limits)


def test_a_miss_in_the_first_burst_is_listed(tmp_path):
    print("reading a log whose first burst misses vpp", flush=True)
    point = table.read(write(tmp_path, HEADER + burst(1, 0.15) + burst(2, 0.25)))
    assert point["vpp_v"] == 0.25
    assert table.misses(point, table.pulse_limits()) == ["vpp_v 0.15 in burst 1"]
    point = table.read(write(tmp_path, HEADER + burst(1, 0.25) + burst(2, 0.25, duration=1.3, count=2)))
    assert table.misses(point, table.pulse_limits()) == ["pulses_per_edge 2 in burst 2", "duration_ns 1.3 in burst 2"]


def test_a_run_that_stopped_is_a_miss(tmp_path):
    point = table.read(write(tmp_path, HEADER + "pulse bench failed: ngspice: Error: Transient op failed\n"))
    assert table.misses(point, table.pulse_limits()) == ["did not run (ngspice: Error: Transient op failed)"]


def test_a_log_without_header_or_burst_stops(tmp_path):
    with pytest.raises(SystemExit):
        table.read(write(tmp_path, burst(1, 0.25) + burst(2, 0.25)))
    with pytest.raises(SystemExit):
        table.read(write(tmp_path, HEADER + burst(1, 0.25)))


@pytest.mark.parametrize("vpp", ["nan", "inf", "0.2x5"])
def test_a_garbled_or_unbounded_figure_stops(tmp_path, vpp):
    with pytest.raises(SystemExit):
        table.read(write(tmp_path, HEADER + burst(1, vpp) + burst(2, 0.25)))


def test_a_corner_without_process_stops(tmp_path):
    with pytest.raises(SystemExit):
        table.read(write(tmp_path, HEADER.replace("fast_hot", "nocorner") + burst(1, 0.25) + burst(2, 0.25)))
    point = table.read(write(tmp_path, HEADER.replace("fast_hot", "other") + burst(1, 0.25) + burst(2, 0.25)),
                       table.PROCESSES | {"other": "ss"})
    assert point["process"] == "ss"


def test_a_skewed_process_is_read_at_its_trim_point(tmp_path):
    point = table.read(write(tmp_path, HEADER.replace("fast_hot", "sf").replace("1.32 V and -40 C", "1.2 V and 27 C")
                             + burst(1, 0.25) + burst(2, 0.26)))
    assert (point["process"], point["vdd"], point["temp"], point["vpp_v"]) == ("sf", 1.2, 27.0, 0.26)
    assert "sf" not in table.CROSSED and set(table.SKEWED) == {"sf", "fs"}
