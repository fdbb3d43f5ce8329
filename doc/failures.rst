Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in.

Bias and pseudo-resistors
-------------------------

- **Reference in strong inversion.** The first core used NMOS of W/L 0.25 and gave 2.16 uA. The
  core devices are now 10u/2u (W/L 5, K = 8, rppd of 0.5u x 150u), which puts them in weak inversion
  at 0.98 uA.
- **Pseudo-resistor replica failed when hot.** At fast_hot the pseudo-resistor needs its gate about
  60 mV below its terminals, which a diode-connected replica cannot give. The replica drain is now
  separate, and a follower with a 30-unit diode adds a PTAT shift so that vctl can sit under its level.
- **vbn tail room spread.** A diode gave 0.08 to 0.27 V of NMOS tail room over the corners and an rppd
  drop 0.13 to 0.23 V. An rhigh resistor carrying the rppd-set reference current holds 0.18 to 0.20 V.
- **Weak-inversion mirror off by 2.2 times at fast_hot.** The 50 nA mirror diode sat at 43 mV of V_DS.
  Narrow, long devices (0.5u/8u) keep it saturated.
- **Start-up pull-up drew 288 nA.** Its gate now goes to vcml, which brings it to 2 to 40 nA.
- **Power-on reset fell at 0.34 V on the 1 ms ramp.** The timing capacitor charged as soon as the
  reference ran. A supply-level detector now holds it empty until vdd passes about 0.8 to 1 V.
- **Summing node ran away from its level.** With each pseudo-resistor at 1 GOhm, 4 pA of PMOS gate
  current lifted the LNA summing node by 112 mV at tt. The rise turns the summing-side pseudo-resistor
  further off, so the error grows on itself. The replicas now set about 0.16 GOhm on the summing
  path and 0.2 GOhm elsewhere, and the PMOS input pair shrank from 40u/0.5u to 20u/0.35u.
- **Summing node 152 mV above lsp at fast_hot.** With the midpoint-following gates the node error
  was still 25.0 mV at tt and 151.6 mV at fast_hot, worst at code 0. Ammeters on every branch of the
  summing node at code 0, fast_hot, gmin 1e-15, showed 165 pA into the T network: 141 pA from the
  array, nearly all of it gate current of the four select switches (15 um of thin oxide with vdd on
  the gate), and 25 pA from the PMOS input pair. A pseudo-resistor saturates near its own bias
  current, so the drop grew faster than the current. The select and park switches are now 0.3, 0.3,
  0.3 and 0.6 um wide, and R1 of each T network is four
  pseudo-resistors in parallel, since XCDP shunts R1's noise away from the summing node. The small
  switches draw single contacts with their vias outside the diffusion, and sit 2 um lower to keep
  the substrate tie within reach.

  +---------------------------+---------+-----------+----------+
  | node error, mV            | tt      | slow_cold | fast_hot |
  +===========================+=========+===========+==========+
  | before                    | 25.0    | 2.7       | 151.6    |
  +---------------------------+---------+-----------+----------+
  | after                     | 3.6     | 1.4       | 16.1     |
  +---------------------------+---------+-----------+----------+

  The figures after the change are from `signoff sim signoff/duiker.toml gain --samples 0` at each
  corner on commit cf7f2f2. Those before are from the same bench on commit 4284bd4 at tt and
  fast_hot, and from the corner runs in the README at slow_cold. Noise at fast_hot on cf7f2f2 reads
  24.91 nV/rtHz against 24.98 before, and gain error, bandwidth and low corner stayed met. The
  switches' resistance costs the LNA's differential loop some margin, worst at code 3: 68.2, 70.8
  and 64.2 degrees at tt, slow_cold and fast_hot (stability bench on cf7f2f2), against 71.6, 75.6
  and 67.0 in the README's corner runs.
- **Noise over 25 nV/rtHz with fast devices when cold.** The noise bench ran only at the locked
  corners. At ff, 1.32 V and -40 C it read 27.5 nV/rtHz with best-case passives and 28.8 with
  typical ones. The PMOS follower's source-gate drop grows faster on cooling than the NMOS channel's
  threshold, so with fast devices when cold a pseudo-resistor channel conducts about five times more
  at the same follower current (lower -3 dB corner 12.9 kHz at fast_cold_high, gain error 0.53 dB).
  The LNA's summing-node pseudo-resistors then made 28% of the output noise power at 300 kHz, the
  NMOS-gate ones 26% and the buffer's 10%, with the followers' own noise, coupled through the gates,
  as large as the channels'. A quarter of the follower current everywhere (pseudores M4 four times
  longer) brought fast_cold_high to 19.7 nV/rtHz but the node error at fast_hot from 11.6 to 61 mV,
  since a pseudo-resistor's current saturates near its channel current and the hot leakage is close
  to it. The fix is a clamp in bias: a replica pseudo-resistor at the summing-path followers' current
  density is held to a fixed channel current, and above it thieves take current from the three group
  diodes. It acts only where the channels are strong, so fast_hot and slow_cold keep their bias. Its
  loop capacitor was first 1 pF, and its step then overshot by 25% at fast_cold_low. It is now
  2.3 pF.

  The crossing ff, 1.08 V, 85 C with best-case passives read 25.38 nV/rtHz before the clamp and
  25.37 with it, with the summing-path pseudo-resistors 8% of the noise power. Two more attempts at
  it:

  - The summing-path group at half current (twenty units in its diode) gave 24.65, but the summing
    node's error at code 0 at fast_hot rose to 22.1 mV, over its 20 mV.
  - Fifteen units gave 24.83 and 16.2 mV, but the stability bench then lost its operating point at
    ss, 1.32 V, 85 C with worst-case passives. The common-mode probe's 0.16 V split failed Newton,
    gmin and source stepping and the transient fallback at code 8, alone or in the whole deck, and
    the same deck without the clamp failed in the same places. With ten units it gave 70.4 and 83.8
    degrees there.

  So that crossing stays in signoff/pending with 25.37. The figures are from ``signoff sim
  benches/crossed.toml BENCH --corner CORNER --samples 0``, on commit 28f4374 before the change and
  on e80cb50 after it (doc/crossed_corners.rst). The fifteen-unit attempt ran on ebca13e, and the
  twenty-unit one on that design's netlist with the group diode edited:

  +---------------------------------------+--------+-------+
  | noise at code 15, nV/rtHz             | before | after |
  +=======================================+========+=======+
  | fast_cold_high (ff, 1.32 V, -40 C)    | 27.55  | 19.40 |
  +---------------------------------------+--------+-------+
  | fast_cold_high_typical                | 28.76  | 22.94 |
  +---------------------------------------+--------+-------+
  | fast_cold_low (1.08 V)                | 26.26  | 18.80 |
  +---------------------------------------+--------+-------+
  | fast_cold_passives (1.2 V)            | 26.25  | 18.65 |
  +---------------------------------------+--------+-------+
  | fast_room_high (1.32 V, 27 C)         | 25.21  | 22.00 |
  +---------------------------------------+--------+-------+
  | fast_hot_low (ff, 1.08 V, 85 C)       | 25.38  | 25.37 |
  +---------------------------------------+--------+-------+
  | tt                                    | 21.86  | 21.87 |
  +---------------------------------------+--------+-------+
  | slow_cold                             | 19.02  | 19.02 |
  +---------------------------------------+--------+-------+
  | fast_hot                              | 24.90  | 24.89 |
  +---------------------------------------+--------+-------+

  Fast and hot with typical passives the noise stays over the limit as well (27.40 at 1.08 V and
  26.67 at 1.32 V, against 27.37 and 26.64 before). The OTA makes 83% of it there, because the
  reference current that sets the OTA's falls with the typical resistors. Both are listed in
  signoff/pending.

LNA
---

- **Mirror ratio 50% high.** A 2u single-finger diode against an eight-finger 68u tail gave 52 uA
  instead of 34 uA. Every mirror now uses one unit device with m.
- **DC gain stuck near 55 dB.** These NMOS devices have an Early voltage of 1 to 4 V at low V_DS even
  at long L, so the folding cascode added little. A one-transistor gain boost on each NMOS cascode and
  a cascoded PMOS load raised the in-place DC gain to 75 to 80 dB at tt and slow_cold.
- **Common-mode loop out of range.** The NMOS mirror feeding the PMOS reference ran 25% high from
  DIBL, so the fixed loads alone exceeded the NMOS tail and the CMFB saturated. The fixed load share
  was cut so that the controlled share covers the spread.
- **Low-frequency peaking of 4 dB.** The T-network capacitor of 0.6 pF against a 78 fF C_f gave a pole
  pair with Q of 1.2. It is now 0.1 pF, Q 0.5.
- **LNA common-mode phase margin of 29 degrees at code 15.** The parked units load the lshift output,
  which adds a pole inside the common-mode loop. The CMFB tail and its control mirror were halved,
  which lowers the loop's crossing below that pole. A 200 kOhm degeneration between split tails then
  gave 52 to 80 degrees at tt and 39 at fast_hot.
- **THD rose from 0.67% to 3.56% at slow_cold with the degenerated CMFB.** A proportional CMFB leaves
  the mirror mismatch divided by its transconductance as a static error, and the degeneration cut
  that transconductance, so the output common mode fell 100 mV under vcml at slow_cold and the
  folding cascode ran out of room. A cascode on the PMOS reference mirror, to remove the mismatch at
  its source, left the outputs high at every corner in its first try and was taken out. Open, listed
  in signoff/pending.

- **Replica fixed load 19% low.** Sub-micron replica devices do not scale by width, so the 1/18
  replica of the output branch set the fixed load low. The loads and tails are now built from equal
  1u and 2u fingers.
- **Output CM 47 to 65 mV high at fast_hot with the replica load.** The replica's pair and tail did
  not see the main pair's drain voltages, and the CMFB mirror copied poorly across 0.8 V of drain
  difference. The replica now copies the whole branch with its pair on the pair's own gates, the
  sense mirror is long, and the CMFB tails come from the replica load's gate.
- **CM margin fell to 29 degrees at fast_hot, code 15.** Large sense and control mirrors put their
  poles near the CM crossover. Smaller mirrors and about 65 kOhm of degeneration give 58 degrees.
- **vcml from followers inside the OTA was off by half a V_GS.** The window replica moved into bias:
  a booster-replica diode for the bottom of the window, an rppd drop from vdd for the top, and an
  rhigh divider between them.
- **A servo on the pseudo-resistor gates hunted at slow_cold.** It saturated at fast_hot, where the
  devices need negative gate drive. Each pseudo-resistor now has its own PMOS follower from its
  midpoint, biased at about 1.5 nA.
- **Follower currents ten times high.** The copy from bias was about 50 nA rather than 5 nA, which
  brought each pseudo-resistor to about 36 MOhm. The follower mirrors now use ten-unit diodes.
- **Noise at fast_hot of 33 to 40 nV/rtHz.** The NMOS pair ran in triode, so the booster's noise
  reached the output, and follower noise coupled through the gates. A narrower booster, a 5 x 5 um
  capacitor from each follower gate to its midpoint, less follower current on the NMOS gate group
  and larger coupling capacitors brought it to 24.8 (schematic array).
- **Power-on reset never released at slow_cold.** The level detector's gate had moved to a node
  0.44 V up. It now takes the tail replica's voltage.
- **NMOS gate reset switches too weak when cold.** The 0.3 um switches could not hold gnp at vbn
  during the reset, and the DC solve then failed from the power-up state. They are now 2 um wide.
- **Power-up transient stopped at the reset edge.** At slow_cold ngspice stopped with a step of
  6e-20 s at 41 us, at the falling edge of por from its 0.13 um driver, and the gain, startup and
  every command bench failed there. The driver is now 2 um long, the edge takes about 10 ns, and the
  power-up runs through.
- **Common mode out of range under mismatch.** Once every sample solved, the LNA output common mode
  at slow_cold spread from 0.17 to 0.85 V over the 20 gain samples (`signoff sim
  signoff/duiker.toml gain --corner slow_cold --samples 20` on commit 764d82a), and in two to five
  samples of each run the lna_cmfb pair was fully steered and the gain or THD row failed. The
  replica current is the difference of its NMOS tail (one 2u/2u finger) and its PMOS tail (one
  finger carrying about two thirds as much), so a tail's mismatch reaches the fixed load about three
  times over. Operating points of the nominal deck with one threshold moved by one sigma put the
  fixed load's share of the branch at 0.73, moved by 0.110 for MRT, 0.031 for MRP, 0.023 for MRL
  and 0.018 for MTN (0.118 in all), while the trim reached from about 0.62 to 1.0. MRT and MRP are
  now three-by-three groups of the unit finger and MRL a two-by-two group, which by the same
  sensitivities brings the share's spread to about 0.05 at no extra current. The groups carry 11 to
  15% less than a single finger, because their fingers see less drain voltage, so the fixed load has
  17 fingers instead of 14, and the trim devices are wider. The same 20 samples then held the common
  mode at 0.615 to 0.721 V with the CMFB inside its range in every one (commit f0d44af).
- **CM margin lost to the wider trim.** The wider trim devices loaded the cmc node and brought its
  pole towards the 2.5 MHz crossover, and the LNA CM margin at fast_hot, code 15, fell to 46.8
  degrees against 54.8 before (stability bench at fast_hot, commit f0d44af). A longer degeneration
  bought too little (51.4 degrees at 35 um, code 15 alone). The control diode and the trim devices
  are now 1 um long at the same ratio (MC 1u/1u, MCLP and MCLM 3u/1u), which moves the cmc pole up
  about four times. On commit c7089c1 the margin is 62.9 degrees at fast_hot with the OTA and CMFB
  from schematic and 75.4 degrees with them extracted, and all 20 slow_cold gain samples meet their
  rows, 0.127 to 0.173 dB of error with the extracted core (`signoff sim signoff/duiker.toml gain
  --corner slow_cold --samples 20`).
- **LNA common mode high at tt and fast_hot.** After the replica groups, the CI run of commit
  37947ec put the LNA output common mode 48 mV above vcml at tt and 95 mV above it at fast_hot (thd
  bench cm_error_mv, -5 mV at slow_cold), with lna_headroom_mv at -14 and -94 mV. At fast_hot cmc
  sits 0.34 V below vdd, so the trim is at its low end and the fixed load alone carries more than
  the branch. The 17 load fingers were chosen at slow_cold, where the series groups of the replica
  carry 11 to 15% less than a single finger, and that shortfall is smaller at the faster corners.
  THD and every locked row still hold. The thd bench from schematic with 15, 16 and 17 load fingers
  (a scratch copy of commit bbd544c, not committed) put the error at -47/-5/+32, -26/+21/+63 and
  (17) +48/+95 mV at slow_cold/tt/fast_hot: each finger moves it about 27 mV, and the spread from
  slow_cold to fast_hot stays near 80 mV whatever the count. Before the groups that spread was 26 mV
  (-18 to +8 mV), so the groups of three fingers in series do not track the single 2 um fingers of
  the main tails over corners, and a finger count alone cannot centre the window. Open, listed in
  signoff/pending.
- **Extracted OTA over the noise limit.** With lna_ota and lna_cmfb extracted, noise at fast_hot
  read 25.14 nV/rtHz against 25 in the CI run of commit 8c388eb (24.91 from the schematics), so the
  locked rows went back to the schematics of those two cells. The redrawn OTA (shared diffusions,
  the replica groups and the short trim devices) reads 24.83 nV/rtHz extracted (`signoff sim
  signoff/duiker.toml noise --corner fast_hot` on commit c7089c1), and the locked rows run both
  cells extracted again.

Buffer
------

- **Positive feedback at first.** The input pair drains were crossed, so C2 closed a positive loop.
- **Loop gain stuck near 41 dB.** The input pair's C_gd, multiplied by the first-stage gain, loaded the
  summing node and cut the feedback factor to about 0.13. Grounded-gate PMOS cascodes on the pair and
  a narrower pair brought it to about 0.42.
- **Output CM errors of 50 mV and CM phase margin near 35 degrees.** Degeneration in series with the
  CMFB tail took its headroom at slow_cold, and long cmc mirror devices put a pole near 10 MHz on cmc.
  The tail was split with the resistor between the sources, and the mirror shortened to 0.5u/0.5u
  with a replica cascode.
- **THD rose to 0.69% when the output sources were cut to 7 uA for power.** The output device then
  swings over a wider share of its current. The 9 uA sources went back in, and the power was found
  in the LNA's bias branches and its CMFB tail.

- **Buffer pair in triode after the gain split.** With the pair at 30u/0.5u and 4.2 uA a side, its
  grounded-gate PMOS cascodes (2u/1u, body on vdd) needed a V_SG of about 0.66 V, which left the pair
  17 mV of V_DS at tt and a gm of 60 uS. The cascodes are now 16u/0.5u, and the pair keeps 0.12 to
  0.15 V at the three corners (buffer and bias alone, ideal drive, mixer load).
- **Buffer CMFB at the end of its range.** The first-stage load was all CMFB-controlled (five times
  the CMFB pair's output), and with the larger pair current it needed 0.96 of the 1 uA range. The
  output CM sat 110 mV under vcmb, the buffer's pseudo-resistors fell to 3 MOhm, and the gain at
  300 kHz rose 0.45 dB. A fixed 1.8 uA load per side now carries the rest, and the output CM sits
  within 2 to 5 mV of vcmb at the three corners.
- **Output stage clipped at 4.8 uA.** Giving back 10 uW from the output sources left 4.8 uA a side
  against the mixer's 3.3 uA peak, and at slow_cold the output device's current fell to 0.17 uA at the
  peak (THD 1.3 to 1.8% for the code-12 swing, buffer alone). 6.6 uA a side gives 0.07% there, so the
  stage gives back 5.9 uW, not 10.
- **DC path set to Q 0.5 gave 0.35% THD.** The T network's middle capacitor cut to C2 (0.125 pF) to
  remove the low-frequency peak let the output-side pseudo-resistor's harmonic current reach the
  summing node. 1 pF keeps it at 0.07% at slow_cold, and the peak of about 1.3 dB near 1 kHz stays.
- **Buffer held high after a slow power-up.** On the 1 ms supply ramp at slow_cold the chain gain
  stayed 45 to 50 dB under the ratio until the end of the 1.26 ms run, while the LNA alone was within
  0.2 dB. The power-on reset is asserted from about 0.4 V of supply, and until the buffer's PMOS pair
  can conduct, its outputs sit at vdd. The reset switches tied each input to the opposite output, so
  they lifted the inputs to 0.77 V. After the release at 0.86 V the pair stayed off and the inputs
  could come down only through the pseudo-resistors, which is the second state of DR-7. The inputs
  and the T-network middle nodes are now reset to vcmb, and a 1u/0.13u switch between the outputs
  stands in for the differential feedback during the reset. The LNA's summing nodes and NMOS gates
  also trail vcml and vbn by 35 to 80 mV after that release, but this costs only about 0.1 dB. The
  1 ms ramp is now within 0.22 dB from the first period after the release, and ready_us at slow_cold
  is 25.8 us, set by the 1 us ramp (startup bench, commit 8165cd5).
- **Output CM 44 to 49 mV above vcmb in the chain.** Operating-point prints of the buffer_start DC
  point at tt showed a 7.11 uA tail, so each first-stage node took 3.56 uA from the pair and 0.61
  uA from its pull-up, and the fixed sink took 1.76 uA. That left 2.40 uA for the five-unit CMFB
  load, 0.48 uA in the cmc diode, while each CMFB tail unit carried 0.60 uA. The degenerated CMFB
  pair therefore sat 0.13 uA off balance, which put 25 mV across R3 and 19 mV of V_SG difference
  between avg and vref. The PMOS units copied from pbias run 20% above 0.5 uA because M2's drain
  sits at pbias and not at its diode's 0.27 V. The CMFB load is now four times the cmc diode, so the
  pair balances when it hands cmc one tail unit. M15 is two units and M16 and M17 eight, which
  gives the load more area and less flicker noise than the five units before. With the output CM
  at vcmb the code-15 swing clips lower, and THD at code 15 at slow_cold rose from 4.85 to 4.92%
  with the 8 um output devices (commit a2aabe9), so M20 and M21 are now 16 um wide.

  +-----------------------------+----------------+-------------+--------------+
  | run                         | tt             | slow_cold   | fast_hot     |
  +=============================+================+=============+==============+
  | buffer_cm_error_mv, before  | 44.3           | no figure   | 49.4         |
  +-----------------------------+----------------+-------------+--------------+
  | buffer_cm_error_mv, after   | 3.7            | 2.3         | 0.4          |
  +-----------------------------+----------------+-------------+--------------+
  | buffer DM / CM margin, deg, | 68.2 / 65.6    | 73.1 / 68.3 | 64.4 / 62.7  |
  | before                      |                |             |              |
  +-----------------------------+----------------+-------------+--------------+
  | buffer DM / CM margin, deg, | 69.9 / 68.4    | 75.0 / 70.2 | 67.1 / 69.5  |
  | after                       |                |             |              |
  +-----------------------------+----------------+-------------+--------------+

  The runs are `signoff sim signoff/duiker.toml BENCH --corner C --samples 0` on commit 5089c05
  (after) and on c7089c1 (before). The
  slow_cold operating point from the power-up state of c7089c1 sat 35 mV above vcmb. On the same
  runs, THD at slow_cold reads 0.033% at code 12 (0.055% before) and 4.852% at code 15 (4.847%),
  noise at fast_hot 24.68 nV/rtHz (24.62), power at tt 96.90 uW (96.85) and ready_us at slow_cold
  25.8 us (25.8). The remaining noise rise comes from the buffer's summing-side pseudo-resistors,
  whose NMOS devices sit lower with the outputs and conduct more. The wider M20 costs 0.13 dB of
  gain at code 15, fast_hot: the gain bench reads 26.72 dB and an error of 0.089 dB on 5089c05,
  against 26.86 dB and 0.087 dB on a2aabe9. Over the 20 slow_cold samples with the extracted core,
  THD at code 12 now reads 0.020 to 0.229%, where three samples read 1.69 to 2.03% with their
  outputs 72 to 92 mV above vcmb before (thd bench with 20 samples, commit dc4847a against c7089c1).
- **All of the first-stage load under the CMFB added noise.** To let the CMFB lift the first stage
  when the pair is off (next entry), the fixed sinks were taken out and the CMFB load made seven
  units. The outputs then came down within 1 us of a high start at slow_cold and the CM error was
  5.6 to 6.2 mV, but the short load devices carried 6 uA, noise at fast_hot rose from 24.62 to
  24.87 nV/rtHz, and the buffer CM margin at fast_hot fell from 62.7 to 54.1 degrees (commit
  05e2516). The fixed sinks went back.
- **buffer_start stopped at 2.9 ms at slow_cold.** With the inputs started at 0.8 V the PMOS pair is
  off, and the fixed sink (1.08 uA) outweighs the pull-up (0.38 uA), so the first stage rests at
  ground and the outputs at 0.59 V even with the CMFB load at zero. The inputs come down only
  through the pseudo-resistors. At 2.96 ms the pair begins to conduct while its tail is still in
  triode and the CMFB is out of range, and the common mode falls through C2 on itself, 0.15 V
  within about 1 us. The hold's steps of up to 20 us ran into that, Newton ended in NaN, and no shorter
  step recovered, down to 2.5e-17 s. The bias cell plays no part. ngspice names the first node that
  fails its convergence test, and a divider placed ahead of XDUT took the name in the same failure,
  so the earlier stops at vn under Benches say nothing about where they began either. A 5 ns step
  limit from a restart at 2.94 ms ran through. trtol=1 ran through on one deck and not on another,
  while maxord=1 ran through on both, so buffer_start now runs its transient passes with backward
  Euler. It measures only the DC point, which the integration order does not change. The buffer
  can still rest high from such a start until its inputs discharge, about 3 ms at slow_cold. The
  power-on reset holds the inputs and middle nodes at vcmb, so a power-up does not begin there.

Benches
-------

- **Tian probes read a loop gain of one.** The stability deck kept the sensor source's AC drive, so
  every run had two AC sources. The deck now has no AC source but the probes.
- **Operating points fell back to transient ones.** Dynamic gmin stepping failed for a few codes at
  random, mostly at slow_cold, and the transient fallback left the power-on reset asserted. Node sets
  typed in from one corner's operating point went stale with each design change. The build now runs
  a 150 us power-up transient at each corner (benches/settled.sp) and writes every node's settled
  voltage as a node set (tools/nodesets.py). A 10 GOhm shunt on every node was tried and dropped,
  because it pulls the 1 GOhm NMOS gate nodes 10% toward ground. Some slow_cold operating points still
  fall back, see signoff/pending.
- **Node sets from one code and one corner.** The node sets of the first chain came from one code's
  settled state and were chosen by supply voltage, so at slow_cold Newton failed from code 1 on, and
  the 1.08 V runs at tt and fast_hot started from slow_cold's state. Every bench now reaches its
  state by a power-up transient that steps the code pins and records each code's state, and solves
  the DC point of each code from its own state with the transient fallback refused.
- **Node sets without the testbed's nodes.** One slow_cold mismatch sample failed its DC solve until
  the mixer and sensor nodes of the testbed were node-set too.
- **Node errors refused hid every figure at fast_hot.** Where the error is real, refusing the run
  left the rows without a figure, so every bench prints node_error_mv, and the gain bench's row
  judges it.
- **Newton needed over 1000 iterations.** From the recorded power-up state, four codes at tt and
  code 0 at fast_hot failed the DC solve with ngspice's 100 iterations, and gmin and source stepping
  then ended in NaN. 5000 iterations solve every code at the three corners.
  Stepping is now off in the DC pass, so a failure ends after Newton.
- **DC solve fails on some mismatch samples.** At slow_cold, 8 of the first 13 gain samples found no
  DC point from their own power-up state, with the internal device nodes node-set as well. At the
  end of the 150 us power-up the NMOS pair gates still sit 60 to 80 mV above vbn and settle with a
  time constant of about 4 ms, and Newton from there ended in NaN. Each code is now held for 20 ms
  from its power-up state before the DC solve, and every sample solves by Newton. The testbed's held
  LO still set an edge every 0.8 us, which kept the steps near 40 ns, so its period is 1 s when the
  LO is held.
- **Signal sources ran through the hold.** The thd deck's 300 kHz sine ran during the 20 ms hold, so
  one code took over ten minutes. The testbed's quiet parameter now silences the bench sources in the
  power-up and hold passes.
- **Chain from its power-up state.** With the extracted OTA and CMFB, the chain found no DC point from
  its 150 us state. The passes now keep its LO in the I phase, which is the LO's state at time zero,
  and the deck starts the LO itself, so the chain is held 20 ms like the other benches.
- **Extracted OTA renames its devices.** The thd bench reads V_DS and V_DSsat of the OTA's stacked
  devices by instance name, which the extracted netlist replaces with numbers. Each reference now
  goes to the extracted device with the same model, gate, drain and source.
- **optran did not turn stepping off.** `reset` restores the deck's own options, so the DC pass ran
  gmin and source stepping after a failed Newton although optran had been set before it. optran now
  follows each reset.
- **Power-up stopped at the reset edge.** The startup bench's 100 ns step limit let the solver step
  into the falling edge of por (6e-20 s steps at slow_cold). Steps of 20 ns at most run through.
- **Power-up stopped with some output reset switches.** The startup and gain power-ups at
  slow_cold stopped with a timestep too small at the node vn of bias: at 27.7 us in the gain bench
  with the buffer's output switch at 2u/0.13u, at 12.0 us on the startup bench's 1 us ramp at
  2u/0.5u, and at 644 us on its 1 ms ramp at 1u/0.5u. The steps fail at fast events elsewhere (the
  LNA's booster turning on, the reset edge), not at the switch. At 1u/0.13u both benches run
  through. The solver's cause was not found, so the power-up transients remain fragile.

Sign-off cost
-------------

- **Clean-clone sign-off past its time-outs.** On commit 5ae9968 the gain and stability runs at
  fast_hot passed the sign-off's 30 minutes and make test took 5707 s (R4-1). The power-up pass
  capped every step at 20 ns (7627 steps for 150 us, 1.6 minutes for one code and 4.5 for sixteen),
  the hold capped its steps at 20 us (at least 1000 steps a code, 8 to 24 minutes for sixteen
  codes), and every code of the hold, of the DC pass and of the deck parsed the circuit again
  (about 3 s each, most of it the kit's MOS subcircuits of the extracted OTA). The startup bench
  took over 13 minutes a corner at 20 ns. The fixes follow, and R4-4 gives the cost after them.
- **Power-up at 200 ns stops now and then.** With every step capped at 200 ns the 150 us power-up
  of one code took 15 to 22 s at the three corners (noise deck), but 15 of the 20 slow_cold gain
  samples stopped with "timestep too small" between 27 and 44 us, sample 2 stopped at 100 ns as well,
  and the startup bench's 1 ms ramp at slow_cold stopped at 200, 100 and 50 ns (at 554 or 644 us).
  At 1 us slow_cold and fast_hot stopped. Backward Euler, an abstol of 100 pA and itl4 of 100 each
  stopped as well (itl4 at the same instant), and once stopped no shorter step recovers. The power-up now runs at 200 ns
  and, where it stops, again from zero with a breakpoint every 40 ns from 1 us before each stop to
  20 us after it (steps of about 20 ns or less there), and at 20 ns throughout after three stops.
  A window of 3 us on either side was too short: the startup bench at tt stopped at 383 us and then
  at 388 us. With 10 us after a stop, thd samples 6, 15 and 20 at slow_cold stopped near 28 us and
  again 11 to 14 us later, three power-ups in all (99 s for sample 6, whose run then took 2.15
  minutes). With 20 us sample 6 stops once and its run takes 85 s (``signoff sim`` of thd at
  slow_cold, samples 1 to 6), while one retry costs 42 to 51 s instead of 31 to 40 s.
- **Hold steps of 20 us.** Nothing moves fast in the hold, so its steps are now left to the
  truncation error, up to a tenth of the hold. At fast_hot each step then took about 30 Newton
  iterations at the default abstol of 1 pA (5220 iterations for 193 steps), on leakage currents
  that no figure reads, and an abstol of 100 pA in the hold alone brought it to 245 (7 s for one
  code). The held states with and without it differ by 0.13 mV, and the DC points by 0.03 mV.
- **Holds chained from code to code.** One held run that stepped the code pins from code to code in
  Gray order, each code held 5 ms, stopped with "timestep too small" right after a step at 20, 25, 30
  or 45 ms at slow_cold, whatever the step size (breakpoints down to 1 ns, backward Euler, a 50 us
  cap, uic). A small change of the same resistor ran through. Each code is held instead from the one
  power-up state with its own pins, which a new tran does with no reset: the held states of codes
  15, 8 and 7 at slow_cold matched those of a reset per code to 0.1 uV, and the DC points from holds
  that started at code 0's power-up state matched the old path's within 0.016 mV.
- **DC pass beside the deck.** The DC pass parsed the circuit once per code and the deck did it
  again. The deck's own operating points now solve from the held states, and at slow_cold codes 15,
  8 and 7 solved at both gmin values from there within 0.016 mV of the old DC points.
- **Stability modes by reset.** The stability deck parsed the circuit again for the CM mode of every
  code to set the probes' offset. The offsets are now altered, one reset per code, with the same
  margins at tt (69.4, 81.0, 69.7 and 68.4 degrees).
- **buffer_start's hold.** From its high start at slow_cold the hold with free steps stopped at
  2.15 ms, and windows walked the stop to 2.80 and 2.97 ms. With steps of 20 us at most and an abstol
  of 100 pA it stopped three times between 2.957 and 2.976 ms, and the last attempt, the same deck as
  the first, ran through, so ngspice did not repeat itself there. With 20 us and the default abstol,
  as before, it runs through at the first attempt (about 2 minutes), so buffer_start keeps both.
- **Chain deck.** Its two 40 us transients with a running LO took 181 s at fast_hot with steps of
  20 ns at most. At 50 ns they take 120 to 147 s (CI runs of commits 1683124 and 1c3b3ba), and the echo
  gain error at fast_hot moved from 0.065328 to 0.065159 dB (``signoff sim`` at each cap), with the
  same power. At 100 ns the deck took 114 s and the run 2.3 minutes (0.065916 dB), still over the
  2 minutes of a one-code run, so 50 ns stays. Most steps fall at the LO's edges (2527 points at
  50 ns, of which 800 are the cap's), which are not changed. The third attempt shortened the
  record. The burst ends at 16.7 us, and cutting the records of the CI run of commit 1c3b3ba at 20 us
  moved the echo gain by 0.0003 dB or less at the three corners, so each transient now ends at
  20 us. The chain run at fast_hot then took 90 s, its deck 65 s, with an echo gain error of
  0.065132 dB (``signoff sim`` of chain at fast_hot), and 1.4 minutes in the clean-clone CI run of
  commit 9feaf0e, in which no run passed its budget.
- **Startup ramps in one run.** A stop on the 1 us ramp at fast_hot (7.2 us) still ran the 1 ms ramp
  before the retry, 118 s lost. Each ramp now runs on its own, so that stop costs 11 s.
- **DC points against the old path.** The old path (commit 5ae9968 with its decks cut after the DC
  pass, every command bench at the three corners and the 20 slow_cold samples of gain and thd, 64
  run folders, 421 CPU-minutes) was compared node by node with the new path's operating points
  (tools/compare_dc.py): the clean-clone CI runs of commits 1683124 and 1c3b3ba for 61 folders each
  and ``signoff sim`` of buffer_start, which no row runs, for the other 3. All 64 agree within
  0.083 mV in both runs (gain and stability at fast_hot, at the LNA outputs).

Layout
------

- **Row lines under full-width tabs.** The first array ran its in and out row lines under the
  bottom-plate tabs, which put 278 fF between in and out and cost 2.7 dB at code 15. Column lines (in
  upward, out downward) with grounded Metal4 and Metal5 between columns brought it to 1.5 fF.
- **Shielding everywhere loaded the summing node.** Grounded lines around every unit gave 285 fF from
  the summing node to ground. Shields now stand only beside bit columns, 177 fF.
- **Park metal beside the switch nodes.** A shared-drain select and park pair ran the park line
  beside the switch-node metal (0.79 fF into bit 3). Separate switches with a grounded Metal2 line
  between the sum and park lines give 0.056 fF or less.
- **Bit straps over other bits' buses.** About 0.19 fF between each pair of bits. A grounded Metal4
  plate and a nested bus order bring it to 0.001 fF.
- **Clearing Metal4 erased Via4.** Magic keeps Via4 on the Metal4 plane, so cutting holes in the plate
  opened the via stacks, which LVS showed. The stacks are drawn after the holes.
- **Script slips.** A procedure named switch replaced Tcl's own command, and Magic loaded the previous
  run's cell and drew over it. The procedure was renamed and the old cell is deleted first.
- **First layout fault claimed too much.** Its patch said that a live ring dummy would hang 26 fF on
  the summing node, but the ring's TopMetal1 fill shorted the summing node to ground instead. The
  fault is now a slip in one column pattern that makes a dummy a live bit-0 unit.
- **Latch-up tie spacing and a crowded rail.** LU.d and LU.d1 fired on the bare channel side of the
  guard rings, and gate pads in lna_ota sat too close to the vdd rail. Both were moved.
- **Dummy ground split by the two new input units.** Placing units 90 and 91 in the ring above and
  below the centre column cut the dummies' ground in two, and 45 dummies floated with 55.7 fF to the
  summing node while LVS still passed, since floating dummies drop out of the comparison. A Metal3
  bridge under each new unit joins the ground again.
- **Wide fingers latched the LNA.** Tail fingers of 9 um against a 2 um diode, and 1.75 um load
  fingers, copied about twice the current per micron at slow_cold (48.8 against 24.5 uA for the same
  total width), and the extracted LNA settled with its outputs at 0.03 V. Every mirror finger is now
  as wide as the unit it copies, which made lna_ota two stacked blocks.
- **RT extracted in pieces.** Series pieces of the cascode-bias resistor extracted as separate
  devices. RT is one kit PCell folded into legs, each shortened by the about 1.18 um that Magic
  adds per bend (eight legs of 56.47 um, which extract as 460.02 um).
- **Extracted OTA and CMFB find no DC point.** With the redrawn lna_ota and lna_cmfb extracted, the
  gain and thd benches at slow_cold found no DC point from their power-up state, and a thinner
  summing-node strap in the array (164 fF against 177 fF to ground) already made one code fail. The
  20 ms hold of each code before its DC solve mended it: the extracted core solves every code and
  all 20 samples at slow_cold (gain and thd benches with 20 samples, commit c7089c1).
- **Replica groups outgrew the OTA's area.** The 16 more fingers of the replica tails, the 6 more
  load fingers and the 3 more replica-load fingers lengthened the load row (loads, cascodes and
  input pair in one PMOS row) and the bias rows by about 20 um each, and lna_ota grew from 9828 to
  11569 um2 against 10000. The two PMOS rows held about 335 um of separate fingers, so moving
  groups between the blocks could not bring both rows near the 145 um that the area allows, and RT
  alone reached past that width beside the NMOS row. Neighbouring fingers of the tails, the loads
  and the replica groups now share a contact in one diffusion (2.38 um a finger against 3.28), and
  RT is folded into eight legs. The right half of the loads is drawn as the mirror of the left
  half, which keeps both centroids and puts the whole load group in one diffusion. In
  `signoff run signoff/core.toml` lna_ota is now 9231 um2, DRC clean and LVS matched, and the gain
  bench at slow_cold with the extracted core gives 0.148 dB of gain error (`signoff sim
  signoff/duiker.toml gain --corner slow_cold --samples 0`). The kit's MOS models carry no stress
  parameters, so a simulation does not see that the end fingers of a shared diffusion differ from
  the inner ones. Each shared diffusion is therefore placed symmetrically in its group, so that
  matched halves see the same ends.


Model
-----

- **Two poles through the crossing.** The first fit took the OTA's DC gain from its plateau, its
  unity crossing (99 MHz at tt) and its phase there (162 degrees of lag). That put the second pole at
  33 MHz and moved the first up to 18 kHz, so the model's OTA had three times the transistors' gain
  at 10 MHz and the model's band at code 15 reached 44.7 MHz against 7.78 (bw_match_pct 475,
  ``signoff sim`` of the model bench at tt). The poles beyond the second gather their phase near the
  crossing, above the frequencies where the loops close. The open loops are now fitted with two poles
  in magnitude and phase from 2 kHz to a third of the crossing, which gives 2.6% at tt.
- **Noise steeper than flicker.** A white-plus-flicker fit through 30 and 300 kHz found no solution.
  The LNA output noise power falls 17 times from 30 to 300 kHz at tt, more steeply than 1/f, as the
  pseudo-resistors' noise behind the array capacitors does. The slope is now fitted as well (1.33 at
  tt) over 10 kHz to 1 MHz. That fit alone read 0.39 dB high at 300 kHz, so the level is taken at
  300 kHz and the band gives only the shape.
- **Plateau near the dominant pole.** The OTA's first pole sits near 6 kHz, so its gain read at 2 kHz
  is 0.3 dB under its DC gain. The fit corrects for it (85.0 dB at tt against 84.7 from the plateau).
- **Lower corner of each stage.** The DC paths were first fitted to each stage's own lower edge at
  code 15. The buffer's transfer rises about 5 dB near 2 kHz, which pulls the chain's edge under the
  LNA's, and two plain poles cannot rise, so the model's edge sat 1.6 to 2.1 times the transistors'
  (2.93 against 1.62 kHz at tt, ``make sweep`` on the fits of the three corners). The LNA's DC path
  is now set so that it and the buffer's pole give the chain's edge (1.620 against 1.622 kHz at tt).
- **The limiters set the model's THD.** The model's output stages are tanh limiters sized from the
  swing at rest (V_DS - V_DSsat of the output devices), not fitted to the transistors' distortion. At
  code 12 and 30 mV peak the model reads 0.30% THD at tt and 1.2 V (``make range``), against 0.022%
  from the transistor THD bench at tt and 1.08 V, and scratch runs with wider limiters gave 0.20% (LNA)
  and 0.11% (buffer). The model's SNDR at 20 and 30 mV is therefore its limiters', which doc/range.rst
  says. Open: no row holds the model's distortion.

Schematics
----------

- **Sheets without wires.** Every leaf but fbarray was a grid of lone devices with a label on each
  pin, and fbarray's switches were drawn the same way, so the folded cascode, the current reuse and
  the replica could not be read from the sheet. Each sheet is now a circuit with its supplies at the
  top and bottom and the halves of a differential circuit mirrored. The redraw moved symbols, added
  wires and removed labels, and kept every device's name and properties. ``make
  compare-schematics BASE=7de3de6`` (``tools/compare_schematic.sh``) finds every leaf unchanged,
  device lines as text and connections in netgen, and the drawn cells still match their layouts.
- **Net names that other files read.** xschem names an unlabelled net net1, net2 and so on, so a
  label stays on every internal net that a bench, a test, the layout script or the extracted-device
  mapping names. The project's files were searched for each internal net of each cell, and every hit
  was read to tell a net of the cell from a plain word (tail, level, gate and average are both).

  .. list-table::
     :header-rows: 1
     :widths: 12 44 44

     * - cell
       - nets named elsewhere, kept
       - other labels kept for the reader; nets left unlabelled
     * - bias
       - rs (startup bench, ``v(xdut.xbias.rs)``); vn (state test, ``xdut.xbias.vn``). The noise test
         names the device R1, which keeps its name.
       - vp, st, tail, nlow, plow, window_top, window_bottom, ramp, level, hold; x1, x2 and dv1 to
         dv15 are now net1 to net16
     * - lna_ota
       - all 20 internal nets, which the layout script names (bias_p, bias_top, top_drop, tail_n,
         tail_p, fold_p, fold_m, boost_p, boost_m, load_p, load_m, replica_tail, replica_fold,
         replica_tail_p, replica_load, rt_upper, rt_lower, rp_upper, rp_lower, rl_mid). The benches
         name its devices (xmtn, xmnp, xmlp, xmkp, xmcp and their m halves), which keep their names.
       - none left unlabelled
     * - lna_cmfb
       - all 8 internal nets, which the layout script names (shift_p, shift_n, average, reference,
         source_a, source_b, sense, follow)
       - none left unlabelled
     * - fbarray
       - top0 to top3, which the coupling measurement reads from the extracted layout
       - select0 to select3, parked0 to parked3
     * - buf_amp
       - none. The model bench names the devices xm20 and xm22, which keep their names.
       - pbias, vcas, tail, firstp, firstn, lowp, lown; pairp, pairn, zerop, zeron, cmlow and casbase
         are now numbered
     * - buf_cmfb
       - none
       - pbias, avg, srca, srcb
     * - pseudores
       - none
       - gate, mid
     * - lshift
       - none (no internal nets)
       -

- **Mismatch samples drawn anew.** The clean-clone CI run of commit 2b9905a, the first with the
  redrawn sheets, gave the corner figures of the 9feaf0e run to three or more significant digits,
  apart from one ready time, but the 20 slow_cold samples moved (THD 0.021 to 0.211% against 0.020
  to 0.229%, sample 3 from 0.070 to 0.087%, gain error up to 0.168 dB against 0.167). The redraw
  changed the order of the device lines in bias's netlist, and bias runs from its schematic, so the
  seeded mismatch draws fell on other devices. ``signoff sim signoff/duiker.toml thd --corner
  slow_cold --samples 3`` on commit 2b9905a with the old bias.sch put back gave THD from 0.019955
  to 0.069519% over samples 1 to 3, the values of samples 1 and 3 in the 9feaf0e run. The samples
  are still seeded and as many as before, and every one meets its rows.
- **Ready time moves by a period.** The same run read ready_us 5.8 us at fast_hot against 9.1 us in
  the 9feaf0e run. The figure is the start of the first 300 kHz period from which every period's gain
  is within 0.5 dB, so it moves in steps of 3.33 us, and one period near the edge of the window
  changed sides.
- **Planted fault on a redrawn sheet.** The mirror fault's patch carried the old sheet's lines as
  context and no longer applied to bias.sch. Its hunk now carries the new context and still changes
  only MO1 from m=4 to m=2.
- **Long resistor and capacitor texts.** The kit's rhigh and rppd symbols print their resistance
  formula as text when w and l carry unit suffixes, and it runs across the sheet. The resistors are
  turned so that the text runs into empty space where the sheet allows, and it still crosses a few
  wires in buf_amp and lna_cmfb. The netlist does not use that text.
