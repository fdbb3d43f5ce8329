# duiker-amp

duiker-amp is the receive front end of a remotely powered structural-health-monitoring node, on IHP
SG13G2 sg13_lv devices from 1.08 to 1.32 V and -40 to 85 C. A piezoelectric wafer sensor of about
100 pF sends Lamb-wave echoes of 1 to 30 mV at 0.1 to 1 MHz through an off-chip 10 pF coupling
capacitor on each leg. A capacitive-feedback LNA with a 4-bit cap_cmim feedback array sets the gain
from 11.2 to 26.8 dB, and a two-stage buffer drives the current-mode I/Q passive mixer that follows.

The LNA's OTA is a current-reused folded cascode with both input pairs in weak inversion: the PMOS
pair sits on the summing node, the NMOS pair is AC-coupled to it, and the NMOS pair carries the PMOS
pair's current as well as the output branches'. A replica of the output branch sets the fixed load,
so the CMFB only trims. Every AC-coupled node is biased by a MOS pseudo-resistor whose gate follows its
own midpoint, and a power-on reset shorts them at start-up. The LNA takes half the chain's gain and the
buffer the other half, so the LNA output keeps its swing margin at 1.08 V, slow and cold.

```
 sensor 100 pF   C_DUP 10 pF       duiker
 (Thevenin) ---- (off chip) --> inp/inn --> lna ----------------> buffer -----------> outp/outn --> mixer
                                            C_in 91 units          C1 = 2 C2 = 0.25 pF              (bench load)
                                            C_f 6 + 30 units       two-stage Miller
                                            current-reused OTA     T-network pseudo-resistors
                                            T-network DC path      passive-sense CMFB
                                            replica load, CMFB
                                                 ^                      ^
                                                 +-- bias: constant-Gm (rppd), start-up, replicas, power-on reset
```

## Results

The figures come from `signoff sim signoff/duiker.toml BENCH --corner CORNER --samples 0`, one bench
at a time, on commit e666f1b of 2026-12-20 (08:08 to 08:30 UTC). The feedback array is simulated from
its extracted layout; lna_ota and lna_cmfb are drawn, DRC clean and LVS matched, but simulated from
their schematics (see signoff/pending); the rest is schematic. THD is taken at 1.08 V at every
corner. The mismatch column is from a partial 20-sample run of the gain bench at slow_cold on the
commit before (07:43 UTC), stopped after 13 samples. The ready row comes from the startup bench on
commit 8165cd5, after the buffer's reset was changed (doc/failures.rst).

| row | limit | tt | slow_cold | fast_hot | mismatch, slow_cold | status |
|---|---|---|---|---|---|---|
| gain error, 16 codes | at most 0.5 dB | 0.029 | 0.142 | 0.052 | 0.30 to 0.31 in 5 samples, no DC point in 8 | met at the corners, mismatch pending |
| gain at code 15 | at least 26 dB | 26.81 | 26.67 | 26.83 | 26.50 to 26.52 in 5 samples | met at the corners, mismatch pending |
| gain at code 0 | at most 12 dB | 11.28 | 11.14 | 11.30 | 10.96 to 10.98 in 5 samples | met at the corners, mismatch pending |
| upper -3 dB at code 15 | at least 2 MHz | 8.48 | 6.78 | 10.27 | | met |
| lower -3 dB, worst code | at most 30 kHz | 1.32 | 1.53 | 1.19 | | met |
| input-referred noise, code 15 | at most 25 nV/rtHz | 21.8 | 18.9 | 24.98 | | met |
| THD, code 12, 30 mV peak | at most 1% | 0.027 | 0.056 | 0.129 | not run to the end | met at the corners, mismatch pending |
| phase margin, LNA DM / CM | at least 50 deg | 71.6 / 61.4 | 75.6 / 68.1 | 67.0 / 54.8 | | met |
| phase margin, buffer DM / CM | at least 50 deg | 68.1 / 65.5 | 73.0 / 68.2 | 64.3 / 62.6 | | met |
| power | at most 100 uW | 97.2 | | | | met |
| chain echo gain error, code 12, 10 / 30 mV | at most 0.5 dB | 0.017 / 0.015 | 0.124 / 0.125 | 0.036 / 0.014 | | met |
| reference start-up | at most 100 us | 0.58 | 7.10 | 0 | | met |
| ready after power-up (own row) | at most 200 us | 12.4 | 25.8 | 9.1 | | met |
| OTA DC gain in place (own row) | at least 75 dB | 85.2 | 85.3 | 83.8 | | met |
| OTA unity-gain frequency (own row) | at least 80 MHz | 102.4 | 95.0 | 105.1 | | met |
| pseudo-resistor node error (own row) | at most 20 mV | 25.0 | 2.7 | 151.6 | | pending |
| model gain match | at most 0.3 dB | not built | | | | pending |

The stretch rows are missed: noise of 18.9 to 25.0 nV/rtHz against 15, and THD at code 15 of 2.3 to
5.0%. The drawn cells' own configuration (`signoff run signoff/core.toml`) ends in SIGNOFF PASS:
fbarray 31598 um2, lna_ota 9231 um2, lna_cmfb 2580 um2, and 0.44 fF from the output and the parked
plates into the summing node at the worst code.

## Use

The sign-off command `signoff` must be on PATH, together with ngspice 45, xschem, Magic, netgen,
KLayout (with its Python module in `$PYTHON_EXE`) and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure stands in `signoff/pending` with its reason.

| command | what it does |
|---|---|
| `make` | netlists the leaf schematics, draws the core and runs the chain and gain benches at tt |
| `make bench-NAME CORNER=slow_cold` | runs one bench at one corner |
| `make test` | runs the measurement tests (pytest), then `signoff run` on signoff/duiker.toml and signoff/core.toml, whole |
| `make crossed` | runs the short benches at the crossed corners of benches/crossed.toml (outside CI, results in doc/crossed_corners.rst) |
| `make pictures` | draws the PNG of each drawn cell into doc/ |
| `bash .ci/run` | installs the Python packages, runs `make test` and prints `signoff/pending` |

## Contents

| path | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics: bias, pseudores, lna_ota, lna_cmfb, lshift, fbarray, buf_amp, buf_cmfb |
| `spice/` | the levels above, by hand: lna, buffer, duiker |
| `layout/` | `core.tcl`, the Magic script that draws fbarray, lna_cmfb and lna_ota; the coupling measurement, the kit resistor PCells and the picture script |
| `benches/` | ngspice decks, the testbed subcircuit (sources, sensor, code pins, mixer), the crossed-corner configuration |
| `measure/` | measurement code (THD, burst gain, loop gain, band edges, noise shares, start-up) and `twopass.py`, which powers the chip up, solves each code's DC point from that state and runs the deck |
| `tests/` | pytest tests of the measurement code; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `tools/` | `probe_netlist.py`, which writes the probed netlists of the stability bench into build/ |
| `signoff/` | the sign-off configurations (duiker, kind models; core, kind analog), the locked limits and the pending list |
| `doc/` | design review, port note, design failures, crossed corners, layout pictures |

Leaf ports, sizes and the reason for each size are in the schematics. duiker-amp has no logic, so
the specification's logic rows, logic bench, timing and logic fault do not apply. The Python packages
are numpy, scipy, pytest and matplotlib from PyPI.
