# ngspice output lines

import pytest

from agrip.session import fatal


@pytest.mark.parametrize("line", [
    "Error: no such vector v(xdut.n4)",
    "doAnalyses: TRAN:  Timestep too small; time = 5.1e-08, timestep = 1.25e-21: trouble with node xdut.n1",
    "tran simulation(s) aborted",
    "Error: singular matrix in the transient",
])
def test_fatal_lines(line):
    assert fatal(line)


@pytest.mark.parametrize("line", [
    "Warning: singular matrix:  check node xdut.xcore.xring_xbank3_plate1",
    "Note: Dynamic gmin stepping completed",
    "echo error marker",
    "Initial Transient Solution",
])
def test_harmless_lines(line):
    assert not fatal(line)
