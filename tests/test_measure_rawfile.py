# ==============================================================================
# test_measure_rawfile.py  Tests of the ngspice raw-file reader
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from cachet_measure import MeasureError
from cachet_measure.rawfile import read_raw

from raw_cases import RAW as CASES

# The raw files are written by ngspice at test time from raw_divider.sp and
# raw_plots.sp, a 0 to 1 V ramp over 1 ns into a 1 kohm over 3 kohm divider
NAMES = ["time", "v(in)", "v(mid)", "i(v1)"]
DC_NAMES = ["v(v-sweep)", "v(in)", "v(mid)", "i(v1)"]


@pytest.mark.parametrize("name", ["raw_tran_binary.raw", "raw_tran_ascii.raw"])
def test_transient_known_answers(name):
    data = read_raw(CASES / name)
    assert list(data) == NAMES
    time = data["time"]
    assert time.size == 59
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(1e-9, rel=1e-12)
    assert np.all(np.diff(time) > 0)
    np.testing.assert_allclose(data["v(in)"], time / 1e-9, rtol=1e-9, atol=1e-12)
    np.testing.assert_allclose(data["v(mid)"], 0.75 * data["v(in)"], rtol=1e-9, atol=1e-12)
    np.testing.assert_allclose(data["i(v1)"], -data["v(in)"] / 4e3, rtol=1e-9, atol=1e-15)


@pytest.mark.parametrize("name", ["raw_dc_binary.raw", "raw_dc_ascii.raw"])
def test_dc_known_answers(name):
    data = read_raw(str(CASES / name))
    assert list(data) == DC_NAMES
    np.testing.assert_allclose(data["v(v-sweep)"], [0.0, 0.25, 0.5, 0.75, 1.0], atol=1e-12)
    np.testing.assert_allclose(data["v(mid)"], 0.75 * data["v(v-sweep)"], atol=1e-12)


@pytest.mark.parametrize("analysis", ["tran", "dc"])
def test_binary_and_ascii_agree(analysis):
    binary = read_raw(CASES / f"raw_{analysis}_binary.raw")
    ascii_ = read_raw(CASES / f"raw_{analysis}_ascii.raw")
    assert list(binary) == list(ascii_)
    for name in binary:
        assert binary[name].dtype == np.float64
        np.testing.assert_allclose(binary[name], ascii_[name], rtol=1e-14, atol=1e-300)


def test_batch_rawfile_gives_last_plot():
    # AC (complex), DC and transient plots in that order
    data = read_raw(CASES / "raw_plots.raw")
    assert list(data) == NAMES
    assert data["time"][-1] == pytest.approx(1e-9, rel=1e-12)
    np.testing.assert_allclose(data["v(mid)"], 0.75 * data["time"] / 1e-9, rtol=1e-9, atol=1e-12)


def test_vectors_are_independent():
    data = read_raw(CASES / "raw_dc_binary.raw")
    data["v(in)"][0] = 5.0
    assert data["v(mid)"][0] == 0.0
    assert read_raw(CASES / "raw_dc_binary.raw")["v(in)"][0] == 0.0


@pytest.mark.parametrize("name, message", [
    ("raw_missing.raw", "cannot read"),
    ("raw_empty.raw", "empty"),
    ("raw_truncated.raw", "truncated"),
    ("raw_extra_bytes.raw", "8 bytes after its binary block"),
    ("raw_no_values.raw", "no Values or Binary"),
    ("raw_no_variables.raw", "no variables"),
    ("raw_short_values.raw", "holds 24 values"),
    ("raw_not_number.raw", r"3\.75000000o000000e-01"),
    ("raw_misnumbered.raw", "numbers point 3 as '5'"),
    ("raw_nan_ascii.raw", r"non-finite value nan in v\(mid\) at point 2"),
    ("raw_nan_binary.raw", r"non-finite value nan in v\(mid\) at point 2"),
    ("raw_ac_binary.raw", "complex data"),
])
def test_garbled_files(name, message):
    with pytest.raises(MeasureError, match=message):
        read_raw(CASES / name)


def test_missing_path():
    with pytest.raises(MeasureError):
        read_raw(None)
    with pytest.raises(MeasureError):
        read_raw(CASES)
