duiker input-referred noise at the highest-gain code
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/buffer.spice
.include $ROOT/spice/duiker.spice
.param code=15

* SUPPLIES
VDD vdd 0 {vdd}
VLO vlo 0 {vdd}
VHOLD hold 0 0.36

* SOURCE AND SENSOR
VSP srcp 0 dc 0 ac 0.5
VSN srcn 0 dc 0 ac 0.5 180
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
ac lin 1 300k 300k
let gain_abs = abs((v(outp)-v(outn))/(v(srcp)-v(srcn)))
let gain_300k = gain_abs
noise v(outp,outn) VSP lin 1 300k 300k
setplot noise1
let vn_nv = 1e9*onoise_spectrum/ac1.gain_300k
let onoise_nv = 1e9*onoise_spectrum
echo "vn_nv = $&vn_nv"
echo "onoise_nv = $&onoise_nv"
.endc
.end
