# ==============================================================================
# test_measure_wrdata.py  Tests of the wrdata reader
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from cachet_measure import MeasureError, read_wrdata, require

# Case files were written by ngspice wrdata from a 1 kohm, 1 pF RC deck
CASES = Path(__file__).parent / "cases"


def test_transient_columns():
    data = read_wrdata(CASES / "wrdata_tran.txt")
    assert list(data) == ["time", "v(in)", "v(out)"]
    assert data["time"].size == 11
    assert data["time"][1] == pytest.approx(1e-13, rel=1e-12)
    assert data["v(in)"][1] == pytest.approx(1e-2, rel=1e-12)
    assert data["v(out)"][2] == pytest.approx(2.99960005e-06, rel=1e-12)
    assert np.all(np.diff(data["time"]) > 0)


def test_noise_columns():
    data = read_wrdata(str(CASES / "wrdata_noise.txt"))
    assert list(data) == ["frequency", "onoise_spectrum"]
    assert data["frequency"][0] == pytest.approx(1e6)
    assert data["frequency"][-1] == pytest.approx(1e9)
    assert data["onoise_spectrum"][-1] == pytest.approx(6.39924845e-10, rel=1e-12)


def test_require_returns_columns_in_order_asked():
    data = read_wrdata(CASES / "wrdata_tran.txt")
    out, time = require(data, ["v(out)", "time"])
    assert out is data["v(out)"]
    assert time is data["time"]
    (only,) = require(data, "v(in)")
    assert only is data["v(in)"]


def test_require_names_what_is_missing():
    data = read_wrdata(CASES / "wrdata_tran.txt")
    with pytest.raises(MeasureError, match=r"v\(outp\), v\(outn\)"):
        require(data, ["time", "v(outp)", "v(outn)"])


@pytest.mark.parametrize("data, names", [
    (None, ["time"]),
    ([1, 2], ["time"]),
    ({"time": np.zeros(2)}, []),
    ({"time": np.zeros(2)}, None),
    ({"time": np.zeros(2)}, [3]),
])
def test_require_garbled(data, names):
    with pytest.raises(MeasureError):
        require(data, names)


@pytest.mark.parametrize("name, message", [
    ("wrdata_missing.txt", "cannot read"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_header_only.txt", "no rows"),
    ("wrdata_no_header.txt", "not vector names"),
    ("wrdata_scale_only.txt", "no vector"),
    ("wrdata_short_row.txt", ":6 has 2 values"),
    ("wrdata_not_number.txt", "5.0000000oe-02"),
    ("wrdata_nan.txt", "non-finite"),
    ("wrdata_ac_complex.txt", r"names v\(out\) twice"),
])
def test_garbled_files(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name)


def test_missing_path():
    with pytest.raises(MeasureError):
        read_wrdata(None)
    with pytest.raises(MeasureError):
        read_wrdata(CASES)
