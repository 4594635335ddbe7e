# Spectra table

import importlib.util
import shutil
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location("spectra_table", BENCHES / "spectra_table.py")
table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(table)

SUMMARY = ("pulse fast_hot temp=27.0 vdd=1.2: width_code=1, frequency_code=6, pulses_per_edge=1, vpp_v=0.1392..0.14252\n"
           "Not a sign-off. Schematic of glitch_gen, ring_supply, shaping_filter; runs in build/spectra/fast_hot/code6/spec\n")
FAULT = ("pulse fast_hot temp=27.0 vdd=1.2: no verdict after 20 minutes; see build/spectra/fast_hot/code6/spec/pulse/"
         "fast_hot_temp_27.0_vdd_1.2/command.log\n"
         "Not a sign-off. Schematic of glitch_gen, ring_supply, shaping_filter; runs in build/spectra/fast_hot/code6/spec\n")


def sweep(tmp_path, output, status, log=None):
    """One run of the sweep at fast_hot, code 6, laid out as make spectra leaves it."""
    folder = tmp_path / "fast_hot" / "code6"
    (tmp_path / "fast_hot").mkdir()
    (tmp_path / "fast_hot" / "code6.txt").write_text(output)
    (tmp_path / "fast_hot" / "code6.status").write_text(f"{status}\n")
    if log:
        point = folder / "spec" / "pulse" / "fast_hot_temp_27.0_vdd_1.2"
        point.mkdir(parents=True)
        shutil.copy(CASES / log, point / "command.log")
    return tmp_path


def test_limits_come_from_the_specification_rows():
    limits = table.band_limits()
    assert limits["peak_ghz"] == (6.5, 10.0)
    assert limits["wlan_rejection_db"] == (10, None)


def test_a_measured_log_gives_both_bursts():
    print("reading spectra_measured.log", flush=True)
    run = table.read_log(CASES / "spectra_measured.log", "fast_hot", 6)
    assert run["width_code"] == 1 and run["frequency_code"] == 6 and run["energy_pj"] == 8.11934
    assert run["bursts"][1]["peak_ghz"] == 6.73
    assert run["bursts"][2] == {"pulses_per_edge": 1, "vpp_v": 0.139204, "peak_ghz": 6.41,
                                "wlan_rejection_db": 9.61733, "duration_ns": 1.04385, "gate_ns": 0.941208}
    assert table.marks(run, table.band_limits()) == ["peak outside 6.5 to 10 GHz", "rejection under 10 dB"]


def test_a_missing_figure_stops():
    print("reading spectra_missing.log", flush=True)
    with pytest.raises(SystemExit, match="missing wlan_rejection_db in burst 2"):
        table.read_log(CASES / "spectra_missing.log", "fast_hot", 6)


def test_a_garbled_figure_stops():
    print("reading spectra_garbled.log", flush=True)
    with pytest.raises(SystemExit, match="peak_ghz has no number"):
        table.read_log(CASES / "spectra_garbled.log", "fast_hot", 6)


def test_a_log_of_another_code_or_point_stops():
    with pytest.raises(SystemExit, match="not held at 5"):
        table.read_log(CASES / "spectra_measured.log", "fast_hot", 5)
    with pytest.raises(SystemExit, match="expected typ"):
        table.read_log(CASES / "spectra_measured.log", "typ", 6)
    with pytest.raises(SystemExit, match="missing log"):
        table.read_log(CASES / "spectra_absent.log", "fast_hot", 6)


def test_a_run_that_stopped_is_kept_as_failed(tmp_path):
    print("reading a sweep whose run stopped in the bench", flush=True)
    root = sweep(tmp_path, SUMMARY.replace("width_code=1, frequency_code=6", "the command of bench pulse exited with 1"),
                 1, "spectra_failed.log")
    run = table.read_run(root, "fast_hot", 6)
    assert run["failed"] == "final: vring falls to 0.312 V, so ring_supply did not start"
    assert table.marks(run, table.band_limits()) == [f"failed ({run['failed']})"]


def test_a_run_cut_off_without_reason_takes_signoff_word(tmp_path):
    root = sweep(tmp_path, FAULT, 1)
    assert table.read_run(root, "fast_hot", 6)["failed"].startswith("no verdict after 20 minutes")


def test_a_measured_run_needs_its_log(tmp_path):
    root = sweep(tmp_path, SUMMARY, 1, "spectra_measured.log")
    assert table.read_run(root, "fast_hot", 6)["bursts"][2]["peak_ghz"] == 6.41
    shutil.rmtree(root / "fast_hot" / "code6")
    with pytest.raises(SystemExit, match="missing log"):
        table.read_run(root, "fast_hot", 6)


def test_a_run_on_other_schematics_stops(tmp_path):
    root = sweep(tmp_path, SUMMARY.replace("glitch_gen, ring_supply, shaping_filter", "glitch_gen, pulse_core"),
                 1, "spectra_measured.log")
    with pytest.raises(SystemExit, match="expected schematics"):
        table.read_run(root, "fast_hot", 6)
