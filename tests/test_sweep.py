import numpy as np
import pytest

from measure import MeasureError, wrdata
from measure.ratio import ratio_db
from tools import sweep

FREQUENCY = np.logspace(2, 8, 301)


def band_pass(gain, lower, upper, frequency=FREQUENCY):
    s = 1j * frequency
    return gain * (s / lower) / (1 + s / lower) / (1 + s / upper)


def fit_run(root, corner="tt", card=".model duiker_fit duiker\n+ cin=2.3e-12\n"):
    folder = root / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "duiker_fit.spice").write_text(card)
    (folder / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.2\n")
    (folder / "cells.spice").write_text("* cells\n")
    return folder


def test_band_edges_of_a_known_band_pass():
    row = sweep.code_row(12, FREQUENCY, band_pass(10, 2e3, 10e6))
    assert row.gain_db == pytest.approx(20, abs=0.01)
    assert row.lower_hz == pytest.approx(2e3, rel=0.01)
    assert row.upper_hz == pytest.approx(10e6, rel=0.01)
    assert row.deviation_db == pytest.approx(row.gain_db - ratio_db(12))


def test_edge_outside_the_sweep_is_a_failure():
    rows = [sweep.code_row(3, FREQUENCY, band_pass(10, 20, 10e6)), sweep.code_row(4, FREQUENCY, band_pass(10, 2e3, 1e9))]
    failures = sweep.band_failures("tt", rows, FREQUENCY[0], FREQUENCY[-1])
    assert failures == ["tt, code 3: no lower -3 dB point above 100 Hz", "tt, code 4: no upper -3 dB point below 1e+08 Hz"]


def test_rows_of_every_code(tmp_path):
    for code in range(16):
        wrdata.write(tmp_path / f"sweep_{code:02d}.txt", {"frequency": FREQUENCY, "h": band_pass(2 + code, 2e3, 10e6)})
    rows, low, high = sweep.read_rows(tmp_path)
    assert [row.code for row in rows] == list(range(16))
    assert rows[15].gain_db == pytest.approx(20 * np.log10(17), abs=0.01)
    assert (low, high) == (100, 1e8)


@pytest.mark.parametrize("damage", ["missing", "garbled", "grid"])
def test_damaged_sweep_fails(tmp_path, damage):
    for code in range(16):
        wrdata.write(tmp_path / f"sweep_{code:02d}.txt", {"frequency": FREQUENCY, "h": band_pass(10, 2e3, 10e6)})
    broken = tmp_path / "sweep_07.txt"
    if damage == "missing":
        broken.unlink()
    elif damage == "garbled":
        broken.write_text(broken.read_text().replace("e+0", "x+0", 3))
    else:
        wrdata.write(broken, {"frequency": FREQUENCY * 1.01, "h": band_pass(10, 2e3, 10e6)})
    with pytest.raises(MeasureError):
        sweep.read_rows(tmp_path)


def test_fit_folder(tmp_path):
    folder = fit_run(tmp_path)
    assert sweep.fit_folder(tmp_path, "tt") == folder
    assert sweep.corner_conditions(folder / "header.spice") == (27, 1.2)


@pytest.mark.parametrize("card", [None, ".model other duiker\n"])
def test_fit_folder_without_the_card_fails(tmp_path, card):
    folder = fit_run(tmp_path, card=card or "")
    if card is None:
        (folder / "duiker_fit.spice").unlink()
    with pytest.raises(MeasureError):
        sweep.fit_folder(tmp_path, "tt")


@pytest.mark.parametrize("header", ["* tt\n.temp 27\n", "* tt\n.temp 27\n.param vdd={1.2}\n"])
def test_header_without_a_plain_supply_fails(tmp_path, header):
    folder = fit_run(tmp_path)
    (folder / "header.spice").write_text(header)
    with pytest.raises(MeasureError):
        sweep.corner_conditions(folder / "header.spice")


def test_note_lists_failures_or_none():
    rows = [sweep.Row(0, 11.3, 1.3e3, 28e6), sweep.Row(15, 26.8, None, 8e6)]
    corners = {"tt": (27, 1.2, "08:00 UTC")}
    clean = sweep.note("signoff sim x", "abc1234", False, "2026-12-21 08:40 UTC", corners, {"tt": rows}, [])
    assert "commit abc1234" in clean and "uncommitted" not in clean and "from the model" in clean
    assert clean.rstrip().endswith("Failures\n--------\n\nnone")
    assert "none in the sweep" in clean
    failed = sweep.note("signoff sim x", "abc1234", True, "2026-12-21 08:40 UTC", corners, {"tt": rows}, ["tt: sweep.log: Error: x"])
    assert "uncommitted changes" in failed
    assert failed.rstrip().endswith("- tt: sweep.log: Error: x")


def test_figures_file_leaves_missing_edges_empty(tmp_path):
    sweep.write_figures(tmp_path / "figures.csv", {"tt": [sweep.Row(15, 26.8, None, 8e6)]})
    assert (tmp_path / "figures.csv").read_text().splitlines()[1].startswith("tt,15,26.8,,8,")
