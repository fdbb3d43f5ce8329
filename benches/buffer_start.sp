duiker chain DC point with the buffer started high, 20 dB code
.include $ROOT/benches/testbed.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/buffer.spice
.include $ROOT/spice/duiker.spice
.include state.spice
.param code=12

* Backward Euler in the transient passes. At slow_cold the buffer leaves the high start through a
* common-mode snap of under 1 us, and with gear's second order the 20 us hold steps ran into it, Newton
* ended in NaN and no shorter step recovered. Only the DC point is measured, so the order costs nothing.
.option maxord=1

VSP srcp 0 dc 0
VSN srcn 0 dc 0
XDUT vdd 0 inp inn outp outn g3 g2 g1 g0 duiker
XBENCH vdd srcp srcn inp inn outp outn g3 g2 g1 g0 bbip bbin testbed code={code}

.control
op
wrnodev op.ic
let buffer_cm_mv = 500*(v(outp)+v(outn))
let vcmb_mv = 1000*v(xdut.vcmb)
let buffer_cm_error_mv = buffer_cm_mv - vcmb_mv
echo "buffer_cm_mv = $&buffer_cm_mv"
echo "vcmb_mv = $&vcmb_mv"
echo "buffer_cm_error_mv = $&buffer_cm_error_mv"
.endc
.end
