Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked concrete cases
through it. The first review found DR-1 to DR-8, and a second review of the plan added the three
cases R2-1 to R2-3. Each row gives the failing case, its severity, the fix or the reason for none, the
test or run that covers it, and that run's result. Results come from the sign-off run named in the
README (schematic netlists, ``signoff run signoff/duiker.toml`` of 2026-12-20, the clean-clone CI run named there).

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
     - 3.7 mV at tt, 17.5 mV at fast_hot; slow_cold not measured, listed in signoff/pending
   * - DR-2
     - From zero supply the AC-coupled nodes come up only through the pseudo-resistors, over 10 ms at
       tt and seconds at slow_cold.
     - high
     - A power-on reset from bias shorts every pseudo-resistor for about 10 us after the reference
       settles. DC benches start from node sets and reject a transient fallback.
     - startup bench, both ramps at every corner, rows startup and ready; every post script refuses a
       transient fallback
     - start 0.51 us and ready 40 us at tt; slow_cold refused (gain offset), listed in signoff/pending
   * - DR-3
     - A voltage-mode mixer load clips at 0.38 V at slow_cold, while THD at the outputs still passes.
     - high
     - The bench load is the current-mode mixer: 50 kOhm rppd into 5u/0.13u switches, baseband held
       by 2 kOhm and 20 pF.
     - thd bench prints bb_thd_pct beside thd_pct; chain bench runs the LO at 300 kHz with a 10 mV echo
     - the 30 mV chain run is not built; listed in signoff/pending
   * - DR-4
     - The cap_cmim corner, the loop error and coupling into the summing node take the top code out of
       the 0.5 dB window.
     - high
     - C_in of about 90 units, gain-boosted OTA, array plates on the output side.
     - ota_open bench, rows ota_dc_gain and ota_gbw; gain bench err_db at every corner; extracted core
       not built
     - OTA 76.8 to 82.2 dB and 133 to 142 MHz over the corners; gain error 0.02 dB at tt and 0.09 dB at
       fast_hot; slow_cold not measured, listed in signoff/pending
   * - DR-5
     - rhigh in the reference drops gm to 0.69 at slow_cold and the bandwidth under 2 MHz.
     - high
     - The reference uses rppd.
     - gain bench bw_mhz at every corner
     - 5.4 MHz at tt, 6.4 MHz at fast_hot; slow_cold not measured, listed in signoff/pending
   * - DR-6
     - A CMFB pair in weak inversion is linear to 52 mV while each output swings 164 mV.
     - high
     - Both CMFBs sense passively through rhigh resistors bypassed by cap_cmim.
     - thd bench prints cm_excursion_mv, also on the 20 slow_cold samples; stability bench CM loops
     - the stability bench does not force 0.16 V of differential DC; listed in signoff/pending
   * - DR-7
     - At power-up the buffer can rest with its first stage off and its outputs high.
     - high
     - The power-on reset shorts each buffer input to its output, and buf_cmfb can pull the outputs down.
     - startup bench prints buffer_cm_100us; the buffer's DC run from a 0.8 V node set was run on the
       block alone while it was designed
     - buffer_cm_100us is printed by the startup bench; the chain-level 0.8 V node-set run is listed in
       signoff/pending
   * - DR-8
     - The buffer loop is least stable at code 15, the LNA loop at code 0; the power table was short.
     - low
     - The stability bench sweeps every code for all four loops; budgets were corrected in the plan.
     - stability bench, LOOP_pm_deg and LOOP_worst_code for all four loops
     - LNA CM 52 deg at tt and 39 deg at fast_hot (listed); the other loops 64 deg or more at tt and
       fast_hot; slow_cold not measured
   * - R2-1
     - A single-gate pseudo-resistor across the buffer's feedback capacitor rectifies the 164 mV swing,
       about 5% THD at slow_cold.
     - high
     - Each DC path is a T network: the first pseudo-resistor takes the swing into a filtered node, so
       the one on the amplifier input sees almost none. The midpoint-following gate of the review's
       suggestion was not built.
     - thd bench at every corner and on the 20 slow_cold samples
     - THD at slow_cold is over 1%; listed in signoff/pending
   * - R2-2
     - The benches left out the pin capacitance between C_DUP and C_in; 1 pF costs 0.72 dB at every code.
     - high
     - Every bench has 1 pF of pad, ESD and clamp-diode capacitance per pin, and C_in is enlarged for
       its nominal value. The reference ratio is unchanged.
     - gain bench, err_db at every corner and sample
     - gain error 0.02 dB at tt and 0.09 dB at fast_hot with the 1 pF in place
   * - R2-3
     - No planned run holds the rows to the extracted core, so coupling in the drawn array could pass
       unseen.
     - high
     - An analog configuration that runs the chain benches with the extracted lna_ota, lna_cmfb and
       fbarray goes in with the layout.
     - not built
     - listed in signoff/pending under the drawn core

duiker-amp has no logic, so the specification's logic rows, logic bench, slack and logic fault do not
apply.
