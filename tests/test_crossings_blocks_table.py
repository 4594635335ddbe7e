# Block benches at the crossings

import importlib.util
import shutil
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location("crossings_blocks_table", BENCHES / "crossings_blocks_table.py")
table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(table)

CONFIG = table.configuration()
SUMMARY = "ring_supply {point}: vring_v=0.84731, quiescent_ua=21.5, startup_us=8.2269, droop_pct=0.79069\n"
ROWS = ("row ring_supply_line, met on the schematic: 0.1556923 % (at most 0.25) at {point}\n"
        "row ring_supply_quiescent, missed on the schematic: 21.5 uA (at most 20) at {point}\n")
PLAIN = "Not a sign-off. Schematic of ring_supply, shaping_filter; runs in build/crossings_blocks/{point}/ring_supply/spec\n"
FAULT = "ring_supply {point}: ngspice: exit code 1; see build/crossings_blocks/{point}/ring_supply/spec/ring_supply/{point}/run.log\n"


def header(corner):
    """The model and condition lines that signoff writes at the top of a run's deck."""
    res, cap, hbt = table.passives(corner)
    return (f"* run at {corner['process']}\n.lib models/cornerMOSlv.lib mos_{corner['process']}\n"
            f".lib models/cornerRES.lib res_{res}\n.lib models/cornerCAP.lib cap_{cap}\n"
            f".lib models/cornerHBT.lib hbt_{hbt}\n.temp {corner['temp']}\n.param vdd={corner['vdd']}\n")


def lay_out(root, point, bench, output, status, log=None, text=None):
    """One run as make crossings_blocks leaves it, with the bench's log from a case file or from text."""
    (root / point).mkdir(parents=True, exist_ok=True)
    (root / point / f"{bench}.txt").write_text(output.format(point=point))
    (root / point / f"{bench}.status").write_text(f"{status}\n")
    if log or text:
        folder = root / point / bench / "spec" / bench / point
        folder.mkdir(parents=True)
        name = "command" if bench in table.COMMANDS else "run"
        if log:
            shutil.copy(CASES / log, folder / f"{name}.log")
        else:
            (folder / f"{name}.log").write_text(text)
        (folder / ("header.spice" if bench in table.COMMANDS else "run.sp")).write_text(header(CONFIG["corners"][point]))
    return root


def test_points_and_rows_come_from_the_configuration():
    assert len(CONFIG["points"]) == 8
    assert table.bench_points(CONFIG, "pulse") == ["slow_hot_fast_passives", "slow_cold_fast_passives",
                                                   "fast_cold_slow_passives", "fast_hot_slow_passives"]
    assert table.judged(CONFIG, "ring_supply") == ["phase_margin_deg", "startup_us", "line_regulation_pct",
                                                  "droop_pct", "quiescent_ua", "train_pct", "phase_margin_idle_deg",
                                                  "phase_margin_train_deg", "ready_early"]
    assert table.point_limits(CONFIG, "idle", "fast_hot_low_supply") == {"idle_ua": (None, 50)}
    assert table.point_limits(CONFIG, "idle", "fast_cold_low_supply") == {}
    assert "energy_pj" not in table.judged(CONFIG, "pulse")


def test_a_measured_log_gives_its_line(tmp_path):
    print("reading crossings_blocks_measured.log at fast_hot_low_supply", flush=True)
    root = lay_out(tmp_path, "fast_hot_low_supply", "ring_supply", SUMMARY + ROWS + PLAIN, 1, "crossings_blocks_measured.log")
    run = table.read_run(root, CONFIG, "fast_hot_low_supply", "ring_supply")
    assert run["values"]["quiescent_ua"] == [21.5]
    assert table.table_line(CONFIG, "ring_supply", "fast_hot_low_supply", run) == (
        "| fast_hot_low_supply | ff, bcs | 1.08 | 125 | 0.8473 | 68.88 | 8.227 | 0.1557 | 0.7907 | **21.5** "
        "| 0.3521 | 71.2 | 68.88 | 0 | quiescent_ua 21.5 (at most 20) |")


def test_a_row_held_at_the_hot_corners_is_not_judged_cold(tmp_path):
    print("reading crossings_blocks_measured.log at fast_cold_low_supply", flush=True)
    root = lay_out(tmp_path, "fast_cold_low_supply", "ring_supply", SUMMARY + ROWS + PLAIN, 1, "crossings_blocks_measured.log")
    run = table.read_run(root, CONFIG, "fast_cold_low_supply", "ring_supply")
    assert table.table_line(CONFIG, "ring_supply", "fast_cold_low_supply", run) == (
        "| fast_cold_low_supply | ff, bcs | 1.08 | -40 | 0.8473 | 68.88 | 8.227 | 0.1557 | 0.7907 | 21.5 | 0.3521 | 71.2 "
        "| 68.88 | 0 | none |")


def test_a_missing_figure_stops(tmp_path):
    print("reading crossings_blocks_missing.log", flush=True)
    root = lay_out(tmp_path, "fast_hot_low_supply", "ring_supply", SUMMARY + ROWS + PLAIN, 1, "crossings_blocks_missing.log")
    with pytest.raises(SystemExit, match="missing phase_margin_deg"):
        table.read_run(root, CONFIG, "fast_hot_low_supply", "ring_supply")


def test_a_garbled_figure_stops(tmp_path):
    print("reading crossings_blocks_garbled.log", flush=True)
    root = lay_out(tmp_path, "fast_hot_low_supply", "ring_supply", SUMMARY + ROWS + PLAIN, 1, "crossings_blocks_garbled.log")
    with pytest.raises(SystemExit, match="line 16: droop_pct has no number"):
        table.read_run(root, CONFIG, "fast_hot_low_supply", "ring_supply")


def test_a_failed_run_gives_a_failed_line(tmp_path):
    print("reading crossings_blocks_failed.log", flush=True)
    root = lay_out(tmp_path, "fast_hot_low_supply", "ring_supply", FAULT + PLAIN, 1, "crossings_blocks_failed.log")
    run = table.read_run(root, CONFIG, "fast_hot_low_supply", "ring_supply")
    assert run["failed"] == "FAIL loop gain crossover missing"
    assert table.table_line(CONFIG, "ring_supply", "fast_hot_low_supply", run) == (
        "| fast_hot_low_supply | ff, bcs | 1.08 | 125 | 0.8473 | 68.88 | 8.227 | 0.1557 | 0.7907 | 15.84 "
        "|  |  |  |  | failed (FAIL loop gain crossover missing) |")


def test_a_failed_run_without_log_takes_signoff_word(tmp_path):
    root = lay_out(tmp_path, "fast_hot_low_supply", "ring_supply", FAULT + PLAIN, 1)
    assert table.read_run(root, CONFIG, "fast_hot_low_supply", "ring_supply")["failed"].startswith("ngspice: exit code 1")


def test_a_run_without_output_log_or_summary_stops(tmp_path):
    with pytest.raises(SystemExit, match="missing .*ring_supply.status"):
        table.read_run(tmp_path, CONFIG, "fast_hot_low_supply", "ring_supply")
    root = lay_out(tmp_path, "fast_hot_low_supply", "ring_supply", SUMMARY + ROWS + PLAIN, 1)
    with pytest.raises(SystemExit, match="missing log"):
        table.read_run(root, CONFIG, "fast_hot_low_supply", "ring_supply")
    root = lay_out(tmp_path / "other", "fast_hot_low_supply", "ring_supply", ROWS + PLAIN, 1, "crossings_blocks_measured.log")
    with pytest.raises(SystemExit, match="no summary line"):
        table.read_run(root, CONFIG, "fast_hot_low_supply", "ring_supply")


def test_an_exit_status_that_the_output_does_not_explain_stops(tmp_path):
    root = lay_out(tmp_path, "fast_hot_low_supply", "ring_supply", SUMMARY + PLAIN, 1, "crossings_blocks_measured.log")
    with pytest.raises(SystemExit, match="no failed run and no missed row"):
        table.read_run(root, CONFIG, "fast_hot_low_supply", "ring_supply")


def test_a_log_of_another_point_stops(tmp_path):
    root = lay_out(tmp_path, "fast_hot_low_supply", "ring_supply", SUMMARY + ROWS + PLAIN, 1, "crossings_blocks_measured.log")
    deck = root / "fast_hot_low_supply" / "ring_supply" / "spec" / "ring_supply" / "fast_hot_low_supply" / "run.sp"
    deck.write_text(deck.read_text().replace("res_bcs", "res_wcs"))
    with pytest.raises(SystemExit, match="not run at fast_hot_low_supply"):
        table.read_run(root, CONFIG, "fast_hot_low_supply", "ring_supply")


def test_both_pulse_bursts_count(tmp_path):
    print("reading a pulse log whose first burst misses vpp", flush=True)
    point = "fast_cold_slow_passives"
    bursts = "".join(f"burst {number}\npulses_per_edge = 1\nvpp_v = {vpp}\npeak_ghz = 7.0\nwlan_rejection_db = 15\n"
                     f"duration_ns = 1.1\ngate_ns = 1.0\ngate_fill = 0.95\nuwb_line_dbm = -45\nsecond_lobe_db = 12\n" for number, vpp in ((1, 0.15), (2, 0.25)))
    text = (f"pulse bench at {point}, sample none, held at 1.32 V and -40 C\nwidth_code = 0\nfrequency_code = 0\n"
            "rail_error_pct = 1.2\nstress_v = 1.5\n" + bursts)
    output = f"pulse {{point}}: width_code=0, frequency_code=0, vpp_v=0.15..0.25\nrow vpp, missed on the schematic: 0.15 V\n" + \
        PLAIN.replace("ring_supply, shaping_filter", "glitch_gen, ring_supply, shaping_filter").replace("ring_supply/spec", "pulse/spec")
    root = lay_out(tmp_path, point, "pulse", output, 1, text=text)
    run = table.read_run(root, CONFIG, point, "pulse")
    assert table.table_line(CONFIG, "pulse", point, run) == (
        f"| {point} | ff, wcs | 1.32 | -40 | 0, 0 | 1 / 1 | **0.15** / 0.25 | 7 / 7 | 15 / 15 | 1.1 / 1.1 | 1.2 / 1.2 | 1.5 / 1.5 | 0.95 / 0.95 | -45 / -45 | 12 / 12 | vpp_v 0.15 in burst 1 |")
    garbled = tmp_path / "garbled"
    lay_out(garbled, point, "pulse", output, 1, text=text.replace("vpp_v = 0.25", "vpp_v = nan"))
    with pytest.raises(SystemExit, match="vpp_v has no number"):
        table.read_run(garbled, CONFIG, point, "pulse")
