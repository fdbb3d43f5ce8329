import argparse
import datetime
import os
import shutil
import subprocess
import sys
import textwrap
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, gain, twopass, wrdata  # noqa: E402
from measure.ratio import CODES, ratio_db  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "duiker.osdi"
TESTBED = ROOT / "benches" / "testbed.spice"
CARD = "duiker_fit.spice"
CORNERS = ("tt", "slow_cold", "fast_hot")
SWEEP = "ac dec 50 100 100meg"
COLUMNS = {"frequency": "real", "h": "complex"}
TIMEOUT = 120  # s, twice the budget of one run
NOTES_EXCLUDED = (":!doc/sweep.rst", ":!doc/range.rst")


@dataclass
class Row:
    code: int
    gain_db: float
    lower_hz: float | None
    upper_hz: float | None

    @property
    def deviation_db(self):
        return self.gain_db - ratio_db(self.code)


# FIT RUN FOLDERS

def fit_folder(root, corner):
    """The model bench's run folder of one corner, with its fitted card, kit lines and cells."""
    folder = Path(root).resolve() / "spec" / "model" / corner
    missing = [name for name in (CARD, "header.spice", "cells.spice") if not (folder / name).is_file()]
    if missing:
        raise MeasureError(f"{corner}: no {', '.join(missing)} in {folder}")
    if not (folder / CARD).read_text().startswith(".model duiker_fit duiker"):
        raise MeasureError(f"{corner}: {CARD} holds no .model duiker_fit duiker card")
    return folder


def corner_conditions(header):
    """(temperature in C, supply in V) of a run folder's header.spice."""
    temperature = supply = None
    for line in Path(header).read_text().splitlines():
        words = line.lower().split()
        try:
            if len(words) == 2 and words[0] == ".temp":
                temperature = float(words[1])
            elif len(words) == 2 and words[0] == ".param" and words[1].startswith("vdd="):
                supply = float(words[1].removeprefix("vdd="))
        except ValueError:
            raise MeasureError(f"{Path(header).name}: '{line}' is no plain number") from None
    if temperature is None or supply is None:
        raise MeasureError(f"{Path(header).name}: no .temp or .param vdd line")
    return temperature, supply


# MODEL DECKS

def model_deck(title, fit, circuit, control):
    """The fitted model in the shared testbed, on the corner's kit lines and cells."""
    lines = [f".include {TESTBED}", f'.include "{fit / CARD}"', *circuit,
             "NDUT vdd 0 inp inn outp outn g3 g2 g1 g0 duiker_fit",
             "XBENCH vdd srcp srcn inp inn outp outn g3 g2 g1 g0 bbip bbin testbed code={code}"]
    steps = [".control", f"pre_osdi {MODEL}", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", *control, ".endc"]
    return twopass.compose(title, fit / "header.spice", fit / "cells.spice", lines, steps)


def sweep_deck(fit):
    control = ["foreach code " + " ".join(f"{code:02d}" for code in CODES),
               "  alterparam code=$code",
               "  reset",
               f"  {SWEEP}",
               "  let h = (v(outp)-v(outn))/(v(srcp)-v(srcn))",
               "  wrdata sweep_{$code}.txt h",
               "  destroy all",
               "end"]
    sources = [".param code=15", "VSP srcp 0 dc 0 ac 0.5", "VSN srcn 0 dc 0 ac 0.5 180"]
    return model_deck("duiker model in the testbed: AC sweep at every code", fit, sources, control)


# NGSPICE

def spiceinit():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise MeasureError("PDK_ROOT is not set")
    path = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path


def simulate(folder, name, text):
    """Run one deck in folder with the kit's .spiceinit, refusing it by its log as the benches do."""
    if not MODEL.is_file():
        raise MeasureError(f"{MODEL.relative_to(ROOT)} is missing (make model)")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(), folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    # The kit's .spiceinit finds its OSDI models through $PDK.
    environment = dict(os.environ, PDK="ihp-sg13g2")
    started = time.monotonic()
    try:
        with log.open("w") as output:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                  stdout=output, stderr=subprocess.STDOUT, timeout=TIMEOUT)
        twopass.check_log(log.name, log.read_text(errors="replace"), done.returncode)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran longer than {TIMEOUT} s") from None
    except FileNotFoundError:
        raise MeasureError("ngspice is not on PATH") from None
    print(f"{Path(sys.argv[0]).stem}: {folder.name}/{name} {time.monotonic() - started:.1f} s", flush=True)


# FIGURES

def code_row(code, frequency, h):
    response = gain.response(frequency, h)
    return Row(code, response.gain_db, response.lower_hz, response.upper_hz)


def band_failures(corner, rows, low, high):
    failures = []
    for row in rows:
        if row.lower_hz is None:
            failures.append(f"{corner}, code {row.code}: no lower -3 dB point above {low:g} Hz")
        if row.upper_hz is None:
            failures.append(f"{corner}, code {row.code}: no upper -3 dB point below {high:g} Hz")
    return failures


def read_rows(folder):
    """Rows of every code from the sweep files in folder, and the first and last frequency."""
    rows, grid = [], None
    for code in CODES:
        data = wrdata.read(folder / f"sweep_{code:02d}.txt", COLUMNS)
        if grid is None:
            grid = data["frequency"]
        elif not np.array_equal(data["frequency"], grid):
            raise MeasureError(f"sweep_{code:02d}.txt: another frequency grid than code {CODES[0]}")
        rows.append(code_row(code, grid, data["h"]))
    return rows, grid[0], grid[-1]


def write_figures(path, results):
    lines = ["corner,code,gain_db,lower_khz,upper_mhz,deviation_db"]
    for corner, rows in results.items():
        for row in rows:
            lower = "" if row.lower_hz is None else f"{row.lower_hz / 1e3:.6g}"
            upper = "" if row.upper_hz is None else f"{row.upper_hz / 1e6:.6g}"
            lines.append(f"{corner},{row.code},{row.gain_db:.6g},{lower},{upper},{row.deviation_db:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


# PROVENANCE

def provenance(tree=ROOT):
    """(short commit, whether the tree differs from it, UTC date and time) of this run."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tree, capture_output=True, text=True, check=True).stdout.strip()
        # make sweep and make range rewrite their own notes, so those two files do not count
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", *NOTES_EXCLUDED],
                                cwd=tree, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasureError(f"no commit from git ({error})") from None
    if not commit:
        raise MeasureError("git gave no commit")
    now = datetime.datetime.now(datetime.timezone.utc)
    return commit, bool(status.strip()), now.strftime("%Y-%m-%d %H:%M UTC")


def fitted_at(card):
    stamp = datetime.datetime.fromtimestamp(Path(card).stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def commit_phrase(commit, changed):
    return f"commit {commit} with uncommitted changes in the tree" if changed else f"commit {commit}"


# NOTE

def paragraph(text, width=100):
    return textwrap.wrap(text, width, break_on_hyphens=False, break_long_words=False) + [""]


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def optional(value, scale, digits):
    return "none in the sweep" if value is None else f"{value / scale:.{digits}f}"


def failure_lines(failures):
    if not failures:
        return ["none", ""]
    return [f"- {failure}" for failure in failures] + [""]


def note(run, commit, changed, date, corners, results, failures):
    """doc/sweep.rst. corners holds (temperature, supply, fit time) and results the rows of each corner."""
    lines = ["Gain sweep of the behavioural model", "===================================", ""]
    lines += paragraph("The behavioural model of duiker carries the long gain sweeps. The model bench fits its "
                       "parameters at one corner from transistor runs of the same corner, and the fitted model runs "
                       "here in the shared testbed (sensor, code pins and mixer load, with the LO held on its I phase). "
                       "Its DC paths are plain resistors, fitted so that the chain's lower -3 dB point at code 15 "
                       "falls where the transistors' does, so the lower points at the other codes are estimates. The "
                       "upper -3 dB point at code 15 is the band figure that the model bench holds to the transistors.")
    lines += paragraph(f"The cards were fitted at every corner by one run of ``{run}``, at the times in the table "
                       f"below. ``tools/sweep.py`` then swept each corner's model with ``{SWEEP}`` at all 16 codes on "
                       f"{date}, on {commit_phrase(commit, changed)}. Every figure in this note comes from the model, "
                       "none from the transistors.")
    lines += table(["corner", "temperature (C)", "supply (V)", "card fitted"],
                   [[corner, f"{temperature:g}", f"{supply:g}", stamp] for corner, (temperature, supply, stamp) in corners.items()])
    lines += paragraph("The -3 dB points are taken against the gain at 300 kHz. The last column is the gain less the "
                       "capacitor ratio, which is the source capacitance over the feedback capacitance times the "
                       "buffer's gain of 2, with typical unit capacitors at every corner.")
    for corner, rows in results.items():
        title = f"Model at {corner}"
        lines += [title, "-" * len(title), ""]
        lines += table(["code", "gain at 300 kHz (dB)", "lower -3 dB (kHz)", "upper -3 dB (MHz)", "gain - ratio (dB)"],
                       [[row.code, f"{row.gain_db:.2f}", optional(row.lower_hz, 1e3, 2), optional(row.upper_hz, 1e6, 2),
                         f"{row.deviation_db:+.3f}"] for row in rows])
    lines += ["Failures", "--------", ""] + failure_lines(failures)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="AC sweep of the fitted model at every code and corner, into doc/sweep.rst.")
    parser.add_argument("fit", type=Path, help="--out folder of the signoff sim run of the model bench")
    parser.add_argument("--run", required=True, help="that signoff sim command, as the note quotes it")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="corners to sweep, all three unless given")
    parser.add_argument("--data", type=Path, default=ROOT / "build" / "sweep", help="folder for the runs and the sweep data")
    parser.add_argument("--note", type=Path, default=ROOT / "doc" / "sweep.rst")
    arguments = parser.parse_args()

    try:
        commit, changed, date = provenance()
    except MeasureError as error:
        sys.exit(f"sweep: {error}")

    corners, results, failures = {}, {}, []
    for corner in arguments.corner or CORNERS:
        try:
            fit = fit_folder(arguments.fit, corner)
            temperature, supply = corner_conditions(fit / "header.spice")
            simulate(arguments.data / corner, "sweep", sweep_deck(fit))
            rows, low, high = read_rows(arguments.data / corner)
        except MeasureError as error:
            failures.append(f"{corner}: {error}")
            continue
        corners[corner] = (temperature, supply, fitted_at(fit / CARD))
        results[corner] = rows
        failures += band_failures(corner, rows, low, high)

    arguments.data.mkdir(parents=True, exist_ok=True)
    write_figures(arguments.data / "figures.csv", results)
    arguments.note.write_text(note(arguments.run, commit, changed, date, corners, results, failures))
    for failure in failures:
        print(f"sweep: {failure}", file=sys.stderr)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
