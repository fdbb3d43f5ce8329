v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @@vdd @@vss @@inp @@inn @@outp @@outn @@g3 @@g2 @@g1 @@g0 duiker"
template="name=x1"
highlight=true}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -140 -60 -100 -60 {}
L 4 -140 -20 -100 -20 {}
L 4 100 -60 140 -60 {}
L 4 100 -20 140 -20 {}
L 4 -140 40 -100 40 {}
L 4 -140 60 -100 60 {}
L 4 -140 80 -100 80 {}
L 4 -140 100 -100 100 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inp dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=inn dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=outp dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=outn dir=out}
B 5 -142.5 37.5 -137.5 42.5 {name=g3 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=g2 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=g1 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=g0 dir=in}
T {vdd} 5 -115 0 0 0.2 0.2 {}
T {vss} 5 100 0 0 0.2 0.2 {}
T {inp} -95 -70 0 0 0.2 0.2 {}
T {inn} -95 -30 0 0 0.2 0.2 {}
T {outp} 95 -70 0 1 0.2 0.2 {}
T {outn} 95 -30 0 1 0.2 0.2 {}
T {g3} -95 30 0 0 0.2 0.2 {}
T {g2} -95 50 0 0 0.2 0.2 {}
T {g1} -95 70 0 0 0.2 0.2 {}
T {g0} -95 90 0 0 0.2 0.2 {}
T {@symname} -100 -145 0 0 0.2 0.2 {}
T {@name} 105 100 0 0 0.2 0.2 {}
T {LNA + buffer} -40 -5 0 0 0.2 0.2 {}
