v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {opin.sym} -400 80 0 0 {name=p3 lab=ib1}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib2}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib3}
C {opin.sym} -400 200 0 0 {name=p6 lab=ib4}
C {opin.sym} -400 240 0 0 {name=p7 lab=ib5}
C {opin.sym} -400 280 0 0 {name=p8 lab=ib6}
C {opin.sym} -400 320 0 0 {name=p9 lab=vbn}
C {opin.sym} -400 360 0 0 {name=p10 lab=vcml}
C {opin.sym} -400 400 0 0 {name=p11 lab=vcmb}
C {opin.sym} -400 440 0 0 {name=p12 lab=vctls}
C {opin.sym} -400 480 0 0 {name=p13 lab=vctln}
C {opin.sym} -400 520 0 0 {name=p14 lab=vctlb}
C {opin.sym} -400 560 0 0 {name=p15 lab=por}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W/L 5 keeps the core in weak inversion at 1 uA} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN2 l=2u w=10u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=vp}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=vn}
C {lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=rs}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {eight times MN1 sets the delta VGS across R1} 580 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R1 model=rppd w=0.5e-6 l=150e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l9 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1040 30 0 1 {name=l10 sig_type=std_logic lab=vss}
T {rppd, 1 uA at tt, tracks the gm target} 1100 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MP1 l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 30 0 1 {name=l11 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1540 0 0 0 {name=l12 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {long L for mirror accuracy, no room to cascode} 1620 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MP2 l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 30 0 1 {name=l15 sig_type=std_logic lab=vn}
C {lab_pin.sym} 2060 0 0 0 {name=l16 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {matches MP1} 2140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MS1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 30 0 1 {name=l19 sig_type=std_logic lab=st}
C {lab_pin.sym} 2580 0 0 0 {name=l20 sig_type=std_logic lab=vcml}
C {lab_pin.sym} 2620 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 0 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {weak pull-up, tens of nA, off once vcml is low enough} 2660 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MS2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=st}
C {lab_pin.sym} -20 260 0 0 {name=l24 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l26 sig_type=std_logic lab=vss}
T {pulls st low once the core runs} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MS3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 230 0 1 {name=l27 sig_type=std_logic lab=vp}
C {lab_pin.sym} 500 260 0 0 {name=l28 sig_type=std_logic lab=st}
C {lab_pin.sym} 540 290 0 1 {name=l29 sig_type=std_logic lab=vn}
C {lab_pin.sym} 540 260 0 1 {name=l30 sig_type=std_logic lab=vss}
T {kicks vp toward vn, reverse biased when running} 580 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MO1 l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 290 0 1 {name=l31 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 1020 260 0 0 {name=l32 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1060 230 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 260 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {copy of MP1, 1 uA output} 1100 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 260 0 0 {name=MO2 l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 290 0 1 {name=l35 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 1540 260 0 0 {name=l36 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1580 230 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 260 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {copy of MP1, 1 uA output} 1620 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 260 0 0 {name=MO3 l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 290 0 1 {name=l39 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 2060 260 0 0 {name=l40 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2100 230 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 260 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {copy of MP1, 1 uA output} 2140 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 260 0 0 {name=MO4 l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 290 0 1 {name=l43 sig_type=std_logic lab=ib4}
C {lab_pin.sym} 2580 260 0 0 {name=l44 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2620 230 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 260 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {copy of MP1, 1 uA output} 2660 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MO5 l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 550 0 1 {name=l47 sig_type=std_logic lab=ib5}
C {lab_pin.sym} -20 520 0 0 {name=l48 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 490 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {copy of MP1, 1 uA output} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 520 0 0 {name=MO6 l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 550 0 1 {name=l51 sig_type=std_logic lab=ib6}
C {lab_pin.sym} 500 520 0 0 {name=l52 sig_type=std_logic lab=vp}
C {lab_pin.sym} 540 490 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 520 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {copy of MP1, 1 uA output} 580 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=MB1 l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 550 0 1 {name=l55 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 520 0 0 {name=l56 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1060 490 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 520 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {copy of MP1} 1100 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 520 0 0 {name=MB2 l=0.5u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.816p ad=0.816p ps=5.48u pd=5.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 490 0 1 {name=l59 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1540 520 0 0 {name=l60 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 550 0 1 {name=l61 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1580 520 0 1 {name=l62 sig_type=std_logic lab=vss}
T {pair replica at the pair current density} 1620 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2080 520 0 0 {name=RB model=rhigh w=0.5e-6 l=62e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 2080 490 0 1 {name=l63 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2080 550 0 1 {name=l64 sig_type=std_logic lab=vss}
T {rhigh, about 0.2 V of tail room, rhigh against rppd flattens it over corners} 2140 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2600 520 0 0 {name=RD1 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 2600 490 0 1 {name=l65 sig_type=std_logic lab=dv1}
C {lab_pin.sym} 2600 550 0 1 {name=l66 sig_type=std_logic lab=vss}
T {rhigh unit of the supply divider} 2660 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 780 0 0 {name=RD2 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l67 sig_type=std_logic lab=dv2}
C {lab_pin.sym} 0 810 0 1 {name=l68 sig_type=std_logic lab=dv1}
T {rhigh unit of the supply divider} 60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 780 0 0 {name=RD3 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 520 750 0 1 {name=l69 sig_type=std_logic lab=dv3}
C {lab_pin.sym} 520 810 0 1 {name=l70 sig_type=std_logic lab=dv2}
T {rhigh unit of the supply divider} 580 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 780 0 0 {name=RD4 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 1040 750 0 1 {name=l71 sig_type=std_logic lab=dv4}
C {lab_pin.sym} 1040 810 0 1 {name=l72 sig_type=std_logic lab=dv3}
T {rhigh unit of the supply divider} 1100 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1560 780 0 0 {name=RD5 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 1560 750 0 1 {name=l73 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 1560 810 0 1 {name=l74 sig_type=std_logic lab=dv4}
T {rhigh unit of the supply divider} 1620 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2080 780 0 0 {name=RD6 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 2080 750 0 1 {name=l75 sig_type=std_logic lab=dv6}
C {lab_pin.sym} 2080 810 0 1 {name=l76 sig_type=std_logic lab=vcmb}
T {rhigh unit of the supply divider} 2140 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2600 780 0 0 {name=RD7 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 2600 750 0 1 {name=l77 sig_type=std_logic lab=dv7}
C {lab_pin.sym} 2600 810 0 1 {name=l78 sig_type=std_logic lab=dv6}
T {rhigh unit of the supply divider} 2660 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1040 0 0 {name=RD8 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 0 1010 0 1 {name=l79 sig_type=std_logic lab=dv8}
C {lab_pin.sym} 0 1070 0 1 {name=l80 sig_type=std_logic lab=dv7}
T {rhigh unit of the supply divider} 60 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 1040 0 0 {name=RD9 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 520 1010 0 1 {name=l81 sig_type=std_logic lab=dv9}
C {lab_pin.sym} 520 1070 0 1 {name=l82 sig_type=std_logic lab=dv8}
T {rhigh unit of the supply divider} 580 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 1040 0 0 {name=RD10 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 1040 1010 0 1 {name=l83 sig_type=std_logic lab=dv10}
C {lab_pin.sym} 1040 1070 0 1 {name=l84 sig_type=std_logic lab=dv9}
T {rhigh unit of the supply divider} 1100 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1560 1040 0 0 {name=RD11 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 1560 1010 0 1 {name=l85 sig_type=std_logic lab=dv11}
C {lab_pin.sym} 1560 1070 0 1 {name=l86 sig_type=std_logic lab=dv10}
T {rhigh unit of the supply divider} 1620 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2080 1040 0 0 {name=RD12 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 2080 1010 0 1 {name=l87 sig_type=std_logic lab=dv12}
C {lab_pin.sym} 2080 1070 0 1 {name=l88 sig_type=std_logic lab=dv11}
T {rhigh unit of the supply divider} 2140 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2600 1040 0 0 {name=RD13 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 2600 1010 0 1 {name=l89 sig_type=std_logic lab=dv13}
C {lab_pin.sym} 2600 1070 0 1 {name=l90 sig_type=std_logic lab=dv12}
T {rhigh unit of the supply divider} 2660 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1300 0 0 {name=RD14 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l91 sig_type=std_logic lab=dv14}
C {lab_pin.sym} 0 1330 0 1 {name=l92 sig_type=std_logic lab=dv13}
T {rhigh unit of the supply divider} 60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 1300 0 0 {name=RD15 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 520 1270 0 1 {name=l93 sig_type=std_logic lab=dv15}
C {lab_pin.sym} 520 1330 0 1 {name=l94 sig_type=std_logic lab=dv14}
T {rhigh unit of the supply divider} 580 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 1300 0 0 {name=RD16 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 1040 1270 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1330 0 1 {name=l96 sig_type=std_logic lab=dv15}
T {rhigh unit of the supply divider} 1100 1250 0 0 0.2 0.2 {}
T {LNA CM REFERENCE} 0 3100 0 0 0.4 0.4 {}
T {vcml is the middle of the LNA output window, from replicas of its two ends: the folding node held by the booster and the load drain one rppd drop below vdd.} 0 3130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1300 0 0 {name=ML1 l=2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.238p ad=0.238p ps=2.08u pd=2.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1270 0 1 {name=l97 sig_type=std_logic lab=window_bottom}
C {lab_pin.sym} 1540 1300 0 0 {name=l98 sig_type=std_logic lab=window_bottom}
C {lab_pin.sym} 1580 1330 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1300 0 1 {name=l100 sig_type=std_logic lab=vss}
T {booster replica at its current density, sits at the folding node} 1620 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1300 0 0 {name=ML2 l=2u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.38p ad=2.38p ps=14.7u pd=14.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 1270 0 1 {name=l101 sig_type=std_logic lab=window_top}
C {lab_pin.sym} 2060 1300 0 0 {name=l102 sig_type=std_logic lab=vn}
C {lab_pin.sym} 2100 1330 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1300 0 1 {name=l104 sig_type=std_logic lab=vss}
T {0.7 unit, the divider takes the other 0.3 through RW} 2140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3260 0 0 {name=ML3 l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 3290 0 1 {name=l400 sig_type=std_logic lab=window_bottom}
C {lab_pin.sym} -20 3260 0 0 {name=l401 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 3230 0 1 {name=l402 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3260 0 1 {name=l403 sig_type=std_logic lab=vdd}
T {copy of MP1} 60 3210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 3260 0 0 {name=RW model=rppd w=0.5e-6 l=460e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 520 3230 0 1 {name=l404 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 3290 0 1 {name=l405 sig_type=std_logic lab=window_top}
T {matches RT in lna_ota, so window_top sits at load_p} 580 3210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 3260 0 0 {name=RM1 model=rhigh w=0.5e-6 l=310e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 1040 3230 0 1 {name=l406 sig_type=std_logic lab=window_top}
C {lab_pin.sym} 1040 3290 0 1 {name=l407 sig_type=std_logic lab=vcml}
T {about 1 MOhm} 1100 3210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1560 3260 0 0 {name=RM2 model=rhigh w=0.5e-6 l=310e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 1560 3230 0 1 {name=l408 sig_type=std_logic lab=vcml}
C {lab_pin.sym} 1560 3290 0 1 {name=l409 sig_type=std_logic lab=window_bottom}
T {matches RM1} 1620 3210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1300 0 0 {name=MA1 l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 1330 0 1 {name=l105 sig_type=std_logic lab=nlow}
C {lab_pin.sym} 2580 1300 0 0 {name=l106 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2620 1270 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 1300 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {long L gives about 50 nA} 2660 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MA2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1530 0 1 {name=l109 sig_type=std_logic lab=nlow}
C {lab_pin.sym} -20 1560 0 0 {name=l110 sig_type=std_logic lab=nlow}
C {lab_pin.sym} 20 1590 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l112 sig_type=std_logic lab=vss}
T {narrow and long so the diode stays saturated when hot} 60 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1560 0 0 {name=MA3 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1530 0 1 {name=l113 sig_type=std_logic lab=plow}
C {lab_pin.sym} 500 1560 0 0 {name=l114 sig_type=std_logic lab=nlow}
C {lab_pin.sym} 540 1590 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1560 0 1 {name=l116 sig_type=std_logic lab=vss}
T {copy of MA2} 580 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1560 0 0 {name=MA4 l=4u w=1u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 1590 0 1 {name=l117 sig_type=std_logic lab=plow}
C {lab_pin.sym} 1020 1560 0 0 {name=l118 sig_type=std_logic lab=plow}
C {lab_pin.sym} 1060 1530 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1560 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {ten units, 5 nA per unit} 1100 1510 0 0 0.2 0.2 {}
T {PSEUDO-RESISTOR FOLLOWER BIAS} 0 1960 0 0 0.4 0.4 {}
T {One gate bias per group, so a fault in one group leaves the others. Each pseudores copies a quarter of a 5 nA unit into its gate follower.} 0 1990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MRS1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2050 0 1 {name=l300 sig_type=std_logic lab=vctls}
C {lab_pin.sym} -20 2080 0 0 {name=l301 sig_type=std_logic lab=nlow}
C {lab_pin.sym} 20 2110 0 1 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2080 0 1 {name=l303 sig_type=std_logic lab=vss}
T {copy of MA2} 40 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2080 0 0 {name=MRS2 l=4u w=1u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 2110 0 1 {name=l304 sig_type=std_logic lab=vctls}
C {lab_pin.sym} 500 2080 0 0 {name=l305 sig_type=std_logic lab=vctls}
C {lab_pin.sym} 540 2050 0 1 {name=l306 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2080 0 1 {name=l307 sig_type=std_logic lab=vdd}
T {ten 5 nA units, as MA4} 560 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2080 0 0 {name=MRB1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 2050 0 1 {name=l316 sig_type=std_logic lab=vctlb}
C {lab_pin.sym} 2060 2080 0 0 {name=l317 sig_type=std_logic lab=nlow}
C {lab_pin.sym} 2100 2110 0 1 {name=l318 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 2080 0 1 {name=l319 sig_type=std_logic lab=vss}
T {copy of MA2} 2120 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2080 0 0 {name=MRB2 l=4u w=1u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 2110 0 1 {name=l320 sig_type=std_logic lab=vctlb}
C {lab_pin.sym} 2580 2080 0 0 {name=l321 sig_type=std_logic lab=vctlb}
C {lab_pin.sym} 2620 2050 0 1 {name=l322 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 2080 0 1 {name=l323 sig_type=std_logic lab=vdd}
T {ten 5 nA units, as MA4} 2640 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3540 0 0 {name=MQ1 l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 3570 0 1 {name=l193 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1540 3540 0 0 {name=l194 sig_type=std_logic lab=plow}
C {lab_pin.sym} 1580 3510 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 3540 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {two 5 nA units charge CQ} 1620 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 3540 0 0 {name=CQ model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 2080 3510 0 1 {name=l197 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 2080 3570 0 1 {name=l198 sig_type=std_logic lab=vss}
T {about 10 us from start to the trip point at tt} 2140 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 3540 0 0 {name=MQ2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 3570 0 1 {name=l199 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2580 3540 0 0 {name=l200 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 2620 3510 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 3540 0 1 {name=l202 sig_type=std_logic lab=vdd}
T {long devices limit the crowbar current on the slow ramp} 2660 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3800 0 0 {name=MQ3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 3770 0 1 {name=l203 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 3800 0 0 {name=l204 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 20 3830 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3800 0 1 {name=l206 sig_type=std_logic lab=vss}
T {long devices limit the crowbar current on the slow ramp} 60 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3800 0 0 {name=MQ4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 3830 0 1 {name=l207 sig_type=std_logic lab=x2}
C {lab_pin.sym} 500 3800 0 0 {name=l208 sig_type=std_logic lab=x1}
C {lab_pin.sym} 540 3770 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 3800 0 1 {name=l210 sig_type=std_logic lab=vdd}
T {minimum inverter} 580 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3800 0 0 {name=MQ5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 3770 0 1 {name=l211 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1020 3800 0 0 {name=l212 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1060 3830 0 1 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 3800 0 1 {name=l214 sig_type=std_logic lab=vss}
T {minimum inverter} 1100 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3800 0 0 {name=MQ6 l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 3830 0 1 {name=l215 sig_type=std_logic lab=por}
C {lab_pin.sym} 1540 3800 0 0 {name=l216 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1580 3770 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 3800 0 1 {name=l218 sig_type=std_logic lab=vdd}
T {long, so the release edge of about 12 ns injects little charge} 1620 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 3800 0 0 {name=MQ7 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 3770 0 1 {name=l219 sig_type=std_logic lab=por}
C {lab_pin.sym} 2060 3800 0 0 {name=l220 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2100 3830 0 1 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 3800 0 1 {name=l222 sig_type=std_logic lab=vss}
T {drives about 50 fF of switch gates} 2140 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 3800 0 0 {name=MV1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 3830 0 1 {name=l223 sig_type=std_logic lab=level}
C {lab_pin.sym} 2580 3800 0 0 {name=l224 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2620 3770 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 3800 0 1 {name=l226 sig_type=std_logic lab=vdd}
T {weak against MV2, so CQ is held until the supply passes about 0.8 to 1 V} 2660 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4060 0 0 {name=MV2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 4030 0 1 {name=l227 sig_type=std_logic lab=level}
C {lab_pin.sym} -20 4060 0 0 {name=l228 sig_type=std_logic lab=nlow}
C {lab_pin.sym} 20 4090 0 1 {name=l229 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4060 0 1 {name=l230 sig_type=std_logic lab=vss}
T {copy of MA2} 60 4010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 4060 0 0 {name=MV3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 4090 0 1 {name=l231 sig_type=std_logic lab=hold}
C {lab_pin.sym} 500 4060 0 0 {name=l232 sig_type=std_logic lab=level}
C {lab_pin.sym} 540 4030 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 4060 0 1 {name=l234 sig_type=std_logic lab=vdd}
T {long inverter} 580 4010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4060 0 0 {name=MV4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 4030 0 1 {name=l235 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1020 4060 0 0 {name=l236 sig_type=std_logic lab=level}
C {lab_pin.sym} 1060 4090 0 1 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 4060 0 1 {name=l238 sig_type=std_logic lab=vss}
T {long inverter} 1100 4010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4060 0 0 {name=MV5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 4030 0 1 {name=l239 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1540 4060 0 0 {name=l240 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1580 4090 0 1 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 4060 0 1 {name=l242 sig_type=std_logic lab=vss}
T {holds CQ empty until the supply is up} 1620 4010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4880 0 0 {name=MRN1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 4850 0 1 {name=l800 sig_type=std_logic lab=vctln}
C {lab_pin.sym} -20 4880 0 0 {name=l801 sig_type=std_logic lab=nlow}
C {lab_pin.sym} 20 4910 0 1 {name=l802 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4880 0 1 {name=l803 sig_type=std_logic lab=vss}
T {copy of MA2} 40 4830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 4880 0 0 {name=MRN2 l=4u w=1u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 4910 0 1 {name=l804 sig_type=std_logic lab=vctln}
C {lab_pin.sym} 500 4880 0 0 {name=l805 sig_type=std_logic lab=vctln}
C {lab_pin.sym} 540 4850 0 1 {name=l806 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 4880 0 1 {name=l807 sig_type=std_logic lab=vdd}
T {twenty units, so the NMOS gate followers run at half the others for low noise} 560 4830 0 0 0.2 0.2 {}
