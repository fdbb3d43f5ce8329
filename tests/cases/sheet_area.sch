v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 0 300 0 {lab=a}
C {capa.sym} 0 400 0 0 {name=C1 value=1p m=1}
T {four} 500 -200 0 0 0.2 0.2 {}
T {two
line} 0 600 0 0 0.4 0.4 {}
