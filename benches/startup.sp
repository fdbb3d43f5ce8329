duiker power-up from zero supply, 1 us and 1 ms ramps, tone at the 20 dB code
.include $ROOT/benches/testbed.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/buffer.spice
.include $ROOT/spice/duiker.spice
.param code=12 powerup=1 ramp=1u

* 1 mV peak differential at 300 kHz
VSP srcp 0 dc 0 sin(0 0.5m 300k)
VSN srcn 0 dc 0 sin(0 -0.5m 300k)
XDUT vdd 0 inp inn outp outn g3 g2 g1 g0 duiker
XBENCH vdd srcp srcn inp inn outp outn g3 g2 g1 g0 bbip bbin testbed code={code}

.option reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
* The reference current is read as the voltage across the core resistor of bias.
* step_cap comes from measure/powerup.py, which runs each ramp on its own and again with short steps
* around a stop.

* 1 US RAMP
tran 20n 260u 0 $step_cap uic
let ref = v(xdut.xbias.rs)
let src = v(srcp)-v(srcn)
let out = v(outp)-v(outn)
wrdata startup_fast.txt vdd ref src out
let buffer_cm = (v(outp)+v(outn))/2
meas tran buffer_cm_100us find buffer_cm at=100u

* 1 MS RAMP
alterparam ramp=1m
reset
tran 20n 1.26m 0 $step_cap uic
let ref = v(xdut.xbias.rs)
let src = v(srcp)-v(srcn)
let out = v(outp)-v(outn)
wrdata startup_slow.txt vdd ref src out
.endc
.end
