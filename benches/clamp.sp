duiker follower-current clamp, step in its target current
.include $ROOT/benches/testbed.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/buffer.spice
.include $ROOT/spice/duiker.spice
.include state.spice
.param code=15

VSP srcp 0 dc 0
VSN srcn 0 dc 0
XDUT vdd 0 inp inn outp outn g3 g2 g1 g0 duiker
XBENCH vdd srcp srcn inp inn outp outn g3 g2 g1 g0 bbip bbin testbed code={code}

* about a tenth of the target, drawn from the clamp node
ISTEP xdut.xbias.clamp 0 pulse(0 0.2n 20u 100n 100n 1 2)

.control
set wr_vecnames
set wr_singlescale
op
wrnodev op.ic
let clamp_mv = 1000*(v(vdd)-v(xdut.xbias.clamp))
echo "clamp_mv = $&clamp_mv"
tran 200n 200u 0 200n
let vctls = v(xdut.vctls)
wrdata clamp_step.txt vctls
.endc
.end
