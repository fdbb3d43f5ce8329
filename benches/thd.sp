duiker THD at the 20 dB code, 30 mV peak
.include $ROOT/benches/testbed.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/buffer.spice
.include $ROOT/spice/duiker.spice
.include state.spice
.param code=12

* 30 mV peak differential at 300 kHz, silent in the power-up and hold passes
VSP srcp 0 dc 0 sin(0 {15m*(1-quiet)} 300k)
VSN srcn 0 dc 0 sin(0 {-15m*(1-quiet)} 300k)
XDUT vdd 0 inp inn outp outn g3 g2 g1 g0 duiker
XBENCH vdd srcp srcn inp inn outp outn g3 g2 g1 g0 bbip bbin testbed code={code}

.control
set wr_vecnames
set wr_singlescale
op
wrnodev op.ic

* Beside the nodes, keep V_DS and V_DSsat of the LNA output stack (tail, pair, NMOS cascode, PMOS
* cascode and load) and the current of the summing-node pseudo-resistor of each T network.
save outp outn bbip bbin xdut.lnap xdut.lnan xdut.vcml xdut.xlna.sump xdut.xlna.summ
+ @n.xdut.xlna.xota.xmtn.nsg13_lv_nmos[vds] @n.xdut.xlna.xota.xmtn.nsg13_lv_nmos[vdss]
+ @n.xdut.xlna.xota.xmnp.nsg13_lv_nmos[vds] @n.xdut.xlna.xota.xmnp.nsg13_lv_nmos[vdss]
+ @n.xdut.xlna.xota.xmnm.nsg13_lv_nmos[vds] @n.xdut.xlna.xota.xmnm.nsg13_lv_nmos[vdss]
+ @n.xdut.xlna.xota.xmcp.nsg13_lv_nmos[vds] @n.xdut.xlna.xota.xmcp.nsg13_lv_nmos[vdss]
+ @n.xdut.xlna.xota.xmcm.nsg13_lv_nmos[vds] @n.xdut.xlna.xota.xmcm.nsg13_lv_nmos[vdss]
+ @n.xdut.xlna.xota.xmkp.nsg13_lv_pmos[vds] @n.xdut.xlna.xota.xmkp.nsg13_lv_pmos[vdss]
+ @n.xdut.xlna.xota.xmkm.nsg13_lv_pmos[vds] @n.xdut.xlna.xota.xmkm.nsg13_lv_pmos[vdss]
+ @n.xdut.xlna.xota.xmlp.nsg13_lv_pmos[vds] @n.xdut.xlna.xota.xmlp.nsg13_lv_pmos[vdss]
+ @n.xdut.xlna.xota.xmlm.nsg13_lv_pmos[vds] @n.xdut.xlna.xota.xmlm.nsg13_lv_pmos[vdss]
+ @n.xdut.xlna.xr2p.xm2.nsg13_lv_nmos[ids] @n.xdut.xlna.xr2n.xm2.nsg13_lv_nmos[ids]
tran 5n 26.667u 0 16n
let vd = v(outp)-v(outn)
let bb = v(bbip)-v(bbin)
let cm = (v(outp)+v(outn))/2
let lna = v(xdut.lnap)-v(xdut.lnan)
let lna_cm = (v(xdut.lnap)+v(xdut.lnan))/2 - v(xdut.vcml)
wrdata thd.txt vd bb cm lna lna_cm

* HEADROOM
* PSP gives vds and vdss of a PMOS as magnitudes, so one form serves both types.
let tail = @n.xdut.xlna.xota.xmtn.nsg13_lv_nmos[vds] - @n.xdut.xlna.xota.xmtn.nsg13_lv_nmos[vdss]
let pairp = @n.xdut.xlna.xota.xmnp.nsg13_lv_nmos[vds] - @n.xdut.xlna.xota.xmnp.nsg13_lv_nmos[vdss]
let pairm = @n.xdut.xlna.xota.xmnm.nsg13_lv_nmos[vds] - @n.xdut.xlna.xota.xmnm.nsg13_lv_nmos[vdss]
let cascodep = @n.xdut.xlna.xota.xmcp.nsg13_lv_nmos[vds] - @n.xdut.xlna.xota.xmcp.nsg13_lv_nmos[vdss]
let cascodem = @n.xdut.xlna.xota.xmcm.nsg13_lv_nmos[vds] - @n.xdut.xlna.xota.xmcm.nsg13_lv_nmos[vdss]
let pcascodep = @n.xdut.xlna.xota.xmkp.nsg13_lv_pmos[vds] - @n.xdut.xlna.xota.xmkp.nsg13_lv_pmos[vdss]
let pcascodem = @n.xdut.xlna.xota.xmkm.nsg13_lv_pmos[vds] - @n.xdut.xlna.xota.xmkm.nsg13_lv_pmos[vdss]
let loadp = @n.xdut.xlna.xota.xmlp.nsg13_lv_pmos[vds] - @n.xdut.xlna.xota.xmlp.nsg13_lv_pmos[vdss]
let loadm = @n.xdut.xlna.xota.xmlm.nsg13_lv_pmos[vds] - @n.xdut.xlna.xota.xmlm.nsg13_lv_pmos[vdss]
wrdata headroom.txt tail pairp pairm cascodep cascodem pcascodep pcascodem loadp loadm

* DC PATH INJECTION
let dc_path = @n.xdut.xlna.xr2p.xm2.nsg13_lv_nmos[ids] - @n.xdut.xlna.xr2n.xm2.nsg13_lv_nmos[ids]
let across_cf = (v(xdut.lnap)-v(xdut.xlna.sump)) - (v(xdut.lnan)-v(xdut.xlna.summ))
wrdata dc_path.txt dc_path across_cf
.endc
.end
