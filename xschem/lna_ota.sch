v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1640 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1640 970 0 1 {name=p2 lab=vss}
C {ipin.sym} -280 420 0 0 {name=p3 lab=sump}
C {ipin.sym} 280 420 0 1 {name=p4 lab=summ}
C {ipin.sym} -280 560 0 0 {name=p5 lab=gnp}
C {ipin.sym} 280 560 0 1 {name=p6 lab=gnm}
C {opin.sym} -480 350 0 0 {name=p7 lab=outp}
C {opin.sym} 480 350 0 1 {name=p8 lab=outn}
C {ipin.sym} -820 180 0 0 {name=p9 lab=cmc}
C {iopin.sym} -1360 560 0 1 {name=p10 lab=ib}
C {opin.sym} 1040 350 0 1 {name=p12 lab=vload}
N -1640 0 -1560 0 {lab=vdd}
N -1560 0 -1200 0 {lab=vdd}
N -1200 0 -900 0 {lab=vdd}
N -900 0 -740 0 {lab=vdd}
N -740 0 -560 0 {lab=vdd}
N -560 0 0 0 {lab=vdd}
N 0 0 560 0 {lab=vdd}
N 560 0 740 0 {lab=vdd}
N 740 0 900 0 {lab=vdd}
N 900 0 1180 0 {lab=vdd}
N 1180 0 1780 0 {lab=vdd}
N -1640 970 -1560 970 {lab=vss}
N -1560 970 -1360 970 {lab=vss}
N -1360 970 -1200 970 {lab=vss}
N -1200 970 -900 970 {lab=vss}
N -900 970 0 970 {lab=vss}
N 0 970 900 970 {lab=vss}
N 900 970 1780 970 {lab=vss}
T {BIAS} -1600 -80 0 0 0.4 0.4 {}
N -1320 700 -1320 640 {lab=ib}
N -1360 640 -1320 640 {lab=ib}
N -1360 670 -1360 640 {lab=ib}
N -1360 640 -1360 560 {lab=ib}
N -1320 700 -1240 700 {lab=ib}
N -1360 700 -1360 730 {lab=vss}
N -1360 730 -1360 970 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1340 700 0 1 {name=MB0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {NMOS mirror unit} -1350 780 0 0 0.2 0.2 {}
N -1200 700 -1200 730 {lab=vss}
N -1200 730 -1200 970 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1220 700 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {one unit, about 20% high
from its drain voltage} -1190 760 0 0 0.2 0.2 {}
N -1200 0 -1200 250 {lab=vdd}
N -1200 250 -1200 280 {lab=vdd}
N -1240 280 -1240 350 {lab=bias_p}
N -1240 350 -1200 350 {lab=bias_p}
N -1200 310 -1200 350 {lab=bias_p}
N -1200 350 -1200 500 {lab=bias_p}
N -1200 500 -1200 670 {lab=bias_p}
C {lab_pin.sym} -1200 500 0 1 {name=l1 sig_type=std_logic lab=bias_p}
C {sg13g2_pr/sg13_lv_pmos.sym} -1220 280 0 0 {name=MB2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {PMOS mirror unit} -1190 360 0 0 0.2 0.2 {}
N -1560 700 -1560 730 {lab=vss}
N -1560 730 -1560 970 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1580 700 0 0 {name=MB6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1600 700 0 0 {name=l2 sig_type=std_logic lab=ib}
T {one unit for the
PMOS cascode bias} -1550 760 0 0 0.2 0.2 {}
N -1600 280 -1600 350 {lab=bias_top}
N -1600 350 -1560 350 {lab=bias_top}
N -1560 310 -1560 350 {lab=bias_top}
N -1560 350 -1560 500 {lab=bias_top}
N -1560 500 -1560 670 {lab=bias_top}
C {lab_pin.sym} -1560 500 0 1 {name=l3 sig_type=std_logic lab=bias_top}
C {sg13g2_pr/sg13_lv_pmos.sym} -1580 280 0 0 {name=MB7 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1560 280 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {MKP at its current density,
so load_p sits one resistor
drop below vdd} -1550 360 0 0 0.2 0.2 {}
N -1560 0 -1560 150 {lab=vdd}
N -1560 210 -1560 230 {lab=top_drop}
N -1560 230 -1560 250 {lab=top_drop}
C {lab_pin.sym} -1560 230 0 1 {name=l5 sig_type=std_logic lab=top_drop}
C {sg13g2_pr/rppd.sym} -1560 180 0 1 {name=RT model=rppd w=0.5e-6 l=460e-6 m=1 b=0 body=vss spiceprefix=X}
T {rppd like the reference
resistor, so the fixed load's
drain room is PTAT like its
saturation voltage} -1540 110 0 0 0.2 0.2 {}
T {FOLDED CASCODE} -900 -80 0 0 0.4 0.4 {}
N -900 0 -900 250 {lab=vdd}
N -900 250 -900 280 {lab=vdd}
N -900 310 -900 420 {lab=boost_p}
N -900 420 -900 460 {lab=boost_p}
N -900 420 -740 420 {lab=boost_p}
N -740 420 -600 420 {lab=boost_p}
C {lab_wire.sym} -740 420 0 0 {name=l6 sig_type=std_logic lab=boost_p}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 280 0 1 {name=MHP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -860 280 0 1 {name=l7 sig_type=std_logic lab=bias_p}
T {boost load, one unit, since
its noise reaches the output} -850 300 0 0 0.2 0.2 {}
N -900 490 -900 520 {lab=vss}
N -900 520 -900 970 {lab=vss}
N -860 490 -560 490 {lab=fold_p}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 490 0 1 {name=MGP l=2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.238p ad=0.238p ps=2.08u pd=2.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {gain boost, narrow so the folding node
leaves the NMOS pair its room when hot,
long for low flicker noise} -890 510 0 0 0.2 0.2 {}
N -740 0 -740 150 {lab=vdd}
N -740 150 -740 180 {lab=vdd}
N -820 180 -780 180 {lab=cmc}
N -740 210 -740 230 {lab=load_p}
N -740 230 -560 230 {lab=load_p}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 180 0 0 {name=MCLP l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {common-mode trim, 3 times
the CMFB control diode, for
range at both ends, short
for a fast cmc node} -730 30 0 0 0.2 0.2 {}
N -560 0 -560 150 {lab=vdd}
N -560 150 -560 180 {lab=vdd}
N -560 210 -560 230 {lab=load_p}
N -560 230 -560 250 {lab=load_p}
C {lab_pin.sym} -560 230 0 1 {name=l8 sig_type=std_logic lab=load_p}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 180 0 0 {name=MLP l=2u w=1u ng=1 m=17 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -600 180 0 0 {name=l9 sig_type=std_logic lab=vload}
T {fixed load, 17 replica-load fingers, so the trim
carries about 30% of the branch} -550 60 0 0 0.2 0.2 {}
N -560 310 -560 350 {lab=outp}
N -560 350 -560 390 {lab=outp}
N -560 350 -480 350 {lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 280 0 0 {name=MKP l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -560 280 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 280 0 0 {name=l11 sig_type=std_logic lab=bias_top}
T {load cascode} -470 270 0 0 0.2 0.2 {}
N -560 450 -560 490 {lab=fold_p}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 420 0 0 {name=MCP l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -560 420 0 1 {name=l12 sig_type=std_logic lab=vss}
T {long for output
resistance, wide for a
low saturation voltage} -470 400 0 0 0.2 0.2 {}
N 900 0 900 250 {lab=vdd}
N 900 250 900 280 {lab=vdd}
N 900 310 900 420 {lab=boost_m}
N 900 420 900 460 {lab=boost_m}
N 740 420 900 420 {lab=boost_m}
N 600 420 740 420 {lab=boost_m}
C {lab_wire.sym} 740 420 0 1 {name=l13 sig_type=std_logic lab=boost_m}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 280 0 0 {name=MHM l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 280 0 0 {name=l14 sig_type=std_logic lab=bias_p}
T {matches MHP} 850 300 0 1 0.2 0.2 {}
N 900 490 900 520 {lab=vss}
N 900 520 900 970 {lab=vss}
N 560 490 860 490 {lab=fold_m}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 490 0 0 {name=MGM l=2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.238p ad=0.238p ps=2.08u pd=2.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MGP} 890 510 0 1 0.2 0.2 {}
N 740 0 740 150 {lab=vdd}
N 740 150 740 180 {lab=vdd}
N 740 210 740 230 {lab=load_m}
N 560 230 740 230 {lab=load_m}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 180 0 1 {name=MCLM l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 180 0 1 {name=l15 sig_type=std_logic lab=cmc}
T {matches MCLP} 730 30 0 1 0.2 0.2 {}
N 560 0 560 150 {lab=vdd}
N 560 150 560 180 {lab=vdd}
N 560 210 560 230 {lab=load_m}
N 560 230 560 250 {lab=load_m}
C {lab_pin.sym} 560 230 0 0 {name=l16 sig_type=std_logic lab=load_m}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 180 0 1 {name=MLM l=2u w=1u ng=1 m=17 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 600 180 0 1 {name=l17 sig_type=std_logic lab=vload}
T {matches MLP} 550 60 0 1 0.2 0.2 {}
N 560 310 560 350 {lab=outn}
N 560 350 560 390 {lab=outn}
N 480 350 560 350 {lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 280 0 1 {name=MKM l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 560 280 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 280 0 1 {name=l19 sig_type=std_logic lab=bias_top}
T {matches MKP} 470 270 0 1 0.2 0.2 {}
N 560 450 560 490 {lab=fold_m}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 420 0 1 {name=MCM l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 560 420 0 0 {name=l20 sig_type=std_logic lab=vss}
T {matches MCP} 470 400 0 1 0.2 0.2 {}
T {INPUT PAIRS AND TAILS} -200 -80 0 0 0.4 0.4 {}
N 0 0 0 250 {lab=vdd}
N 0 250 0 280 {lab=vdd}
N 0 310 0 350 {lab=tail_p}
N -200 350 -100 350 {lab=tail_p}
N -100 350 0 350 {lab=tail_p}
N 0 350 200 350 {lab=tail_p}
N -200 350 -200 390 {lab=tail_p}
N 200 350 200 390 {lab=tail_p}
C {lab_wire.sym} -100 350 0 0 {name=l21 sig_type=std_logic lab=tail_p}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 280 0 0 {name=MTP l=2u w=2u ng=1 m=36 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -40 280 0 0 {name=l22 sig_type=std_logic lab=bias_p}
T {18 units in half-unit fingers, reused
by the NMOS pair at no supply cost} 100 265 0 0 0.2 0.2 {}
N -280 420 -240 420 {lab=sump}
N -200 450 -200 490 {lab=fold_p}
N -560 490 -380 490 {lab=fold_p}
N -380 490 -200 490 {lab=fold_p}
C {lab_wire.sym} -380 490 0 0 {name=l23 sig_type=std_logic lab=fold_p}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 420 0 0 {name=MPP l=0.35u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -200 420 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {area traded between flicker
noise and gate current} -110 400 0 0 0.2 0.2 {}
N 240 420 280 420 {lab=summ}
N 200 450 200 490 {lab=fold_m}
N 200 490 380 490 {lab=fold_m}
N 380 490 560 490 {lab=fold_m}
C {lab_wire.sym} 380 490 0 1 {name=l25 sig_type=std_logic lab=fold_m}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 420 0 1 {name=MPM l=0.35u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 200 420 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {matches MPP} 250 440 0 0 0.2 0.2 {}
N -280 560 -240 560 {lab=gnp}
N -200 530 -200 490 {lab=fold_p}
N -200 590 -200 630 {lab=tail_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 560 0 0 {name=MNP l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -200 560 0 1 {name=l27 sig_type=std_logic lab=vss}
T {weak inversion, 18 units each} -110 545 0 0 0.2 0.2 {}
N 240 560 280 560 {lab=gnm}
N 200 530 200 490 {lab=fold_m}
N 200 590 200 630 {lab=tail_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 560 0 1 {name=MNM l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 200 560 0 0 {name=l28 sig_type=std_logic lab=vss}
T {matches MNP} 250 580 0 0 0.2 0.2 {}
N -200 630 -100 630 {lab=tail_n}
N -100 630 0 630 {lab=tail_n}
N 0 630 200 630 {lab=tail_n}
N 0 630 0 670 {lab=tail_n}
C {lab_wire.sym} -100 630 0 0 {name=l29 sig_type=std_logic lab=tail_n}
N 0 700 0 730 {lab=vss}
N 0 730 0 970 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 700 0 0 {name=MTN l=2u w=2u ng=1 m=36 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -40 700 0 0 {name=l30 sig_type=std_logic lab=ib}
T {36 units, 6% above the first cut for noise} 100 690 0 0 0.2 0.2 {}
T {OUTPUT BRANCH REPLICA} 1040 -260 0 0 0.4 0.4 {}
T {One eighteenth of a side, every device at the main branch's current density and terminal voltages,
so the fixed load tracks the branch current over corners and supply. The halves of MRQ and MRC on
the two sides cancel the signal. The replica current is the difference of its two tails, so their
mismatch reaches the fixed load about three times over: the tails and the load diode are
series-parallel groups of unit fingers for area.} 1040 -210 0 0 0.25 0.25 {}
T {REPLICA GROUPS} 1870 10 0 0 0.4 0.4 {}
N 1180 0 1180 50 {lab=vdd}
N 1180 50 1180 80 {lab=vdd}
N 1140 80 1140 180 {lab=vload}
N 1140 180 1040 180 {lab=vload}
N 1040 180 1040 350 {lab=vload}
N 1040 350 1180 350 {lab=vload}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 80 0 0 {name=MRL2 l=2u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {top of MRL} 1270 70 0 0 0.2 0.2 {}
N 1180 110 1180 130 {lab=rl_mid}
N 1180 130 1180 150 {lab=rl_mid}
C {lab_pin.sym} 1180 130 0 1 {name=l31 sig_type=std_logic lab=rl_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 180 0 0 {name=MRL l=2u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 180 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {diode through MRK, carries the whole
replica branch, 2 x 2 unit fingers} 1270 170 0 0 0.2 0.2 {}
N 1180 210 1180 230 {lab=replica_load}
N 1180 230 1180 250 {lab=replica_load}
C {lab_pin.sym} 1180 230 0 1 {name=l33 sig_type=std_logic lab=replica_load}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 280 0 0 {name=MRK l=1u w=0.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.19p ad=0.19p ps=1.8u pd=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 280 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 280 0 0 {name=l35 sig_type=std_logic lab=bias_top}
T {MKP over 18, so its source matches load_p} 1270 270 0 0 0.2 0.2 {}
N 1180 310 1180 350 {lab=vload}
N 1180 350 1180 390 {lab=vload}
N 1180 350 1360 350 {lab=vload}
N 1360 350 1360 390 {lab=vload}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 420 0 0 {name=MRCP l=2u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.153p ad=0.153p ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 420 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 420 0 0 {name=l37 sig_type=std_logic lab=boost_p}
T {half of MCP over 18, so replica_fold
sits at fold_p} 1190 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 420 0 1 {name=MRCM l=2u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.153p ad=0.153p ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1360 420 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 420 0 1 {name=l39 sig_type=std_logic lab=boost_m}
T {matches MRCP} 1410 440 0 0 0.2 0.2 {}
N 1180 450 1180 490 {lab=replica_fold}
N 1360 450 1360 490 {lab=replica_fold}
N 1180 490 1360 490 {lab=replica_fold}
N 1360 490 1480 490 {lab=replica_fold}
N 1480 490 1580 490 {lab=replica_fold}
N 1580 490 1980 490 {lab=replica_fold}
C {lab_wire.sym} 1480 490 0 0 {name=l40 sig_type=std_logic lab=replica_fold}
N 1780 0 1780 50 {lab=vdd}
N 1780 50 1780 80 {lab=vdd}
N 1740 80 1740 180 {lab=bias_p}
N 1740 180 1740 280 {lab=bias_p}
C {lab_pin.sym} 1740 80 0 0 {name=l41 sig_type=std_logic lab=bias_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 80 0 0 {name=MRP3 l=2u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {top of MRP} 1870 70 0 0 0.2 0.2 {}
N 1780 110 1780 130 {lab=rp_upper}
N 1780 130 1780 150 {lab=rp_upper}
C {lab_pin.sym} 1780 130 0 1 {name=l42 sig_type=std_logic lab=rp_upper}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 180 0 0 {name=MRP2 l=2u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 180 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {middle of MRP} 1870 170 0 0 0.2 0.2 {}
N 1780 210 1780 230 {lab=rp_lower}
N 1780 230 1780 250 {lab=rp_lower}
C {lab_pin.sym} 1780 230 0 1 {name=l44 sig_type=std_logic lab=rp_lower}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 280 0 0 {name=MRP l=2u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 280 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {one finger of MTP as 3 x 3 unit fingers} 1870 270 0 0 0.2 0.2 {}
N 1780 310 1780 350 {lab=replica_tail_p}
N 1580 350 1780 350 {lab=replica_tail_p}
N 1780 350 1980 350 {lab=replica_tail_p}
N 1580 350 1580 390 {lab=replica_tail_p}
N 1980 350 1980 390 {lab=replica_tail_p}
C {lab_wire.sym} 1780 350 0 0 {name=l46 sig_type=std_logic lab=replica_tail_p}
N 1580 450 1580 490 {lab=replica_fold}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 420 0 0 {name=MRQP l=0.35u w=0.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.19p ad=0.19p ps=1.8u pd=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 420 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 420 0 0 {name=l48 sig_type=std_logic lab=sump}
T {half of MPP over 18} 1670 400 0 0 0.2 0.2 {}
N 1980 450 1980 490 {lab=replica_fold}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 420 0 1 {name=MRQM l=0.35u w=0.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.19p ad=0.19p ps=1.8u pd=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1980 420 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 420 0 1 {name=l50 sig_type=std_logic lab=summ}
T {matches MRQP} 2030 440 0 0 0.2 0.2 {}
N 1580 530 1580 490 {lab=replica_fold}
N 1580 590 1580 630 {lab=replica_tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 560 0 0 {name=MRNP l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 560 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 560 0 0 {name=l52 sig_type=std_logic lab=gnp}
T {half of the pair replica, on
the pair's own gate so a gate
offset moves both alike} 1670 540 0 0 0.2 0.2 {}
N 1980 530 1980 490 {lab=replica_fold}
N 1980 590 1980 630 {lab=replica_tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 560 0 1 {name=MRNM l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1980 560 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 560 0 1 {name=l54 sig_type=std_logic lab=gnm}
T {matches MRNP} 2030 580 0 0 0.2 0.2 {}
N 1580 630 1780 630 {lab=replica_tail}
N 1780 630 1980 630 {lab=replica_tail}
N 1780 630 1780 670 {lab=replica_tail}
C {lab_wire.sym} 1780 630 0 0 {name=l55 sig_type=std_logic lab=replica_tail}
N 1740 700 1740 800 {lab=ib}
N 1740 800 1740 900 {lab=ib}
C {lab_pin.sym} 1740 700 0 0 {name=l56 sig_type=std_logic lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 700 0 0 {name=MRT l=2u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 700 0 1 {name=l57 sig_type=std_logic lab=vss}
T {one tail unit as 3 x 3 unit
fingers, nine times the area} 1870 680 0 0 0.2 0.2 {}
N 1780 730 1780 750 {lab=rt_upper}
N 1780 750 1780 770 {lab=rt_upper}
C {lab_pin.sym} 1780 750 0 1 {name=l58 sig_type=std_logic lab=rt_upper}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 800 0 0 {name=MRT2 l=2u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 800 0 1 {name=l59 sig_type=std_logic lab=vss}
T {middle of MRT} 1870 790 0 0 0.2 0.2 {}
N 1780 830 1780 850 {lab=rt_lower}
N 1780 850 1780 870 {lab=rt_lower}
C {lab_pin.sym} 1780 850 0 1 {name=l60 sig_type=std_logic lab=rt_lower}
N 1780 900 1780 930 {lab=vss}
N 1780 930 1780 970 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 900 0 0 {name=MRT3 l=2u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {bottom of MRT} 1870 890 0 0 0.2 0.2 {}
