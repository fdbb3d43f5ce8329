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

RESULTS_TABLE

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
| `tools/` | `draft_schematic.py`, which placed each leaf schematic from its device list, and `probe_netlist.py`, which writes the probed netlists of the stability bench into build/ |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, port note, design failures |

Leaf ports, sizes and the reason for each size are in the schematics. duiker-amp has no logic, so
the specification's logic rows, logic bench, timing and logic fault do not apply. The Python packages
are numpy, scipy, pytest and matplotlib from PyPI.
