.subckt lna vdd vss inp inn outp outn g3 g2 g1 g0 ib1 ib2 ib3 ib4 vbn vcml vctls vctln por

* INPUT AND FEEDBACK ARRAYS
XFBP vdd vss inp sump outp lsp g3 g2 g1 g0 fbarray
XFBN vdd vss inn summ outn lsn g3 g2 g1 g0 fbarray

* CORE
XOTA vdd vss sump summ gnp gnm outp outn cmc ib1 vload lna_ota
XCMFB vdd vss outp outn vcml cmc ib2 vload lna_cmfb
XLSP vdd vss outp lsp ib3 lshift
XLSN vdd vss outn lsn ib4 lshift

* NMOS PAIR COUPLING
* about eighteen times the pair's gate capacitance, which also holds down the gate pseudo-resistors' noise
XCCP sump gnp cap_cmim w=50u l=50u m=1 mm_ok=1
XCCN summ gnm cap_cmim w=50u l=50u m=1 mm_ok=1
XRGP gnp vbn vctln vdd vss pseudores
XRGN gnm vbn vctln vdd vss pseudores

* DC PATH
* The first pseudo-resistor takes the lshift swing, so the one on the summing node sees almost none.
* 0.1 pF keeps the low-frequency pole pair at Q 0.5 or under with the smallest C_f.
* R1 is four pseudo-resistors in parallel. The summing node's leakage crosses both halves of the T,
* but only R2's noise reaches the summing node, since XCDP shunts R1's, so R1 is cut to a quarter.
XR1P lsp dcp vctls vdd vss pseudores
XR1PB lsp dcp vctls vdd vss pseudores
XR1PC lsp dcp vctls vdd vss pseudores
XR1PD lsp dcp vctls vdd vss pseudores
XR2P dcp sump vctls vdd vss pseudores
XCDP dcp vss cap_cmim w=8u l=8u m=1
XR1N lsn dcn vctls vdd vss pseudores
XR1NB lsn dcn vctls vdd vss pseudores
XR1NC lsn dcn vctls vdd vss pseudores
XR1ND lsn dcn vctls vdd vss pseudores
XR2N dcn summ vctls vdd vss pseudores
XCDN dcn vss cap_cmim w=8u l=8u m=1

* POWER-ON RESET
* The gate switches are wide because vbn leaves them little overdrive when cold.
XRSP1 sump por lsp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRSP2 dcp por lsp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRSP3 gnp por vbn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRSN1 summ por lsn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRSN2 dcn por lsn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRSN3 gnm por vbn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE ESTIMATES
* Routes between the leaves only; the drawn leaves carry their own wiring in their extraction.
CWSP sump vss 3f  ; array to the PMOS pair gates
CWSN summ vss 3f
CWOP outp vss 5f  ; OTA to the array, lshift and buffer
CWON outn vss 5f
CWLP lsp vss 3f   ; lshift to the array's park rail
CWLN lsn vss 3f
.ends
