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
own midpoint, a clamp in bias holds their channels down with fast devices when cold, and a power-on
reset shorts them at start-up. The LNA takes half the chain's gain and the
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

The figures come from the clean-clone CI run of commit 96425b1 (2026-12-21, 21:57 to 22:07 UTC, on
8 cores, `signoff run signoff/duiker.toml`, which ended in SIGNOFF PASS), with fbarray, lna_ota and
lna_cmfb simulated from their extracted layouts and the other cells from their schematics. THD is
taken at 1.08 V at every corner. Every bench powers the chip up once, holds each code 20 ms from that
state and solves its DC point from there. The model rows compare the Verilog-A model, fitted at each
corner from the model bench's own block runs, with the transistors of the same run. In that run make
test took 576 s of wall time and 59 CPU-minutes, and both planted circuit faults were caught.

doc/datasheet.rst holds the same rows with the source of each figure, the gain at every code, the
pins, the operating conditions and the curves.

| row | limit | tt | slow_cold | fast_hot | 20 samples, slow_cold | status |
|---|---|---|---|---|---|---|
| gain error, 16 codes | at most 0.5 dB | 0.033 | 0.144 | 0.089 | 0.125 to 0.167 | met |
| gain at code 15 | at least 26 dB | 26.80 | 26.67 | 26.72 | 26.64 to 26.69 | met |
| gain at code 0 | at most 12 dB | 11.28 | 11.14 | 11.20 | 11.12 to 11.16 | met |
| upper -3 dB at code 15 | at least 2 MHz | 7.77 | 6.36 | 9.02 | | met |
| lower -3 dB, worst code | at most 30 kHz | 1.63 | 1.96 | 1.43 | | met |
| input-referred noise, code 15 | at most 25 nV/rtHz | 21.87 | 19.02 | 24.89 | | met |
| THD, code 12, 30 mV peak | at most 1% | 0.022 | 0.033 | 0.130 | 0.017 to 0.103 | met |
| phase margin, LNA DM / CM | at least 50 deg | 69.4 / 81.0 | 70.6 / 93.0 | 67.4 / 75.3 | | met |
| phase margin, buffer DM / CM | at least 50 deg | 69.7 / 68.4 | 74.7 / 70.2 | 67.1 / 69.5 | | met |
| power | at most 100 uW | 96.9 | | | | met |
| chain echo gain error, code 12, 10 mV | at most 0.5 dB | 0.018 | 0.122 | 0.065 | | met |
| reference start-up | at most 100 us | 0.58 | 7.05 | 0 | | met |
| ready after power-up (own row) | at most 200 us | 12.4 | 25.8 | 9.1 | | met |
| OTA DC gain in place (own row) | at least 75 dB | 84.7 | 84.8 | 83.2 | | met |
| OTA unity-gain frequency (own row) | at least 80 MHz | 99.2 | 89.8 | 104.7 | | met |
| pseudo-resistor node error (own row) | at most 20 mV | 3.5 | 1.4 | 11.7 | | met |
| model gain match, 16 codes | at most 0.3 dB | 0.005 | 0.009 | 0.005 | | met |
| model upper -3 dB at code 15 against transistors (own row) | at most 10% | 2.6 | 0.8 | 6.9 | | met |
| model input noise at code 15 against transistors (own row) | at most 1 dB | 0.008 | 0.005 | 0.031 | | met |
| OTA unity-gain frequency that the model is fitted from (own row) | at least 80 MHz | 99.2 | | | | met |

The stretch rows are missed: noise of 19.0 to 24.9 nV/rtHz against 15, and THD at code 15 of 1.2 to
4.8%. The drawn cells' own configuration (`signoff run signoff/core.toml`) ends in SIGNOFF PASS:
fbarray 31598 um2, lna_ota 9087 um2, lna_cmfb 2580 um2, and 0.32 fF from the output and the
parked plates into the summing node at the worst code.

The LNA output common mode, which no locked row holds, sits 48 mV above vcml at tt and 95 mV above
it at fast_hot in the same run (thd bench cm_error_mv, -5 mV at slow_cold), and the stacked output
devices then run out of headroom over part of the cycle at those corners (lna_headroom_mv -14 and
-94 mV, 54 mV at slow_cold), although THD holds. The replica's unit groups put the fixed load right
at slow_cold but too high at the faster corners, and the trim is at its end at fast_hot. This is
listed in signoff/pending (doc/failures.rst).

## Including the IP

`make netlists` writes `build/xschem/duiker_ip.spice`: the leaf cells netlisted from their xschem
schematics, then `spice/lna.spice`, `spice/buffer.spice` and `spice/duiker.spice`. Include it after
the kit's model libraries and place the top cell:

```
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include duiker_ip.spice
xamp vdd vss inp inn outp outn g3 g2 g1 g0 duiker
```

In xschem, `xschem/duiker.sym` is the symbol (pins in the same order), and
`xschem/duiker_example.sch` shows it with the sensor, the coupling capacitors, the pins'
capacitance, a gain code and the mixer load; the build netlists it into
`build/xschem/duiker_example.spice`. Bring the chip to its operating point as the benches do, with
one supply ramp from zero (doc/datasheet.rst, section Using the IP). The pins, operating conditions
and limits are in doc/datasheet.rst.

## Use

The sign-off command `signoff` must be on PATH, together with ngspice 45, xschem, Magic, netgen,
KLayout (with its Python module in `$PYTHON_EXE`), OpenVAF and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure stands in `signoff/pending` with its reason.

| command | what it does |
|---|---|
| `make` | netlists the leaf schematics, draws the core and runs the chain and gain benches at tt |
| `make bench-NAME CORNER=slow_cold` | runs one bench at one corner |
| `make test` | runs the measurement tests (pytest), then `signoff run` on signoff/duiker.toml and signoff/core.toml, whole |
| `make model` | compiles the behavioural model (model/duiker.va) with OpenVAF into build/model/duiker.osdi |
| `make sweep` | fits the model at the three corners and sweeps its gain at every code from 100 Hz to 100 MHz (outside CI, results in doc/sweep.rst) |
| `make range` | the model's dynamic-range spectrum at code 12, 1 to 30 mV peak at 300 kHz (outside CI, results in doc/range.rst) |
| `make crossed` | runs the short benches and the noise bench at the crossed corners of benches/crossed.toml, and the clamp's step where the clamp acts (outside CI, results in doc/crossed_corners.rst) |
| `make pictures` | draws the PNG of each drawn cell into doc/ |
| `make plots RUN=DIR MODEL_RUN=DIR` | the datasheet's curves into doc/plots/ from a tree that ran the whole sign-off (RUN) and one that ran `make sweep` and `make range` (MODEL_RUN), each leaf sheet into doc/schematics/ by `xschem --svg` and Debian's `rsvg-convert` (librsvg2-bin), and the layout pictures (outside CI) |
| `make compare-schematics BASE=REV` | netlists each leaf schematic as it was at REV and compares it with the working tree's, device lines as text and connections in netgen |
| `bash .ci/run` | installs the Python packages, runs `make test`, prints its wall and CPU time and `signoff/pending` |

## Contents

| path | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics: bias, pseudores, lna_ota, lna_cmfb, lshift, fbarray, buf_amp, buf_cmfb; the IP's symbol `duiker.sym` and the example sheet `duiker_example.sch` |
| `spice/` | the levels above, by hand: lna, buffer, duiker |
| `model/` | `duiker.va`, the Verilog-A model with the IP's pins, whose parameters the model bench fits at each corner |
| `layout/` | `core.tcl`, the Magic script that draws fbarray, lna_cmfb and lna_ota; the coupling measurement, the kit resistor PCells and the picture script |
| `benches/` | ngspice decks, the testbed subcircuit (sources, sensor, code pins, mixer), the crossed-corner configuration |
| `measure/` | measurement code (THD, burst gain, loop gain, band edges, noise shares, start-up, step overshoot) and `twopass.py`, which powers the chip up once, holds each code 20 ms from that state and runs the deck, whose operating points solve from the held states; `powerup.py` runs the startup deck with the same step caps; `extracted.py` finds a drawn device by its nets; `fit.py` and `post_model.py` fit the model from the model bench's block runs and compare it with the transistors |
| `tests/` | pytest tests of the measurement code; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `tools/` | `probe_netlist.py`, which writes the probed netlists of the stability bench into build/; `compare_dc.py`, which compares the DC points of two sign-off run trees node by node; `sweep.py` and `range.py`, which run the fitted model for `make sweep` and `make range`; `plots.py`, which draws the datasheet's curves; `compare_schematic.sh`, which compares each leaf's netlist with that of an earlier revision |
| `signoff/` | the sign-off configurations (duiker, kind models; core, kind analog), the locked limits and the pending list |
| `doc/` | datasheet, design review, port note, design failures, crossed corners, the model's gain sweep and dynamic range; the datasheet's plots (`doc/plots/`), the leaf sheets (`doc/schematics/`) and the layout pictures |

Leaf ports, sizes and the reason for each size are in the schematics. duiker-amp has no logic, so
the specification's logic rows, logic bench, timing and logic fault do not apply. The Python packages
are numpy, scipy, pytest and matplotlib from PyPI.
