v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1480 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1480 160 0 1 {name=p2 lab=vss}
C {ipin.sym} -340 -260 0 0 {name=p3 lab=inp}
C {ipin.sym} 340 -260 0 1 {name=p4 lab=inn}
C {opin.sym} -880 -160 0 1 {name=p5 lab=outp}
C {opin.sym} 880 -160 0 0 {name=p6 lab=outn}
C {ipin.sym} 40 -140 1 0 {name=p7 lab=cmc}
C {iopin.sym} -1460 20 0 1 {name=p8 lab=ib}
N -1480 -420 -1200 -420 {lab=vdd}
N -1200 -420 -1040 -420 {lab=vdd}
N -1040 -420 -800 -420 {lab=vdd}
N -800 -420 -480 -420 {lab=vdd}
N -480 -420 0 -420 {lab=vdd}
N 0 -420 480 -420 {lab=vdd}
N 480 -420 800 -420 {lab=vdd}
N -1480 160 -1360 160 {lab=vss}
N -1360 160 -1200 160 {lab=vss}
N -1200 160 -1040 160 {lab=vss}
N -1040 160 -800 160 {lab=vss}
N -800 160 -440 160 {lab=vss}
N -440 160 -240 160 {lab=vss}
N -240 160 0 160 {lab=vss}
N 0 160 240 160 {lab=vss}
N 240 160 440 160 {lab=vss}
N 440 160 800 160 {lab=vss}
N -1460 20 -1360 20 {lab=ib}
N -1360 20 -1360 50 {lab=ib}
N -1360 20 -1280 20 {lab=ib}
N -1280 20 -1280 80 {lab=ib}
N -1320 80 -1280 80 {lab=ib}
N -1280 80 -1240 80 {lab=ib}
N -1360 80 -1370 80 {lab=vss}
N -1370 80 -1370 110 {lab=vss}
N -1370 110 -1360 110 {lab=vss}
N -1360 110 -1360 160 {lab=vss}
N -1200 80 -1190 80 {lab=vss}
N -1190 80 -1190 110 {lab=vss}
N -1190 110 -1200 110 {lab=vss}
N -1200 110 -1200 160 {lab=vss}
N -1200 50 -1200 -300 {lab=pbias}
N -1200 -300 -1200 -330 {lab=pbias}
N -1200 -300 -1140 -300 {lab=pbias}
N -1140 -300 -1140 -360 {lab=pbias}
N -1160 -360 -1140 -360 {lab=pbias}
N -1140 -360 -1110 -360 {lab=pbias}
N -1110 -360 -1080 -360 {lab=pbias}
N -1200 -360 -1210 -360 {lab=vdd}
N -1210 -360 -1210 -390 {lab=vdd}
N -1210 -390 -1200 -390 {lab=vdd}
N -1200 -390 -1200 -420 {lab=vdd}
N -1040 -360 -1030 -360 {lab=vdd}
N -1030 -360 -1030 -390 {lab=vdd}
N -1030 -390 -1040 -390 {lab=vdd}
N -1040 -390 -1040 -420 {lab=vdd}
N -1040 -330 -1040 -260 {lab=vcas}
N -1040 -260 -1040 -230 {lab=vcas}
N -1040 -260 -1070 -260 {lab=vcas}
N -1070 -260 -1100 -260 {lab=vcas}
N -1100 -260 -1100 -200 {lab=vcas}
N -1100 -200 -1100 80 {lab=vcas}
N -1100 -200 -1080 -200 {lab=vcas}
N -1100 80 -1080 80 {lab=vcas}
N -1040 -200 -960 -200 {lab=vss}
N -1040 -170 -1040 50 {lab=casbase}
N -1040 80 -1030 80 {lab=vss}
N -1030 80 -1030 110 {lab=vss}
N -1030 110 -1040 110 {lab=vss}
N -1040 110 -1040 160 {lab=vss}
C {lab_wire.sym} -1110 -360 0 0 {name=l1 sig_type=std_logic lab=pbias}
C {lab_wire.sym} -1070 -260 0 0 {name=l2 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -960 -200 0 1 {name=l3 sig_type=std_logic lab=vss}
N -800 -420 -800 -390 {lab=vdd}
N -800 -360 -790 -360 {lab=vdd}
N -790 -360 -790 -390 {lab=vdd}
N -790 -390 -800 -390 {lab=vdd}
N -480 -420 -480 -390 {lab=vdd}
N -480 -360 -490 -360 {lab=vdd}
N -490 -360 -490 -390 {lab=vdd}
N -490 -390 -480 -390 {lab=vdd}
N 0 -420 0 -390 {lab=vdd}
N 0 -360 10 -360 {lab=vdd}
N 10 -360 10 -390 {lab=vdd}
N 10 -390 0 -390 {lab=vdd}
N 480 -420 480 -390 {lab=vdd}
N 480 -360 490 -360 {lab=vdd}
N 490 -360 490 -390 {lab=vdd}
N 490 -390 480 -390 {lab=vdd}
N 800 -420 800 -390 {lab=vdd}
N 800 -360 790 -360 {lab=vdd}
N 790 -360 790 -390 {lab=vdd}
N 790 -390 800 -390 {lab=vdd}
C {lab_pin.sym} -840 -360 0 0 {name=l4 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -440 -360 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -40 -360 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 440 -360 0 0 {name=l7 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 840 -360 0 1 {name=l8 sig_type=std_logic lab=pbias}
N 0 -330 0 -300 {lab=tail}
N -240 -300 -120 -300 {lab=tail}
N -120 -300 0 -300 {lab=tail}
N 0 -300 240 -300 {lab=tail}
N -240 -300 -240 -290 {lab=tail}
N 240 -300 240 -290 {lab=tail}
N -240 -260 -230 -260 {lab=tail}
N -230 -260 -230 -290 {lab=tail}
N -230 -290 -240 -290 {lab=tail}
N 240 -260 230 -260 {lab=tail}
N 230 -260 230 -290 {lab=tail}
N 230 -290 240 -290 {lab=tail}
C {lab_wire.sym} -120 -300 0 0 {name=l9 sig_type=std_logic lab=tail}
N -340 -260 -280 -260 {lab=inp}
N 280 -260 340 -260 {lab=inn}
N -240 -230 -240 -200 {lab=pairp}
N 240 -230 240 -200 {lab=pairn}
N -240 -170 -320 -170 {lab=vdd}
N 240 -170 320 -170 {lab=vdd}
C {lab_pin.sym} -320 -170 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -170 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -170 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -170 0 0 {name=l13 sig_type=std_logic lab=vss}
N -240 -140 -240 -100 {lab=firstp}
N -240 -100 -240 -70 {lab=firstp}
N -240 -100 -340 -100 {lab=firstp}
N -340 -100 -480 -100 {lab=firstp}
N -480 -330 -480 -100 {lab=firstp}
N -480 -100 -560 -100 {lab=firstp}
N -560 -100 -670 -100 {lab=firstp}
N -560 -100 -560 80 {lab=firstp}
N -560 80 -760 80 {lab=firstp}
C {lab_wire.sym} -340 -100 0 0 {name=l14 sig_type=std_logic lab=firstp}
N 240 -140 240 -100 {lab=firstn}
N 240 -100 240 -70 {lab=firstn}
N 240 -100 340 -100 {lab=firstn}
N 340 -100 480 -100 {lab=firstn}
N 480 -330 480 -100 {lab=firstn}
N 480 -100 560 -100 {lab=firstn}
N 560 -100 670 -100 {lab=firstn}
N 560 -100 560 80 {lab=firstn}
N 560 80 760 80 {lab=firstn}
C {lab_wire.sym} 340 -100 0 0 {name=l15 sig_type=std_logic lab=firstn}
N -240 -40 -320 -40 {lab=vss}
N 240 -40 320 -40 {lab=vss}
C {lab_pin.sym} -320 -40 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -40 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 -40 0 1 {name=l18 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 200 -40 0 0 {name=l19 sig_type=std_logic lab=vcas}
N -240 -10 -240 20 {lab=lowp}
N -240 20 -240 50 {lab=lowp}
N -240 20 -340 20 {lab=lowp}
N -340 20 -440 20 {lab=lowp}
N -440 20 -440 50 {lab=lowp}
C {lab_wire.sym} -340 20 0 0 {name=l20 sig_type=std_logic lab=lowp}
N 240 -10 240 20 {lab=lown}
N 240 20 240 50 {lab=lown}
N 240 20 340 20 {lab=lown}
N 340 20 440 20 {lab=lown}
N 440 20 440 50 {lab=lown}
C {lab_wire.sym} 340 20 0 0 {name=l21 sig_type=std_logic lab=lown}
N -240 80 -250 80 {lab=vss}
N -250 80 -250 110 {lab=vss}
N -250 110 -240 110 {lab=vss}
N -240 110 -240 160 {lab=vss}
N -440 80 -430 80 {lab=vss}
N -430 80 -430 110 {lab=vss}
N -430 110 -440 110 {lab=vss}
N -440 110 -440 160 {lab=vss}
N 240 80 250 80 {lab=vss}
N 250 80 250 110 {lab=vss}
N 250 110 240 110 {lab=vss}
N 240 110 240 160 {lab=vss}
N 440 80 430 80 {lab=vss}
N 430 80 430 110 {lab=vss}
N 430 110 440 110 {lab=vss}
N 440 110 440 160 {lab=vss}
C {lab_pin.sym} -480 80 0 0 {name=l22 sig_type=std_logic lab=ib}
C {lab_pin.sym} 480 80 0 1 {name=l23 sig_type=std_logic lab=ib}
N 0 -70 0 -100 {lab=cmc}
N -120 -100 0 -100 {lab=cmc}
N 0 -100 40 -100 {lab=cmc}
N 40 -100 120 -100 {lab=cmc}
N 40 -140 40 -100 {lab=cmc}
N -120 -100 -120 80 {lab=cmc}
N -200 80 -120 80 {lab=cmc}
N -120 80 -40 80 {lab=cmc}
N 120 -100 120 80 {lab=cmc}
N 120 80 200 80 {lab=cmc}
N 0 -40 60 -40 {lab=vss}
C {lab_pin.sym} 60 -40 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -40 0 0 {name=l25 sig_type=std_logic lab=vcas}
N 0 -10 0 50 {lab=cmlow}
N 0 80 10 80 {lab=vss}
N 10 80 10 110 {lab=vss}
N 10 110 0 110 {lab=vss}
N 0 110 0 160 {lab=vss}
N -800 -330 -800 -160 {lab=outp}
N -800 -160 -800 50 {lab=outp}
N -800 -160 -880 -160 {lab=outp}
N -670 50 -800 50 {lab=outp}
N -670 -40 -670 -10 {lab=zerop}
N -800 80 -810 80 {lab=vss}
N -810 80 -810 110 {lab=vss}
N -810 110 -800 110 {lab=vss}
N -800 110 -800 160 {lab=vss}
N 800 -330 800 -160 {lab=outn}
N 800 -160 800 50 {lab=outn}
N 800 -160 880 -160 {lab=outn}
N 670 50 800 50 {lab=outn}
N 670 -40 670 -10 {lab=zeron}
N 800 80 810 80 {lab=vss}
N 810 80 810 110 {lab=vss}
N 810 110 800 110 {lab=vss}
N 800 110 800 160 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1340 80 0 1 {name=M1 l=4u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {terminates ib,
two units of 0.5 uA} -1420 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1220 80 0 0 {name=M2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {0.5 uA into the
PMOS reference} -1260 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1180 -360 0 1 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {PMOS unit, nominally 0.5 uA} -1250 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1060 -360 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cascode bias current} -1090 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1060 -200 0 0 {name=M5 l=0.5u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.544p ad=0.544p ps=3.88u pd=3.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same density as
M18 and M19} -1030 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1060 80 0 0 {name=M6 l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long device sets about
0.12 V under the cascodes} -1110 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -360 0 0 {name=M7 l=2u w=2u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail, 7 uA, twice the pair
gm of the first cut} -70 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -260 0 0 {name=M8 l=0.5u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
as=7.2p ad=7.2p ps=41.44u pd=41.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {input pair, weak inversion,
short for a small gate load} -150 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -260 0 1 {name=M9 l=0.5u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
as=7.2p ad=7.2p ps=41.44u pd=41.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches M8} 100 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -170 0 1 {name=M10 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {grounded-gate cascode,
wide so its source stays
0.15 V under the tail} -150 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -170 0 0 {name=M11 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches M10} 100 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -360 0 1 {name=M12 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {pull-up lifts the first stage
when the pair is off} -560 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -360 0 0 {name=M13 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches M12} 440 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -40 0 0 {name=M14 l=0.5u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.544p ad=0.544p ps=3.88u pd=3.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {replica cascode, so
M15 sees the loads'
drain voltage} -115 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 80 0 0 {name=M15 l=0.5u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CM input, two short units
for a fast cmc node} -80 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 80 0 1 {name=M16 l=0.5u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {load, four times M15 so that
the CMFB pair sits balanced,
eight units for less flicker noise} -330 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 80 0 0 {name=M17 l=0.5u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches M16} 200 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -40 0 1 {name=M18 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {load cascode, the
NMOS output
resistance is poor} -470 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -40 0 0 {name=M19 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches M18} 390 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 80 0 1 {name=M20 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {output, 16 um for a low V_DSsat
at the negative peak, which
sets THD at code 15} -880 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 80 0 0 {name=M21 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches M20} 760 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 -360 0 0 {name=M22 l=2u w=2u ng=1 m=11 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {about 6.6 uA source, the mixer takes
3.3 uA peak, 4.8 uA clipped at slow_cold} -900 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -360 0 1 {name=M23 l=2u w=2u ng=1 m=11 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches M22} 760 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -670 -70 0 1 {name=R1 model=rppd w=0.5e-6 l=60e-6 m=1 b=0 body=vss spiceprefix=X}
T {nulling resistor,
about 30 kOhm} -655 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 670 -70 0 0 {name=R2 model=rppd w=0.5e-6 l=60e-6 m=1 b=0 body=vss spiceprefix=X}
T {matches R1} 570 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -670 20 0 0 {name=C1 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
T {Miller capacitor,
about 0.13 pF} -790 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 670 20 0 1 {name=C2 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
T {matches C1} 705 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 80 0 0 {name=M24 l=4u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {fixed load, 1.8 uA, so the
CMFB balances at its centre} -520 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 80 0 1 {name=M25 l=4u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches M24} 400 175 0 0 0.2 0.2 {}
