duiker THD at the 20 dB code, 30 mV peak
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
* 30 mV peak differential at 300 kHz
VSP srcp 0 dc 0 sin(0 15m 300k)
VSN srcn 0 dc 0 sin(0 -15m 300k)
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

.include $ROOT/build/benches/nodesets.spice

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
tran 5n 26.667u 0 16n
let vd = v(outp)-v(outn)
let bb = v(bbip)-v(bbin)
let cm = (v(outp)+v(outn))/2
wrdata thd.txt vd bb cm
.endc
.end
