# Flip-flop stop test classifier

import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("stop_test", ROOT / "scripts" / "stop_test.py")
stop_test = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stop_test)

STOP = ('doAnalyses: TRAN:  Timestep too small; time = 3.25035e-06, '
        'timestep = 6.25e-21: trouble with node "clk"\npoints = 4120\nend = 3.25035e-06\n')
DONE = "Circuit: * flip-flop stop test, seed 1\npoints = 22236\nend = 2.000000e-05\n"


def test_stop_in_ngspice_capitals():
    assert stop_test.classify(STOP) == ("stop", None)


def test_finished_run_counts_points():
    assert stop_test.classify(DONE) == ("ok", 22236)


def test_short_run_without_stop_fails():
    with pytest.raises(ValueError, match="short of"):
        stop_test.classify("points = 4120\nend = 1.000000e-05\n")


@pytest.mark.parametrize("log", ["", "points = 22236\n", "points = many\nend = 2e-05\n"])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(ValueError):
        stop_test.classify(log)
