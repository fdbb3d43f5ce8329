v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=cmc}
C {iopin.sym} -400 280 0 0 {name=p8 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {terminates ib, two units of 0.5 uA} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
C {lab_pin.sym} 1580 30 0 1 {name=l13 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1540 0 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1580 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {cascode bias current} 1620 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=M5 l=0.5u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.544p ad=0.544p ps=3.88u pd=3.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2060 0 0 0 {name=l18 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2100 30 0 1 {name=l19 sig_type=std_logic lab=casbase}
C {lab_pin.sym} 2100 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {same density as M18 and M19} 2140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=M6 l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 -30 0 1 {name=l21 sig_type=std_logic lab=casbase}
C {lab_pin.sym} 2580 0 0 0 {name=l22 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2620 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {long device sets about 0.12 V under the cascodes} 2660 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M7 l=2u w=2u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {tail, 7 uA, twice the pair gm of the first cut} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=M8 l=0.5u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
as=7.2p ad=7.2p ps=41.44u pd=41.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 290 0 1 {name=l29 sig_type=std_logic lab=pairp}
C {lab_pin.sym} 500 260 0 0 {name=l30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 540 230 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 260 0 1 {name=l32 sig_type=std_logic lab=tail}
T {input pair, weak inversion, short for a small gate load} 580 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=M9 l=0.5u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
as=7.2p ad=7.2p ps=41.44u pd=41.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 290 0 1 {name=l33 sig_type=std_logic lab=pairn}
C {lab_pin.sym} 1020 260 0 0 {name=l34 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1060 230 0 1 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 260 0 1 {name=l36 sig_type=std_logic lab=tail}
T {matches M8} 1100 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 260 0 0 {name=M10 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 290 0 1 {name=l37 sig_type=std_logic lab=firstp}
C {lab_pin.sym} 1540 260 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 230 0 1 {name=l39 sig_type=std_logic lab=pairp}
C {lab_pin.sym} 1580 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {grounded-gate cascode, wide so its source stays 0.15 V under the tail} 1620 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 260 0 0 {name=M11 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 290 0 1 {name=l41 sig_type=std_logic lab=firstn}
C {lab_pin.sym} 2060 260 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 230 0 1 {name=l43 sig_type=std_logic lab=pairn}
C {lab_pin.sym} 2100 260 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {matches M10} 2140 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 260 0 0 {name=M12 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 290 0 1 {name=l45 sig_type=std_logic lab=firstp}
C {lab_pin.sym} 2580 260 0 0 {name=l46 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2620 230 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 260 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {pull-up lifts the first stage when the pair is off} 2660 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M13 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 550 0 1 {name=l49 sig_type=std_logic lab=firstn}
C {lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 490 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {matches M12} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=M14 l=0.5u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.544p ad=0.544p ps=3.88u pd=3.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 490 0 1 {name=l53 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 500 520 0 0 {name=l54 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 540 550 0 1 {name=l55 sig_type=std_logic lab=cmlow}
C {lab_pin.sym} 540 520 0 1 {name=l56 sig_type=std_logic lab=vss}
T {replica cascode, so M15 sees the loads' drain voltage} 580 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=M15 l=0.5u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 490 0 1 {name=l57 sig_type=std_logic lab=cmlow}
C {lab_pin.sym} 1020 520 0 0 {name=l58 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1060 550 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 520 0 1 {name=l60 sig_type=std_logic lab=vss}
T {CM input, two short units for a fast cmc node} 1100 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 520 0 0 {name=M16 l=0.5u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 490 0 1 {name=l61 sig_type=std_logic lab=lowp}
C {lab_pin.sym} 1540 520 0 0 {name=l62 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1580 550 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 520 0 1 {name=l64 sig_type=std_logic lab=vss}
T {load, four times M15 so that the CMFB pair sits balanced, eight units for less flicker noise} 1620 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 520 0 0 {name=M17 l=0.5u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 490 0 1 {name=l65 sig_type=std_logic lab=lown}
C {lab_pin.sym} 2060 520 0 0 {name=l66 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2100 550 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 520 0 1 {name=l68 sig_type=std_logic lab=vss}
T {matches M16} 2140 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 520 0 0 {name=M18 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 490 0 1 {name=l69 sig_type=std_logic lab=firstp}
C {lab_pin.sym} 2580 520 0 0 {name=l70 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2620 550 0 1 {name=l71 sig_type=std_logic lab=lowp}
C {lab_pin.sym} 2620 520 0 1 {name=l72 sig_type=std_logic lab=vss}
T {load cascode, the NMOS output resistance is poor} 2660 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M19 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 750 0 1 {name=l73 sig_type=std_logic lab=firstn}
C {lab_pin.sym} -20 780 0 0 {name=l74 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 810 0 1 {name=l75 sig_type=std_logic lab=lown}
C {lab_pin.sym} 20 780 0 1 {name=l76 sig_type=std_logic lab=vss}
T {matches M18} 60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 780 0 0 {name=M20 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 750 0 1 {name=l77 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 780 0 0 {name=l78 sig_type=std_logic lab=firstp}
C {lab_pin.sym} 540 810 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 780 0 1 {name=l80 sig_type=std_logic lab=vss}
T {output, 16 um for a low V_DSsat at the negative peak, which sets THD at code 15} 580 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=M21 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 750 0 1 {name=l81 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 780 0 0 {name=l82 sig_type=std_logic lab=firstn}
C {lab_pin.sym} 1060 810 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 780 0 1 {name=l84 sig_type=std_logic lab=vss}
T {matches M20} 1100 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 780 0 0 {name=M22 l=2u w=2u ng=1 m=11 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 810 0 1 {name=l85 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1540 780 0 0 {name=l86 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1580 750 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 780 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {about 6.6 uA source, the mixer takes 3.3 uA peak, 4.8 uA clipped at slow_cold} 1620 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 780 0 0 {name=M23 l=2u w=2u ng=1 m=11 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 810 0 1 {name=l89 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2060 780 0 0 {name=l90 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2100 750 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 780 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {matches M22} 2140 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 780 0 0 {name=R1 model=rppd w=0.5e-6 l=60e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 2600 750 0 1 {name=l93 sig_type=std_logic lab=firstp}
C {lab_pin.sym} 2600 810 0 1 {name=l94 sig_type=std_logic lab=zerop}
T {nulling resistor, about 30 kOhm} 2660 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=R2 model=rppd w=0.5e-6 l=60e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 0 1010 0 1 {name=l95 sig_type=std_logic lab=firstn}
C {lab_pin.sym} 0 1070 0 1 {name=l96 sig_type=std_logic lab=zeron}
T {matches R1} 60 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1040 0 0 {name=C1 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 520 1010 0 1 {name=l97 sig_type=std_logic lab=zerop}
C {lab_pin.sym} 520 1070 0 1 {name=l98 sig_type=std_logic lab=outp}
T {Miller capacitor, about 0.13 pF} 580 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1040 0 0 {name=C2 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {lab_pin.sym} 1040 1010 0 1 {name=l99 sig_type=std_logic lab=zeron}
C {lab_pin.sym} 1040 1070 0 1 {name=l100 sig_type=std_logic lab=outn}
T {matches C1} 1100 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1040 0 0 {name=M24 l=4u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1010 0 1 {name=l101 sig_type=std_logic lab=lowp}
C {lab_pin.sym} 1540 1040 0 0 {name=l102 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 1070 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1040 0 1 {name=l104 sig_type=std_logic lab=vss}
T {fixed load, 1.8 uA, so the CMFB balances at its centre} 1620 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1040 0 0 {name=M25 l=4u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 1010 0 1 {name=l105 sig_type=std_logic lab=lown}
C {lab_pin.sym} 2060 1040 0 0 {name=l106 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2100 1070 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1040 0 1 {name=l108 sig_type=std_logic lab=vss}
T {matches M24} 2140 990 0 0 0.2 0.2 {}
