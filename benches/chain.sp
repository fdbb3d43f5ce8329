duiker chain with a running mixer, echo burst at the 20 dB code
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/buffer.spice
.include $ROOT/spice/duiker.spice
.param code=12

* SUPPLIES
VDD vdd 0 {vdd}
VLO vlo 0 {vdd}
VHOLD hold 0 0.36

* SOURCE AND SENSOR
* 10 mV peak five-cycle Hamming echo at 300 kHz, split about ground
BSP srcp 0 v = time < 5/300e3 ? 5e-3*(0.54-0.46*cos(2*pi*300e3*time/5))*sin(2*pi*300e3*time) : 0
BSN srcn 0 v = time < 5/300e3 ? -5e-3*(0.54-0.46*cos(2*pi*300e3*time/5))*sin(2*pi*300e3*time) : 0
XSENSOR srcp srcn inp inn sensor

* GAIN CODE
XCODE vdd g3 g2 g1 g0 codepins code={code}

XDUT vdd 0 inp inn outp outn g3 g2 g1 g0 duiker

* LOAD, 25% FOUR-PHASE LO AT 300 KHZ
* phase0 starts high, so the operating point sees a closed I switch as in the other benches
VP0 phase0 0 pulse({vdd} 0 {1/1.2meg-1n} 1n 1n {3/1.2meg-2n} {1/300k})
VP1 phase1 0 pulse(0 {vdd} {1/1.2meg} 1n 1n {1/1.2meg-2n} {1/300k})
VP2 phase2 0 pulse(0 {vdd} {2/1.2meg} 1n 1n {1/1.2meg-2n} {1/300k})
VP3 phase3 0 pulse(0 {vdd} {3/1.2meg} 1n 1n {1/1.2meg-2n} {1/300k})
XMIX vlo outp outn hold phase0 phase1 phase2 phase3 bbip bbin bbqp bbqn mixer

.include $ROOT/build/benches/nodesets.spice

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
tran 5n 40u 0 20n
let src = v(srcp)-v(srcn)
let out = v(outp)-v(outn)
wrdata chain.txt src out
meas tran supply_avg avg i(vdd) from=0 to=40u
let power_uw = -1e6*supply_avg*v(vdd)[0]
echo "power_uw = $&power_uw"
.endc
.end
