v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=a}
C {iopin.sym} -400 40 0 0 {name=p2 lab=b}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vctl}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {long and narrow, weak inversion} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {matches M1, sources joined} 580 -50 0 0 0.2 0.2 {}
T {GATE FOLLOWER} 0 140 0 0 0.4 0.4 {}
T {The gate follows the midpoint, so a moving node keeps its resistance. The follower sits in its own well and draws only gate leakage from mid.} 0 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M3 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.4p ad=3.4p ps=20.7u pd=20.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 330 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 270 0 1 {name=l11 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=gate}
T {source follower, wide so its offset falls when hot and the resistance stays between 0.1 and 1 GOhm} 60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 300 0 0 {name=M4 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 330 0 1 {name=l13 sig_type=std_logic lab=gate}
C {lab_pin.sym} 500 300 0 0 {name=l14 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 540 270 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {a quarter of the 5 nA unit, about 1.5 nA} 580 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 300 0 0 {name=C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m"}
C {lab_pin.sym} 1040 270 0 1 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1040 330 0 1 {name=l18 sig_type=std_logic lab=mid}
T {carries the midpoint's swing onto the gate above the follower's bandwidth and filters its noise} 1100 250 0 0 0.2 0.2 {}
