v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -560 480 0 1 {name=p2 lab=vss}
C {opin.sym} 560 150 0 0 {name=p3 lab=ib1}
C {opin.sym} 720 150 0 0 {name=p4 lab=ib2}
C {opin.sym} 880 150 0 0 {name=p5 lab=ib3}
C {opin.sym} 1040 150 0 0 {name=p6 lab=ib4}
C {opin.sym} 1200 150 0 0 {name=p7 lab=ib5}
C {opin.sym} 1360 150 0 0 {name=p8 lab=ib6}
C {opin.sym} 1560 240 0 0 {name=p9 lab=vbn}
C {opin.sym} -20 1070 0 0 {name=p10 lab=vcml}
C {opin.sym} 1220 1700 0 1 {name=p11 lab=vcmb}
C {opin.sym} 120 1890 0 0 {name=p12 lab=vctls}
C {opin.sym} 600 1890 0 0 {name=p13 lab=vctln}
C {opin.sym} 360 1890 0 0 {name=p14 lab=vctlb}
C {opin.sym} 1380 2660 0 0 {name=p15 lab=por}
N -560 0 -400 0 {lab=vdd}
N -400 0 0 0 {lab=vdd}
N 0 0 320 0 {lab=vdd}
N 320 0 520 0 {lab=vdd}
N 520 0 680 0 {lab=vdd}
N 680 0 840 0 {lab=vdd}
N 840 0 1000 0 {lab=vdd}
N 1000 0 1160 0 {lab=vdd}
N 1160 0 1320 0 {lab=vdd}
N 1320 0 1480 0 {lab=vdd}
N -560 480 -400 480 {lab=vss}
N -400 480 0 480 {lab=vss}
N 0 480 320 480 {lab=vss}
N 320 480 1480 480 {lab=vss}
T {START-UP} -560 -120 0 0 0.4 0.4 {}
N -400 0 -400 50 {lab=vdd}
N -400 50 -400 80 {lab=vdd}
N -400 110 -400 160 {lab=st}
N -400 160 -400 210 {lab=st}
N -400 160 -240 160 {lab=st}
N -400 240 -400 270 {lab=vss}
N -400 270 -400 480 {lab=vss}
N -360 240 -200 240 {lab=vn}
N -200 240 0 240 {lab=vn}
N -200 190 -200 240 {lab=vn}
N -200 130 -200 100 {lab=vp}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 80 0 0 {name=MS1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -440 80 0 0 {name=l1 sig_type=std_logic lab=vcml}
T {weak pull-up, tens of nA, off once vcml is low enough} -560 -45 0 0 0.2 0.2 {}
C {lab_wire.sym} -240 160 0 0 {name=l2 sig_type=std_logic lab=st}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 240 0 1 {name=MS2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {pulls st low once the core runs} -560 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 160 0 0 {name=MS3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -200 100 0 1 {name=l3 sig_type=std_logic lab=vp}
N -200 160 -80 160 {lab=vss}
C {lab_pin.sym} -80 160 0 1 {name=l4 sig_type=std_logic lab=vss}
T {kicks vp toward vn, reverse biased when running} -330 280 0 0 0.2 0.2 {}
T {REFERENCE CORE} -40 -120 0 0 0.4 0.4 {}
N 0 0 0 50 {lab=vdd}
N 0 50 0 80 {lab=vdd}
N 320 0 320 50 {lab=vdd}
N 320 50 320 80 {lab=vdd}
N 40 80 240 80 {lab=vp}
N 240 80 280 80 {lab=vp}
N 240 80 240 180 {lab=vp}
N 240 180 320 180 {lab=vp}
N 320 110 320 180 {lab=vp}
N 320 180 320 290 {lab=vp}
N 0 110 0 240 {lab=vn}
N 0 240 0 290 {lab=vn}
N 40 320 80 320 {lab=vn}
N 80 320 280 320 {lab=vn}
N 80 320 80 240 {lab=vn}
N 80 240 0 240 {lab=vn}
N 0 320 0 350 {lab=vss}
N 0 350 0 480 {lab=vss}
N 320 350 320 380 {lab=rs}
N 320 380 320 400 {lab=rs}
N 320 460 320 480 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 80 0 1 {name=MP2 l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MP1} -60 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 80 0 0 {name=MP1 l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long L for mirror accuracy, no room to cascode} 160 -45 0 0 0.2 0.2 {}
C {lab_wire.sym} 320 180 0 0 {name=l5 sig_type=std_logic lab=vp}
C {lab_wire.sym} 80 240 0 0 {name=l6 sig_type=std_logic lab=vn}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 320 0 1 {name=MN1 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {W/L 5 keeps the core in weak inversion at 1 uA} -60 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=MN2 l=2u w=10u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 320 320 440 320 {lab=vss}
C {lab_pin.sym} 440 320 0 1 {name=l7 sig_type=std_logic lab=vss}
T {eight times MN1 sets the delta VGS across R1} 490 315 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 430 0 0 {name=R1 model=rppd w=0.5e-6 l=150e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 320 380 0 1 {name=l8 sig_type=std_logic lab=rs}
T {rppd, 1 uA at tt, tracks the gm target} 460 425 0 0 0.2 0.2 {}
T {OUTPUT MIRRORS} 460 -120 0 0 0.4 0.4 {}
N 320 180 480 180 {lab=vp}
N 480 180 640 180 {lab=vp}
N 640 180 800 180 {lab=vp}
N 800 180 960 180 {lab=vp}
N 960 180 1120 180 {lab=vp}
N 1120 180 1280 180 {lab=vp}
N 1280 180 1440 180 {lab=vp}
N 520 0 520 50 {lab=vdd}
N 520 50 520 80 {lab=vdd}
N 480 80 480 180 {lab=vp}
N 520 110 520 150 {lab=ib1}
N 520 150 560 150 {lab=ib1}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 80 0 0 {name=MO1 l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MP1, 1 uA output} 480 -45 0 0 0.2 0.2 {}
N 680 0 680 50 {lab=vdd}
N 680 50 680 80 {lab=vdd}
N 640 80 640 180 {lab=vp}
N 680 110 680 150 {lab=ib2}
N 680 150 720 150 {lab=ib2}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 80 0 0 {name=MO2 l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MP1, 1 uA output} 640 -45 0 0 0.2 0.2 {}
N 840 0 840 50 {lab=vdd}
N 840 50 840 80 {lab=vdd}
N 800 80 800 180 {lab=vp}
N 840 110 840 150 {lab=ib3}
N 840 150 880 150 {lab=ib3}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 80 0 0 {name=MO3 l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MP1, 1 uA output} 800 -45 0 0 0.2 0.2 {}
N 1000 0 1000 50 {lab=vdd}
N 1000 50 1000 80 {lab=vdd}
N 960 80 960 180 {lab=vp}
N 1000 110 1000 150 {lab=ib4}
N 1000 150 1040 150 {lab=ib4}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 80 0 0 {name=MO4 l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MP1, 1 uA output} 960 -45 0 0 0.2 0.2 {}
N 1160 0 1160 50 {lab=vdd}
N 1160 50 1160 80 {lab=vdd}
N 1120 80 1120 180 {lab=vp}
N 1160 110 1160 150 {lab=ib5}
N 1160 150 1200 150 {lab=ib5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 80 0 0 {name=MO5 l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MP1, 1 uA output} 1120 -45 0 0 0.2 0.2 {}
N 1320 0 1320 50 {lab=vdd}
N 1320 50 1320 80 {lab=vdd}
N 1280 80 1280 180 {lab=vp}
N 1320 110 1320 150 {lab=ib6}
N 1320 150 1360 150 {lab=ib6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 80 0 0 {name=MO6 l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MP1, 1 uA output} 1280 -45 0 0 0.2 0.2 {}
N 1480 0 1480 50 {lab=vdd}
N 1480 50 1480 80 {lab=vdd}
N 1440 80 1440 180 {lab=vp}
N 1480 110 1480 240 {lab=vbn}
N 1480 240 1480 290 {lab=vbn}
N 1480 240 1520 240 {lab=vbn}
N 1520 240 1520 320 {lab=vbn}
N 1520 240 1560 240 {lab=vbn}
N 1480 350 1480 380 {lab=tail}
N 1480 380 1480 400 {lab=tail}
N 1480 460 1480 480 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 80 0 0 {name=MB1 l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MP1} 1440 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 320 0 1 {name=MB2 l=0.5u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.816p ad=0.816p ps=5.48u pd=5.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1480 320 1380 320 {lab=vss}
C {lab_pin.sym} 1380 320 0 0 {name=l9 sig_type=std_logic lab=vss}
T {pair replica at the pair current density} 1540 315 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1480 430 0 0 {name=RB model=rhigh w=0.5e-6 l=62e-6 m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 1480 380 0 1 {name=l10 sig_type=std_logic lab=tail}
T {rhigh, about 0.2 V of tail room, rhigh against rppd flattens it over corners} 1620 425 0 0 0.2 0.2 {}
N -560 800 -400 800 {lab=vdd}
N -400 800 600 800 {lab=vdd}
N 600 800 1300 800 {lab=vdd}
N -560 1360 -400 1360 {lab=vss}
N -400 1360 600 1360 {lab=vss}
C {lab_pin.sym} -560 800 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -560 1360 0 0 {name=l12 sig_type=std_logic lab=vss}
T {LNA CM REFERENCE} -560 680 0 0 0.4 0.4 {}
T {vcml is the middle of the LNA output window, from replicas of its two ends: the folding node held by the booster and the load drain one rppd drop below vdd.} -560 720 0 0 0.25 0.25 {}
N -400 800 -400 850 {lab=vdd}
N -400 910 -400 960 {lab=window_top}
N -400 960 -400 1210 {lab=window_top}
N -400 960 -160 960 {lab=window_top}
N -160 960 -160 990 {lab=window_top}
N -400 1240 -400 1270 {lab=vss}
N -400 1270 -400 1360 {lab=vss}
C {sg13g2_pr/rppd.sym} -400 880 0 0 {name=RW model=rppd w=0.5e-6 l=460e-6 m=1 b=0 body=vss spiceprefix=X}
T {matches RT in lna_ota, so window_top sits at load_p} -255 870 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 960 0 0 {name=l13 sig_type=std_logic lab=window_top}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 1240 0 0 {name=ML2 l=2u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.38p ad=2.38p ps=14.7u pd=14.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -440 1240 0 0 {name=l14 sig_type=std_logic lab=vn}
T {0.7 unit, the divider takes the other 0.3 through RW} -300 1245 0 0 0.2 0.2 {}
N -160 1050 -160 1070 {lab=vcml}
N -160 1070 -160 1090 {lab=vcml}
N -160 1070 -20 1070 {lab=vcml}
N -160 1150 -160 1180 {lab=window_bottom}
N -160 1180 560 1180 {lab=window_bottom}
N 560 1180 600 1180 {lab=window_bottom}
N 560 1180 560 1240 {lab=window_bottom}
C {sg13g2_pr/rhigh.sym} -160 1020 0 0 {name=RM1 model=rhigh w=0.5e-6 l=310e-6 m=1 b=0 body=vss spiceprefix=X}
T {about 1 MOhm} -15 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -160 1120 0 0 {name=RM2 model=rhigh w=0.5e-6 l=310e-6 m=1 b=0 body=vss spiceprefix=X}
T {matches RM1} -15 1105 0 0 0.2 0.2 {}
N 600 800 600 850 {lab=vdd}
N 600 850 600 880 {lab=vdd}
N 600 910 600 1180 {lab=window_bottom}
N 600 1180 600 1210 {lab=window_bottom}
N 600 1240 600 1270 {lab=vss}
N 600 1270 600 1360 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 880 0 0 {name=ML3 l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 560 880 0 0 {name=l15 sig_type=std_logic lab=vp}
T {copy of MP1} 710 875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1240 0 0 {name=ML1 l=2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.238p ad=0.238p ps=2.08u pd=2.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 600 1180 0 1 {name=l16 sig_type=std_logic lab=window_bottom}
T {booster replica at its current density, sits at the folding node} 710 1235 0 0 0.2 0.2 {}
T {BUFFER CM REFERENCE} 1160 680 0 0 0.4 0.4 {}
N 1300 800 1300 820 {lab=vdd}
N 1300 880 1300 900 {lab=net1}
N 1300 960 1300 980 {lab=net2}
N 1300 1040 1300 1060 {lab=net3}
N 1300 1120 1300 1140 {lab=net4}
N 1300 1200 1300 1220 {lab=net5}
N 1300 1280 1300 1300 {lab=net6}
N 1300 1360 1300 1380 {lab=net7}
N 1300 1440 1300 1460 {lab=net8}
N 1300 1520 1300 1540 {lab=net9}
N 1300 1600 1300 1620 {lab=net10}
N 1300 1680 1300 1700 {lab=vcmb}
N 1300 1700 1300 1720 {lab=vcmb}
N 1300 1700 1220 1700 {lab=vcmb}
N 1300 1780 1300 1800 {lab=net11}
N 1300 1860 1300 1880 {lab=net12}
N 1300 1940 1300 1960 {lab=net13}
N 1300 2020 1300 2040 {lab=net14}
N 1300 2100 1300 2140 {lab=vss}
N 1220 2140 1300 2140 {lab=vss}
C {lab_pin.sym} 1220 2140 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1300 850 0 0 {name=RD16 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
T {rhigh unit of the supply divider} 1435 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 930 0 0 {name=RD15 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
T {rhigh unit of the supply divider} 1435 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 1010 0 0 {name=RD14 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
T {rhigh unit of the supply divider} 1435 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 1090 0 0 {name=RD13 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
T {rhigh unit of the supply divider} 1435 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 1170 0 0 {name=RD12 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
T {rhigh unit of the supply divider} 1435 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 1250 0 0 {name=RD11 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
T {rhigh unit of the supply divider} 1435 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 1330 0 0 {name=RD10 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
T {rhigh unit of the supply divider} 1435 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 1410 0 0 {name=RD9 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
T {rhigh unit of the supply divider} 1435 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 1490 0 0 {name=RD8 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
T {rhigh unit of the supply divider} 1435 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 1570 0 0 {name=RD7 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
T {rhigh unit of the supply divider} 1435 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 1650 0 0 {name=RD6 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
T {rhigh unit of the supply divider} 1435 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 1750 0 0 {name=RD5 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
T {rhigh unit of the supply divider} 1435 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 1830 0 0 {name=RD4 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
T {rhigh unit of the supply divider} 1435 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 1910 0 0 {name=RD3 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
T {rhigh unit of the supply divider} 1435 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 1990 0 0 {name=RD2 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
T {rhigh unit of the supply divider} 1435 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 2070 0 0 {name=RD1 model=rhigh w=0.5e-6 l=50e-6 m=1 b=0 body=vss spiceprefix=X}
T {rhigh unit of the supply divider} 1435 2060 0 0 0.2 0.2 {}
T {PSEUDO-RESISTOR FOLLOWER BIAS} -560 1540 0 0 0.4 0.4 {}
T {One gate bias per group, so a fault in one group leaves the others. Each pseudores copies a quarter of its group's diode unit into its gate follower.} -560 1580 0 0 0.25 0.25 {}
N -560 1700 -400 1700 {lab=vdd}
N -400 1700 -160 1700 {lab=vdd}
N -160 1700 80 1700 {lab=vdd}
N 80 1700 320 1700 {lab=vdd}
N 320 1700 560 1700 {lab=vdd}
N -560 2100 -400 2100 {lab=vss}
N -400 2100 -160 2100 {lab=vss}
N -160 2100 80 2100 {lab=vss}
N 80 2100 320 2100 {lab=vss}
N 320 2100 560 2100 {lab=vss}
C {lab_pin.sym} -560 1700 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -560 2100 0 0 {name=l19 sig_type=std_logic lab=vss}
N -480 2040 -440 2040 {lab=nlow}
N -440 2040 -200 2040 {lab=nlow}
N -200 2040 40 2040 {lab=nlow}
N 40 2040 280 2040 {lab=nlow}
N 280 2040 520 2040 {lab=nlow}
C {lab_pin.sym} -480 2040 0 0 {name=l20 sig_type=std_logic lab=nlow}
N -400 1700 -400 1750 {lab=vdd}
N -400 1750 -400 1780 {lab=vdd}
N -400 1810 -400 1880 {lab=nlow}
N -400 1880 -400 1930 {lab=nlow}
N -440 1960 -440 1880 {lab=nlow}
N -440 1880 -400 1880 {lab=nlow}
N -440 1960 -440 2040 {lab=nlow}
N -400 1960 -400 1990 {lab=vss}
N -400 1990 -400 2100 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 1780 0 0 {name=MA1 l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -440 1780 0 0 {name=l21 sig_type=std_logic lab=vp}
T {long L gives about 50 nA} -440 1655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 1960 0 0 {name=MA2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {narrow and long so the diode stays saturated when hot} -760 1950 0 0 0.2 0.2 {}
N -160 1700 -160 1750 {lab=vdd}
N -160 1750 -160 1780 {lab=vdd}
N -200 1780 -200 1850 {lab=plow}
N -200 1850 -160 1850 {lab=plow}
N -160 1810 -160 1850 {lab=plow}
N -160 1850 -160 1890 {lab=plow}
N -160 1890 -160 1930 {lab=plow}
N -160 1890 -120 1890 {lab=plow}
N -200 1960 -200 2040 {lab=nlow}
N -160 1960 -160 1990 {lab=vss}
N -160 1990 -160 2100 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 1780 0 0 {name=MA4 l=4u w=1u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {ten units, 5 nA per unit} -200 1655 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 1890 0 1 {name=l22 sig_type=std_logic lab=plow}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 1960 0 0 {name=MA3 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MA2} -200 2115 0 0 0.2 0.2 {}
N 80 1700 80 1750 {lab=vdd}
N 80 1750 80 1780 {lab=vdd}
N 40 1780 40 1850 {lab=vctls}
N 40 1850 80 1850 {lab=vctls}
N 80 1810 80 1850 {lab=vctls}
N 80 1850 80 1890 {lab=vctls}
N 80 1890 80 1930 {lab=vctls}
N 80 1890 120 1890 {lab=vctls}
N 40 1960 40 2040 {lab=nlow}
N 80 1960 80 1990 {lab=vss}
N 80 1990 80 2100 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1780 0 0 {name=MRS2 l=4u w=1u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {ten 5 nA units, as MA4} 40 1655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1960 0 0 {name=MRS1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MA2} 40 2115 0 0 0.2 0.2 {}
N 320 1700 320 1750 {lab=vdd}
N 320 1750 320 1780 {lab=vdd}
N 280 1780 280 1850 {lab=vctlb}
N 280 1850 320 1850 {lab=vctlb}
N 320 1810 320 1850 {lab=vctlb}
N 320 1850 320 1890 {lab=vctlb}
N 320 1890 320 1930 {lab=vctlb}
N 320 1890 360 1890 {lab=vctlb}
N 280 1960 280 2040 {lab=nlow}
N 320 1960 320 1990 {lab=vss}
N 320 1990 320 2100 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1780 0 0 {name=MRB2 l=4u w=1u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {ten 5 nA units, as MA4} 280 1655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1960 0 0 {name=MRB1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MA2} 280 2115 0 0 0.2 0.2 {}
N 560 1700 560 1750 {lab=vdd}
N 560 1750 560 1780 {lab=vdd}
N 520 1780 520 1850 {lab=vctln}
N 520 1850 560 1850 {lab=vctln}
N 560 1810 560 1850 {lab=vctln}
N 560 1850 560 1890 {lab=vctln}
N 560 1890 560 1930 {lab=vctln}
N 560 1890 600 1890 {lab=vctln}
N 520 1960 520 2040 {lab=nlow}
N 560 1960 560 1990 {lab=vss}
N 560 1990 560 2100 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1780 0 0 {name=MRN2 l=4u w=1u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {twenty units, so the NMOS gate followers run at half the others for low noise} 520 1655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1960 0 0 {name=MRN1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MA2} 520 2115 0 0 0.2 0.2 {}
T {POWER-ON RESET} -560 2380 0 0 0.4 0.4 {}
N -560 2500 -400 2500 {lab=vdd}
T {FOLLOWER CURRENT CLAMP} 2060 1460 0 0 0.4 0.4 {}
T {Fast devices when cold make the pseudo-resistor channels conduct about five times more at the same
follower current. A replica at the summing-path followers' current density holds each of its eight channels
to an eighth of the target, and above that the thieves take current from each group's diode. At the other
corners the clamp node sits near vdd and the thieves are off.} 2060 1500 0 0 0.25 0.25 {}
N 2060 1700 2180 1700 {lab=vdd}
N 2180 1700 2360 1700 {lab=vdd}
N 2360 1700 2540 1700 {lab=vdd}
N 2540 1700 2700 1700 {lab=vdd}
N 2700 1700 2920 1700 {lab=vdd}
N 2920 1700 3060 1700 {lab=vdd}
N 2060 2100 2700 2100 {lab=vss}
N 2700 2100 2950 2100 {lab=vss}
C {lab_pin.sym} 2060 1700 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 2100 0 0 {name=l32 sig_type=std_logic lab=vss}
T {thieves on the three group diodes} 2140 1630 0 0 0.2 0.2 {}
N 2180 1700 2180 1750 {lab=vdd}
N 2180 1750 2180 1780 {lab=vdd}
N 2180 1810 2180 1850 {lab=vctls}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1780 0 0 {name=MCS l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2140 1780 0 0 {name=l33 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 2180 1850 0 1 {name=l34 sig_type=std_logic lab=vctls}
N 2360 1700 2360 1750 {lab=vdd}
N 2360 1750 2360 1780 {lab=vdd}
N 2360 1810 2360 1850 {lab=vctlb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 1780 0 0 {name=MCB l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 1780 0 0 {name=l35 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 2360 1850 0 1 {name=l36 sig_type=std_logic lab=vctlb}
N 2540 1700 2540 1750 {lab=vdd}
N 2540 1750 2540 1780 {lab=vdd}
N 2540 1810 2540 1850 {lab=vctln}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1780 0 0 {name=MCN l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2500 1780 0 0 {name=l37 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 2540 1850 0 1 {name=l38 sig_type=std_logic lab=vctln}
N 2700 1700 2700 1750 {lab=vdd}
N 2700 1750 2700 1780 {lab=vdd}
N 2700 1810 2700 1870 {lab=replica_gate}
N 2700 1870 2700 1930 {lab=replica_gate}
N 2700 1960 2710 1960 {lab=replica_gate}
N 2710 1960 2710 1930 {lab=replica_gate}
N 2710 1930 2700 1930 {lab=replica_gate}
N 2700 1990 2700 2100 {lab=vss}
N 2700 1870 2880 1870 {lab=replica_gate}
N 2880 1870 2880 1960 {lab=replica_gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 1780 0 0 {name=MCX l=8u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2660 1780 0 0 {name=l39 sig_type=std_logic lab=vctls}
T {eight pseudores M4} 2640 1715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 1960 0 0 {name=MCF l=0.5u w=10u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X
as=3.4p ad=3.4p ps=20.7u pd=20.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2660 1960 0 0 {name=l40 sig_type=std_logic lab=vbn}
T {eight pseudores M3, midpoint at vbn} 2620 2115 0 0 0.2 0.2 {}
C {lab_wire.sym} 2790 1870 0 0 {name=l41 sig_type=std_logic lab=replica_gate}
N 2920 1700 2920 1750 {lab=vdd}
N 2920 1750 2920 1780 {lab=vdd}
N 2920 1810 2920 1870 {lab=clamp}
N 2920 1870 2920 1930 {lab=clamp}
N 2920 1990 2920 2040 {lab=vbn}
N 2920 1960 2950 1960 {lab=vss}
N 2950 1960 2950 2100 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1780 0 0 {name=MCT l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2880 1780 0 0 {name=l42 sig_type=std_logic lab=plow}
T {target, a quarter unit} 2860 1715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1960 0 0 {name=MCR l=20u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2920 2040 0 1 {name=l43 sig_type=std_logic lab=vbn}
T {eight pseudores M1 channels} 2860 2115 0 0 0.2 0.2 {}
N 3060 1700 3060 1770 {lab=vdd}
N 3060 1830 3060 1870 {lab=clamp}
N 3060 1870 2920 1870 {lab=clamp}
C {sg13g2_pr/cap_cmim.sym} 3060 1800 0 0 {name=CX model=cap_cmim w=39e-6 l=39e-6 m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
T {loop pole, off at power-up} 3090 1750 0 0 0.2 0.2 {}
C {lab_wire.sym} 2970 1870 0 0 {name=l44 sig_type=std_logic lab=clamp}
N -400 2500 -100 2500 {lab=vdd}
N -100 2500 200 2500 {lab=vdd}
N 200 2500 680 2500 {lab=vdd}
N 680 2500 1000 2500 {lab=vdd}
N 1000 2500 1320 2500 {lab=vdd}
N -560 2820 -400 2820 {lab=vss}
N -400 2820 -100 2820 {lab=vss}
N -100 2820 200 2820 {lab=vss}
N 200 2820 440 2820 {lab=vss}
N 440 2820 680 2820 {lab=vss}
N 680 2820 1000 2820 {lab=vss}
N 1000 2820 1320 2820 {lab=vss}
C {lab_pin.sym} -560 2500 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -560 2820 0 0 {name=l24 sig_type=std_logic lab=vss}
N -400 2500 -400 2550 {lab=vdd}
N -400 2550 -400 2580 {lab=vdd}
N -400 2610 -400 2660 {lab=level}
N -400 2660 -400 2710 {lab=level}
N -400 2660 -140 2660 {lab=level}
N -400 2740 -400 2770 {lab=vss}
N -400 2770 -400 2820 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 2580 0 0 {name=MV1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -440 2580 0 0 {name=l25 sig_type=std_logic lab=tail}
T {weak against MV2, so CQ is held until the supply passes about 0.8 to 1 V} -890 2570 0 0 0.2 0.2 {}
C {lab_wire.sym} -140 2660 0 0 {name=l26 sig_type=std_logic lab=level}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 2740 0 0 {name=MV2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -440 2740 0 0 {name=l27 sig_type=std_logic lab=nlow}
T {copy of MA2} -440 2835 0 0 0.2 0.2 {}
N -100 2500 -100 2550 {lab=vdd}
N -100 2550 -100 2580 {lab=vdd}
N -140 2580 -140 2660 {lab=level}
N -140 2660 -140 2740 {lab=level}
N -100 2610 -100 2660 {lab=hold}
N -100 2660 -100 2710 {lab=hold}
N -100 2660 130 2660 {lab=hold}
N 130 2660 130 2740 {lab=hold}
N 130 2740 160 2740 {lab=hold}
N -100 2740 -100 2770 {lab=vss}
N -100 2770 -100 2820 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 2580 0 0 {name=MV3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long inverter} -140 2455 0 0 0.2 0.2 {}
C {lab_wire.sym} 130 2660 0 0 {name=l28 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 2740 0 0 {name=MV4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long inverter} -140 2835 0 0 0.2 0.2 {}
N 200 2500 200 2550 {lab=vdd}
N 200 2550 200 2580 {lab=vdd}
N 200 2610 200 2660 {lab=ramp}
N 200 2660 200 2710 {lab=ramp}
N 200 2660 440 2660 {lab=ramp}
N 440 2660 440 2710 {lab=ramp}
N 440 2660 640 2660 {lab=ramp}
N 440 2770 440 2820 {lab=vss}
N 200 2740 200 2770 {lab=vss}
N 200 2770 200 2820 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 2580 0 0 {name=MQ1 l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 160 2580 0 0 {name=l29 sig_type=std_logic lab=plow}
T {two 5 nA units charge CQ} 160 2455 0 0 0.2 0.2 {}
C {lab_wire.sym} 440 2660 0 0 {name=l30 sig_type=std_logic lab=ramp}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 2740 0 0 {name=MV5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {holds CQ empty until the supply is up} 160 2835 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 2740 0 0 {name=CQ model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
T {about 10 us from start to the trip point at tt} 400 2860 0 0 0.2 0.2 {}
N 680 2500 680 2550 {lab=vdd}
N 680 2550 680 2580 {lab=vdd}
N 640 2580 640 2660 {lab=ramp}
N 640 2660 640 2740 {lab=ramp}
N 680 2610 680 2660 {lab=net15}
N 680 2660 680 2710 {lab=net15}
N 680 2660 960 2660 {lab=net15}
N 680 2740 680 2770 {lab=vss}
N 680 2770 680 2820 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2580 0 0 {name=MQ2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long devices limit the crowbar current on the slow ramp} 640 2455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2740 0 0 {name=MQ3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long devices limit the crowbar current on the slow ramp} 640 2835 0 0 0.2 0.2 {}
N 1000 2500 1000 2550 {lab=vdd}
N 1000 2550 1000 2580 {lab=vdd}
N 960 2580 960 2660 {lab=net15}
N 960 2660 960 2740 {lab=net15}
N 1000 2610 1000 2660 {lab=net16}
N 1000 2660 1000 2710 {lab=net16}
N 1000 2660 1280 2660 {lab=net16}
N 1000 2740 1000 2770 {lab=vss}
N 1000 2770 1000 2820 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 2580 0 0 {name=MQ4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {minimum inverter} 960 2455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2740 0 0 {name=MQ5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {minimum inverter} 960 2835 0 0 0.2 0.2 {}
N 1320 2500 1320 2550 {lab=vdd}
N 1320 2550 1320 2580 {lab=vdd}
N 1280 2580 1280 2660 {lab=net16}
N 1280 2660 1280 2740 {lab=net16}
N 1320 2610 1320 2660 {lab=por}
N 1320 2660 1320 2710 {lab=por}
N 1320 2660 1380 2660 {lab=por}
N 1320 2740 1320 2770 {lab=vss}
N 1320 2770 1320 2820 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2580 0 0 {name=MQ6 l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long, so the release edge of about 12 ns injects little charge} 1280 2455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2740 0 0 {name=MQ7 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {drives about 50 fF of switch gates} 1280 2835 0 0 0.2 0.2 {}
