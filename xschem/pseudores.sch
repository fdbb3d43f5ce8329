v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -480 0 0 1 {name=p1 lab=a}
C {iopin.sym} 480 0 0 0 {name=p2 lab=b}
C {ipin.sym} -480 -300 0 0 {name=p3 lab=vctl}
C {iopin.sym} -480 -360 0 1 {name=p4 lab=vdd}
C {iopin.sym} -480 100 0 1 {name=p5 lab=vss}
T {GATE FOLLOWER} -480 -480 0 0 0.4 0.4 {}
T {The gate follows the midpoint, so a moving node keeps its resistance.
The follower sits in its own well and draws only gate leakage from mid.} -480 -440 0 0 0.25 0.25 {}
N -480 -360 200 -360 {lab=vdd}
N 200 -360 200 -330 {lab=vdd}
N 200 -300 210 -300 {lab=vdd}
N 210 -300 210 -330 {lab=vdd}
N 210 -330 200 -330 {lab=vdd}
N -480 -300 160 -300 {lab=vctl}
N -360 -220 -120 -220 {lab=gate}
N -120 -220 0 -220 {lab=gate}
N 0 -220 140 -220 {lab=gate}
N 140 -220 200 -220 {lab=gate}
N 200 -220 360 -220 {lab=gate}
N 200 -270 200 -220 {lab=gate}
N -360 -220 -360 -40 {lab=gate}
N 360 -220 360 -40 {lab=gate}
N -120 -220 -120 -130 {lab=gate}
N 140 -220 140 -140 {lab=gate}
N 140 -110 150 -110 {lab=gate}
N 150 -110 150 -140 {lab=gate}
N 150 -140 140 -140 {lab=gate}
N -480 0 -390 0 {lab=a}
N 390 0 480 0 {lab=b}
N -330 0 -120 0 {lab=mid}
N -120 0 0 0 {lab=mid}
N 0 0 100 0 {lab=mid}
N 100 0 330 0 {lab=mid}
N -120 -70 -120 0 {lab=mid}
N 100 -110 100 0 {lab=mid}
N 140 -80 140 -40 {lab=vss}
N -360 0 -360 100 {lab=vss}
N 360 0 360 100 {lab=vss}
N -480 100 -360 100 {lab=vss}
N -360 100 360 100 {lab=vss}
C {lab_wire.sym} 0 -220 0 0 {name=l1 sig_type=std_logic lab=gate}
C {lab_wire.sym} 0 0 0 0 {name=l2 sig_type=std_logic lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -20 3 1 {name=M1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long and narrow, weak inversion} -460 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -20 1 0 {name=M2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches M1, sources joined} 290 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -110 0 0 {name=M3 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.4p ad=3.4p ps=20.7u pd=20.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 140 -40 0 1 {name=l9 sig_type=std_logic lab=vss}
T {source follower, wide so its offset falls when hot
and the resistance stays between 0.1 and 1 GOhm} 30 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -300 0 0 {name=M4 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {a quarter of its group's diode unit} 290 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -120 -100 0 0 {name=C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m"}
T {carries the midpoint's swing onto the gate above
the follower's bandwidth and filters its noise} -300 20 0 0 0.2 0.2 {}
