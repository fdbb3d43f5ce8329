* fbarray, extracted by Magic
.subckt fbarray vdd vss in sum out park g3 g2 g1 g0
X1 sum in cap_cmim l=4.1u w=4.1u
X2 sum in cap_cmim l=4.1u w=4.1u
X3 sum out cap_cmim l=4.1u w=4.1u
X4 top0 out cap_cmim l=4.1u w=4.1u
X5 vss vss cap_cmim l=4.1u w=4.1u
Cw0 sum in 0.8f
Cw1 out sum 5e-16
Cw2 park sum 0.2f
Cw3 sum top0 0.05f
Cw4 park top0 0.3f
Cw5 out top0 0.4f
Cw6 sum vss 100f
.ends
