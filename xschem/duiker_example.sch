v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DUIKER-AMP IN ITS RECEIVER} -900 -420 0 0 0.4 0.4 {}
T {Sensor as a Thevenin source, 100 pF split as 200 pF a leg. Off-chip 10 pF coupling capacitors.
1 pF of pad, ESD and clamp capacitance on each input pin. Gain code 12 tied on the pins.
Mixer load as the passive mixer's 50 kOhm rppd input resistor into the baseband node,
which the biquad holds at 0.36 V through 2 kOhm. The LO switches are left out.} -900 -380 0 0 0.25 0.25 {}

C {vsource.sym} -900 -100 0 0 {name=VSP value="dc 0 ac 0.5 sin(0 5m 300k)" savecurrent=false}
C {vsource.sym} -900 100 2 0 {name=VSN value="dc 0 ac 0.5 180 sin(0 -5m 300k)" savecurrent=false}
N -900 -70 -900 0 {lab=GND}
N -900 0 -900 70 {lab=GND}
N -900 0 -860 0 {lab=GND}
C {gnd.sym} -860 0 0 0 {name=l1 lab=GND}
C {lab_pin.sym} -900 -130 0 0 {name=l2 sig_type=std_logic lab=srcp}
C {lab_pin.sym} -900 130 0 0 {name=l3 sig_type=std_logic lab=srcn}

C {capa.sym} -800 -130 1 0 {name=CPP value=200p m=1}
C {capa.sym} -800 130 1 0 {name=CPN value=200p m=1}
T {sensor, 200 pF a leg} -850 -180 0 0 0.2 0.2 {}
N -900 -130 -830 -130 {lab=srcp}
N -900 130 -830 130 {lab=srcn}
C {res.sym} -720 -100 0 0 {name=RLP value=1T m=1}
C {res.sym} -720 100 2 0 {name=RLN value=1T m=1}
C {gnd.sym} -720 -70 0 0 {name=l4 lab=GND}
C {gnd.sym} -720 70 2 0 {name=l5 lab=GND}
N -770 -130 -720 -130 {lab=sensep}
N -720 -130 -670 -130 {lab=sensep}
N -770 130 -720 130 {lab=sensen}
N -720 130 -670 130 {lab=sensen}

C {capa.sym} -640 -130 1 0 {name=CDP value=10p m=1}
C {capa.sym} -640 130 1 0 {name=CDN value=10p m=1}
T {coupling, off chip} -680 -180 0 0 0.2 0.2 {}
N -610 -130 -560 -130 {lab=inp}
N -560 -130 -500 -130 {lab=inp}
N -610 130 -560 130 {lab=inn}
N -560 130 -500 130 {lab=inn}
C {capa.sym} -560 -100 0 0 {name=CXP value=1p m=1}
C {capa.sym} -560 100 2 0 {name=CXN value=1p m=1}
C {res.sym} -500 -100 0 0 {name=RCP value=1G m=1}
C {res.sym} -500 100 2 0 {name=RCN value=1G m=1}
C {gnd.sym} -560 -70 0 0 {name=l6 lab=GND}
C {gnd.sym} -500 -70 0 0 {name=l7 lab=GND}
C {gnd.sym} -560 70 2 0 {name=l8 lab=GND}
C {gnd.sym} -500 70 2 0 {name=l9 lab=GND}
T {pin, 1 pF} -585 -205 0 0 0.2 0.2 {}
T {clamp leakage} -520 -230 0 0 0.2 0.2 {}

N -500 -130 -480 -130 {lab=inp}
N -480 -130 -480 -60 {lab=inp}
N -480 -60 -440 -60 {lab=inp}
N -500 130 -460 130 {lab=inn}
N -460 130 -460 -20 {lab=inn}
N -460 -20 -440 -20 {lab=inn}
C {lab_pin.sym} -480 -130 0 1 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} -460 130 0 1 {name=l11 sig_type=std_logic lab=inn}

C {duiker.sym} -300 0 0 0 {name=xamp}
N -300 -140 -300 -180 {lab=vdd}
C {lab_pin.sym} -300 -180 0 0 {name=l12 sig_type=std_logic lab=vdd}
N -300 140 -300 180 {lab=GND}
C {gnd.sym} -300 180 0 0 {name=l13 lab=GND}
C {lab_pin.sym} -440 40 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -440 60 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -440 80 0 0 {name=l16 sig_type=std_logic lab=GND}
C {lab_pin.sym} -440 100 0 0 {name=l17 sig_type=std_logic lab=GND}
T {code 12} -490 125 0 0 0.2 0.2 {}

C {vsource.sym} -100 -250 0 0 {name=VDD value=1.2 savecurrent=false}
C {lab_pin.sym} -100 -280 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {gnd.sym} -100 -220 0 0 {name=l19 lab=GND}

N -160 -60 -100 -60 {lab=outp}
N -100 -60 -100 -130 {lab=outp}
N -100 -130 -30 -130 {lab=outp}
N -160 -20 -120 -20 {lab=outn}
N -120 -20 -120 130 {lab=outn}
N -120 130 -30 130 {lab=outn}
C {lab_pin.sym} -100 -130 0 0 {name=l20 sig_type=std_logic lab=outp}
C {lab_pin.sym} -120 130 0 0 {name=l21 sig_type=std_logic lab=outn}

C {sg13g2_pr/rppd.sym} 0 -130 1 0 {name=RMP value=50k model=rppd w=0.5e-6 l=96e-6 m=1 b=0 body=GND spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 130 1 0 {name=RMN value=50k model=rppd w=0.5e-6 l=96e-6 m=1 b=0 body=GND spiceprefix=X}
T {mixer input, 50 kOhm} -40 -180 0 0 0.2 0.2 {}
N 30 -130 80 -130 {lab=basebandp}
N 80 -130 130 -130 {lab=basebandp}
N 30 130 80 130 {lab=basebandn}
N 80 130 130 130 {lab=basebandn}
C {capa.sym} 80 -100 0 0 {name=CHP value=20p m=1}
C {capa.sym} 80 100 2 0 {name=CHN value=20p m=1}
C {gnd.sym} 80 -70 0 0 {name=l22 lab=GND}
C {gnd.sym} 80 70 2 0 {name=l23 lab=GND}
C {res.sym} 160 -130 1 0 {name=RHP value=2k m=1}
C {res.sym} 160 130 1 0 {name=RHN value=2k m=1}
T {biquad input} 110 -180 0 0 0.2 0.2 {}
N 190 -130 240 -130 {lab=hold}
N 240 -130 240 0 {lab=hold}
N 240 0 240 130 {lab=hold}
N 190 130 240 130 {lab=hold}
N 240 0 320 0 {lab=hold}
C {vsource.sym} 320 30 0 0 {name=VHOLD value=0.36 savecurrent=false}
C {gnd.sym} 320 60 0 0 {name=l24 lab=GND}
C {lab_pin.sym} 320 0 0 1 {name=l25 sig_type=std_logic lab=hold}

C {code_shown.sym} -900 260 0 0 {name=models only_toplevel=false value="
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include duiker_ip.spice
"}
