v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vref}
C {opin.sym} -400 200 0 0 {name=p6 lab=cmc}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {terminates ib} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {0.5 uA into the PMOS reference} 580 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 30 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {PMOS unit, nominally 0.5 uA} 1100 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 30 0 1 {name=l13 sig_type=std_logic lab=srca}
C {lab_pin.sym} 1540 0 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1580 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {split tail, so R3 carries no DC current} 1620 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 30 0 1 {name=l17 sig_type=std_logic lab=srcb}
C {lab_pin.sym} 2060 0 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2100 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {matches M4} 2140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2600 0 0 0 {name=R1 model=rhigh w=0.5e-6 l=620e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2600 30 0 1 {name=l22 sig_type=std_logic lab=avg}
T {about 2 MOhm, passive CM sensing} 2660 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 260 0 0 {name=R2 model=rhigh w=0.5e-6 l=620e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 290 0 1 {name=l24 sig_type=std_logic lab=avg}
T {matches R1} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 260 0 0 {name=C1 model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 520 230 0 1 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 290 0 1 {name=l26 sig_type=std_logic lab=avg}
T {bypass, keeps the sensing flat inside the CM loop} 580 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 260 0 0 {name=C2 model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 1040 230 0 1 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1040 290 0 1 {name=l28 sig_type=std_logic lab=avg}
T {matches C1} 1100 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1560 260 0 0 {name=R3 model=rhigh w=0.5e-6 l=62e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 1560 230 0 1 {name=l29 sig_type=std_logic lab=srca}
C {lab_pin.sym} 1560 290 0 1 {name=l30 sig_type=std_logic lab=srcb}
T {degeneration, sets the CM loop gain} 1620 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 260 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 290 0 1 {name=l31 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2060 260 0 0 {name=l32 sig_type=std_logic lab=avg}
C {lab_pin.sym} 2100 230 0 1 {name=l33 sig_type=std_logic lab=srca}
C {lab_pin.sym} 2100 260 0 1 {name=l34 sig_type=std_logic lab=srca}
T {a low average sinks more into cmc and lifts the outputs} 2140 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 260 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 260 0 0 {name=l36 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2620 230 0 1 {name=l37 sig_type=std_logic lab=srcb}
C {lab_pin.sym} 2620 260 0 1 {name=l38 sig_type=std_logic lab=srcb}
T {reference side} 2660 210 0 0 0.2 0.2 {}
