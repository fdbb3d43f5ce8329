* SENSOR
* Thevenin source split about ground by the deck, 100 pF transducer as 200 pF per leg,
* off-chip 10 pF coupling capacitors and clamps, 1 pF of pad, ESD and clamp-diode capacitance per pin.
.subckt sensor srcp srcn inp inn
CPP srcp xdp 200p
CPN srcn xdn 200p
RLP xdp 0 1e12
RLN xdn 0 1e12
CDP xdp inp 10p
CDN xdn inn 10p
RCP inp 0 1e9
RCN inn 0 1e9
CXP inp 0 1p
CXN inn 0 1p
.ends

* MIXER LOAD
* Current-mode I/Q double-balanced passive mixer. Each output drives 50 kOhm of rppd into four
* 5u/0.13u switches. The baseband nodes are held at hold by 2 kOhm and 20 pF, as the biquad's
* virtual ground will hold them. phase0..phase3 are the 25% LO requests, buffered by kit inverters.
.subckt mixer vlo outp outn hold phase0 phase1 phase2 phase3 bbip bbin bbqp bbqn
XRP outp sp 0 rppd w=0.5u l=96u m=1 b=0
XRN outn sn 0 rppd w=0.5u l=96u m=1 b=0
XD0A b0 phase0 vlo 0 sg13g2_inv_1
XD0B lo0 b0 vlo 0 sg13g2_inv_1
XD1A b1 phase1 vlo 0 sg13g2_inv_1
XD1B lo1 b1 vlo 0 sg13g2_inv_1
XD2A b2 phase2 vlo 0 sg13g2_inv_1
XD2B lo2 b2 vlo 0 sg13g2_inv_1
XD3A b3 phase3 vlo 0 sg13g2_inv_1
XD3B lo3 b3 vlo 0 sg13g2_inv_1
XS0P sp lo0 bbip 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XS1P sp lo1 bbqp 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XS2P sp lo2 bbin 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XS3P sp lo3 bbqn 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XS0N sn lo0 bbin 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XS1N sn lo1 bbqn 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XS2N sn lo2 bbip 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XS3N sn lo3 bbqp 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
RHIP bbip hold 2k
RHIN bbin hold 2k
RHQP bbqp hold 2k
RHQN bbqn hold 2k
CHIP bbip 0 20p
CHIN bbin 0 20p
CHQP bbqp 0 20p
CHQN bbqn 0 20p
.ends

* GAIN CODE PINS
* each pin is tied to vdd or vss through 10 kOhm, bit i of code
.subckt codepins vdd g3 g2 g1 g0 code=15
RH3 g3 vdd {floor(code/8)%2 > 0.5 ? 10k : 1e13}
RL3 g3 0 {floor(code/8)%2 > 0.5 ? 1e13 : 10k}
RH2 g2 vdd {floor(code/4)%2 > 0.5 ? 10k : 1e13}
RL2 g2 0 {floor(code/4)%2 > 0.5 ? 1e13 : 10k}
RH1 g1 vdd {floor(code/2)%2 > 0.5 ? 10k : 1e13}
RL1 g1 0 {floor(code/2)%2 > 0.5 ? 1e13 : 10k}
RH0 g0 vdd {code%2 > 0.5 ? 10k : 1e13}
RL0 g0 0 {code%2 > 0.5 ? 1e13 : 10k}
.ends

* TESTBED
* Everything around XDUT that the benches share. powerup=1 ramps the supplies from zero for the
* power-up pass, and lo=1 runs the 300 kHz four-phase LO, otherwise its I phase is held on, with a
* period of 1 s so that no LO edge cuts the time steps of the settling runs.
* The chip's own supply current flows in VSUPPLY alone, since the LO drivers have their own.
* quiet=1 silences a bench's signal sources.
.param powerup=0 ramp=1u quiet=0
.subckt testbed vdd srcp srcn inp inn outp outn g3 g2 g1 g0 bbip bbin code=12 lo=0
VSUPPLY supply 0 pwl(0 {powerup > 0.5 ? 0 : vdd} {ramp} {vdd})
RSUPPLY supply vdd 10
VLO vlo 0 pwl(0 {powerup > 0.5 ? 0 : vdd} {ramp} {vdd})
VHOLD hold 0 0.36
XSENSOR srcp srcn inp inn sensor
XCODE vdd g3 g2 g1 g0 codepins code={code}
VP0 phase0 0 pulse({vdd} {lo > 0.5 ? 0 : vdd} {1/1.2meg-1n} 1n 1n {3/1.2meg-2n} {lo > 0.5 ? 1/300k : 1})
VP1 phase1 0 pulse(0 {lo > 0.5 ? vdd : 0} {1/1.2meg} 1n 1n {1/1.2meg-2n} {lo > 0.5 ? 1/300k : 1})
VP2 phase2 0 pulse(0 {lo > 0.5 ? vdd : 0} {2/1.2meg} 1n 1n {1/1.2meg-2n} {lo > 0.5 ? 1/300k : 1})
VP3 phase3 0 pulse(0 {lo > 0.5 ? vdd : 0} {3/1.2meg} 1n 1n {1/1.2meg-2n} {lo > 0.5 ? 1/300k : 1})
XMIX vlo outp outn hold phase0 phase1 phase2 phase3 bbip bbin bbqp bbqn mixer
.ends
