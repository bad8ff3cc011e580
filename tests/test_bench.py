# ----------------------------------------------------------------------------
# test_bench.py  entry point of the command benches
# ----------------------------------------------------------------------------

import pytest

from dunlin import bench, trim

ENVIRONMENT = {
    "SIGNOFF_DIR":     "/tmp/run",
    "SIGNOFF_HEADER":  "header.spice",
    "SIGNOFF_NETLIST": "cells.spice",
    "SIGNOFF_VDD":     "1.62",
    "SIGNOFF_TEMP":    "-40",
}


class BenchFault(RuntimeError):
    pass


@pytest.fixture
def environment(monkeypatch):
    for key, value in ENVIRONMENT.items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)


def test_corner_from_the_environment(environment, monkeypatch):
    corner = bench.corner()
    assert (corner.vdd, corner.temp, corner.seed) == (1.62, -40.0, "")
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert bench.corner().seed == "3"


def test_figures_are_printed(environment, capsys):
    assert bench.main("test", lambda corner: {"span_mhz": corner.vdd * 10, "trim_code": 0}) == 0
    assert capsys.readouterr().out == "span_mhz = 16.2\ntrim_code = 0\n"


@pytest.mark.parametrize("error", [BenchFault("no ring"), trim.TrimError("no code")])
def test_a_failed_run_prints_no_figure(environment, capsys, error):
    def run(corner):
        raise error
    assert bench.main("test", run, (BenchFault,)) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert str(error) in printed.err


def test_an_unlisted_error_is_not_caught(environment):
    def run(corner):
        raise KeyError("vdd")
    with pytest.raises(KeyError):
        bench.main("test", run)
