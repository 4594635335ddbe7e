# Trim search conditions

import shutil

import pytest

from agrip import measure, trim
from agrip.session import Session, SimulationError, deck_text, value


# A passive stand-in for the top cell, so that the test needs no device models
STAND_IN = """
.subckt agrip trig wtrim0 wtrim1 wtrim2 ftrim0 ftrim1 ftrim2 rtrim0 rtrim1 rtrim2 rfout vdd vss
rgate trig gate 1k
cgate gate vss 0.1p
rout gate rfout 1k
rdrain gate drain 1k
cdrain drain vss 0.1p
rvring vdd vring 10
xsupply vdd vss supply_stand_in
.ends agrip
.subckt supply_stand_in vdd vss
xloop vdd vss loop_stand_in
.ends supply_stand_in
.subckt loop_stand_in vdd vss
rwait wait vss 1meg
.ends loop_stand_in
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
    labels = [label for label, _, _ in runner.expected]
    assert labels[0] == "width0" and labels[-1] == "final"
    assert labels[1:-1] and all(label.startswith("final_op") for label in labels[1:-1])


def test_search_rejects_analysis_at_other_temperature(bench):
    # Forcing the session back to the deck temperature must stop the bench
    settings, runner = bench
    runner.set_conditions(settings.TRIM_VDD, settings.TRIM_TEMP, 0, 0)
    runner.session.send("option temp=125")
    runner.set_conditions = lambda *arguments: None
    with pytest.raises(measure.ConditionError, match="meant 27.000 C"):
        runner.run("width0", settings.TRIM_VDD, settings.TRIM_TEMP, 0, 0, 2e-9, settings.SEARCH_VECTORS)


def test_corner_run_leaves_the_vring_tie_without_current(bench):
    # The tie must end at vring itself, so the corner's operating point is the circuit's own
    settings, runner = bench
    print("settling a corner run with the vring tie", flush=True)
    runner.run("final", 1.08, 125.0, 0, 0, 2e-9, settings.SEARCH_VECTORS)
    reply = runner.session.send("let tie = @vaid_level[dc]\nprint tie")
    tie = value(reply, "tie")
    last = [line.split() for line in runner.log.read_text().splitlines() if line.startswith("final: tie at")][-1]
    assert abs(tie - 1.08) < 10 * settings.AID_TOLERANCE
    assert abs(float(last[6]) - float(last[3])) < settings.AID_TOLERANCE
    labels = [label for label, _, _ in runner.expected]
    assert labels[-1] == "final" and labels[0] == "final_op1"


def test_corner_run_refuses_a_tie_that_does_not_settle(bench):
    # A vring that keeps moving with the tie must stop the bench, not run from a forced point
    settings, runner = bench
    print("settling with too few steps", flush=True)
    settings_steps = settings.AID_STEPS
    try:
        settings.AID_STEPS = 1
        with pytest.raises(SimulationError, match="still moved"):
            runner.run("final", 1.08, 125.0, 0, 0, 2e-9, settings.SEARCH_VECTORS)
    finally:
        settings.AID_STEPS = settings_steps


def test_corner_run_retries_a_failed_operating_point_at_its_own_conditions(bench):
    # The second operating point is run and then treated as failed. The retry resets the
    # circuit, which drops every alter, so it must set the corner again: the deck sits at
    # 125 C and 1.08 V, and the conditions check stops a retry that runs there.
    settings, runner = bench
    send = runner.session.send
    points = []

    def failing_send(text):
        reply = send(text)
        if text.splitlines()[0] == "op":
            points.append(text)
            if len(points) == 2:
                raise SimulationError("ngspice: stand-in failure of the second operating point")
        return reply

    runner.session.send = failing_send
    print("settling a -40 C, 1.32 V run with one failed operating point", flush=True)
    runner.run("final", 1.32, -40.0, 0, 0, 2e-9, settings.SEARCH_VECTORS)
    log = runner.log.read_text()
    assert "conditions: label=final_op2 temp=-40 vdd=none" in log
    assert "reset and retried" in log
    assert ("final_op2", -40.0, None) in runner.expected
    assert len(points) >= 3 and runner.expected[-1] == ("final", -40.0, 1.32)


def test_corner_run_stops_after_too_many_failed_operating_points(bench):
    settings, runner = bench
    send = runner.session.send

    def failing_send(text):
        reply = send(text)
        if text.splitlines()[0] == "op":
            raise SimulationError("ngspice: stand-in failure of every operating point")
        return reply

    runner.session.send = failing_send
    print("settling with every operating point failed", flush=True)
    with pytest.raises(SimulationError, match="operating points failed"):
        runner.run("final", 1.32, -40.0, 0, 0, 2e-9, settings.SEARCH_VECTORS)


def test_trim_run_retries_a_failed_operating_point_with_the_tie(bench):
    # The first transient at the trim conditions is treated as failed; the run settles with
    # the vring tie at 27 C and 1.2 V and repeats the transient there.
    settings, runner = bench
    send = runner.session.send
    transients = []

    def failing_send(text):
        reply = send(text)
        if "tran 1p" in text:
            transients.append(text)
            if len(transients) == 1:
                raise SimulationError("ngspice: stand-in failure of the transient's operating point")
        return reply

    runner.session.send = failing_send
    print("running at the trim conditions with one failed transient", flush=True)
    runner.run("rail3", 1.2, 27.0, 0, 0, 2e-9, settings.SEARCH_VECTORS)
    log = runner.log.read_text()
    assert "conditions: label=rail3_untied temp=27 vdd=none" in log
    assert "settled with the tie and retried" in log
    assert len(transients) == 2 and runner.expected[-1] == ("rail3", 27.0, 1.2)
