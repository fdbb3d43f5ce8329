from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, wrdata

CASES = Path(__file__).parent / "cases"
AC = {"frequency": "real", "h": "complex"}


def test_reads_complex_response_written_by_ngspice():
    data = wrdata.read(CASES / "rc_ac.txt", AC)
    expected = 1 / (1 + 1j * 2 * np.pi * data["frequency"] * 1e3 * 1e-9)
    assert data["frequency"][0] == 1e3
    assert np.allclose(data["h"], expected, rtol=1e-6)


def test_reads_real_columns_written_by_ngspice():
    data = wrdata.read(CASES / "rc_tran.txt", {"time": "real", "src": "real", "out": "real"})
    assert data["time"][-1] == pytest.approx(12e-6)
    assert np.allclose(data["src"], np.sin(2 * np.pi * 1e5 * data["time"]), atol=1e-6)
    assert not np.allclose(data["out"], data["src"], atol=0.1)


def test_write_then_read_round_trip(tmp_path):
    frequency = np.logspace(3, 6, 7)
    h = (1 - 2j) * frequency / 1e6
    wrdata.write(tmp_path / "h.txt", {"frequency": frequency, "h": h})
    data = wrdata.read(tmp_path / "h.txt", AC)
    assert np.allclose(data["h"], h, rtol=1e-8)


@pytest.mark.parametrize(
    "case, reason",
    [
        ("absent.txt", "missing"),
        ("empty.txt", "empty"),
        ("header_only.txt", "rows"),
        ("garbled.txt", "non-numeric"),
        ("nan.txt", "NaN"),
        ("short_row.txt", "fields"),
        ("missing_column.txt", "columns"),
        ("wrong_name.txt", "columns"),
    ],
)
def test_refuses_malformed_file(case, reason):
    with pytest.raises(MeasureError, match=reason):
        wrdata.read(CASES / case, AC)


def test_refuses_real_column_where_complex_expected():
    with pytest.raises(MeasureError, match="columns"):
        wrdata.read(CASES / "rc_tran.txt", {"time": "real", "src": "complex"})


def test_refuses_extra_column():
    with pytest.raises(MeasureError, match="columns"):
        wrdata.read(CASES / "rc_tran.txt", {"time": "real", "src": "real"})
