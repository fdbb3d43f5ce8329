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
C {ipin.sym} -400 280 0 0 {name=p8 lab=vload}
T {BIAS} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {NMOS unit for the follower sinks} 60 -50 0 0 0.2 0.2 {}
T {SENSE FOLLOWERS} 0 140 0 0 0.4 0.4 {}
T {The followers see only their own averaging network, not the parked feedback units, so their pole sits far above the CM crossover.} 0 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MFP l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 270 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 330 0 1 {name=l15 sig_type=std_logic lab=shift_p}
C {lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {lshift follower at half its current and width} 60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=MFN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 270 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 300 0 0 {name=l18 sig_type=std_logic lab=outn}
C {lab_pin.sym} 540 330 0 1 {name=l19 sig_type=std_logic lab=shift_n}
C {lab_pin.sym} 540 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matches MFP} 580 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=MR1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 270 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 300 0 0 {name=l22 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1060 330 0 1 {name=l23 sig_type=std_logic lab=reference}
C {lab_pin.sym} 1060 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matches MFP, so the sensed level matches} 1100 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 300 0 0 {name=MFPS l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 270 0 1 {name=l25 sig_type=std_logic lab=shift_p}
C {lab_pin.sym} 1540 300 0 0 {name=l26 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 330 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {half a unit} 1620 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 300 0 0 {name=MFNS l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 270 0 1 {name=l29 sig_type=std_logic lab=shift_n}
C {lab_pin.sym} 2060 300 0 0 {name=l30 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2100 330 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {half a unit} 2140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 300 0 0 {name=MR2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 270 0 1 {name=l33 sig_type=std_logic lab=reference}
C {lab_pin.sym} 2580 300 0 0 {name=l34 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2620 330 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 300 0 1 {name=l36 sig_type=std_logic lab=vss}
T {half a unit} 2660 250 0 0 0.2 0.2 {}
T {AVERAGE} 0 440 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 560 0 0 {name=RA model=rhigh w=0.5u l=50u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 0 530 0 1 {name=l37 sig_type=std_logic lab=shift_p}
C {lab_pin.sym} 0 590 0 1 {name=l38 sig_type=std_logic lab=average}
T {passive averaging, 160 kOhm} 60 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 560 0 0 {name=RB model=rhigh w=0.5u l=50u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 520 530 0 1 {name=l39 sig_type=std_logic lab=shift_n}
C {lab_pin.sym} 520 590 0 1 {name=l40 sig_type=std_logic lab=average}
T {matches RA} 580 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 560 0 0 {name=CA model=cap_cmim w=6u l=6u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 1040 530 0 1 {name=l41 sig_type=std_logic lab=shift_p}
C {lab_pin.sym} 1040 590 0 1 {name=l42 sig_type=std_logic lab=average}
T {carries the average above the resistor pole} 1100 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 560 0 0 {name=CB model=cap_cmim w=6u l=6u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 1560 530 0 1 {name=l43 sig_type=std_logic lab=shift_n}
C {lab_pin.sym} 1560 590 0 1 {name=l44 sig_type=std_logic lab=average}
T {matches CA} 1620 510 0 0 0.2 0.2 {}
T {ERROR PAIR} 0 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 820 0 0 {name=MTA l=2u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 850 0 1 {name=l45 sig_type=std_logic lab=source_a}
C {lab_pin.sym} -20 820 0 0 {name=l46 sig_type=std_logic lab=vload}
C {lab_pin.sym} 20 790 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 820 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {two replica-load fingers per side, so the trim current follows the replica at every corner} 60 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 820 0 0 {name=MTB l=2u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 850 0 1 {name=l49 sig_type=std_logic lab=source_b}
C {lab_pin.sym} 500 820 0 0 {name=l50 sig_type=std_logic lab=vload}
C {lab_pin.sym} 540 790 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 820 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {matches MTA} 580 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 820 0 0 {name=RD model=rhigh w=0.5u l=25u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 1040 790 0 1 {name=l53 sig_type=std_logic lab=source_a}
C {lab_pin.sym} 1040 850 0 1 {name=l54 sig_type=std_logic lab=source_b}
T {degeneration, about 80 kOhm, sets the CM crossover below the lshift pole with the parked load and offsets the larger trim} 1100 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 820 0 0 {name=MS l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 850 0 1 {name=l55 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1540 820 0 0 {name=l56 sig_type=std_logic lab=average}
C {lab_pin.sym} 1580 790 0 1 {name=l57 sig_type=std_logic lab=source_a}
C {lab_pin.sym} 1580 820 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {sees only the common mode} 1620 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 820 0 0 {name=MF l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 850 0 1 {name=l59 sig_type=std_logic lab=follow}
C {lab_pin.sym} 2060 820 0 0 {name=l60 sig_type=std_logic lab=reference}
C {lab_pin.sym} 2100 790 0 1 {name=l61 sig_type=std_logic lab=source_b}
C {lab_pin.sym} 2100 820 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {matches MS} 2140 770 0 0 0.2 0.2 {}
T {CONTROL MIRROR} 0 960 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=MS1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1050 0 1 {name=l63 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 1080 0 0 {name=l64 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 1110 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1080 0 1 {name=l66 sig_type=std_logic lab=vss}
T {folds the sense current, long so the copy holds against cmc's higher drain voltage, narrow for a fast sense node} 60 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1080 0 0 {name=MF1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1050 0 1 {name=l67 sig_type=std_logic lab=follow}
C {lab_pin.sym} 500 1080 0 0 {name=l68 sig_type=std_logic lab=follow}
C {lab_pin.sym} 540 1110 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1080 0 1 {name=l70 sig_type=std_logic lab=vss}
T {balances MS1} 580 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1080 0 0 {name=MS2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 1050 0 1 {name=l71 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1020 1080 0 0 {name=l72 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1060 1110 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1080 0 1 {name=l74 sig_type=std_logic lab=vss}
T {copies it into the control diode} 1100 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1080 0 0 {name=MC l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1110 0 1 {name=l75 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1540 1080 0 0 {name=l76 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1580 1050 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1080 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {control diode, a third of each trim device in the OTA; 1 um long, so the cmc pole sits well above the CM crossover} 1620 1030 0 0 0.2 0.2 {}
