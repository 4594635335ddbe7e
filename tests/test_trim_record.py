# Trim records and the predicted start of the code walks

import itertools
import json
import threading
import time

import pytest

from agrip import trim

HEADER = """* slow_hot
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.option seed=1 method=gear reltol=1e-4 trtol=1
.temp 125
.param vdd=1.08
.param vddio=2.97
"""


class FakeBench:
    def __init__(self, folder):
        self.folder = folder
        self.rail_code = 0
        self.rail_level = None


@pytest.fixture
def die(tmp_path, monkeypatch):
    """A header, a netlist and a stand-in search that counts its calls."""
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(".subckt agrip a b\nr1 a b 1k\n.ends agrip\n")
    calls = []

    def search(bench, frequency_code, report):
        calls.append(frequency_code)
        time.sleep(0.2)
        report("search rail code 3: vring 1.000000 V")
        bench.rail_code, bench.rail_level = 3, 1.0
        return 3, 4, 5 if frequency_code is None else frequency_code

    monkeypatch.setattr(trim, "search", search)
    return tmp_path, calls


def held(folder, header, frequency_code=None):
    lines = []
    bench = FakeBench(folder)
    codes = trim.held_codes(bench, [header, folder / "cells.spice"], frequency_code, lines.append, folder / "records")
    return codes, bench, lines


def test_second_bench_of_a_die_holds_the_recorded_codes(die):
    folder, calls = die
    first, _, lines = held(folder, folder / "header.spice")
    assert calls == [None] and "written to the trim record" in lines[-1]
    second, bench, lines = held(folder, folder / "header.spice")
    assert second == first == (3, 4, 5) and calls == [None]
    assert (bench.rail_code, bench.rail_level) == (3, 1.0)
    assert lines[0].startswith("codes held from the trim record") and lines[1] == "record: search rail code 3: vring 1.000000 V"
    record = json.loads(next((folder / "records").glob("*.json")).read_text())
    assert record["codes"] == [3, 4, 5] and "sample none" in record["searched_by"]


def test_other_corner_of_the_same_process_holds_the_codes(die):
    # slow_cold differs from slow_hot only in its temperature, which every search run sets itself
    folder, calls = die
    held(folder, folder / "header.spice")
    cold = folder / "cold.spice"
    cold.write_text(HEADER.replace("* slow_hot", "* slow_cold").replace(".temp 125", ".temp -40"))
    held(folder, cold)
    assert calls == [None]


@pytest.mark.parametrize("change", [
    (".option seed=1", ".option seed=2"),
    ("mos_ss", "mos_ff"),
])
def test_other_sample_or_process_searches_again(die, change):
    folder, calls = die
    held(folder, folder / "header.spice")
    other = folder / "other.spice"
    other.write_text(HEADER.replace(*change))
    held(folder, other)
    assert calls == [None, None]


def test_changed_netlist_or_held_frequency_searches_again(die):
    folder, calls = die
    held(folder, folder / "header.spice")
    held(folder, folder / "header.spice", frequency_code=0)
    (folder / "cells.spice").write_text(".subckt agrip a b\nr1 a b 2k\n.ends agrip\n")
    held(folder, folder / "header.spice")
    assert calls == [None, 0, None]


def test_included_file_is_part_of_the_key(die):
    folder, calls = die
    (folder / "ring.spice").write_text("r2 a b 1k\n")
    (folder / "cells.spice").write_text('.include "ring.spice"\n')
    held(folder, folder / "header.spice")
    (folder / "ring.spice").write_text("r2 a b 3k\n")
    held(folder, folder / "header.spice")
    assert calls == [None, None]


def test_benches_started_together_search_once(die):
    folder, calls = die
    found = []
    threads = [threading.Thread(target=lambda: found.append(held(folder, folder / "header.spice")[0])) for _ in range(3)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert calls == [None] and found == [(3, 4, 5)] * 3


def test_failed_search_leaves_no_record(die, monkeypatch):
    folder, calls = die

    def failing(bench, frequency_code, report):
        raise trim.SimulationError("no operating point")

    monkeypatch.setattr(trim, "search", failing)
    with pytest.raises(trim.SimulationError):
        held(folder, folder / "header.spice")
    assert not list((folder / "records").glob("*.json"))


# The walks' predicted start

# Figures of the searches at typ, ss and ff in the CI run of 2026-12-24, filled out by the
# step between the codes measured
RAIL = {"typ": [0.9816 * 1.031 ** (code - 3) for code in range(8)],
        "ss": [0.9718, 1.0031, 1.0355, 1.0673] + [1.0673 * 1.03 ** code for code in range(1, 5)],
        "ff": [0.9087 * 1.031 ** (code - 3) for code in range(3)] + [0.9087, 0.9376, 0.9649, 0.9932, 1.0208]}
WIDTH = {"ss": [0.866, 0.9953, 1.1440, 1.2747] + [1.2747 * 1.11 ** code for code in range(1, 5)],
         "ff": [0.6654 / 1.09 ** (3 - code) for code in range(3)] + [0.6654, 0.7240, 0.7854, 0.8632, 0.9283]}
RING = {"typ": [9.157e9 / 0.94 ** (3 - code) for code in range(3)] + [9.157e9, 8.606e9, 8.005e9, 7.423e9, 6.9e9],
        "ss": [8.4e9, 7.812e9, 7.264e9, 6.743e9] + [6.743e9 * 0.93 ** code for code in range(1, 5)]}


def plain_and_predicted(values, start, target, rising, step):
    """Codes of the plain and the predicted walk, and the runs of each."""
    seen = {"plain": [], "predicted": []}

    def evaluate(kind):
        return lambda code: seen[kind].append(code) or values[code]

    plain, _ = trim.walk(evaluate("plain"), range(8), start, target, rising)
    predicted, found = trim.walk(evaluate("predicted"), range(8), start, target, rising, step)
    assert len(seen["predicted"]) == len(set(seen["predicted"])) == len(found)
    return plain, predicted, len(seen["plain"]), len(seen["predicted"])


@pytest.mark.parametrize("values, target, rising, step", [
    *[(RAIL[name], trim.RAIL_TARGET, True, trim.RAIL_STEP) for name in RAIL],
    *[(WIDTH[name], trim.WIDTH_TARGET, True, trim.WIDTH_STEP) for name in WIDTH],
    *[(RING[name], trim.FREQUENCY_TARGET, False, trim.FREQUENCY_STEP) for name in RING],
])
def test_predicted_walk_chooses_the_plain_walks_code_in_no_more_runs(values, target, rising, step):
    plain, predicted, plain_runs, runs = plain_and_predicted(values, 3, target, rising, step)
    assert predicted == plain
    assert runs <= min(plain_runs, 4)


def test_predicted_walks_save_runs_at_the_three_processes():
    # Runs of the plain walks at typ, ss and ff, against those of the predicted walks
    cases = [(RAIL[name], trim.RAIL_TARGET, True, trim.RAIL_STEP) for name in RAIL]
    cases += [(WIDTH[name], trim.WIDTH_TARGET, True, trim.WIDTH_STEP) for name in WIDTH]
    cases += [(RING[name], trim.FREQUENCY_TARGET, False, trim.FREQUENCY_STEP) for name in RING]
    runs = [plain_and_predicted(values, 3, target, rising, step)[2:] for values, target, rising, step in cases]
    assert sum(predicted for _, predicted in runs) < 0.75 * sum(plain for plain, _ in runs)


@pytest.mark.parametrize("ratio, start, target", list(itertools.product((1.02, 1.06, 1.12, 1.2), range(8), (0.5, 0.93, 1.0, 1.37, 3.0))))
def test_predicted_walk_ends_at_the_plain_walks_code_for_any_even_step(ratio, start, target):
    # The step given to the walk is off from the true one in most cases
    rising = [ratio ** code for code in range(8)]
    falling = list(reversed(rising))
    for values, is_rising in ((rising, True), (falling, False)):
        plain, predicted, _, _ = plain_and_predicted(values, start, target, is_rising, 0.065)
        assert predicted == plain
