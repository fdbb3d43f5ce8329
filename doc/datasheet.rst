duiker-amp datasheet
====================

duiker-amp is the receive front end of a remotely powered structural-health-monitoring node on IHP
SG13G2 sg13_lv devices. It amplifies Lamb-wave echoes of 1 to 30 mV at 0.1 to 1 MHz from a
piezoelectric wafer sensor of about 100 pF, which reaches the chip through an off-chip 10 pF
coupling capacitor on each leg, and drives the current-mode I/Q passive mixer that follows. A
capacitive-feedback LNA with a 4-bit cap_cmim feedback array sets the gain from 11.3 to 26.8 dB in
16 steps, and a two-stage Miller buffer with a gain of 2 drives the mixer. It runs from 1.08 to
1.32 V and -40 to 85 C and takes 97 uW at 1.2 V and 27 C.

Block diagram
-------------

::

    vdd ---------+-------------------------------+---------------------------+
                 |                               |                           |
               bias: constant-Gm (rppd),       lna                         buffer
               start-up, replicas,             C_in 91 units per leg       C1 = 2 C2 = 0.25 pF
               power-on reset                  C_f 6 + 30 units (g3..g0)   two-stage Miller
                 |  ib1..ib6, vbn, vcml,       current-reused folded-      NMOS common-source out
                 |  vcmb, vctl*, por           cascode OTA, replica load,  passive-sense CMFB
                 |                             CMFB, lshift, T-network     T-network DC path
                 |                             DC path                          |
    inp/inn ----------------------------------> lna ----- lnap/lnan ----------> buffer ---> outp/outn
    g3..g0  ----------------------------------> (feedback array)
    vss ---------+-------------------------------+---------------------------+

The LNA's OTA is a current-reused folded cascode with both input pairs in weak inversion. The PMOS
pair sits on the summing node and the NMOS pair is AC-coupled to it, so one bias current serves
both. A replica of the output branch sets the fixed load and the CMFB only trims it. Every
AC-coupled node takes its DC through MOS pseudo-resistors, and a power-on reset shorts them for about
10 us after the reference settles. Each pseudo-resistor's gate follows its own midpoint through a
PMOS follower. With fast devices when cold the channels would conduct about five times more at the
same follower current, so a clamp in bias holds a replica channel to a fixed current and takes the
excess from the followers' bias. The schematics of the leaf cells are in ``xschem/`` and drawn in
the figures at the end of this note. The port note gives each change from the 180 nm design that
this front end follows.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 10 60

   * - pin
     - type
     - function
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - supply
     - ground
   * - inp, inn
     - analog in
     - differential input from the coupling capacitors. The pins carry the bottom plates of C_in and
       have no DC bias of their own, so the board must hold them (the testbench uses 1 GOhm to
       ground for the clamp diodes' leakage). The gain table takes 1 pF of pad, ESD and clamp
       capacitance on each.
   * - outp, outn
     - analog out
     - differential output, in phase with inp minus inn, common mode 0.34 to 0.41 V over the
       corners. Rated into the mixer's 50 kOhm rppd per side into a baseband node held at 0.36 V.
   * - g3, g2, g1, g0
     - digital in
     - gain code, g3 the most significant bit, CMOS levels on vdd. Code 15 is the highest gain.
       Static: the code was simulated only as a held state.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - min
     - typ
     - max
     - unit
   * - supply
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - -40
     - 27
     - 85
     - C
   * - sensor capacitance (Thevenin, differential)
     -
     - 100
     -
     - pF
   * - coupling capacitor per leg, off chip
     -
     - 10
     -
     - pF
   * - input signal, differential peak
     - 1
     -
     - 30
     - mV
   * - signal band
     - 0.1
     -
     - 1
     - MHz

The sign-off corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, worst-case resistors and
capacitors) and fast_hot (ff, 1.32 V, 85 C, best-case resistors and capacitors). Mismatch is 20
fixed-seed samples at slow_cold.

Gain codes
----------

C_f is 2 (18 - code) units of 25.87 fF, and C_in is 80 units for the ratio. The ratio column takes
in the sensor and the coupling capacitor in series with C_in, and the buffer's gain of 2. The ratio
and the measured gains hold with 1 pF on each pin, as in the testbench. The pin capacitance divides
the signal ahead of C_in, so another value moves every gain. Measured gains are at 300 kHz,
transistors with the core extracted, from the gain bench of the clean-clone CI run of commit
96425b1.

.. list-table::
   :header-rows: 1

   * - code
     - C_f (units)
     - ratio (dB)
     - tt (dB)
     - slow_cold (dB)
     - fast_hot (dB)
   * - 0
     - 36
     - 11.25
     - 11.28
     - 11.14
     - 11.20
   * - 1
     - 34
     - 11.74
     - 11.78
     - 11.64
     - 11.70
   * - 2
     - 32
     - 12.27
     - 12.30
     - 12.16
     - 12.22
   * - 3
     - 30
     - 12.83
     - 12.86
     - 12.72
     - 12.78
   * - 4
     - 28
     - 13.43
     - 13.46
     - 13.32
     - 13.38
   * - 5
     - 26
     - 14.07
     - 14.10
     - 13.96
     - 14.03
   * - 6
     - 24
     - 14.77
     - 14.80
     - 14.66
     - 14.72
   * - 7
     - 22
     - 15.53
     - 15.55
     - 15.41
     - 15.47
   * - 8
     - 20
     - 16.35
     - 16.38
     - 16.24
     - 16.30
   * - 9
     - 18
     - 17.27
     - 17.30
     - 17.16
     - 17.22
   * - 10
     - 16
     - 18.29
     - 18.32
     - 18.18
     - 18.24
   * - 11
     - 14
     - 19.45
     - 19.47
     - 19.33
     - 19.39
   * - 12
     - 12
     - 20.79
     - 20.81
     - 20.67
     - 20.73
   * - 13
     - 10
     - 22.37
     - 22.39
     - 22.25
     - 22.31
   * - 14
     - 8
     - 24.31
     - 24.32
     - 24.18
     - 24.24
   * - 15
     - 6
     - 26.81
     - 26.80
     - 26.67
     - 26.72

Code 12 is the 20 dB code of the specification.

Results
-------

Every figure below comes from the clean-clone CI run of commit 96425b1 (2026-12-21, 21:57 to 22:07
UTC, ``signoff run signoff/duiker.toml``, SIGNOFF PASS). The transistor rows simulate fbarray,
lna_ota and lna_cmfb from their extracted layouts and bias, lshift, pseudores, buf_amp and
buf_cmfb from their schematics (source "extracted"). The model rows compare the Verilog-A model,
fitted at each corner from the same run's block simulations, with the transistors (source
"model"). THD is taken at 1.08 V at every corner. The mismatch column is the range over the 20
samples at slow_cold.

.. list-table::
   :header-rows: 1
   :widths: 30 12 8 8 8 12 10

   * - figure
     - limit
     - tt
     - slow_cold
     - fast_hot
     - 20 samples, slow_cold
     - source
   * - gain error against the ratio, 16 codes (dB)
     - at most 0.5
     - 0.033
     - 0.144
     - 0.089
     - 0.125 to 0.167
     - extracted
   * - gain at code 15 (dB)
     - at least 26
     - 26.80
     - 26.67
     - 26.72
     - 26.64 to 26.69
     - extracted
   * - gain at code 0 (dB)
     - at most 12
     - 11.28
     - 11.14
     - 11.20
     - 11.12 to 11.16
     - extracted
   * - upper -3 dB at code 15 (MHz)
     - at least 2
     - 7.77
     - 6.36
     - 9.02
     -
     - extracted
   * - lower -3 dB, worst code (kHz)
     - at most 30
     - 1.63
     - 1.96
     - 1.43
     -
     - extracted
   * - input-referred noise at 300 kHz, code 15 (nV/rtHz)
     - at most 25
     - 21.87
     - 19.02
     - 24.89
     -
     - extracted
   * - THD, code 12, 30 mV peak, 1.08 V (%)
     - at most 1
     - 0.022
     - 0.033
     - 0.130
     - 0.017 to 0.103
     - extracted
   * - phase margin, LNA differential / common mode (deg)
     - at least 50
     - 69.4 / 81.0
     - 70.6 / 93.0
     - 67.4 / 75.3
     -
     - extracted
   * - phase margin, buffer differential / common mode (deg)
     - at least 50
     - 69.7 / 68.4
     - 74.7 / 70.2
     - 67.1 / 69.5
     -
     - extracted
   * - power at 1.2 V, 27 C (uW)
     - at most 100
     - 96.9
     -
     -
     -
     - extracted
   * - echo gain error in the chain, code 12, 10 mV burst (dB)
     - at most 0.5
     - 0.018
     - 0.122
     - 0.065
     -
     - extracted
   * - reference start-up (us)
     - at most 100
     - 0.58
     - 7.05
     - 0
     -
     - extracted
   * - ready after power-up, 1 us ramp (us), own row
     - at most 200
     - 12.4
     - 25.8
     - 9.1
     -
     - extracted
   * - OTA DC gain in place (dB), own row
     - at least 75
     - 84.7
     - 84.8
     - 83.2
     -
     - extracted
   * - OTA unity-gain frequency (MHz), own row
     - at least 80
     - 99.2
     - 89.8
     - 104.7
     -
     - extracted
   * - pseudo-resistor node error (mV), own row
     - at most 20
     - 3.5
     - 1.4
     - 11.7
     -
     - extracted
   * - model gain against transistors, 16 codes (dB)
     - at most 0.3
     - 0.005
     - 0.009
     - 0.005
     -
     - model
   * - model upper -3 dB against transistors (%), own row
     - at most 10
     - 2.6
     - 0.8
     - 6.9
     -
     - model
   * - model noise at 300 kHz against transistors (dB), own row
     - at most 1
     - 0.008
     - 0.005
     - 0.031
     -
     - model
   * - OTA unity-gain frequency that the model is fitted from (MHz), own row
     - at least 80
     - 99.2
     -
     -
     -
     - extracted

An own row is the project's, with its reason in the sign-off configuration, and the others are the
specification's. The output common mode and the supply current at each corner come from the model
bench's DC point in the same run (extracted):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - LNA output common mode (V)
     - 0.700
     - 0.659
     - 0.749
   * - buffer output common mode (V)
     - 0.378
     - 0.340
     - 0.413
   * - supply current (uA)
     - 80.8
     - 50.8
     - 115.9

The drawn core (``signoff run signoff/core.toml`` in the same CI run, DRC clean and LVS matched):
fbarray 31598 um2 (one leg, and the LNA has two), lna_ota 9087 um2 and lna_cmfb 2580 um2. The wiring
capacitance from the output and the parked plates into the summing node is 0.32 fF at the worst
code.

Limits a user must know
-----------------------

- The stretch rows are missed. Noise at code 15 is 19.0 to 24.9 nV/rtHz against 15, and THD at
  code 15 and 30 mV is 1.2 to 4.8% against 1%. At code 15 a 30 mV echo should be avoided.
- Input noise misses 25 nV/rtHz with fast devices when hot: 25.37 nV/rtHz at 1.08 V and 85 C with
  best-case passives, and 27.40 at 1.08 V and 26.67 at 1.32 V with typical passives (``make
  crossed`` on commit e80cb50). The OTA makes most of it there, because its bias current falls with
  the resistors. At the sign-off corners the largest is 24.89 at fast_hot, and every other crossing
  in the note "Crossed corners" meets the limit.
- The LNA output common mode sits 48 mV above vcml at tt and 95 mV above it at fast_hot (-5 mV at
  slow_cold), and the stacked output devices then run out of headroom over part of the cycle at
  those corners, although THD holds (thd bench ``cm_error_mv`` and ``lna_headroom_mv``). This
  item stays open in signoff/pending.
- The gain peaks below the band, where the LNA's and the buffer's DC paths meet: at code 15 by
  1.5 dB near 2.5 kHz at tt and 2.3 dB at fast_hot, and at code 0 by 4.8 dB near 2 kHz (gain bench,
  same run). Low-frequency interference at these frequencies is amplified by that much more.
- Recovery from overload is not specified and was not simulated.
- A gain-code change during an echo was not simulated. The code should be changed between
  echoes.
- The buffer is rated into the mixer load of the testbench only. A resistive load below 50 kOhm per
  side, or a voltage-mode mixer, has not been run.
- The sign-off corners pair slow devices with cold, low supply and high-resistance passives, and
  fast devices with the opposite. Eleven crossings of these are outside CI. Their last runs, on
  commit e80cb50 with the core extracted, are in the note "Crossed corners". Besides the noise
  above, the OTA's DC gain in place reads 74.5 dB against 75 with fast devices at 1.08 V and 85 C.
- The model's distortion is that of its output limiters, not fitted to the transistors: at code 12
  and 30 mV it reads 0.30% at tt against the transistors' 0.022%, so the model's THD does not
  predict the transistors'.

Using the IP
------------

``make netlists`` writes ``build/xschem/duiker_ip.spice``, which holds the leaf cells from their
schematics and the levels above them from ``spice/``, with the top cell::

    .subckt duiker vdd vss inp inn outp outn g3 g2 g1 g0

A deck includes it after the kit's model libraries (``cornerMOSlv.lib``, ``cornerRES.lib`` and
``cornerCAP.lib``). ``xschem/duiker.sym`` is the symbol, and ``xschem/duiker_example.sch`` places
it with the sensor, the coupling capacitors, the pins' capacitance, the gain code and the mixer
load. The build netlists the example but does not simulate it. The sign-off benches show how the
chip is brought to its operating point: every bench ramps the supply from zero once, writes the node
voltages at the end of that transient and starts its operating points from them as node sets
(``measure/twopass.py``). Without them, ngspice can fall back to a transient operating point that
ends inside the power-on reset pulse.

Curves
------

The curves were drawn by one run of ``make plots RUN=... MODEL_RUN=...`` (``tools/plots.py``) from
the run folders of the clean-clone CI run of commit 96425b1 and from ``make sweep`` and ``make
range`` in a fresh clone of commit e80cb50. Between the two commits only documents changed. Each
plot's footer names the commit and time of the run that made its data.

.. figure:: plots/gain.png

   Gain against frequency at every code, tt. Transistors with fbarray, lna_ota and lna_cmfb
   extracted, gain bench of the clean-clone CI run of commit 96425b1.

.. figure:: plots/sweep.png

   Gain of the behavioural model at codes 0 and 15 at the three corners, from 100 Hz to 100 MHz.
   Model, fitted at each corner by ``make sweep`` in a fresh clone of commit e80cb50 (2026-12-21
   21:38 UTC). Its DC paths are single poles, so it does not show the transistors' peaking below
   the band.

.. figure:: plots/noise.png

   Input-referred noise density at code 15 at the three corners. Transistors with the core
   extracted, .noise of the model bench in the clean-clone CI run of commit 96425b1, referred to
   the source through the same bench's AC gain.

.. figure:: plots/thd.png

   THD at code 12 against the input amplitude. The line is the model at tt with its own noise added
   (``make range`` in a fresh clone of commit e80cb50, 2026-12-21 21:39 UTC), so below 10 mV the
   harmonic bins hold noise. The squares are the transistors at 30 mV and 1.08 V with the core
   extracted (thd bench, clean-clone CI run of commit 96425b1).

.. figure:: plots/powerup.png

   Supply, reference (voltage across the constant-Gm resistor) and differential output during
   power-up with a 1 us supply ramp at code 12 and 1 mV at 300 kHz. Transistors with the core
   extracted, startup bench of the clean-clone CI run of commit 96425b1.

Schematics
----------

Each sheet was exported by xschem from ``xschem/`` by ``make plots`` on 2026-12-21 between 20:33
and 22:15 UTC, from the sheets as they are in commit 96425b1. They are schematics, the source of the
netlists that the benches simulate for the cells that are not drawn and that LVS compares with the
drawn ones.

.. figure:: schematics/duiker_example.png

   The IP in its receiver: sensor, coupling capacitors, pin capacitance, gain code and mixer load.

.. figure:: schematics/bias.png

   bias: constant-Gm reference, start-up, current mirrors to the blocks, common-mode references,
   pseudo-resistor controls with the follower-current clamp, and power-on reset.

.. figure:: schematics/lna_ota.png

   lna_ota: the current-reused folded-cascode OTA with its replica branch.

.. figure:: schematics/lna_cmfb.png

   lna_cmfb: the LNA's passive-sense common-mode feedback.

.. figure:: schematics/fbarray.png

   fbarray: code inverters, switches and the feedback and input units of one leg.

.. figure:: schematics/lshift.png

   lshift: the follower one V_GS below the LNA output that carries the summing-node level and the
   parked units.

.. figure:: schematics/pseudores.png

   pseudores: the MOS pseudo-resistor with its gate follower.

.. figure:: schematics/buf_amp.png

   buf_amp: the buffer's two-stage Miller amplifier.

.. figure:: schematics/buf_cmfb.png

   buf_cmfb: the buffer's common-mode feedback.

Layout
------

The drawn core is one Magic script, ``layout/core.tcl``, drawn by ``make layout`` and pictured by
``make pictures`` (part of ``make plots``) on 2026-12-21 at 22:14 UTC, from the layout script as it
is in commit 96425b1. The pictures show the drawn layout, which the extracted rows simulate.

.. figure:: fbarray.png

   fbarray, 31598 um2.

.. figure:: lna_ota.png

   lna_ota, 9087 um2.

.. figure:: lna_cmfb.png

   lna_cmfb, 2580 um2.
