import pytest

from measure import ratio


def test_source_capacitance():
    assert ratio.source_cap() == pytest.approx(1.700e-12, abs=0.5e-15)


@pytest.mark.parametrize("code, gain_db", [(15, 26.81), (14, 24.31), (12, 20.79), (11, 19.45), (0, 11.25)])
def test_ratio_per_code(code, gain_db):
    assert ratio.ratio_db(code) == pytest.approx(gain_db, abs=0.005)


def test_twenty_db_code():
    assert ratio.twenty_db_code() == 12


@pytest.mark.parametrize("code", [-1, 16])
def test_code_out_of_range(code):
    with pytest.raises(ValueError):
        ratio.ratio_db(code)


@pytest.mark.parametrize("code, units", [(0, 36), (15, 6), (12, 12)])
def test_feedback_units(code, units):
    assert ratio.feedback_cap(code) == pytest.approx(units * ratio.UNIT_CAP, rel=1e-9)
