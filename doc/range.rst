Dynamic range of the behavioural model
======================================

At code 12, the 20 dB code, the front end must carry sensor echoes of 1 to 30 mV peak at 300 kHz
above its own noise and with little distortion. The spectra below come from the behavioural model in
the shared testbed, with the model's own noise added at the source, because ngspice's devices (OSDI
noise sources included) make no noise in a transient. The model's output stages are tanh limiters
sized from the transistors' swing at rest, not fitted to their distortion, so the THD here is the
model's own.

Run
---

The card was fitted at tt (27 C, 1.2 V) on 2026-12-21 21:39 UTC by ``signoff sim signoff/duiker.toml
model --corner tt --samples 0 -j 1 --out build/range/fit``. ``tools/range.py`` then ran on
2026-12-21 21:39 UTC, on commit e80cb50. Every figure in this note comes from that model.

- A noise run at code 12 (``noise v(outp,outn) vsp dec 20 1k 20meg``) gives the output noise, and
  an AC run on the same grid refers it to the differential source.
- Gaussian noise from numpy (``default_rng(1)``) is shaped to that density at 48 MHz
  and is placed in series with the source as a PWL voltage, together with the 300 kHz sine, which
  starts at its peak.
- The transient runs 10 periods of settling and then a window of 64 periods, whose FFT has
  the fundamental exactly on a bin.
- THD takes harmonics 2 to 5. SNDR is the signal power over all other power from
  100 kHz to 1 MHz, harmonics included.

The input-referred noise density of the model, from the noise run:

.. list-table::
   :header-rows: 1

   * - frequency (kHz)
     - density (nV/rtHz)
   * - 1
     - 839.0
   * - 10
     - 181.5
   * - 100
     - 43.5
   * - 300
     - 26.8
   * - 1000
     - 20.9
   * - 10000
     - 20.8

Over the band the noise run gives 263 uV rms at the output.

Results
-------

The last column is the THD that the output noise alone reads in the harmonic bins on average, so a
THD figure near it is noise, not distortion.

.. list-table::
   :header-rows: 1

   * - amplitude (mV peak)
     - output (mV peak)
     - THD (%)
     - SNDR (dB)
     - THD from noise alone (%)
   * - 1
     - 11.0
     - 0.374
     - 29.7
     - 0.409
   * - 2
     - 21.9
     - 0.188
     - 35.7
     - 0.204
   * - 3
     - 32.9
     - 0.126
     - 39.2
     - 0.136
   * - 5
     - 54.8
     - 0.078
     - 43.7
     - 0.082
   * - 10
     - 109.7
     - 0.054
     - 49.6
     - 0.041
   * - 20
     - 219.4
     - 0.120
     - 53.9
     - 0.020
   * - 30
     - 329.0
     - 0.300
     - 50.0
     - 0.014

At 1 mV the band holds 254 uV rms at the output besides the signal.

With 30 periods of settling and the same noise in the window, the 30 mV run gave THD 0.300 % and
SNDR 49.96 dB, against 0.300 % and 49.96 dB after 10 periods.

Failures
--------

none
