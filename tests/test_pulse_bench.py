# Trim search conditions

import shutil

import pytest

from agrip import measure, trim
from agrip.session import Session, deck_text


# A passive stand-in for the top cell, so that the test needs no device models
STAND_IN = """
.subckt agrip trig wtrim0 wtrim1 ftrim0 ftrim1 ftrim2 rfout vdd vss
rgate trig gate 1k
cgate gate vss 0.1p
rout gate rfout 1k
rdrain gate drain 1k
cdrain drain vss 0.1p
rvring vdd vring 1k
.ends agrip
.temp 125
.param vdd=1.08
"""



@pytest.fixture
def bench(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "pulse.sp"
    deck.write_text(deck_text("Pulse bench conditions", [], STAND_IN + trim.CIRCUIT))
    log = tmp_path / "session.log"
    with Session(deck, log, cwd=tmp_path) as session:
        yield trim, trim.TrimBench(session, log, tmp_path)


def test_search_runs_at_trim_conditions_on_a_hot_deck(bench):
    # The deck sits at 125 C and 1.08 V, as at slow_hot; the search must run at 27 C and 1.2 V
    settings, runner = bench
    print("running one search analysis at 27 C on a 125 C deck", flush=True)
    runner.run("width0", settings.TRIM_VDD, settings.TRIM_TEMP, 0, 0, 2e-9, settings.SEARCH_VECTORS)
    runner.run("final", 1.08, 125.0, 0, 0, 2e-9, settings.SEARCH_VECTORS)
    assert [label for label, _, _ in runner.expected] == ["width0", "final"]


def test_search_rejects_analysis_at_other_temperature(bench):
    # Forcing the session back to the deck temperature must stop the bench
    settings, runner = bench
    runner.set_conditions(settings.TRIM_VDD, settings.TRIM_TEMP, 0, 0)
    runner.session.send("option temp=125")
    runner.set_conditions = lambda *arguments: None
    with pytest.raises(measure.ConditionError, match="meant 27.000 C"):
        runner.run("width0", settings.TRIM_VDD, settings.TRIM_TEMP, 0, 0, 2e-9, settings.SEARCH_VECTORS)
