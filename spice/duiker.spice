.subckt duiker vdd vss inp inn outp outn g3 g2 g1 g0
XBIAS vdd vss ib1 ib2 ib3 ib4 ib5 ib6 vbn vcml vcmb vctls vctln vctlb por bias
XLNA vdd vss inp inn lnap lnan g3 g2 g1 g0 ib1 ib2 ib3 ib4 vbn vcml vctls vctln por lna
* both stages invert, so outp follows inp
XBUF vdd vss lnap lnan outp outn ib5 ib6 vcmb vctlb por buffer

* WIRE ESTIMATES
CWBP lnap vss 15f
CWBN lnan vss 15f
CWOP outp vss 30f
CWON outn vss 30f
.ends
