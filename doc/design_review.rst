Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked concrete cases
through it. The first review found DR-1 to DR-8, and a second review of the plan added the three
cases R2-1 to R2-3. Each row gives the failing case, its severity, the fix or the reason for none, the
test or run that covers it, and that run's result. The first chain was
reviewed again from its simulated figures, which added R3-1 to R3-9. The drawn core's clean-clone
sign-off and its rendered schematics added R4-1 to R4-3, and a reading of the work that followed
added R4-4 to R4-9. A result without its own run
comes from the corner runs of commit e666f1b of 2026-12-20 (``signoff sim`` one bench at a time,
feedback array extracted, the other cells from their schematics); the README gives the figures of
the latest CI run, with the whole core extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 26 16 16

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - DR-1
     - A cold pseudo-resistor conducts about 1e-16 S, less than the default gmin of 1e-12 S, so leakage
       would starve the NMOS tail and the simulation would hide it.
     - high
     - Every pseudo-resistor is two NMOS with a gate set by a replica in bias for its DC level: about
       0.16 GOhm on the LNA summing path, 0.2 GOhm in the buffer and 1 GOhm on the NMOS gates. vbn is a
       named net from a replica.
     - gain bench, DC check at the default gmin and at 1e-15, row pseudo_node_error, with tail_n_mv and
       tail_p_mv printed
     - 2.7 mV at slow_cold; 25.0 mV at tt and 151.6 mV at fast_hot at code 0, listed in
       signoff/pending
   * - DR-2
     - From zero supply the AC-coupled nodes come up only through the pseudo-resistors, over 10 ms at
       tt and seconds at slow_cold.
     - high
     - A power-on reset from bias shorts every pseudo-resistor for about 10 us after the reference
       settles. DC benches start from node sets and reject a transient fallback.
     - startup bench, both ramps at every corner, rows startup and ready; every post script refuses a
       transient fallback
     - start 0.58, 7.1 and 0 us at tt, slow_cold and fast_hot; ready 12.4, 25.8 and 9.1 us
   * - DR-3
     - A voltage-mode mixer load clips at 0.38 V at slow_cold, while THD at the outputs still passes.
     - high
     - The bench load is the current-mode mixer: 50 kOhm rppd into 5u/0.13u switches, baseband held
       by 2 kOhm and 20 pF.
     - thd bench prints bb_thd_pct beside thd_pct; chain bench runs the LO at 300 kHz with 10 and
       30 mV echoes
     - baseband THD 0.026 to 0.13%; chain error 0.015 to 0.125 dB at 30 mV over the three corners
   * - DR-4
     - The cap_cmim corner, the loop error and coupling into the summing node take the top code out of
       the 0.5 dB window.
     - high
     - C_in of about 90 units, gain-boosted OTA, array plates on the output side.
     - ota_open bench, rows ota_dc_gain and ota_gbw; gain bench err_db at every corner; extracted core
       not built
     - OTA 83.8 to 85.3 dB and 95 to 105 MHz; gain error 0.03, 0.14 and 0.05 dB at tt, slow_cold and
       fast_hot with the array extracted; 0.44 fF from output and parked plates into the summing node
   * - DR-5
     - rhigh in the reference drops gm to 0.69 at slow_cold and the bandwidth under 2 MHz.
     - high
     - The reference uses rppd.
     - gain bench bw_mhz at every corner
     - 8.5, 6.8 and 10.3 MHz at tt, slow_cold and fast_hot
   * - DR-6
     - A CMFB pair in weak inversion is linear to 52 mV while each output swings 164 mV.
     - high
     - Both CMFBs sense passively through rhigh resistors bypassed by cap_cmim.
     - thd bench prints cm_excursion_mv, also on the 20 slow_cold samples; stability bench CM loops
     - CM loops measured with 0.16 V of differential DC on the outputs: LNA CM 54.8 deg or more,
       buffer CM 62.6 deg or more; cm_excursion_mv 0.5 to 2.3 mV at code 12
   * - DR-7
     - At power-up the buffer can rest with its first stage off and its outputs high.
     - high
     - The power-on reset holds each buffer input and T-network middle node at vcmb and shorts the
       outputs together, so a slow supply ramp cannot leave the inputs high. Shorting each input to
       its output held them high on the 1 ms ramp at slow_cold (doc/failures.rst).
     - startup bench prints buffer_cm_100us; the buffer's DC run from a 0.8 V node set was run on the
       block alone while it was designed
     - buffer_cm_100us 0.37 to 0.46 V at the three corners; buffer_start (20 ms hold from 0.8 V on
       the buffer with backward Euler, then Newton) settles 3.7, 2.3 and 0.4 mV from vcmb at tt,
       slow_cold and fast_hot (commit 5089c05), after the CMFB load ratio was set so that its pair
       balances at vcmb
   * - DR-8
     - The buffer loop is least stable at code 15, the LNA loop at code 0; the power table was short.
     - low
     - The stability bench sweeps every code for all four loops; budgets were corrected in the plan.
     - stability bench, LOOP_pm_deg and LOOP_worst_code for all four loops
     - every loop 54.8 deg or more at every code and corner; LNA CM worst at code 15, buffer DM at
       code 15
   * - R2-1
     - A single-gate pseudo-resistor across the buffer's feedback capacitor rectifies the 164 mV swing,
       about 5% THD at slow_cold.
     - high
     - Each DC path is a T network whose pseudo-resistor gates follow their own midpoint through a
       PMOS follower at about 1.5 nA.
     - thd bench at every corner and on the 20 slow_cold samples
     - THD 0.027, 0.056 and 0.129% at 1.08 V; the DC paths' share 0.0002% at slow_cold
   * - R2-2
     - The benches left out the pin capacitance between C_DUP and C_in; 1 pF costs 0.72 dB at every code.
     - high
     - Every bench has 1 pF of pad, ESD and clamp-diode capacitance per pin, and C_in is enlarged for
       its nominal value. The reference ratio is unchanged.
     - gain bench, err_db at every corner and sample
     - gain at code 0 of 11.14 to 11.30 dB with the 1 pF in place
   * - R2-3
     - No planned run holds the rows to the extracted core, so coupling in the drawn array could pass
       unseen.
     - high
     - An analog configuration that runs the chain benches with the extracted lna_ota, lna_cmfb and
       fbarray goes in with the layout.
     - signoff/core.toml (kind analog): DRC, LVS and the coupling row; the locked rows with fbarray
       extracted
     - core SIGNOFF PASS; the locked rows run with fbarray, lna_ota and lna_cmfb extracted, noise
       24.90 nV/rtHz at fast_hot (commit dc4847a)
   * - R3-1
     - At slow_cold Newton failed from code 1 on and the transient fallback ended inside the reset, so
       most rows had no figure; node sets chosen by supply gave slow_cold's state to other corners.
     - high
     - Every bench powers the chip up, records each code's state, holds each code 20 ms from there
       (the NMOS pair gates settle with about 4 ms) and solves each DC point by Newton (5000
       iterations) from the held state, with the fallback refused.
     - every row at every corner; gain bench node_error_mv
     - every locked row has a figure at the three corners, and all 20 slow_cold samples of the gain
       and thd benches solve
   * - R3-2
     - The LNA output at code 12 and 30 mV reached the folding node at slow_cold, THD 3.56%.
     - high
     - The buffer takes a gain of 2 and C_f doubles; vcml sits at the window's centre from a replica.
     - thd bench: thd_pct, lna_thd_pct, lna_headroom_mv
     - THD 0.056% at slow_cold (LNA 0.004%), headroom 51.6 mV
   * - R3-3
     - The CMFB had to steer 73% of its current at 1.08 V and left the output CM 118 mV low.
     - high
     - A replica of the output branch sets the fixed load, the CMFB only trims, and its tails follow
       the replica.
     - thd bench cm_error_mv; stability bench CM margins
     - before the replica groups -18.3 mV at slow_cold, -2.1 at tt and 7.9 at fast_hot (1.08 V);
       with them (CI run of commit 37947ec) -5 mV at slow_cold but 48 mV at tt and 95 mV at
       fast_hot, listed; all 20 slow_cold samples keep the CMFB in range
   * - R3-4
     - The gain at 1.08 V read 1.2 dB above the ratio at code 15 through the T network's lagging current.
     - high
     - R3-3's CM loop and midpoint-following pseudo-resistor gates.
     - gain bench excess_NN_db and loop_NN_mag, loop_NN_deg at 300 kHz
     - excess -0.14 to +0.05 dB over the codes and corners
   * - R3-5
     - LNA CM margin of 39 deg at fast_hot with the lshift pole inside the loop.
     - high
     - The CMFB senses the outputs through its own followers, away from the parked units. The
       control diode and trim devices are 1 um long, so the cmc pole sits well above the crossover.
     - stability bench with 0.16 V of differential DC
     - 75.4 deg at fast_hot with the extracted core (commit c7089c1); see the README for the CI run
   * - R3-6
     - The stability bench passed the 30-minute time-out and CI took 37 minutes.
     - medium
     - The locked figures name one bench, stability, so it stays one bench. It took 10.5 minutes at
       fast_hot in a signoff sim run of commit 5a1fb9e made beside other runs.
     - CI prints the wall time of make test
     - 3155 s of make test in the CI run of commit 37947ec (spec 2064 s, planted fault 1065 s), over
       the 30 minutes; followed up in R4-1
   * - R3-7
     - 98 uW at tt with the buffer output stage at 36 uW for a 3.3 uA peak load.
     - medium
     - Output sources from 9 to 6.6 uA a side; 4.8 uA clipped at slow_cold, so 5.9 uW came back, not 10.
     - chain bench power_uw
     - 97.2 uW at tt
   * - R3-8
     - C_in as one large plate matches the units only through the perimeter term.
     - low
     - C_in is 91 units inside the drawn array; the two units above 89 make up for the extracted
       bottom-plate capacitance on the input.
     - gain bench gain_bottom; extracted array
     - 11.14 to 11.30 dB at code 0
   * - R3-9
     - After the gain split the OTA noise alone gave 25.2 nV/rtHz at fast_hot.
     - high
     - More NMOS tail current, twice the buffer pair's gm, larger coupling capacitors, quieter
       pseudo-resistor followers.
     - noise bench with its five largest contributors
     - 24.98 nV/rtHz at fast_hot, the PMOS pair 21.6% a side
   * - R4-1
     - Clean clone of commit 5ae9968 on 8 cores: the gain and stability runs at fast_hot passed the
       sign-off's 30-minute time-out (the hold of 16 codes took 24 minutes there), ten rows had no
       fast_hot figure, the planted buffer fault could not be judged, and make test ended SIGNOFF FAIL
       after 5707 s.
     - high
     - The power-up runs once per run at steps of 200 ns, with 20 ns windows around a stop; each code
       is held from it with free steps and its own pins, with no reset; the deck's operating points
       solve from the held states, with no DC pass; the stability modes set their offsets by alter;
       the buffer fault is aimed at function_typical (chain, tt alone). Every code, corner, sample,
       row, the gmin=1e-15 check and the refused fallback stay.
     - the clean-clone CI run, which prints wall and CPU time; tools/compare_dc.py against the old
       path's DC points
     - clean-clone CI run of commit 1c3b3ba on 8 cores: make test 1090 s and 108 CPU-minutes (spec
       check 859 s, planted buffer fault 188 s), every locked row but the model's met at every corner
       and on the 20 samples; the DC points of all 64 run folders within 0.083 mV of the old path's
   * - R4-2
     - Every leaf schematic but fbarray was a grid of lone devices with net labels and no wires
       (lna_ota: 39 devices, 0 wires), so the topology could not be read from the sheet, and the
       datasheet had no schematic to show.
     - medium
     - Each leaf redrawn as a circuit with wires, its netlist unchanged device for device.
     - ``make compare-schematics BASE=7de3de6``: sorted device lines (name, model, sizes) equal and
       netgen, schematic against schematic; LVS of the drawn cells (``signoff run signoff/core.toml``)
     - run on commit e27087b, 2026-12-21 10:41 UTC: all eight leaves match uniquely with no property
       errors, device lines equal; wires 0 to 278 in bias, 0 to 165 in lna_ota, 38 to 170 in
       fbarray, 0 to 178 in buf_amp; LVS of fbarray (151 devices), lna_ota (39) and lna_cmfb (20)
       matched in the same tree
   * - R4-3
     - Noise at fast_hot reads 24.90 nV/rtHz against 25, a margin of 0.4%. Extracting the OTA once
       moved it by 0.23 nV/rtHz, so a small layout change can fail the row.
     - medium
     - None yet. More margin from the OTA's input pair and the buffer's share is work for after the
       specification is built. The datasheet lists the margin.
     - noise bench at fast_hot with its five largest contributors
     - 24.90 nV/rtHz at fast_hot (clean-clone CI run of commit 9feaf0e)
   * - R4-4
     - The power-up pass alone, with every step capped at 20 ns, cost 4.5 minutes for 16 codes and 2.3
       for one, about 220 CPU-minutes over the sign-off's runs before any hold, DC solve or deck.
     - high
     - One power-up per run, at 200 ns, with windows of 20 ns steps only around the stops that the
       solver meets (most slow_cold samples stop once near 40 us); the startup bench runs each ramp
       through the same steps.
     - each pass prints its time into the run's command.log
     - same run: power-up 12 to 25 s in 28 runs and 42 to 99 s in the 33 runs that stopped once or
       twice; the longest runs 2.5 minutes for gain, 3.3 for stability and 3.5 for startup; the chain's
       runs (2.6 minutes) and one thd sample (2.15) over the 2 minutes of a one-code run. After the
       chain's records were cut to 20 us and the windows run 20 us past a stop, the clean-clone CI run
       of commit 9feaf0e kept every run in its budget: the longest 2.5 minutes for gain, 3.25 for
       stability, 2.2 for the model, 3.4 for startup, 1.9 for thd and 1.4 for the chain
   * - R4-5
     - The model bench compares 16 codes with the transistors and shares no result, so it would repeat
       the gain bench's costliest path and add block runs, about 10 to 12 minutes a run.
     - high
     - The model bench holds each code from one power-up, takes one 300 kHz AC point a code and the
       sweep, loops and noise at code 15 from the same DC point, then runs the network deck (fbarray
       alone) and the model. Its fault is aimed at a row at tt alone.
     - each pass prints its time into the run's command.log
     - clean-clone CI run of commit 9feaf0e: model runs of 1.6 to 2.2 minutes at the three corners,
       5.6 minutes in all, and the fault's rerun within the faults check's 102 s
   * - R4-6
     - C_in is 91 units to make up for the pin and the extracted bottom plate, so a model that counts
       units reads about 0.21 dB high at every code before its loop.
     - medium
     - The model's C_in, bottom plate, C_f and summing-node shunt come from an AC run of the extracted
       fbarray with the sensor network and pin capacitance, so its gain error comes from its loops.
     - model.gain_match_db at every corner
     - 0.005, 0.009 and 0.005 dB at tt, slow_cold and fast_hot (clean-clone CI run of commit 9feaf0e)
   * - R4-7
     - The transistors sit 0.03 to 0.14 dB from the ratio, so a model that is the ratio alone meets
       model_gain, and a model fitted again follows any fault.
     - high
     - Own rows on the upper -3 dB frequency at code 15 (10%) and the input noise at 300 kHz (1 dB). The
       circuit fault halves the bias mirror that feeds lna_ota (bias runs from its schematic) and is
       caught by an own row on the OTA's unity-gain frequency in place, which the model is fitted from.
     - bw_match_pct, noise_match_db, model_ota_gbw and the fault bias_ota_mirror_half
     - clean-clone CI run of commit 9feaf0e: bw_match_pct 2.6, 0.8 and 6.9%; noise_match_db 0.008,
       0.005 and 0.031 dB; the OTA's crossing 99.2 MHz at tt, and 55.4 MHz with the fault, which was
       caught
   * - R4-8
     - Redrawing a schematic with labels only on ports lets xschem rename internal nets (net1, net2),
       which breaks the benches' probes (``v(xdut.xbias.rs)``), the extracted-device mapping of the
       thd bench and any comparison of netlists by text.
     - medium
     - Labels stay on every net that a bench, a test, the layout script or the mapping names, listed
       per cell in the design failures; device names are kept; the circuits are compared by netgen,
       schematic against schematic.
     - ``make compare-schematics BASE=7de3de6``; LVS of the drawn cells; the whole sign-off
     - same run as R4-2; clean-clone CI run of commit 2b9905a (2026-12-21 10:51 to 11:12 UTC): SIGNOFF
       PASS for duiker (27 of 27 rows, both faults caught) and core (LVS of the three drawn cells), so
       the probes and the thd bench's mapping found their nets. The corner figures are the 9feaf0e
       run's to three or more significant digits, and the mismatch samples and one ready time moved
       (design failures, Schematics)
   * - R4-9
     - At ff, 1.32 V, -40 C the pseudo-resistors conduct five times more and noise reads 27.5
       nV/rtHz, with no noise run there.
     - high
     - Clamp on the followers' current
     - make crossed, noise and clamp
     - 18.4 to 22.9 nV/rtHz when cold (e80cb50)

duiker-amp has no logic, so the specification's logic rows, logic bench, slack and logic fault do not
apply.
