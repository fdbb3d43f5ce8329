v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=sump}
C {ipin.sym} -400 120 0 0 {name=p4 lab=summ}
C {ipin.sym} -400 160 0 0 {name=p5 lab=gnp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=gnm}
C {opin.sym} -400 240 0 0 {name=p7 lab=outp}
C {opin.sym} -400 280 0 0 {name=p8 lab=outn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=cmc}
C {iopin.sym} -400 360 0 0 {name=p10 lab=ib}
C {opin.sym} -400 440 0 0 {name=p12 lab=vload}
T {BIAS} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {NMOS mirror unit} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {one unit, about 20% high from its drain voltage} 580 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MB2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 30 0 1 {name=l9 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {PMOS mirror unit} 1100 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MB6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 sig_type=std_logic lab=bias_top}
C {lab_pin.sym} 1540 0 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {one unit for the PMOS cascode bias} 1620 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MB7 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 30 0 1 {name=l17 sig_type=std_logic lab=bias_top}
C {lab_pin.sym} 2060 0 0 0 {name=l18 sig_type=std_logic lab=bias_top}
C {lab_pin.sym} 2100 -30 0 1 {name=l19 sig_type=std_logic lab=top_drop}
C {lab_pin.sym} 2100 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {MKP at its current density, so load_p sits one resistor drop below vdd} 2140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=RT model=rppd w=0.5e-6 l=460e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 30 0 1 {name=l114 sig_type=std_logic lab=top_drop}
T {rppd like the reference resistor, so the fixed load's drain room is PTAT like its saturation voltage} 2660 -50 0 0 0.2 0.2 {}
T {INPUT PAIRS AND TAILS} 0 140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MTN l=2u w=2u ng=1 m=36 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} -20 260 0 0 {name=l22 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 290 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {36 units, 6% above the first cut for noise} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=MTP l=2u w=2u ng=1 m=36 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 290 0 1 {name=l25 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 500 260 0 0 {name=l26 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 540 230 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 260 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {18 units in half-unit fingers, reused by the NMOS pair at no supply cost} 580 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MNP l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 230 0 1 {name=l29 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 1020 260 0 0 {name=l30 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 1060 290 0 1 {name=l31 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 1060 260 0 1 {name=l32 sig_type=std_logic lab=vss}
T {weak inversion, 18 units each} 1100 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 260 0 0 {name=MNM l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 230 0 1 {name=l33 sig_type=std_logic lab=fold_m}
C {lab_pin.sym} 1540 260 0 0 {name=l34 sig_type=std_logic lab=gnm}
C {lab_pin.sym} 1580 290 0 1 {name=l35 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 1580 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {matches MNP} 1620 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 260 0 0 {name=MPP l=0.35u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 290 0 1 {name=l37 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 2060 260 0 0 {name=l38 sig_type=std_logic lab=sump}
C {lab_pin.sym} 2100 230 0 1 {name=l39 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 2100 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {area traded between flicker noise and gate current} 2140 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 260 0 0 {name=MPM l=0.35u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 290 0 1 {name=l41 sig_type=std_logic lab=fold_m}
C {lab_pin.sym} 2580 260 0 0 {name=l42 sig_type=std_logic lab=summ}
C {lab_pin.sym} 2620 230 0 1 {name=l43 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 2620 260 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {matches MPP} 2660 210 0 0 0.2 0.2 {}
T {FOLDED CASCODE} 0 400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MCP l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 490 0 1 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 520 0 0 {name=l46 sig_type=std_logic lab=boost_p}
C {lab_pin.sym} 20 550 0 1 {name=l47 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 20 520 0 1 {name=l48 sig_type=std_logic lab=vss}
T {long for output resistance, wide for a low saturation voltage} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=MCM l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 490 0 1 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 520 0 0 {name=l50 sig_type=std_logic lab=boost_m}
C {lab_pin.sym} 540 550 0 1 {name=l51 sig_type=std_logic lab=fold_m}
C {lab_pin.sym} 540 520 0 1 {name=l52 sig_type=std_logic lab=vss}
T {matches MCP} 580 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=MGP l=2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.238p ad=0.238p ps=2.08u pd=2.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 490 0 1 {name=l53 sig_type=std_logic lab=boost_p}
C {lab_pin.sym} 1020 520 0 0 {name=l54 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 1060 550 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 520 0 1 {name=l56 sig_type=std_logic lab=vss}
T {gain boost, narrow so the folding node leaves the NMOS pair its room when hot, long for low flicker noise} 1100 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 520 0 0 {name=MGM l=2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.238p ad=0.238p ps=2.08u pd=2.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 490 0 1 {name=l57 sig_type=std_logic lab=boost_m}
C {lab_pin.sym} 1540 520 0 0 {name=l58 sig_type=std_logic lab=fold_m}
C {lab_pin.sym} 1580 550 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 520 0 1 {name=l60 sig_type=std_logic lab=vss}
T {matches MGP} 1620 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 520 0 0 {name=MHP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 550 0 1 {name=l61 sig_type=std_logic lab=boost_p}
C {lab_pin.sym} 2060 520 0 0 {name=l62 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 2100 490 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 520 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {boost load, one unit, since its noise reaches the output} 2140 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 520 0 0 {name=MHM l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 550 0 1 {name=l65 sig_type=std_logic lab=boost_m}
C {lab_pin.sym} 2580 520 0 0 {name=l66 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 2620 490 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 520 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {matches MHP} 2660 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MKP l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 810 0 1 {name=l69 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 780 0 0 {name=l70 sig_type=std_logic lab=bias_top}
C {lab_pin.sym} 20 750 0 1 {name=l71 sig_type=std_logic lab=load_p}
C {lab_pin.sym} 20 780 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {load cascode} 60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 780 0 0 {name=MKM l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 810 0 1 {name=l73 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 780 0 0 {name=l74 sig_type=std_logic lab=bias_top}
C {lab_pin.sym} 540 750 0 1 {name=l75 sig_type=std_logic lab=load_m}
C {lab_pin.sym} 540 780 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {matches MKP} 580 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=MLP l=2u w=1u ng=1 m=17 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 810 0 1 {name=l77 sig_type=std_logic lab=load_p}
C {lab_pin.sym} 1020 780 0 0 {name=l78 sig_type=std_logic lab=vload}
C {lab_pin.sym} 1060 750 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 780 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {fixed load, 17 replica-load fingers, so the trim carries about 30% of the branch} 1100 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 780 0 0 {name=MLM l=2u w=1u ng=1 m=17 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 810 0 1 {name=l81 sig_type=std_logic lab=load_m}
C {lab_pin.sym} 1540 780 0 0 {name=l82 sig_type=std_logic lab=vload}
C {lab_pin.sym} 1580 750 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 780 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {matches MLP} 1620 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 780 0 0 {name=MCLP l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 810 0 1 {name=l85 sig_type=std_logic lab=load_p}
C {lab_pin.sym} 2060 780 0 0 {name=l86 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2100 750 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 780 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {common-mode trim, 3 times the CMFB control diode, for range at both ends, short for a fast cmc node} 2140 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 780 0 0 {name=MCLM l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 810 0 1 {name=l89 sig_type=std_logic lab=load_m}
C {lab_pin.sym} 2580 780 0 0 {name=l90 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2620 750 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 780 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {matches MCLP} 2660 730 0 0 0.2 0.2 {}
T {OUTPUT BRANCH REPLICA} 0 920 0 0 0.4 0.4 {}
T {One eighteenth of a side, every device at the main branch's current density and terminal voltages, so the fixed load tracks the branch current over corners and supply. The halves of MRQ and MRC on the two sides cancel the signal. The replica current is the difference of its two tails, so their mismatch reaches the fixed load about three times over: the tails and the load diode are series-parallel groups of unit fingers for area.} 0 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MRT l=2u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1070 0 1 {name=l93 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} -20 1100 0 0 {name=l94 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1130 0 1 {name=l95 sig_type=std_logic lab=rt_upper}
C {lab_pin.sym} 20 1100 0 1 {name=l96 sig_type=std_logic lab=vss}
T {one tail unit as 3 x 3 unit fingers, nine times the area} 60 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=MRNP l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1070 0 1 {name=l97 sig_type=std_logic lab=replica_fold}
C {lab_pin.sym} 500 1100 0 0 {name=l98 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 540 1130 0 1 {name=l99 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} 540 1100 0 1 {name=l100 sig_type=std_logic lab=vss}
T {half of the pair replica, on the pair's own gate so a gate offset moves both alike} 580 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1100 0 0 {name=MRP l=2u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 1130 0 1 {name=l101 sig_type=std_logic lab=replica_tail_p}
C {lab_pin.sym} 1020 1100 0 0 {name=l102 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1060 1070 0 1 {name=l103 sig_type=std_logic lab=rp_lower}
C {lab_pin.sym} 1060 1100 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {one finger of MTP as 3 x 3 unit fingers} 1100 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1100 0 0 {name=MRK l=1u w=0.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.19p ad=0.19p ps=1.8u pd=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1130 0 1 {name=l105 sig_type=std_logic lab=vload}
C {lab_pin.sym} 1540 1100 0 0 {name=l106 sig_type=std_logic lab=bias_top}
C {lab_pin.sym} 1580 1070 0 1 {name=l107 sig_type=std_logic lab=replica_load}
C {lab_pin.sym} 1580 1100 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {MKP over 18, so its source matches load_p} 1620 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1100 0 0 {name=MRL l=2u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 1130 0 1 {name=l109 sig_type=std_logic lab=replica_load}
C {lab_pin.sym} 2060 1100 0 0 {name=l110 sig_type=std_logic lab=vload}
C {lab_pin.sym} 2100 1070 0 1 {name=l111 sig_type=std_logic lab=rl_mid}
C {lab_pin.sym} 2100 1100 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {diode through MRK, carries the whole replica branch, 2 x 2 unit fingers} 2140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=MRQP l=0.35u w=0.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.19p ad=0.19p ps=1.8u pd=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1390 0 1 {name=l115 sig_type=std_logic lab=replica_fold}
C {lab_pin.sym} -20 1360 0 0 {name=l116 sig_type=std_logic lab=sump}
C {lab_pin.sym} 20 1330 0 1 {name=l117 sig_type=std_logic lab=replica_tail_p}
C {lab_pin.sym} 20 1360 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {half of MPP over 18} 60 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1360 0 0 {name=MRQM l=0.35u w=0.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.19p ad=0.19p ps=1.8u pd=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1390 0 1 {name=l119 sig_type=std_logic lab=replica_fold}
C {lab_pin.sym} 500 1360 0 0 {name=l120 sig_type=std_logic lab=summ}
C {lab_pin.sym} 540 1330 0 1 {name=l121 sig_type=std_logic lab=replica_tail_p}
C {lab_pin.sym} 540 1360 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {matches MRQP} 580 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1360 0 0 {name=MRCP l=2u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.153p ad=0.153p ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 1330 0 1 {name=l123 sig_type=std_logic lab=vload}
C {lab_pin.sym} 1020 1360 0 0 {name=l124 sig_type=std_logic lab=boost_p}
C {lab_pin.sym} 1060 1390 0 1 {name=l125 sig_type=std_logic lab=replica_fold}
C {lab_pin.sym} 1060 1360 0 1 {name=l126 sig_type=std_logic lab=vss}
T {half of MCP over 18, so replica_fold sits at fold_p} 1100 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1360 0 0 {name=MRCM l=2u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.153p ad=0.153p ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1330 0 1 {name=l127 sig_type=std_logic lab=vload}
C {lab_pin.sym} 1540 1360 0 0 {name=l128 sig_type=std_logic lab=boost_m}
C {lab_pin.sym} 1580 1390 0 1 {name=l129 sig_type=std_logic lab=replica_fold}
C {lab_pin.sym} 1580 1360 0 1 {name=l130 sig_type=std_logic lab=vss}
T {matches MRCP} 1620 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1360 0 0 {name=MRNM l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 1330 0 1 {name=l131 sig_type=std_logic lab=replica_fold}
C {lab_pin.sym} 2060 1360 0 0 {name=l132 sig_type=std_logic lab=gnm}
C {lab_pin.sym} 2100 1390 0 1 {name=l133 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} 2100 1360 0 1 {name=l134 sig_type=std_logic lab=vss}
T {matches MRNP} 2140 1310 0 0 0.2 0.2 {}
T {REPLICA GROUPS} 0 1500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=MRT2 l=2u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1590 0 1 {name=l140 sig_type=std_logic lab=rt_upper}
C {lab_pin.sym} -20 1620 0 0 {name=l141 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1650 0 1 {name=l142 sig_type=std_logic lab=rt_lower}
C {lab_pin.sym} 20 1620 0 1 {name=l143 sig_type=std_logic lab=vss}
T {middle of MRT} 60 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1620 0 0 {name=MRT3 l=2u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1590 0 1 {name=l144 sig_type=std_logic lab=rt_lower}
C {lab_pin.sym} 500 1620 0 0 {name=l145 sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 1650 0 1 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1620 0 1 {name=l147 sig_type=std_logic lab=vss}
T {bottom of MRT} 580 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1620 0 0 {name=MRP2 l=2u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 1650 0 1 {name=l148 sig_type=std_logic lab=rp_lower}
C {lab_pin.sym} 1020 1620 0 0 {name=l149 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1060 1590 0 1 {name=l150 sig_type=std_logic lab=rp_upper}
C {lab_pin.sym} 1060 1620 0 1 {name=l151 sig_type=std_logic lab=vdd}
T {middle of MRP} 1100 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1620 0 0 {name=MRP3 l=2u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1650 0 1 {name=l152 sig_type=std_logic lab=rp_upper}
C {lab_pin.sym} 1540 1620 0 0 {name=l153 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1580 1590 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1620 0 1 {name=l155 sig_type=std_logic lab=vdd}
T {top of MRP} 1620 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1620 0 0 {name=MRL2 l=2u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 1650 0 1 {name=l156 sig_type=std_logic lab=rl_mid}
C {lab_pin.sym} 2060 1620 0 0 {name=l157 sig_type=std_logic lab=vload}
C {lab_pin.sym} 2100 1590 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 1620 0 1 {name=l159 sig_type=std_logic lab=vdd}
T {top of MRL} 2140 1570 0 0 0.2 0.2 {}
