duiker input-referred noise at the highest-gain code
.include $ROOT/benches/testbed.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/buffer.spice
.include $ROOT/spice/duiker.spice
.include state.spice
.param code=15

VSP srcp 0 dc 0 ac 0.5
VSN srcn 0 dc 0 ac 0.5 180
XDUT vdd 0 inp inn outp outn g3 g2 g1 g0 duiker
XBENCH vdd srcp srcn inp inn outp outn g3 g2 g1 g0 bbip bbin testbed code={code}

.control
op
wrnodev op.ic
ac lin 1 300k 300k
let gain_300k = abs((v(outp)-v(outn))/(v(srcp)-v(srcn)))
noise v(outp,outn) VSP lin 1 300k 300k 1
print all > contributions.txt
setplot noise1
let vn_nv = 1e9*onoise_spectrum/ac1.gain_300k
let onoise_nv = 1e9*onoise_spectrum
echo "vn_nv = $&vn_nv"
echo "onoise_nv = $&onoise_nv"
.endc
.end
