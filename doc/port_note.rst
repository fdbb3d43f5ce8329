Port note
=========

duiker-amp follows the receiver of "A CMOS SoC for Wireless Ultrasonic Power/Data Transfer and SHM
Measurements on Structures" (X. Tang, S. Mandal and T. Ozdemir, IEEE Access, 2022), section III.F and
its Fig. 16 to 18, with the constant-Gm reference of section III.A. That design ran from 2 V in a
180 nm process. The changes below were made to run it on SG13G2 sg13_lv devices from 1.08 to 1.32 V,
-40 to 85 C. The paper's figures are context only.

Supply and headroom
-------------------

- The OTA's two input pairs no longer share a gate bias. The summing node drives the PMOS pair
  directly, and the NMOS pair is AC-coupled through C_c and biased by its own pseudo-resistor to
  vbn, so the spread of V_GS over the corners does not eat the output swing.
- The summing node takes its DC through a T network of two pseudo-resistors from an NMOS
  follower (lshift) one V_GS below the output, which closes the DC loop without a resistor on the
  summing node.
- The folding cascode is gain-boosted by one NMOS per side and the PMOS load is cascoded. At these
  voltages the NMOS output resistance is low (Early voltage 1 to 4 V), and the plain folded cascode
  stopped near 55 dB.
- The buffer is a two-stage Miller amplifier with an NMOS common-source output, because a folded
  cascode cannot swing into the mixer load at 1.08 V. Its input common mode equals its output common
  mode, about 0.34 to 0.42 V.

Biasing
-------

- The constant-Gm reference works in weak inversion with an rppd resistor and cannot be cascoded,
  because its stack of one V_SG and one V_GS leaves no room at 1.08 V. Its current follows n U_T ln K / R,
  0.65 to 1.37 uA over the corners, which holds gm constant.
- Every pseudo-resistor is two NMOS in series, sources joined, with its gate set by a replica in
  bias for each of its three DC levels. The paper's fixed pseudo-resistors would change by six
  decades over temperature.
- A power-on reset shorts every pseudo-resistor for about 10 us after the reference settles,
  because the AC-coupled nodes would otherwise take seconds to reach their DC at slow_cold.

Common-mode loops
-----------------

- Both CMFB circuits sense passively, through rhigh averaging resistors bypassed by cap_cmim, and
  compare the average in a small pair. The paper's continuous-time CMFB compared the outputs
  directly in a pair, which is linear only to about 50 mV in weak inversion.
- The LNA senses the lshift outputs against an lshift replica of vcml, so the sensed level sits low
  enough for a PMOS pair at 1.08 V.

Gain and array
--------------

- C_in sits inside each feedback array as 89 units of the same 4.1 x 4.1 um cap_cmim as C_f, so the
  ratio holds over gradients and mismatch. 80 units set the ratio, and the rest make up for the
  nominal 1 pF of pad, ESD and clamp-diode capacitance per pin between C_DUP and C_in and for the
  loop error at code 15. The paper's C_in was about 2 pF.
- C_f is 6 fixed units plus bits of 2, 4, 8 and 16 units, each unit its own instance so that the
  mismatch run sees unit mismatch. The switches are NMOS on the summing-node side, because a
  transmission gate near 0.6 V has a dead zone at slow_cold, and a deselected unit is parked on the
  lshift output.
- The buffer has a gain of 2 (C1 = 2 C2 from equal 0.125 pF units) and C_f is twice what the chain's
  gain alone would need. In the first chain the LNA took all the gain with a unity buffer, and at
  1.08 V slow and cold its output swing at the 20 dB code reached the folding node, which left no
  room for mismatch. Halving the LNA swing keeps the chain's gain table (11.25 to 26.81 dB) as it was.

Behavioural model
-----------------

The paper gives no model. model/duiker.va has the IP's pins and reads like the circuit: C_in, the
array's bottom plate on the pin, the fixed and switched C_f, the summing-node shunt and the OTA's
input capacitance, the LNA as a two-pole loop with a DC path that sets the lower corner, the buffer
as a second two-pole loop around C1 and C2, a soft limit on each output, and white and low-frequency
noise at each amplifier's input. It is continuous in time, and the code pins act through a smooth
threshold at half the supply.

The model bench takes its parameters at the corner it runs from its own transistor runs, with two
exceptions. C2 is one 0.125 pF unit, since the loop sees only its ratio to C1 and the shunt, which
are fitted. The output resistance is 1 Ohm, which stands for the buffer's closed-loop output
impedance and is not measured. The rest comes from:

- the network from one AC run of the extracted fbarray with the sensor network and pin capacitance
  on its input and the summing node held at its DC level, driven from the source, the output and the
  summing node in turn at every code (so the cap_cmim corner and the extraction are in it);
- the OTA's input capacitance from the summing node's current balance in the chain at code 15;
- the OTA's and the buffer's open loops in place (output over summing-node voltage in the chain at
  code 15), fitted with two poles in magnitude and phase from 2 kHz to a third of the unity crossing,
  where every code's loop closes, and the buffer's C1 and C2 from the same run;
- the buffer's lower corner from its own transfer in the same sweep, and the LNA's so that the two
  single poles put the chain's lower edge where the transistors' is;
- the noise at the LNA outputs, referred to the OTA input through the network's noise gain, its shape
  fitted from 10 kHz to 1 MHz and its level at 300 kHz, and the buffer's own noise from the noise at
  the chain's outputs;
- the output levels, the offset, the supply current and the swing (V_DS - V_DSsat of the output
  devices at rest) from the DC point at code 15.

The OTA's unity-gain frequency in the model (about 71 MHz at tt) is lower than its measured crossing
(99 MHz), because the poles above the second add phase near the crossing that two poles cannot hold
at the frequencies where the loops close.
