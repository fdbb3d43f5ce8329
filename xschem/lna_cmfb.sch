v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -80 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -80 700 0 1 {name=p2 lab=vss}
C {ipin.sym} 160 100 0 0 {name=p3 lab=outp}
C {ipin.sym} 780 100 0 1 {name=p4 lab=outn}
C {ipin.sym} 960 100 0 0 {name=p5 lab=vref}
C {opin.sym} 1880 350 0 0 {name=p6 lab=cmc}
C {iopin.sym} 0 440 0 1 {name=p7 lab=ib}
C {ipin.sym} 1640 100 0 1 {name=p8 lab=vload}
N -80 0 240 0 {lab=vdd}
N 240 0 700 0 {lab=vdd}
N 700 0 1040 0 {lab=vdd}
N 1040 0 1280 0 {lab=vdd}
N 1280 0 1600 0 {lab=vdd}
N 1600 0 1800 0 {lab=vdd}
N -80 700 0 700 {lab=vss}
N 0 700 240 700 {lab=vss}
N 240 700 700 700 {lab=vss}
N 700 700 1040 700 {lab=vss}
N 1040 700 1280 700 {lab=vss}
N 1280 700 1600 700 {lab=vss}
N 1600 700 1800 700 {lab=vss}
T {BIAS} -80 -110 0 0 0.4 0.4 {}
N 40 560 40 500 {lab=ib}
N 0 500 40 500 {lab=ib}
N 0 530 0 500 {lab=ib}
N 0 500 0 440 {lab=ib}
N 40 560 200 560 {lab=ib}
N 0 560 0 590 {lab=vss}
N 0 590 0 700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 560 0 1 {name=MB0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {NMOS unit for the
follower sinks} 10 620 0 0 0.2 0.2 {}
T {SENSE FOLLOWERS} 140 -110 0 0 0.4 0.4 {}
T {The followers see only their own averaging network, not the parked feedback units,
so their pole sits far above the CM crossover.} 140 -70 0 0 0.25 0.25 {}
N 240 0 240 70 {lab=vdd}
N 160 100 200 100 {lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 100 0 0 {name=MFP l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 240 100 0 1 {name=l1 sig_type=std_logic lab=vss}
T {lshift follower at half
its current and width} 330 80 0 0 0.2 0.2 {}
N 700 0 700 70 {lab=vdd}
N 740 100 780 100 {lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 1 {name=MFN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 700 100 0 0 {name=l2 sig_type=std_logic lab=vss}
T {matches MFP} 750 40 0 0 0.2 0.2 {}
N 1040 0 1040 70 {lab=vdd}
N 960 100 1000 100 {lab=vref}
N 1040 130 1040 300 {lab=reference}
N 1040 300 1040 530 {lab=reference}
C {lab_pin.sym} 1040 300 0 1 {name=l3 sig_type=std_logic lab=reference}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 100 0 0 {name=MR1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1040 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {matches MFP, so the
sensed level matches} 1050 180 0 0 0.2 0.2 {}
N 240 560 240 590 {lab=vss}
N 240 590 240 700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 560 0 0 {name=MFPS l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {half a unit} 250 610 0 0 0.2 0.2 {}
N 700 560 700 590 {lab=vss}
N 700 590 700 700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 560 0 1 {name=MFNS l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 560 0 1 {name=l5 sig_type=std_logic lab=ib}
T {half a unit} 710 610 0 0 0.2 0.2 {}
N 1040 560 1040 590 {lab=vss}
N 1040 590 1040 700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 560 0 0 {name=MR2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 560 0 0 {name=l6 sig_type=std_logic lab=ib}
T {half a unit} 1050 610 0 0 0.2 0.2 {}
T {AVERAGE} 380 -110 0 0 0.4 0.4 {}
N 240 130 240 170 {lab=shift_p}
N 240 170 380 170 {lab=shift_p}
N 380 170 380 200 {lab=shift_p}
N 240 170 240 480 {lab=shift_p}
N 240 480 380 480 {lab=shift_p}
N 380 450 380 480 {lab=shift_p}
N 240 480 240 530 {lab=shift_p}
C {lab_wire.sym} 380 170 0 0 {name=l7 sig_type=std_logic lab=shift_p}
N 700 130 700 170 {lab=shift_n}
N 560 170 700 170 {lab=shift_n}
N 560 170 560 220 {lab=shift_n}
N 700 170 700 480 {lab=shift_n}
N 560 480 700 480 {lab=shift_n}
N 560 450 560 480 {lab=shift_n}
N 700 480 700 530 {lab=shift_n}
C {lab_wire.sym} 560 170 0 1 {name=l8 sig_type=std_logic lab=shift_n}
N 380 260 380 320 {lab=average}
N 380 320 380 390 {lab=average}
N 380 320 470 320 {lab=average}
N 470 320 560 320 {lab=average}
N 560 280 560 320 {lab=average}
N 560 320 560 390 {lab=average}
C {lab_wire.sym} 470 320 0 0 {name=l9 sig_type=std_logic lab=average}
C {sg13g2_pr/rhigh.sym} 380 230 0 1 {name=RA model=rhigh w=0.5u l=50u m=1 b=0 body=vss spiceprefix=X}
T {passive averaging,
160 kOhm} 250 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 560 250 0 1 {name=RB model=rhigh w=0.5u l=50u m=1 b=0 body=vss spiceprefix=X}
T {matches RA} 600 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 380 420 2 1 {name=CA model=cap_cmim w=6u l=6u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
T {carries the average above the resistor pole} 250 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 420 2 0 {name=CB model=cap_cmim w=6u l=6u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
T {matches CA} 570 490 0 0 0.2 0.2 {}
T {ERROR PAIR} 1240 -110 0 0 0.4 0.4 {}
N 1600 0 1600 70 {lab=vdd}
N 1600 70 1600 100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 100 0 1 {name=MTA l=2u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {two replica-load fingers
per side, so the trim
current follows the
replica at every corner} 1615 120 0 0 0.2 0.2 {}
N 1280 0 1280 70 {lab=vdd}
N 1280 70 1280 100 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 100 0 0 {name=MTB l=2u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1240 100 0 0 {name=l10 sig_type=std_logic lab=vload}
T {matches MTA} 1290 140 0 0 0.2 0.2 {}
N 1280 130 1280 170 {lab=source_b}
N 1280 170 1340 170 {lab=source_b}
N 1340 170 1410 170 {lab=source_b}
N 1280 170 1280 230 {lab=source_b}
C {lab_wire.sym} 1340 170 0 0 {name=l11 sig_type=std_logic lab=source_b}
N 1470 170 1530 170 {lab=source_a}
N 1530 170 1600 170 {lab=source_a}
N 1600 130 1600 170 {lab=source_a}
N 1600 170 1600 230 {lab=source_a}
C {lab_wire.sym} 1530 170 0 1 {name=l12 sig_type=std_logic lab=source_a}
C {sg13g2_pr/rhigh.sym} 1440 170 1 0 {name=RD model=rhigh w=0.5u l=25u m=1 b=0 body=vss spiceprefix=X}
T {degeneration, about
80 kOhm, sets the CM
crossover below the
lshift pole with the
parked load and offsets
the larger trim} 1365 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 260 0 1 {name=MS l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1600 260 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 260 0 1 {name=l14 sig_type=std_logic lab=average}
T {sees only the
common mode} 1650 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MF l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 260 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 260 0 0 {name=l16 sig_type=std_logic lab=reference}
T {matches MS} 1150 280 0 0 0.2 0.2 {}
T {CONTROL MIRROR} 1700 -110 0 0 0.4 0.4 {}
N 1600 290 1600 400 {lab=sense}
N 1600 400 1600 500 {lab=sense}
N 1600 500 1600 530 {lab=sense}
N 1600 500 1640 500 {lab=sense}
N 1640 500 1640 560 {lab=sense}
N 1640 560 1760 560 {lab=sense}
C {lab_pin.sym} 1600 400 0 1 {name=l17 sig_type=std_logic lab=sense}
N 1600 560 1600 590 {lab=vss}
N 1600 590 1600 700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 560 0 1 {name=MS1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {folds the sense current,
long so the copy holds
against cmc's higher drain
voltage, narrow for a fast
sense node} 1610 600 0 0 0.2 0.2 {}
N 1280 290 1280 400 {lab=follow}
N 1280 400 1280 500 {lab=follow}
N 1280 500 1280 530 {lab=follow}
N 1240 500 1280 500 {lab=follow}
N 1240 500 1240 560 {lab=follow}
C {lab_pin.sym} 1280 400 0 0 {name=l18 sig_type=std_logic lab=follow}
N 1280 560 1280 590 {lab=vss}
N 1280 590 1280 700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 560 0 0 {name=MF1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {balances MS1} 1290 610 0 0 0.2 0.2 {}
N 1800 560 1800 590 {lab=vss}
N 1800 590 1800 700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 560 0 0 {name=MS2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copies it into the control diode} 1890 560 0 0 0.2 0.2 {}
N 1800 0 1800 70 {lab=vdd}
N 1800 70 1800 100 {lab=vdd}
N 1760 100 1760 170 {lab=cmc}
N 1760 170 1800 170 {lab=cmc}
N 1800 130 1800 170 {lab=cmc}
N 1800 170 1800 350 {lab=cmc}
N 1800 350 1800 530 {lab=cmc}
N 1800 350 1880 350 {lab=cmc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 100 0 0 {name=MC l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {control diode, a third of each trim
device in the OTA; 1 um long, so the
cmc pole sits well above the CM crossover} 1890 60 0 0 0.2 0.2 {}
