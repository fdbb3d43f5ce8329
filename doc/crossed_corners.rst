Crossed corners
===============

The locked corners pair slow devices with cold, low supply and high-resistance passives, and fast
devices with hot, high supply and low-resistance passives. We also ran each block's short bench at
four crossings of the specification's ranges, outside CI, with ``make crossed`` (the corners are in
``benches/crossed.toml``, which includes the locked configuration, so every row is judged there too).
The runs below are ``signoff sim benches/crossed.toml BENCH --corner CORNER --samples 0`` on commit
e666f1b of 2026-12-20, between 08:08 and 08:40 UTC, with the feedback array extracted and the other
cells from their schematics. THD is at 1.08 V at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - devices, supply, temperature, passives
   * - slow_fast_passives
     - ss, 1.08 V, -40 C, res and cap bcs
   * - fast_hot_low
     - ff, 1.08 V, 85 C, res and cap bcs
   * - fast_cold
     - ff, 1.2 V, -40 C, typical passives
   * - slow_hot_high
     - ss, 1.32 V, 85 C, res and cap wcs

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - slow_fast_passives
     - fast_hot_low
     - fast_cold
     - slow_hot_high
   * - gain error, dB (at most 0.5)
     - 0.192
     - 0.092
     - 0.096
     - 0.164
   * - gain at code 15 / code 0, dB
     - 26.97 / 11.44
     - 26.87 / 11.34
     - 26.91 / 11.31
     - 26.65 / 11.12
   * - upper -3 dB, MHz / lower -3 dB, kHz
     - 8.61 / 2.28
     - 9.28 / 1.43
     - 9.01 / 7.98
     - 7.48 / 0.25
   * - THD, % (at most 1)
     - 0.049
     - 0.129
     - 0.035
     - 0.051
   * - LNA output CM error, mV
     - -22.0
     - 7.7
     - -4.2
     - -2.2
   * - lna_headroom_mv
     - 35
     - -15
     - 27
     - -23
   * - phase margin LNA DM / CM, deg
     - 72.9 / 61.5
     - 68.1 / 58.5
     - 71.4 / 62.0
     - 71.4 / 63.4
   * - phase margin buffer DM / CM, deg
     - 67.7 / 61.1
     - 66.6 / 61.3
     - 68.6 / 66.9
     - 68.1 / 67.3
   * - OTA DC gain, dB / GBW, MHz
     - 84.9 / 108
     - 80.3 / 101
     - no DC point
     - 83.3 / 88
   * - pseudo-resistor node error, mV (at most 20)
     - 2.4
     - 60.3
     - 12.4
     - 50.6
   * - start-up and ready, us
     - solver stopped
     - 0 / 5.8
     - 0.13 / 12.4
     - not finished

Failures and what was done
--------------------------

- The gain, THD and stability rows hold at all four crossings.
- The pseudo-resistor node error misses 20 mV at both hot crossings (60 and 51 mV), as it does at
  fast_hot. The cause is gate current of the switched-on array switches and the PMOS pair flowing
  through the summing node's T network, which grows with temperature. It stays listed in
  signoff/pending under the locked corners' row.
- The LNA output CM error reaches -22 mV with slow devices and fast passives, against 20 mV at the
  locked corners. THD is still 0.05%. Not mended, recorded here.
- lna_headroom_mv is negative at both hot crossings, as at fast_hot. The bench figure is required
  only at slow_cold, and THD stays at 0.13% or less.
- The ota_open power-up transient at fast_cold stopped with a solver error, so that crossing has no
  OTA figure. The startup bench at slow_fast_passives stopped with a 2.5e-20 s step at 648 us, at the
  reset's release on the 1 ms ramp, as the locked corners did before the 20 ns step limit. The
  startup run at slow_hot_high had not ended when these results were written.
- The DC path's share of THD at the hot crossings reads 8 to 10% of the signal current through C_f
  while the whole THD is 0.13% or less, so that figure is not trusted above room temperature. At
  slow_fast_passives it is 0.0002%.

Second pass
-----------

After the summing-node leakage was cut (narrow array switches, R1 split four ways) and every bench
was held 20 ms before its DC solve, the crossings that had failed were run again with
``signoff sim benches/crossed.toml BENCH --corner CORNER --samples 0 -j 1`` on commit a0e0238, with
the array, lna_ota and lna_cmfb extracted, on 2026-12-20 between 17:40 and 18:02 UTC.

.. list-table::
   :header-rows: 1

   * - bench, corner
     - result
   * - gain, fast_hot_low
     - node error 11.5 mV, gain error 0.091 dB, 26.86 / 11.34 dB, 8.18 MHz, 1.68 kHz
   * - gain, slow_hot_high
     - node error 8.8 mV, gain error 0.173 dB, 26.64 / 11.12 dB, 6.76 MHz, 0.30 kHz
   * - ota_open, fast_cold
     - 88.6 dB, 103.3 MHz
   * - startup, slow_fast_passives
     - start-up 7.0 us; the 1 ms ramp runs to its end, and the output is not within 0.5 dB of the
       ratio by then, as at slow_cold
   * - startup, slow_fast_passives, commit 1291b0c (buffer reset to vcmb), 18:05 to 18:20 UTC
     - start-up 7.0 us, ready 19.1 us

The node error now holds at both hot crossings, the two solver stops are gone, and with the buffer's
inputs reset to vcmb the ready row holds at slow_fast_passives as it does at slow_cold.
