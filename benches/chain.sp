duiker chain with a running mixer, echo burst at the 20 dB code
.include $ROOT/benches/testbed.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/buffer.spice
.include $ROOT/spice/duiker.spice
.include state.spice
.param code=12 echo=10m lo=0

* five-cycle Hamming echo at 300 kHz, split about ground, silent in the power-up and hold passes
BSP srcp 0 v = time < 5/300e3 ? {echo/2*(1-quiet)}*(0.54-0.46*cos(2*pi*300e3*time/5))*sin(2*pi*300e3*time) : 0
BSN srcn 0 v = time < 5/300e3 ? {-echo/2*(1-quiet)}*(0.54-0.46*cos(2*pi*300e3*time/5))*sin(2*pi*300e3*time) : 0
XDUT vdd 0 inp inn outp outn g3 g2 g1 g0 duiker
XBENCH vdd srcp srcn inp inn outp outn g3 g2 g1 g0 bbip bbin testbed code={code} lo={lo}

.control
set wr_vecnames
set wr_singlescale

* LO RUNNING
* The power-up, hold and DC passes keep the LO in its I phase, which is also its state at time zero,
* so the DC point is the same and the hold takes no LO edges.
alterparam lo=1
reset
op
wrnodev op_10mv.ic
* The burst ends at 16.7 us. Its tail past 20 us moved the echo gain by under 0.001 dB at the
* three corners, so the record ends there.
tran 5n 20u 0 50n
let src = v(srcp)-v(srcn)
let out = v(outp)-v(outn)
wrdata chain.txt src out
meas tran supply_avg avg i(v.xbench.vsupply) from=0 to=20u
let power_uw = -1e6*supply_avg*v(vdd)[0]
echo "power_uw = $&power_uw"

* 30 MV ECHO
alterparam echo=30m
reset
op
wrnodev op_30mv.ic
tran 5n 20u 0 50n
let src = v(srcp)-v(srcn)
let out = v(outp)-v(outn)
wrdata chain_30mv.txt src out
.endc
.end
