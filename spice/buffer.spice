.subckt buffer vdd vss inp inn outp outn ib5 ib6 vcmb vctlb por

* INPUT AND FEEDBACK CAPACITORS
* C1 = 2 C2 from equal 0.125 pF units, a gain of 2, so the LNA output swings half as far.
* Each input feeds the amplifier input of the opposite sign, so the buffer inverts.
XC1PA inp summ cap_cmim w=9u l=9u m=1 mm_ok=1
XC1PB inp summ cap_cmim w=9u l=9u m=1 mm_ok=1
XC1NA inn sump cap_cmim w=9u l=9u m=1 mm_ok=1
XC1NB inn sump cap_cmim w=9u l=9u m=1 mm_ok=1
XC2P outp summ cap_cmim w=9u l=9u m=1 mm_ok=1
XC2N outn sump cap_cmim w=9u l=9u m=1 mm_ok=1

* AMPLIFIER AND CMFB
XAMP vdd vss sump summ outp outn cmc ib5 buf_amp
XCMFB vdd vss outp outn vcmb cmc ib6 buf_cmfb

* DC PATH
* The first pseudo-resistor takes the output swing, so the one on the summing node sees almost none.
* 1 pF filters the middle node well below 300 kHz. At 0.125 pF the first pseudo-resistor's harmonic
* current reached the summing node and gave 0.35% THD at slow_cold; the price of 1 pF is a 3 dB
* low-frequency peak near 1 kHz.
XR1P outp dcp vctlb vdd vss pseudores
XR2P dcp summ vctlb vdd vss pseudores
XCDP dcp vss cap_cmim w=25.5u l=25.5u m=1
XR1N outn dcn vctlb vdd vss pseudores
XR2N dcn sump vctlb vdd vss pseudores
XCDN dcn vss cap_cmim w=25.5u l=25.5u m=1

* POWER-ON RESET
* The inputs and middle nodes are reset to vcmb, not to the outputs. On a slow supply ramp the outputs
* sit at vdd until the pair can conduct, and a short to them pulled the inputs into the high state.
* 0.5 um length keeps the off leakage into the pseudo-resistor nodes low.
XRSP1 summ por vcmb vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRSP2 dcp por vcmb vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRSN1 sump por vcmb vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRSN2 dcn por vcmb vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* The output short replaces the differential feedback during the reset, so an offset cannot rail the outputs.
XRSO outp por outn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a few kOhm against the 6.6 uA output source

* WIRE ESTIMATES
CWSP sump vss 5f  ; short runs to the pair gates
CWSN summ vss 5f
CWOP outp vss 10f ; outputs also reach C2, the CMFB and the pseudo-resistors
CWON outn vss 10f
CWCM cmc vss 3f   ; cmc runs between the two leaves
.ends
