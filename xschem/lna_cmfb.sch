v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Placed by tools/draft_schematic.py; this schematic is the source of lna_cmfb} -400 -320 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=lsp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=lsn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vref}
C {opin.sym} -400 200 0 0 {name=p6 lab=cmc}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {same unit as the OTA mirrors} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {feeds the tail reference} 580 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MB2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 30 0 1 {name=l9 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {PMOS unit} 1100 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MTA l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 30 0 1 {name=l13 sig_type=std_logic lab=source_a}
C {lab_pin.sym} 1540 0 0 0 {name=l14 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1580 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {half a unit per side, split tail} 1620 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MTB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 30 0 1 {name=l17 sig_type=std_logic lab=source_b}
C {lab_pin.sym} 2060 0 0 0 {name=l18 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 2100 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {matches MTA} 2140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2600 0 0 0 {name=RD model=rhigh w=0.5u l=62u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l21 sig_type=std_logic lab=source_a}
C {lab_pin.sym} 2600 30 0 1 {name=l22 sig_type=std_logic lab=source_b}
T {degeneration, about 200 kOhm, sets the CM loop's crossing below the lshift pole} 2660 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MR1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l24 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=reference}
C {lab_pin.sym} 20 260 0 1 {name=l26 sig_type=std_logic lab=vss}
T {lshift replica, so the sensed level matches} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MR2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 230 0 1 {name=l27 sig_type=std_logic lab=reference}
C {lab_pin.sym} 500 260 0 0 {name=l28 sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 290 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 260 0 1 {name=l30 sig_type=std_logic lab=vss}
T {lshift replica current} 580 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 260 0 0 {name=RA model=rhigh w=0.5u l=50u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 1040 230 0 1 {name=l31 sig_type=std_logic lab=lsp}
C {lab_pin.sym} 1040 290 0 1 {name=l32 sig_type=std_logic lab=average}
T {passive averaging, 160 kOhm} 1100 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1560 260 0 0 {name=RB model=rhigh w=0.5u l=50u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 1560 230 0 1 {name=l33 sig_type=std_logic lab=lsn}
C {lab_pin.sym} 1560 290 0 1 {name=l34 sig_type=std_logic lab=average}
T {matches RA} 1620 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 260 0 0 {name=CA model=cap_cmim w=6u l=6u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 2080 230 0 1 {name=l35 sig_type=std_logic lab=lsp}
C {lab_pin.sym} 2080 290 0 1 {name=l36 sig_type=std_logic lab=average}
T {carries the average above the resistor pole} 2140 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 260 0 0 {name=CB model=cap_cmim w=6u l=6u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 2600 230 0 1 {name=l37 sig_type=std_logic lab=lsn}
C {lab_pin.sym} 2600 290 0 1 {name=l38 sig_type=std_logic lab=average}
T {matches CA} 2660 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MS l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 550 0 1 {name=l39 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 520 0 0 {name=l40 sig_type=std_logic lab=average}
C {lab_pin.sym} 20 490 0 1 {name=l41 sig_type=std_logic lab=source_a}
C {lab_pin.sym} 20 520 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {sees only the common mode} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 520 0 0 {name=MF l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 550 0 1 {name=l43 sig_type=std_logic lab=follow}
C {lab_pin.sym} 500 520 0 0 {name=l44 sig_type=std_logic lab=reference}
C {lab_pin.sym} 540 490 0 1 {name=l45 sig_type=std_logic lab=source_b}
C {lab_pin.sym} 540 520 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {matches MS} 580 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=MS1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 490 0 1 {name=l47 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1020 520 0 0 {name=l48 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1060 550 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 520 0 1 {name=l50 sig_type=std_logic lab=vss}
T {folds the sense current} 1100 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 520 0 0 {name=MF1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 490 0 1 {name=l51 sig_type=std_logic lab=follow}
C {lab_pin.sym} 1540 520 0 0 {name=l52 sig_type=std_logic lab=follow}
C {lab_pin.sym} 1580 550 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 520 0 1 {name=l54 sig_type=std_logic lab=vss}
T {balances MS1} 1620 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 520 0 0 {name=MS2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 490 0 1 {name=l55 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2060 520 0 0 {name=l56 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2100 550 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 520 0 1 {name=l58 sig_type=std_logic lab=vss}
T {copies it into the control diode} 2140 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 520 0 0 {name=MC l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 550 0 1 {name=l59 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2580 520 0 0 {name=l60 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2620 490 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 520 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {load unit, low impedance control node} 2660 470 0 0 0.2 0.2 {}
