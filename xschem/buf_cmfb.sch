v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -260 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -260 -60 0 1 {name=p2 lab=vss}
C {ipin.sym} -260 40 0 0 {name=p3 lab=outp}
C {ipin.sym} -260 200 0 0 {name=p4 lab=outn}
C {ipin.sym} 740 120 0 1 {name=p5 lab=vref}
C {opin.sym} 740 250 0 0 {name=p6 lab=cmc}
C {iopin.sym} -260 -170 0 1 {name=p7 lab=ib}
N -260 -300 80 -300 {lab=vdd}
N 80 -300 380 -300 {lab=vdd}
N 380 -300 620 -300 {lab=vdd}
N -260 -170 -80 -170 {lab=ib}
N -80 -170 0 -170 {lab=ib}
N -80 -170 -80 -150 {lab=ib}
N 0 -170 0 -120 {lab=ib}
N -40 -120 0 -120 {lab=ib}
N 0 -120 40 -120 {lab=ib}
N -80 -120 -90 -120 {lab=vss}
N -90 -120 -90 -90 {lab=vss}
N -90 -90 -80 -90 {lab=vss}
N 80 -120 90 -120 {lab=vss}
N 90 -120 90 -90 {lab=vss}
N 90 -90 80 -90 {lab=vss}
N -80 -90 -80 -60 {lab=vss}
N 80 -90 80 -60 {lab=vss}
N -260 -60 -80 -60 {lab=vss}
N -80 -60 80 -60 {lab=vss}
N 80 -150 80 -180 {lab=pbias}
N 80 -180 80 -210 {lab=pbias}
N 80 -180 140 -180 {lab=pbias}
N 140 -180 140 -240 {lab=pbias}
N 120 -240 140 -240 {lab=pbias}
N 140 -240 240 -240 {lab=pbias}
N 240 -240 340 -240 {lab=pbias}
N 80 -240 70 -240 {lab=vdd}
N 70 -240 70 -270 {lab=vdd}
N 70 -270 80 -270 {lab=vdd}
N 80 -270 80 -300 {lab=vdd}
N 380 -240 390 -240 {lab=vdd}
N 390 -240 390 -270 {lab=vdd}
N 390 -270 380 -270 {lab=vdd}
N 380 -270 380 -300 {lab=vdd}
N 620 -240 610 -240 {lab=vdd}
N 610 -240 610 -270 {lab=vdd}
N 610 -270 620 -270 {lab=vdd}
N 620 -270 620 -300 {lab=vdd}
N 380 -210 380 -90 {lab=srca}
N 380 -90 380 90 {lab=srca}
N 380 -90 440 -90 {lab=srca}
N 440 -90 500 -90 {lab=srca}
N 380 120 390 120 {lab=srca}
N 390 120 390 90 {lab=srca}
N 390 90 380 90 {lab=srca}
N 620 -210 620 -30 {lab=srcb}
N 620 -30 620 90 {lab=srcb}
N 500 -30 590 -30 {lab=srcb}
N 590 -30 620 -30 {lab=srcb}
N 620 120 610 120 {lab=srcb}
N 610 120 610 90 {lab=srcb}
N 610 90 620 90 {lab=srcb}
N -260 40 0 40 {lab=outp}
N 0 40 200 40 {lab=outp}
N -260 200 0 200 {lab=outn}
N 0 200 200 200 {lab=outn}
N 0 100 0 120 {lab=avg}
N 0 120 0 140 {lab=avg}
N 0 120 200 120 {lab=avg}
N 200 100 200 120 {lab=avg}
N 200 120 200 140 {lab=avg}
N 200 120 280 120 {lab=avg}
N 280 120 340 120 {lab=avg}
N 660 120 740 120 {lab=vref}
N 620 150 620 180 {lab=vss}
N 380 150 380 250 {lab=cmc}
N 380 250 740 250 {lab=cmc}
C {lab_wire.sym} 240 -240 0 0 {name=l1 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 660 -240 0 1 {name=l2 sig_type=std_logic lab=pbias}
C {lab_wire.sym} 280 120 0 0 {name=l3 sig_type=std_logic lab=avg}
C {lab_pin.sym} 620 180 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 440 -90 0 0 {name=l5 sig_type=std_logic lab=srca}
C {lab_wire.sym} 590 -30 0 0 {name=l6 sig_type=std_logic lab=srcb}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -120 0 1 {name=M1 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {terminates ib} -250 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -120 0 0 {name=M2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {0.5 uA into the PMOS reference} 150 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -240 0 1 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {PMOS unit, nominally 0.5 uA} -200 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -240 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {split tail, so R3 carries no DC current} 320 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -240 0 1 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches M4} 660 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 70 0 1 {name=R1 model=rhigh w=0.5e-6 l=620e-6 m=1 b=0 body=vss spiceprefix=X}
T {about 2 MOhm,
passive CM sensing} -230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 170 2 0 {name=R2 model=rhigh w=0.5e-6 l=620e-6 m=1 b=0 body=vss spiceprefix=X}
T {matches R1} -60 215 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 70 0 0 {name=C1 model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
T {bypass, keeps the sensing flat
inside the CM loop} 140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 170 2 0 {name=C2 model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
T {matches C1} 160 215 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 -60 0 0 {name=R3 model=rhigh w=0.5e-6 l=62e-6 m=1 b=0 body=vss spiceprefix=X}
T {degeneration,
sets the CM loop gain} 400 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 120 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {a low average sinks more into cmc and lifts the outputs} 400 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 120 0 1 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {reference side} 680 140 0 0 0.2 0.2 {}
