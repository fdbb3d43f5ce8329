v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=in}
C {iopin.sym} -400 120 0 0 {name=p4 lab=sum}
C {iopin.sym} -400 160 0 0 {name=p5 lab=out}
C {iopin.sym} -400 200 0 0 {name=p6 lab=park}
C {ipin.sym} -400 240 0 0 {name=p7 lab=g3}
C {ipin.sym} -400 280 0 0 {name=p8 lab=g2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=g1}
C {ipin.sym} -400 360 0 0 {name=p10 lab=g0}
T {CODE INVERTERS AND SWITCHES} -40 -180 0 0 0.4 0.4 {}
T {a bit selects when its gain pin is low} -40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MJ0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MJ0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -20 0 -20 60 {lab=g0}
N -20 60 -20 120 {lab=g0}
N -60 60 -20 60 {lab=g0}
C {lab_pin.sym} -60 60 0 0 {name=l1 sig_type=std_logic lab=g0}
N 20 30 20 60 {lab=select0}
N 20 60 20 90 {lab=select0}
N 20 60 150 60 {lab=select0}
N 150 60 280 60 {lab=select0}
C {lab_wire.sym} 150 60 0 0 {name=l2 sig_type=std_logic lab=select0}
N 280 0 280 60 {lab=select0}
N 280 60 280 120 {lab=select0}
N 320 30 320 60 {lab=parked0}
N 320 60 320 90 {lab=parked0}
N 320 60 400 60 {lab=parked0}
C {lab_pin.sym} 400 60 0 1 {name=l3 sig_type=std_logic lab=parked0}
N -20 -80 20 -80 {lab=vdd}
N 20 -80 50 -80 {lab=vdd}
N 50 -80 320 -80 {lab=vdd}
N 320 -80 350 -80 {lab=vdd}
C {lab_pin.sym} -20 -80 0 0 {name=l4 sig_type=std_logic lab=vdd}
N 20 -30 20 -80 {lab=vdd}
N 20 0 50 0 {lab=vdd}
N 50 0 50 -80 {lab=vdd}
N 320 -30 320 -80 {lab=vdd}
N 320 0 350 0 {lab=vdd}
N 350 0 350 -80 {lab=vdd}
N -20 200 20 200 {lab=vss}
N 20 200 50 200 {lab=vss}
N 50 200 320 200 {lab=vss}
N 320 200 350 200 {lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=vss}
N 20 150 20 200 {lab=vss}
N 20 120 50 120 {lab=vss}
N 50 120 50 200 {lab=vss}
N 320 150 320 200 {lab=vss}
N 320 120 350 120 {lab=vss}
N 350 120 350 200 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 2 1 {name=MP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=parked0}
C {lab_pin.sym} 720 0 0 1 {name=l7 sig_type=std_logic lab=vss}
N 720 -30 720 -60 {lab=park}
C {lab_pin.sym} 720 -60 0 1 {name=l8 sig_type=std_logic lab=park}
T {parks the plates on the lshift output} 860 -40 0 0 0.2 0.2 {}
N 720 30 720 60 {lab=top0}
N 720 60 720 90 {lab=top0}
N 720 60 800 60 {lab=top0}
C {lab_pin.sym} 800 60 0 1 {name=l9 sig_type=std_logic lab=top0}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=MS0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 680 120 0 0 {name=l10 sig_type=std_logic lab=select0}
C {lab_pin.sym} 720 120 0 1 {name=l11 sig_type=std_logic lab=vss}
N 720 150 720 180 {lab=sum}
C {lab_pin.sym} 720 180 0 1 {name=l12 sig_type=std_logic lab=sum}
T {2 units, 0.3 um: the gate current of an on switch flows into the summing node, so the switches are narrow} 860 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MJ1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MJ1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -20 400 -20 460 {lab=g1}
N -20 460 -20 520 {lab=g1}
N -60 460 -20 460 {lab=g1}
C {lab_pin.sym} -60 460 0 0 {name=l13 sig_type=std_logic lab=g1}
N 20 430 20 460 {lab=select1}
N 20 460 20 490 {lab=select1}
N 20 460 150 460 {lab=select1}
N 150 460 280 460 {lab=select1}
C {lab_wire.sym} 150 460 0 0 {name=l14 sig_type=std_logic lab=select1}
N 280 400 280 460 {lab=select1}
N 280 460 280 520 {lab=select1}
N 320 430 320 460 {lab=parked1}
N 320 460 320 490 {lab=parked1}
N 320 460 400 460 {lab=parked1}
C {lab_pin.sym} 400 460 0 1 {name=l15 sig_type=std_logic lab=parked1}
N -20 320 20 320 {lab=vdd}
N 20 320 50 320 {lab=vdd}
N 50 320 320 320 {lab=vdd}
N 320 320 350 320 {lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l16 sig_type=std_logic lab=vdd}
N 20 370 20 320 {lab=vdd}
N 20 400 50 400 {lab=vdd}
N 50 400 50 320 {lab=vdd}
N 320 370 320 320 {lab=vdd}
N 320 400 350 400 {lab=vdd}
N 350 400 350 320 {lab=vdd}
N -20 600 20 600 {lab=vss}
N 20 600 50 600 {lab=vss}
N 50 600 320 600 {lab=vss}
N 320 600 350 600 {lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l17 sig_type=std_logic lab=vss}
N 20 550 20 600 {lab=vss}
N 20 520 50 520 {lab=vss}
N 50 520 50 600 {lab=vss}
N 320 550 320 600 {lab=vss}
N 320 520 350 520 {lab=vss}
N 350 520 350 600 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 2 1 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 680 400 0 0 {name=l18 sig_type=std_logic lab=parked1}
C {lab_pin.sym} 720 400 0 1 {name=l19 sig_type=std_logic lab=vss}
N 720 370 720 340 {lab=park}
C {lab_pin.sym} 720 340 0 1 {name=l20 sig_type=std_logic lab=park}
N 720 430 720 460 {lab=top1}
N 720 460 720 490 {lab=top1}
N 720 460 800 460 {lab=top1}
C {lab_pin.sym} 800 460 0 1 {name=l21 sig_type=std_logic lab=top1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 520 0 0 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 680 520 0 0 {name=l22 sig_type=std_logic lab=select1}
C {lab_pin.sym} 720 520 0 1 {name=l23 sig_type=std_logic lab=vss}
N 720 550 720 580 {lab=sum}
C {lab_pin.sym} 720 580 0 1 {name=l24 sig_type=std_logic lab=sum}
T {4 units, 0.3 um, the narrowest switch with a contact of its own} 860 510 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MJ2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 920 0 0 {name=MJ2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -20 800 -20 860 {lab=g2}
N -20 860 -20 920 {lab=g2}
N -60 860 -20 860 {lab=g2}
C {lab_pin.sym} -60 860 0 0 {name=l25 sig_type=std_logic lab=g2}
N 20 830 20 860 {lab=select2}
N 20 860 20 890 {lab=select2}
N 20 860 150 860 {lab=select2}
N 150 860 280 860 {lab=select2}
C {lab_wire.sym} 150 860 0 0 {name=l26 sig_type=std_logic lab=select2}
N 280 800 280 860 {lab=select2}
N 280 860 280 920 {lab=select2}
N 320 830 320 860 {lab=parked2}
N 320 860 320 890 {lab=parked2}
N 320 860 400 860 {lab=parked2}
C {lab_pin.sym} 400 860 0 1 {name=l27 sig_type=std_logic lab=parked2}
N -20 720 20 720 {lab=vdd}
N 20 720 50 720 {lab=vdd}
N 50 720 320 720 {lab=vdd}
N 320 720 350 720 {lab=vdd}
C {lab_pin.sym} -20 720 0 0 {name=l28 sig_type=std_logic lab=vdd}
N 20 770 20 720 {lab=vdd}
N 20 800 50 800 {lab=vdd}
N 50 800 50 720 {lab=vdd}
N 320 770 320 720 {lab=vdd}
N 320 800 350 800 {lab=vdd}
N 350 800 350 720 {lab=vdd}
N -20 1000 20 1000 {lab=vss}
N 20 1000 50 1000 {lab=vss}
N 50 1000 320 1000 {lab=vss}
N 320 1000 350 1000 {lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l29 sig_type=std_logic lab=vss}
N 20 950 20 1000 {lab=vss}
N 20 920 50 920 {lab=vss}
N 50 920 50 1000 {lab=vss}
N 320 950 320 1000 {lab=vss}
N 320 920 350 920 {lab=vss}
N 350 920 350 1000 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 2 1 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 680 800 0 0 {name=l30 sig_type=std_logic lab=parked2}
C {lab_pin.sym} 720 800 0 1 {name=l31 sig_type=std_logic lab=vss}
N 720 770 720 740 {lab=park}
C {lab_pin.sym} 720 740 0 1 {name=l32 sig_type=std_logic lab=park}
N 720 830 720 860 {lab=top2}
N 720 860 720 890 {lab=top2}
N 720 860 800 860 {lab=top2}
C {lab_pin.sym} 800 860 0 1 {name=l33 sig_type=std_logic lab=top2}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 920 0 0 {name=MS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 680 920 0 0 {name=l34 sig_type=std_logic lab=select2}
C {lab_pin.sym} 720 920 0 1 {name=l35 sig_type=std_logic lab=vss}
N 720 950 720 980 {lab=sum}
C {lab_pin.sym} 720 980 0 1 {name=l36 sig_type=std_logic lab=sum}
T {8 units, 0.3 um; with bit 3 its RC costs the LNA loop 3 to 5 degrees of margin at code 3} 860 910 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MJ3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1320 0 0 {name=MJ3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -20 1200 -20 1260 {lab=g3}
N -20 1260 -20 1320 {lab=g3}
N -60 1260 -20 1260 {lab=g3}
C {lab_pin.sym} -60 1260 0 0 {name=l37 sig_type=std_logic lab=g3}
N 20 1230 20 1260 {lab=select3}
N 20 1260 20 1290 {lab=select3}
N 20 1260 150 1260 {lab=select3}
N 150 1260 280 1260 {lab=select3}
C {lab_wire.sym} 150 1260 0 0 {name=l38 sig_type=std_logic lab=select3}
N 280 1200 280 1260 {lab=select3}
N 280 1260 280 1320 {lab=select3}
N 320 1230 320 1260 {lab=parked3}
N 320 1260 320 1290 {lab=parked3}
N 320 1260 400 1260 {lab=parked3}
C {lab_pin.sym} 400 1260 0 1 {name=l39 sig_type=std_logic lab=parked3}
N -20 1120 20 1120 {lab=vdd}
N 20 1120 50 1120 {lab=vdd}
N 50 1120 320 1120 {lab=vdd}
N 320 1120 350 1120 {lab=vdd}
C {lab_pin.sym} -20 1120 0 0 {name=l40 sig_type=std_logic lab=vdd}
N 20 1170 20 1120 {lab=vdd}
N 20 1200 50 1200 {lab=vdd}
N 50 1200 50 1120 {lab=vdd}
N 320 1170 320 1120 {lab=vdd}
N 320 1200 350 1200 {lab=vdd}
N 350 1200 350 1120 {lab=vdd}
N -20 1400 20 1400 {lab=vss}
N 20 1400 50 1400 {lab=vss}
N 50 1400 320 1400 {lab=vss}
N 320 1400 350 1400 {lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l41 sig_type=std_logic lab=vss}
N 20 1350 20 1400 {lab=vss}
N 20 1320 50 1320 {lab=vss}
N 50 1320 50 1400 {lab=vss}
N 320 1350 320 1400 {lab=vss}
N 320 1320 350 1320 {lab=vss}
N 350 1320 350 1400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 2 1 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 680 1200 0 0 {name=l42 sig_type=std_logic lab=parked3}
C {lab_pin.sym} 720 1200 0 1 {name=l43 sig_type=std_logic lab=vss}
N 720 1170 720 1140 {lab=park}
C {lab_pin.sym} 720 1140 0 1 {name=l44 sig_type=std_logic lab=park}
N 720 1230 720 1260 {lab=top3}
N 720 1260 720 1290 {lab=top3}
N 720 1260 800 1260 {lab=top3}
C {lab_pin.sym} 800 1260 0 1 {name=l45 sig_type=std_logic lab=top3}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1320 0 0 {name=MS3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 680 1320 0 0 {name=l46 sig_type=std_logic lab=select3}
C {lab_pin.sym} 720 1320 0 1 {name=l47 sig_type=std_logic lab=vss}
N 720 1350 720 1380 {lab=sum}
C {lab_pin.sym} 720 1380 0 1 {name=l48 sig_type=std_logic lab=sum}
T {16 units, twice the width for the same RC as bit 2} 860 1310 0 0 0.2 0.2 {}
T {FEEDBACK UNITS} -40 1640 0 0 0.4 0.4 {}
T {4.1 x 4.1 um, 25.87 fF typical, own instance per unit so that every unit draws its own mismatch} -40 1690 0 0 0.2 0.2 {}
N 0 1770 400 1770 {lab=sum}
N 0 1830 400 1830 {lab=out}
C {lab_pin.sym} 0 1770 0 0 {name=l77 sig_type=std_logic lab=sum}
C {lab_pin.sym} 0 1830 0 0 {name=l78 sig_type=std_logic lab=out}
T {fixed, 6 units} 460 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CF0 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 80 1800 0 0 {name=CF1 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 160 1800 0 0 {name=CF2 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 240 1800 0 0 {name=CF3 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 320 1800 0 0 {name=CF4 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 400 1800 0 0 {name=CF5 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
N 0 1970 80 1970 {lab=top0}
N 0 2030 80 2030 {lab=out}
C {lab_pin.sym} 0 1970 0 0 {name=l79 sig_type=std_logic lab=top0}
C {lab_pin.sym} 0 2030 0 0 {name=l80 sig_type=std_logic lab=out}
T {bit 0, 2 units} 140 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=C0U0 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 80 2000 0 0 {name=C0U1 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
N 0 2170 240 2170 {lab=top1}
N 0 2230 240 2230 {lab=out}
C {lab_pin.sym} 0 2170 0 0 {name=l81 sig_type=std_logic lab=top1}
C {lab_pin.sym} 0 2230 0 0 {name=l82 sig_type=std_logic lab=out}
T {bit 1, 4 units} 300 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=C1U0 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 80 2200 0 0 {name=C1U1 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 160 2200 0 0 {name=C1U2 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 240 2200 0 0 {name=C1U3 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
N 0 2370 560 2370 {lab=top2}
N 0 2430 560 2430 {lab=out}
C {lab_pin.sym} 0 2370 0 0 {name=l83 sig_type=std_logic lab=top2}
C {lab_pin.sym} 0 2430 0 0 {name=l84 sig_type=std_logic lab=out}
T {bit 2, 8 units} 620 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=C2U0 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 80 2400 0 0 {name=C2U1 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 160 2400 0 0 {name=C2U2 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 240 2400 0 0 {name=C2U3 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 320 2400 0 0 {name=C2U4 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 400 2400 0 0 {name=C2U5 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 480 2400 0 0 {name=C2U6 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 560 2400 0 0 {name=C2U7 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
N 0 2570 1200 2570 {lab=top3}
N 0 2630 1200 2630 {lab=out}
C {lab_pin.sym} 0 2570 0 0 {name=l85 sig_type=std_logic lab=top3}
C {lab_pin.sym} 0 2630 0 0 {name=l86 sig_type=std_logic lab=out}
T {bit 3, 16 units} 1260 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=C3U0 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 80 2600 0 0 {name=C3U1 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 160 2600 0 0 {name=C3U2 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 240 2600 0 0 {name=C3U3 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 320 2600 0 0 {name=C3U4 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 400 2600 0 0 {name=C3U5 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 480 2600 0 0 {name=C3U6 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 560 2600 0 0 {name=C3U7 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 640 2600 0 0 {name=C3U8 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 720 2600 0 0 {name=C3U9 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 800 2600 0 0 {name=C3U10 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 880 2600 0 0 {name=C3U11 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 960 2600 0 0 {name=C3U12 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 1040 2600 0 0 {name=C3U13 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 1120 2600 0 0 {name=C3U14 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 1200 2600 0 0 {name=C3U15 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
T {INPUT UNITS} -40 2740 0 0 0.4 0.4 {}
T {91 units: 80 for the ratio, 9 for the 1 pF of pin capacitance ahead of them and the loop error, 2 for the bottom-plate wiring on in.
One instance per unit, as in the feedback array. The kit draws one mismatch factor per instance, sized for one copy,
so m=91 would give C_in nine times the spread of 91 independent units.} -40 2790 0 0 0.2 0.2 {}
N 0 2870 1120 2870 {lab=sum}
N 0 2930 1120 2930 {lab=in}
C {lab_pin.sym} 0 2870 0 0 {name=l87 sig_type=std_logic lab=sum}
C {lab_pin.sym} 0 2930 0 0 {name=l88 sig_type=std_logic lab=in}
C {sg13g2_pr/cap_cmim.sym} 0 2900 0 0 {name=CI0 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 80 2900 0 0 {name=CI1 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 160 2900 0 0 {name=CI2 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 240 2900 0 0 {name=CI3 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 320 2900 0 0 {name=CI4 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 400 2900 0 0 {name=CI5 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 480 2900 0 0 {name=CI6 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 560 2900 0 0 {name=CI7 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 640 2900 0 0 {name=CI8 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 720 2900 0 0 {name=CI9 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 800 2900 0 0 {name=CI10 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 880 2900 0 0 {name=CI11 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 960 2900 0 0 {name=CI12 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 1040 2900 0 0 {name=CI13 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 1120 2900 0 0 {name=CI14 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
N 0 3070 1120 3070 {lab=sum}
N 0 3130 1120 3130 {lab=in}
C {lab_pin.sym} 0 3070 0 0 {name=l89 sig_type=std_logic lab=sum}
C {lab_pin.sym} 0 3130 0 0 {name=l90 sig_type=std_logic lab=in}
C {sg13g2_pr/cap_cmim.sym} 0 3100 0 0 {name=CI15 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 80 3100 0 0 {name=CI16 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 160 3100 0 0 {name=CI17 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 240 3100 0 0 {name=CI18 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 320 3100 0 0 {name=CI19 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 400 3100 0 0 {name=CI20 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 480 3100 0 0 {name=CI21 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 560 3100 0 0 {name=CI22 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 640 3100 0 0 {name=CI23 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 720 3100 0 0 {name=CI24 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 800 3100 0 0 {name=CI25 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 880 3100 0 0 {name=CI26 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 960 3100 0 0 {name=CI27 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 1040 3100 0 0 {name=CI28 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 1120 3100 0 0 {name=CI29 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
N 0 3270 1120 3270 {lab=sum}
N 0 3330 1120 3330 {lab=in}
C {lab_pin.sym} 0 3270 0 0 {name=l91 sig_type=std_logic lab=sum}
C {lab_pin.sym} 0 3330 0 0 {name=l92 sig_type=std_logic lab=in}
C {sg13g2_pr/cap_cmim.sym} 0 3300 0 0 {name=CI30 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 80 3300 0 0 {name=CI31 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 160 3300 0 0 {name=CI32 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 240 3300 0 0 {name=CI33 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 320 3300 0 0 {name=CI34 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 400 3300 0 0 {name=CI35 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 480 3300 0 0 {name=CI36 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 560 3300 0 0 {name=CI37 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 640 3300 0 0 {name=CI38 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 720 3300 0 0 {name=CI39 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 800 3300 0 0 {name=CI40 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 880 3300 0 0 {name=CI41 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 960 3300 0 0 {name=CI42 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 1040 3300 0 0 {name=CI43 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 1120 3300 0 0 {name=CI44 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
N 0 3470 1120 3470 {lab=sum}
N 0 3530 1120 3530 {lab=in}
C {lab_pin.sym} 0 3470 0 0 {name=l93 sig_type=std_logic lab=sum}
C {lab_pin.sym} 0 3530 0 0 {name=l94 sig_type=std_logic lab=in}
C {sg13g2_pr/cap_cmim.sym} 0 3500 0 0 {name=CI45 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 80 3500 0 0 {name=CI46 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 160 3500 0 0 {name=CI47 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 240 3500 0 0 {name=CI48 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 320 3500 0 0 {name=CI49 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 400 3500 0 0 {name=CI50 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 480 3500 0 0 {name=CI51 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 560 3500 0 0 {name=CI52 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 640 3500 0 0 {name=CI53 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 720 3500 0 0 {name=CI54 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 800 3500 0 0 {name=CI55 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 880 3500 0 0 {name=CI56 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 960 3500 0 0 {name=CI57 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 1040 3500 0 0 {name=CI58 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 1120 3500 0 0 {name=CI59 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
N 0 3670 1120 3670 {lab=sum}
N 0 3730 1120 3730 {lab=in}
C {lab_pin.sym} 0 3670 0 0 {name=l95 sig_type=std_logic lab=sum}
C {lab_pin.sym} 0 3730 0 0 {name=l96 sig_type=std_logic lab=in}
C {sg13g2_pr/cap_cmim.sym} 0 3700 0 0 {name=CI60 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 80 3700 0 0 {name=CI61 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 160 3700 0 0 {name=CI62 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 240 3700 0 0 {name=CI63 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 320 3700 0 0 {name=CI64 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 400 3700 0 0 {name=CI65 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 480 3700 0 0 {name=CI66 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 560 3700 0 0 {name=CI67 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 640 3700 0 0 {name=CI68 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 720 3700 0 0 {name=CI69 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 800 3700 0 0 {name=CI70 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 880 3700 0 0 {name=CI71 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 960 3700 0 0 {name=CI72 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 1040 3700 0 0 {name=CI73 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 1120 3700 0 0 {name=CI74 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
N 0 3870 1200 3870 {lab=sum}
N 0 3930 1200 3930 {lab=in}
C {lab_pin.sym} 0 3870 0 0 {name=l97 sig_type=std_logic lab=sum}
C {lab_pin.sym} 0 3930 0 0 {name=l98 sig_type=std_logic lab=in}
C {sg13g2_pr/cap_cmim.sym} 0 3900 0 0 {name=CI75 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 80 3900 0 0 {name=CI76 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 160 3900 0 0 {name=CI77 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 240 3900 0 0 {name=CI78 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 320 3900 0 0 {name=CI79 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 400 3900 0 0 {name=CI80 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 480 3900 0 0 {name=CI81 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 560 3900 0 0 {name=CI82 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 640 3900 0 0 {name=CI83 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 720 3900 0 0 {name=CI84 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 800 3900 0 0 {name=CI85 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 880 3900 0 0 {name=CI86 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 960 3900 0 0 {name=CI87 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 1040 3900 0 0 {name=CI88 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 1120 3900 0 0 {name=CI89 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
C {sg13g2_pr/cap_cmim.sym} 1200 3900 0 0 {name=CI90 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X mm_ok=1
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"}
