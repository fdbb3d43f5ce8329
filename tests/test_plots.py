import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import plots  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases"


# The symbol's reach of 150 around (0, 400) sets the left edge at -150, past the wire's -100. The
# text "four" ends 4 x 25 x 0.2 = 20 units right of x = 500, and the two-line text ends 2 x 50 x 0.4
# = 40 units below y = 600. Every edge gets 60 of margin.
def test_sheet_area_takes_in_texts():
    width, height, left, top, right, bottom = plots.sheet_area(CASES / "sheet_area.sch", pixels=1000)
    assert (left, top, right, bottom) == (-210, -260, 580, 700)
    assert width == 1000
    assert height == round(1000 * 960 / 790)


def test_empty_sheet_fails():
    with pytest.raises(MeasureError, match="nothing drawn"):
        plots.sheet_area(CASES / "empty.txt")


def test_trim_keeps_the_drawing(tmp_path):
    from PIL import Image

    image = np.full((300, 400, 3), 255, dtype=np.uint8)
    image[100:150, 50:90] = 0
    path = tmp_path / "sheet.png"
    Image.fromarray(image).save(path)
    plots.trim(path, margin=10)
    with Image.open(path) as trimmed:
        assert trimmed.size == (60, 70)
        assert np.asarray(trimmed.convert("L"))[35, 30] < 10


def test_blank_picture_fails(tmp_path):
    from PIL import Image

    path = tmp_path / "blank.png"
    Image.fromarray(np.full((20, 20, 3), 255, dtype=np.uint8)).save(path)
    with pytest.raises(MeasureError, match="blank"):
        plots.trim(path)
