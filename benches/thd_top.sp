duiker THD at the highest-gain code, 30 mV peak
.include $ROOT/benches/testbed.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/buffer.spice
.include $ROOT/spice/duiker.spice
.include state.spice
.param code=15

* 30 mV peak differential at 300 kHz, silent in the power-up pass
VSP srcp 0 dc 0 sin(0 {15m*(1-powerup)} 300k)
VSN srcn 0 dc 0 sin(0 {-15m*(1-powerup)} 300k)
XDUT vdd 0 inp inn outp outn g3 g2 g1 g0 duiker
XBENCH vdd srcp srcn inp inn outp outn g3 g2 g1 g0 bbip bbin testbed code={code}

.control
set wr_vecnames
set wr_singlescale
op
wrnodev op.ic
tran 5n 26.667u 0 16n
let vd = v(outp)-v(outn)
let bb = v(bbip)-v(bbin)
let cm = (v(outp)+v(outn))/2
wrdata thd.txt vd bb cm
.endc
.end
