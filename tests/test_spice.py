# ----------------------------------------------------------------------------
# test_spice.py  ngspice runner and table reader
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from dunlin.spice import SpiceError, read_figures, read_raw, read_wrdata, run_ngspice

CASES = Path(__file__).parent / "cases"


def test_table_is_read():
    table = read_wrdata(CASES / "wrdata_good.txt", names=["v(o0)", "v(ob0)"])
    assert table["time"][-1] == pytest.approx(3e-9)
    assert table["v(o0)"][2] == pytest.approx(0.9)
    assert table["v(ob0)"][2] == pytest.approx(0.1)


@pytest.mark.parametrize("case", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_nan.txt"])
def test_damaged_table_fails(case):
    with pytest.raises(SpiceError):
        read_wrdata(CASES / case)


def test_missing_column_fails():
    with pytest.raises(SpiceError):
        read_wrdata(CASES / "wrdata_good.txt", names=["v(o1)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(SpiceError):
        read_wrdata(tmp_path / "none.txt")


def test_figures_are_read():
    text = "settle              =  2.004629e-09\nnoise\nfmax_mhz = 41.5\n"
    assert read_figures(text) == {"settle": pytest.approx(2.004629e-09), "fmax_mhz": 41.5}


def run_case(tmp_path, name):
    shutil.copy(CASES / f"{name}.sp", tmp_path)
    return run_ngspice(tmp_path / f"{name}.sp")


def test_good_deck_runs(tmp_path):
    log = run_case(tmp_path, "rc_good")
    assert read_figures(log)["settle"] == pytest.approx(2.0e-9, rel=0.01)
    table = read_wrdata(tmp_path / "rc_good.txt", names=["v(b)"])
    assert table["v(b)"][-1] > 0.99


@pytest.mark.parametrize("name", ["rc_bad_model", "rc_failed_meas"])
def test_failing_deck_raises(tmp_path, name):
    with pytest.raises(SpiceError):
        run_case(tmp_path, name)


def test_raw_file_is_read(tmp_path):
    run_case(tmp_path, "rc_raw")
    table = read_raw(tmp_path / "rc_raw.raw", names=["v(a)", "v(b)"])
    time = table["time"]
    assert time[-1] == pytest.approx(200e-9)
    assert np.allclose(table["v(a)"], np.sin(2 * np.pi * 10e6 * time), atol=1e-6)


def test_cut_raw_file_fails(tmp_path):
    run_case(tmp_path, "rc_raw")
    raw = tmp_path / "rc_raw.raw"
    raw.write_bytes(raw.read_bytes()[:-12])
    with pytest.raises(SpiceError):
        read_raw(raw)


def test_raw_file_without_a_vector_fails(tmp_path):
    run_case(tmp_path, "rc_raw")
    with pytest.raises(SpiceError):
        read_raw(tmp_path / "rc_raw.raw", names=["v(c)"])
