# duiker-amp

duiker-amp is the receive front end of a remotely powered structural-health-monitoring node, on IHP
SG13G2 sg13_lv devices from 1.08 to 1.32 V and -40 to 85 C. A piezoelectric wafer sensor of about
100 pF sends Lamb-wave echoes of 1 to 30 mV at 0.1 to 1 MHz through an off-chip 10 pF coupling
capacitor on each leg. A capacitive-feedback LNA with a 4-bit cap_cmim feedback array sets the gain
from 11.2 to 26.8 dB, and a two-stage buffer drives the current-mode I/Q passive mixer that follows.

The LNA's OTA is a current-reused folded cascode with both input pairs in weak inversion: the PMOS
pair sits on the summing node, the NMOS pair is AC-coupled to it, and the NMOS pair carries the PMOS
pair's current as well as the output branches'. Every AC-coupled node is biased by a bias-controlled
MOS pseudo-resistor, and a power-on reset shorts them at start-up.

```
 sensor 100 pF   C_DUP 10 pF       duiker
 (Thevenin) ---- (off chip) --> inp/inn --> lna ----------------> buffer -----------> outp/outn --> mixer
                                            C_in 2.3 pF            C1 = C2 0.25 pF                  (bench load)
                                            C_f 3 + 15 units       two-stage Miller
                                            current-reused OTA     T-network pseudo-resistors
                                            T-network DC path      passive-sense CMFB
                                            passive-sense CMFB
                                                 ^                      ^
                                                 +-- bias: constant-Gm (rppd), start-up, replicas, power-on reset
```

## Results

All figures come from the schematic netlists (no layout is drawn yet), in the clean-clone CI run of
`bash .ci/run` on 2026-12-20 at 00:26 UTC (`signoff run signoff/duiker.toml`, last line SIGNOFF OPEN).
"n/m" marks a corner whose run refused its operating point (see `signoff/pending`). THD is taken at
1.08 V at every corner.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| gain error, 16 codes | at most 0.5 dB | 0.022 | n/m | 0.091 | pending |
| gain at code 15 | at least 26 dB | 26.79 | n/m | 26.86 | pending |
| gain at code 0 | at most 12 dB | 11.23 | n/m | 11.34 | pending |
| upper -3 dB at code 15 | at least 2 MHz | 5.42 | n/m | 6.37 | pending |
| lower -3 dB, worst code | at most 30 kHz | 7.69 | n/m | 1.21 | pending |
| input-referred noise, code 15 | at most 25 nV/rtHz | 20.6 | 23.0 | 24.5 | met |
| THD, code 12, 30 mV peak | at most 1% | 2.27 | 3.56 | 1.06 | pending |
| phase margin, LNA DM / CM | at least 50 deg | 76 / 52 | n/m | 68 / 39 | pending |
| phase margin, buffer DM / CM | at least 50 deg | 75 / 69 | n/m | 70 / 64 | pending |
| mismatch rows, 20 samples | as above | | n/m | | pending |
| power | at most 100 uW | 98.0 | | | met |
| chain echo gain error, code 12 | at most 0.5 dB | 0.016 | 0.58 | 0.076 | met at tt, pending |
| reference start-up | at most 100 us | 0.51 | n/m | 0 | pending |
| ready after power-up (own row) | at most 200 us | 40 | n/m | 9.1 | pending |
| OTA DC gain in place (own row) | at least 75 dB | 80.7 | 82.2 | 76.8 | met |
| OTA unity-gain frequency (own row) | at least 80 MHz | 142 | 133 | 134 | met |
| pseudo-resistor node error (own row) | at most 20 mV | 3.7 | n/m | 17.5 | pending |
| model gain match | at most 0.3 dB | not built | | | pending |

The stretch rows are missed: noise 24.5 nV/rtHz against 15, and THD at code 15 of 12 to 15%.

## Use

The sign-off command `signoff` must be on PATH, together with ngspice 45, xschem and the IHP SG13G2
kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure stands in `signoff/pending` with its reason.

| command | what it does |
|---|---|
| `make` | netlists the leaf schematics and runs the chain and gain benches at tt, printing their figures |
| `make test` | runs the measurement tests (pytest), then `signoff run signoff/duiker.toml`, whole |
| `bash .ci/run` | installs the Python packages, runs `make test` and prints `signoff/pending` |

## Contents

| path | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics: bias, pseudores, lna_ota, lna_cmfb, lshift, fbarray, buf_amp, buf_cmfb |
| `spice/` | the levels above, by hand: lna, buffer, duiker |
| `benches/` | ngspice decks, the sensor and mixer fixture, node sets |
| `measure/` | measurement code (THD, burst gain, loop gain, band edges, start-up), run as post scripts |
| `tests/` | pytest tests of the measurement code; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `tools/` | `draft_schematic.py`, which placed each leaf schematic from its device list; `probe_netlist.py`, which writes the probed netlists of the stability bench; `nodesets.py`, which writes the benches' node sets from the settled power-up runs (both into build/) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, port note, design failures |

Leaf ports, sizes and the reason for each size are in the schematics. duiker-amp has no logic, so
the specification's logic rows, logic bench, timing and logic fault do not apply. The Python packages
are numpy, scipy, pytest and matplotlib from PyPI.
