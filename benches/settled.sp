duiker settled state after power-up, source of the node sets of the other benches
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
VSP srcp 0 dc 0
VSN srcn 0 dc 0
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
set filetype=ascii
* The power-on reset releases about 20 us after the supply ramp; 150 us leaves the pseudo-resistor
* nodes within a few mV of their DC.
tran 50n 150u 0 200n uic
let settled_por_v = v(xdut.por)[length(v(xdut.por))-1]
echo "settled_por_v = $&settled_por_v"
write settled.raw
.endc
.end
