v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Placed by tools/draft_schematic.py; this schematic is the source of fbarray} -400 -320 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=sum}
C {iopin.sym} -400 120 0 0 {name=p4 lab=out}
C {iopin.sym} -400 160 0 0 {name=p5 lab=park}
C {ipin.sym} -400 200 0 0 {name=p6 lab=g3}
C {ipin.sym} -400 240 0 0 {name=p7 lab=g2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=g1}
C {ipin.sym} -400 320 0 0 {name=p9 lab=g0}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CF0 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=sum}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=out}
T {fixed unit, 25.9 fF} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CF1 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 520 -30 0 1 {name=l3 sig_type=std_logic lab=sum}
C {lab_pin.sym} 520 30 0 1 {name=l4 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CF2 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 1040 -30 0 1 {name=l5 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1040 30 0 1 {name=l6 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=C0U0 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 1560 -30 0 1 {name=l7 sig_type=std_logic lab=top0}
C {lab_pin.sym} 1560 30 0 1 {name=l8 sig_type=std_logic lab=out}
T {bit 0, own instance per unit for mismatch} 1620 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MS0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 -30 0 1 {name=l9 sig_type=std_logic lab=top0}
C {lab_pin.sym} 2060 0 0 0 {name=l10 sig_type=std_logic lab=select0}
C {lab_pin.sym} 2100 30 0 1 {name=l11 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2100 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {scaled with the bit, about 10 kOhm per unit} 2140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 -30 0 1 {name=l13 sig_type=std_logic lab=top0}
C {lab_pin.sym} 2580 0 0 0 {name=l14 sig_type=std_logic lab=parked0}
C {lab_pin.sym} 2620 30 0 1 {name=l15 sig_type=std_logic lab=park}
C {lab_pin.sym} 2620 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {parks the plate on the lshift output} 2660 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=select0}
C {lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=g0}
C {lab_pin.sym} 20 290 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {code inverter, selects when low} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 290 0 1 {name=l21 sig_type=std_logic lab=select0}
C {lab_pin.sym} 500 260 0 0 {name=l22 sig_type=std_logic lab=g0}
C {lab_pin.sym} 540 230 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 260 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MJ0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 230 0 1 {name=l25 sig_type=std_logic lab=parked0}
C {lab_pin.sym} 1020 260 0 0 {name=l26 sig_type=std_logic lab=select0}
C {lab_pin.sym} 1060 290 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {complement for the park switch} 1100 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 260 0 0 {name=MJ0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 290 0 1 {name=l29 sig_type=std_logic lab=parked0}
C {lab_pin.sym} 1540 260 0 0 {name=l30 sig_type=std_logic lab=select0}
C {lab_pin.sym} 1580 230 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 260 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2080 260 0 0 {name=C1U0 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 2080 230 0 1 {name=l33 sig_type=std_logic lab=top1}
C {lab_pin.sym} 2080 290 0 1 {name=l34 sig_type=std_logic lab=out}
T {bit 1, own instance per unit for mismatch} 2140 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 260 0 0 {name=C1U1 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 2600 230 0 1 {name=l35 sig_type=std_logic lab=top1}
C {lab_pin.sym} 2600 290 0 1 {name=l36 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 490 0 1 {name=l37 sig_type=std_logic lab=top1}
C {lab_pin.sym} -20 520 0 0 {name=l38 sig_type=std_logic lab=select1}
C {lab_pin.sym} 20 550 0 1 {name=l39 sig_type=std_logic lab=sum}
C {lab_pin.sym} 20 520 0 1 {name=l40 sig_type=std_logic lab=vss}
T {scaled with the bit, about 10 kOhm per unit} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 490 0 1 {name=l41 sig_type=std_logic lab=top1}
C {lab_pin.sym} 500 520 0 0 {name=l42 sig_type=std_logic lab=parked1}
C {lab_pin.sym} 540 550 0 1 {name=l43 sig_type=std_logic lab=park}
C {lab_pin.sym} 540 520 0 1 {name=l44 sig_type=std_logic lab=vss}
T {parks the plate on the lshift output} 580 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 490 0 1 {name=l45 sig_type=std_logic lab=select1}
C {lab_pin.sym} 1020 520 0 0 {name=l46 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1060 550 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 520 0 1 {name=l48 sig_type=std_logic lab=vss}
T {code inverter, selects when low} 1100 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 520 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 550 0 1 {name=l49 sig_type=std_logic lab=select1}
C {lab_pin.sym} 1540 520 0 0 {name=l50 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1580 490 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 520 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 520 0 0 {name=MJ1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 490 0 1 {name=l53 sig_type=std_logic lab=parked1}
C {lab_pin.sym} 2060 520 0 0 {name=l54 sig_type=std_logic lab=select1}
C {lab_pin.sym} 2100 550 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 520 0 1 {name=l56 sig_type=std_logic lab=vss}
T {complement for the park switch} 2140 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 520 0 0 {name=MJ1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 550 0 1 {name=l57 sig_type=std_logic lab=parked1}
C {lab_pin.sym} 2580 520 0 0 {name=l58 sig_type=std_logic lab=select1}
C {lab_pin.sym} 2620 490 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 520 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=C2U0 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 0 750 0 1 {name=l61 sig_type=std_logic lab=top2}
C {lab_pin.sym} 0 810 0 1 {name=l62 sig_type=std_logic lab=out}
T {bit 2, own instance per unit for mismatch} 60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 780 0 0 {name=C2U1 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 520 750 0 1 {name=l63 sig_type=std_logic lab=top2}
C {lab_pin.sym} 520 810 0 1 {name=l64 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1040 780 0 0 {name=C2U2 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 1040 750 0 1 {name=l65 sig_type=std_logic lab=top2}
C {lab_pin.sym} 1040 810 0 1 {name=l66 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1560 780 0 0 {name=C2U3 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 1560 750 0 1 {name=l67 sig_type=std_logic lab=top2}
C {lab_pin.sym} 1560 810 0 1 {name=l68 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 780 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 750 0 1 {name=l69 sig_type=std_logic lab=top2}
C {lab_pin.sym} 2060 780 0 0 {name=l70 sig_type=std_logic lab=select2}
C {lab_pin.sym} 2100 810 0 1 {name=l71 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2100 780 0 1 {name=l72 sig_type=std_logic lab=vss}
T {scaled with the bit, about 10 kOhm per unit} 2140 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 780 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 750 0 1 {name=l73 sig_type=std_logic lab=top2}
C {lab_pin.sym} 2580 780 0 0 {name=l74 sig_type=std_logic lab=parked2}
C {lab_pin.sym} 2620 810 0 1 {name=l75 sig_type=std_logic lab=park}
C {lab_pin.sym} 2620 780 0 1 {name=l76 sig_type=std_logic lab=vss}
T {parks the plate on the lshift output} 2660 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1010 0 1 {name=l77 sig_type=std_logic lab=select2}
C {lab_pin.sym} -20 1040 0 0 {name=l78 sig_type=std_logic lab=g2}
C {lab_pin.sym} 20 1070 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l80 sig_type=std_logic lab=vss}
T {code inverter, selects when low} 60 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1040 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1070 0 1 {name=l81 sig_type=std_logic lab=select2}
C {lab_pin.sym} 500 1040 0 0 {name=l82 sig_type=std_logic lab=g2}
C {lab_pin.sym} 540 1010 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1040 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1040 0 0 {name=MJ2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 1010 0 1 {name=l85 sig_type=std_logic lab=parked2}
C {lab_pin.sym} 1020 1040 0 0 {name=l86 sig_type=std_logic lab=select2}
C {lab_pin.sym} 1060 1070 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1040 0 1 {name=l88 sig_type=std_logic lab=vss}
T {complement for the park switch} 1100 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1040 0 0 {name=MJ2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1070 0 1 {name=l89 sig_type=std_logic lab=parked2}
C {lab_pin.sym} 1540 1040 0 0 {name=l90 sig_type=std_logic lab=select2}
C {lab_pin.sym} 1580 1010 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1040 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2080 1040 0 0 {name=C3U0 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 2080 1010 0 1 {name=l93 sig_type=std_logic lab=top3}
C {lab_pin.sym} 2080 1070 0 1 {name=l94 sig_type=std_logic lab=out}
T {bit 3, own instance per unit for mismatch} 2140 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1040 0 0 {name=C3U1 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 2600 1010 0 1 {name=l95 sig_type=std_logic lab=top3}
C {lab_pin.sym} 2600 1070 0 1 {name=l96 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C3U2 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 0 1270 0 1 {name=l97 sig_type=std_logic lab=top3}
C {lab_pin.sym} 0 1330 0 1 {name=l98 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 520 1300 0 0 {name=C3U3 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 520 1270 0 1 {name=l99 sig_type=std_logic lab=top3}
C {lab_pin.sym} 520 1330 0 1 {name=l100 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1040 1300 0 0 {name=C3U4 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 1040 1270 0 1 {name=l101 sig_type=std_logic lab=top3}
C {lab_pin.sym} 1040 1330 0 1 {name=l102 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1560 1300 0 0 {name=C3U5 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 1560 1270 0 1 {name=l103 sig_type=std_logic lab=top3}
C {lab_pin.sym} 1560 1330 0 1 {name=l104 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 2080 1300 0 0 {name=C3U6 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 2080 1270 0 1 {name=l105 sig_type=std_logic lab=top3}
C {lab_pin.sym} 2080 1330 0 1 {name=l106 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 2600 1300 0 0 {name=C3U7 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 2600 1270 0 1 {name=l107 sig_type=std_logic lab=top3}
C {lab_pin.sym} 2600 1330 0 1 {name=l108 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MS3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1530 0 1 {name=l109 sig_type=std_logic lab=top3}
C {lab_pin.sym} -20 1560 0 0 {name=l110 sig_type=std_logic lab=select3}
C {lab_pin.sym} 20 1590 0 1 {name=l111 sig_type=std_logic lab=sum}
C {lab_pin.sym} 20 1560 0 1 {name=l112 sig_type=std_logic lab=vss}
T {scaled with the bit, about 10 kOhm per unit} 60 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1560 0 0 {name=MP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1530 0 1 {name=l113 sig_type=std_logic lab=top3}
C {lab_pin.sym} 500 1560 0 0 {name=l114 sig_type=std_logic lab=parked3}
C {lab_pin.sym} 540 1590 0 1 {name=l115 sig_type=std_logic lab=park}
C {lab_pin.sym} 540 1560 0 1 {name=l116 sig_type=std_logic lab=vss}
T {parks the plate on the lshift output} 580 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1560 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 1530 0 1 {name=l117 sig_type=std_logic lab=select3}
C {lab_pin.sym} 1020 1560 0 0 {name=l118 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1060 1590 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1560 0 1 {name=l120 sig_type=std_logic lab=vss}
T {code inverter, selects when low} 1100 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1560 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1590 0 1 {name=l121 sig_type=std_logic lab=select3}
C {lab_pin.sym} 1540 1560 0 0 {name=l122 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1580 1530 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1560 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1560 0 0 {name=MJ3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 1530 0 1 {name=l125 sig_type=std_logic lab=parked3}
C {lab_pin.sym} 2060 1560 0 0 {name=l126 sig_type=std_logic lab=select3}
C {lab_pin.sym} 2100 1590 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1560 0 1 {name=l128 sig_type=std_logic lab=vss}
T {complement for the park switch} 2140 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1560 0 0 {name=MJ3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 1590 0 1 {name=l129 sig_type=std_logic lab=parked3}
C {lab_pin.sym} 2580 1560 0 0 {name=l130 sig_type=std_logic lab=select3}
C {lab_pin.sym} 2620 1530 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 1560 0 1 {name=l132 sig_type=std_logic lab=vdd}
