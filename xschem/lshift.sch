v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -40 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -40 100 0 1 {name=p2 lab=vss}
C {ipin.sym} 120 -120 0 0 {name=p3 lab=in}
C {opin.sym} 380 -50 0 0 {name=p4 lab=out}
C {iopin.sym} -40 -50 0 1 {name=p5 lab=ib}
N -40 -200 220 -200 {lab=vdd}
N 220 -200 220 -150 {lab=vdd}
N 120 -120 180 -120 {lab=in}
N 220 -90 220 -50 {lab=out}
N 220 -50 220 -10 {lab=out}
N 220 -50 380 -50 {lab=out}
N 220 -120 290 -120 {lab=vss}
N -40 -50 40 -50 {lab=ib}
N 40 -50 40 -10 {lab=ib}
N 40 -50 110 -50 {lab=ib}
N 110 -50 110 20 {lab=ib}
N 80 20 110 20 {lab=ib}
N 110 20 180 20 {lab=ib}
N 40 20 30 20 {lab=vss}
N 30 20 30 50 {lab=vss}
N 30 50 40 50 {lab=vss}
N 40 50 40 100 {lab=vss}
N 220 20 230 20 {lab=vss}
N 230 20 230 50 {lab=vss}
N 230 50 220 50 {lab=vss}
N 220 50 220 100 {lab=vss}
N -40 100 40 100 {lab=vss}
N 40 100 220 100 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 290 -120 0 1 {name=l4 sig_type=std_logic lab=vss}
T {follower, one V_GS down, carries the
summing-node level and the parked units} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {1 uA sink} 300 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 20 0 1 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {mirror unit} -90 0 0 0 0.2 0.2 {}
