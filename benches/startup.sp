duiker power-up from zero supply, 1 us and 1 ms ramps, tone at the 20 dB code
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/buffer.spice
.include $ROOT/spice/duiker.spice
.param code=12 ramp=1u

* SUPPLIES
VSUPPLY supply 0 pwl(0 0 {ramp} {vdd})
RSUPPLY supply vdd 10
VLO vlo 0 {vdd}
VHOLD hold 0 0.36

* SOURCE AND SENSOR
* 1 mV peak differential at 300 kHz
VSP srcp 0 dc 0 sin(0 0.5m 300k)
VSN srcn 0 dc 0 sin(0 -0.5m 300k)
XSENSOR srcp srcn inp inn sensor

* GAIN CODE
XCODE vdd g3 g2 g1 g0 codepins code={code}

XDUT vdd 0 inp inn outp outn g3 g2 g1 g0 duiker

* LOAD, I PHASE HELD ON
VP0 phase0 0 {vdd}
VP1 phase1 0 0
VP2 phase2 0 0
VP3 phase3 0 0
XMIX vlo outp outn hold phase0 phase1 phase2 phase3 bbip bbin bbqp bbqn mixer


.option reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* The reference current is read as the voltage across the core resistor of bias.
tran 20n 260u 0 100n uic
let ref = v(xdut.xbias.rs)
let src = v(srcp)-v(srcn)
let out = v(outp)-v(outn)
wrdata startup_fast.txt vdd ref src out
let buffer_cm = (v(outp)+v(outn))/2
meas tran buffer_cm_100us find buffer_cm at=100u
alterparam ramp=1m
reset
tran 20n 1.26m 0 100n uic
let ref = v(xdut.xbias.rs)
let src = v(srcp)-v(srcn)
let out = v(outp)-v(outn)
wrdata startup_slow.txt vdd ref src out
.endc
.end
