Crossed corners
===============

The locked corners pair slow devices with cold, low supply and high-resistance passives, and fast
devices with hot, high supply and low-resistance passives. We also run each block's short bench and
the noise bench at eleven crossings of the specification's ranges, outside CI, with ``make crossed``.
The corners are in ``benches/crossed.toml``, which includes the locked configuration, so every row is
judged there too. ``make crossed`` also steps the follower-current clamp in bias at the six
crossings where it acts and reads the overshoot of vctls (row ``clamp_overshoot``, at most 16%).

The runs below are ``signoff sim benches/crossed.toml BENCH --corner CORNER --samples 0`` on commit
e80cb50 of 2026-12-21, between 21:37 and 21:54 UTC, with fbarray, lna_ota and lna_cmfb extracted and
the other cells from their schematics. THD is at 1.08 V at every corner, so crossings that differ
only in supply share their THD figures.

.. list-table::
   :header-rows: 1

   * - corner
     - devices, supply, temperature, passives
   * - fast_cold_low
     - ff, 1.08 V, -40 C, res and cap bcs
   * - fast_cold_passives
     - ff, 1.2 V, -40 C, res and cap bcs
   * - fast_cold_high
     - ff, 1.32 V, -40 C, res and cap bcs
   * - fast_cold_high_typical
     - ff, 1.32 V, -40 C, typical passives
   * - fast_cold
     - ff, 1.2 V, -40 C, typical passives
   * - fast_room_high
     - ff, 1.32 V, 27 C, res and cap bcs
   * - fast_hot_low
     - ff, 1.08 V, 85 C, res and cap bcs
   * - fast_hot_low_typical
     - ff, 1.08 V, 85 C, typical passives
   * - fast_hot_typical
     - ff, 1.32 V, 85 C, typical passives
   * - slow_fast_passives
     - ss, 1.08 V, -40 C, res and cap bcs
   * - slow_hot_high
     - ss, 1.32 V, 85 C, res and cap wcs

Signal rows
-----------

.. list-table::
   :header-rows: 1

   * - corner
     - noise, nV/rtHz (25)
     - gain error, dB (0.5)
     - gain at code 15 / 0, dB
     - upper -3 dB, MHz / lower, kHz
     - THD, % (1)
     - clamp overshoot, % (16)
   * - fast_cold_low
     - 18.80
     - 0.195
     - 26.97 / 11.44
     - 8.89 / 3.08
     - 0.018
     - 0.00041
   * - fast_cold_passives
     - 18.65
     - 0.195
     - 26.97 / 11.44
     - 9.47 / 2.82
     - 0.018
     - 0.00072
   * - fast_cold_high
     - 19.40
     - 0.204
     - 27.00 / 11.45
     - 11.55 / 4.07
     - 0.018
     - 0.00065
   * - fast_cold_high_typical
     - 22.94
     - 0.080
     - 26.89 / 11.31
     - 10.18 / 5.29
     - 0.018
     - 0.0014
   * - fast_cold
     - 18.39
     - 0.042
     - 26.82 / 11.29
     - 8.52 / 2.79
     - 0.018
     - 0.00024
   * - fast_room_high
     - 22.00
     - 0.171
     - 26.94 / 11.42
     - 9.56 / 1.97
     - 0.036
     - 0.44
   * - fast_hot_low
     - **25.37**
     - 0.057
     - 26.75 / 11.25
     - 8.15 / 1.69
     - 0.130
     - clamp off
   * - fast_hot_low_typical
     - **27.40**
     - 0.203
     - 26.61 / 11.10
     - 7.01 / 1.38
     - 0.118
     - clamp off
   * - fast_hot_typical
     - **26.67**
     - 0.236
     - 26.58 / 11.06
     - 7.80 / 1.18
     - 0.118
     - clamp off
   * - slow_fast_passives
     - 20.18
     - 0.197
     - 26.97 / 11.45
     - 7.95 / 2.76
     - 0.032
     - clamp off
   * - slow_hot_high
     - 23.52
     - 0.177
     - 26.63 / 11.11
     - 6.76 / 0.31
     - 0.043
     - clamp off

Operating rows
--------------

.. list-table::
   :header-rows: 1

   * - corner
     - LNA CM error, mV / headroom, mV
     - phase margin LNA DM / CM, deg (50)
     - phase margin buffer DM / CM, deg (50)
     - OTA DC gain, dB (75) / GBW, MHz (80)
     - node error, mV (20)
     - start-up / ready, us (100 / 200)
   * - fast_cold_low
     - 40.2 / 46
     - 67.2 / 77.7
     - 69.1 / 65.6
     - 86.7 / 110
     - 4.4
     - 0.55 / 59.1
   * - fast_cold_passives
     - 40.2 / 46
     - 67.2 / 75.7
     - 67.1 / 66.0
     - 88.9 / 111
     - 4.6
     - 0.15 / 12.4
   * - fast_cold_high
     - 40.2 / 46
     - 66.8 / 74.1
     - 63.6 / 68.2
     - 88.9 / 134
     - 3.5
     - 71.99 / 32.4
   * - fast_cold_high_typical
     - 21.6 / 29
     - 64.2 / 84.3
     - 63.2 / 72.2
     - 80.9 / 115
     - 4.6
     - 73.35 / 9.1
   * - fast_cold
     - 21.6 / 29
     - 68.7 / 82.9
     - 69.8 / 69.3
     - 88.6 / 105
     - 4.3
     - 0.14 / 12.4
   * - fast_room_high
     - 70.7 / -31
     - 67.6 / 73.3
     - 65.5 / 65.8
     - 86.9 / 110
     - 7.8
     - 0.14 / 9.1
   * - fast_hot_low
     - 95.1 / -94
     - 67.0 / 86.8
     - 69.1 / 67.6
     - **74.5** / 100
     - 11.6
     - 0.00 / 5.8
   * - fast_hot_low_typical
     - 91.2 / -84
     - 66.5 / 88.9
     - 71.3 / 70.9
     - **74.0** / 86
     - 15.6
     - 0.00 / 9.1
   * - fast_hot_typical
     - 91.2 / -84
     - 66.6 / 78.1
     - 69.4 / 72.8
     - 79.8 / 89
     - 15.7
     - 0.00 / 9.1
   * - slow_fast_passives
     - 26.5 / 37
     - 66.8 / 78.9
     - 69.3 / 64.8
     - 83.9 / 102
     - 0.9
     - 6.97 / 19.1
   * - slow_hot_high
     - 57.4 / -67
     - 70.4 / 83.8
     - 70.2 / 70.3
     - 82.9 / 88
     - 8.8
     - 0.39 / 12.4

Misses
------

- Noise at code 15 misses 25 nV/rtHz with fast devices when hot: 25.37 nV/rtHz at 1.08 V with
  best-case passives, and 27.40 and 26.67 with typical ones. The OTA makes 75% of the output noise
  power at 1.08 V with best-case passives and 83% with typical ones, because the reference current
  that sets its bias falls with the resistors. The summing-path pseudo-resistors cannot run on less
  current there without the summing node's DC error at fast_hot passing 20 mV (doc/failures.rst).
  It is listed in signoff/pending.
- The OTA's DC gain in place misses 75 dB at ff, 1.08 V, 85 C (74.5 and 74.0 dB). It read 74.52 dB
  at fast_hot_low before the clamp went in (commit 28f4374), so the clamp did not move it. It is
  listed in signoff/pending.
- The ready time at fast_cold_low is 59.1 us, against 9.1 to 32.4 us at the other crossings. It
  holds the 200 us row and read the same before the clamp went in (commit 28f4374).
- The LNA output CM error and the negative headroom at the hot crossings are those of the locked
  corners' open item (signoff/pending, lna_cm_window). THD stays at 0.13% or less.
